* photodiode pd: pinned well at vpin, filled with n electrons at tfill (and n2 at tfill2); v(X.electrons) counts the well
.subckt photodiode pd n=0 tfill=1u n2=0 tfill2=1 cpd=4f vpin=0
.func softplus(x) {x > 30 ? x : ln(1 + exp(x))}
.param qe=1.602176634e-19 soft=2m knee={vpin-6*soft} width=200n edge=10n

* Well charge q(v) in fC is a softplus: cpd below the knee, nothing above vpin. The knee sits
* six softening widths below vpin so that the well holds under 0.2 e- at vpin.
Bcharge charge 0 V = -1e15*{cpd}*{soft}*softplus(({knee} - v(pd))/{soft})

* The well current ddt(q) is taken through a 1 fF capacitor and copied onto pd, because ddt()
* inside a B-source is evaluated explicitly and made the well act as a negative capacitance.
Vsense charge charge_cap 0
Cderivative charge_cap 0 1f
Fwell pd 0 Vsense 1
Cfloor pd 0 1a

* fill pulses, each exactly n*qe over its trapezoid
Ifill pd 0 PULSE(0 {n*qe/(width+edge)} {tfill} {edge} {edge} {width} 1)
Ifill2 pd 0 PULSE(0 {n2*qe/(width+edge)} {tfill2} {edge} {edge} {width} 1)

* electron count
Belectrons electrons 0 V = -1e-15*v(charge)/{qe}
.ends photodiode
