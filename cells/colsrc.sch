v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -200 60 0 0 {name=p2 lab=col}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -200 100 0 0 {name=p4 lab=vbpc}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=Mref1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l4 lab=ref_mid}
T {unit W/L 4/1: 1 uA of I_REF} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=Mrefc1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l5 lab=vbpc}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l6 lab=ref_mid}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l8 lab=vbp}
T {cascode unit W/L 4/0.5} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=Mref2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l12 lab=ref_mid}
T {unit W/L 4/1: 1 uA of I_REF} 240 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=Mrefc2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l13 lab=vbpc}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l14 lab=ref_mid}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l16 lab=vbp}
T {cascode unit W/L 4/0.5} 240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=Mpass L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l20 lab=ibias}
T {W/L 1/0.15, gate on vdd: keeps ibias and vbp two pins, 7 mV at 2 uA} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mout1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l24 lab=out_mid}
T {unit W/L 4/1: 1 uA of I_COL; three units give 3 uA, which lowers the follower Vsg at ss_cold} 540 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=Moutc1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l26 lab=out_mid}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l28 lab=col}
T {cascode unit W/L 4/0.5} 540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mout2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l32 lab=out_mid}
T {unit W/L 4/1: 1 uA of I_COL} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=Moutc2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l33 lab=vbpc}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l34 lab=out_mid}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l36 lab=col}
T {cascode unit W/L 4/0.5} 740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=Mout3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l40 lab=out_mid}
T {unit W/L 4/1: 1 uA of I_COL} 940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=Moutc3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l41 lab=vbpc}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l42 lab=out_mid}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l44 lab=col}
T {cascode unit W/L 4/0.5} 940 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=Mleg L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l56 lab=nbias}
T {1 unit, no cascode: keeps vbpc out of its own loop} 1440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=Mleg_diode L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l57 lab=nbias}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l60 lab=vss}
T {W/L 1/2: long for matching} 1440 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -250 0 0 {name=Mleg_sink L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1730 -250 0 0 {name=l61 lab=nbias}
C {devices/lab_pin.sym} 1770 -280 0 1 {name=l62 lab=vbpc}
C {devices/lab_pin.sym} 1770 -250 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1770 -220 0 1 {name=l64 lab=vss}
T {W/L 1/2: copies the leg to vbpc} 1690 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -400 0 0 {name=Mcasc_diode L=1.75 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1730 -400 0 0 {name=l65 lab=vbpc}
C {devices/lab_pin.sym} 1770 -430 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1770 -400 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1770 -370 0 1 {name=l68 lab=vbpc}
T {W/L 1/1.75: vbpc holds the unit 60 to 90 mV above Vdsat} 1690 -350 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -400 0 0 {name=Cw_vbp m=1 value=2f}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l70 lab=vss}
T {vbp line to the OTA} 1940 -350 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -250 0 0 {name=Cw_vbpc m=1 value=2f}
C {devices/lab_pin.sym} 2000 -280 0 0 {name=l71 lab=vbpc}
C {devices/lab_pin.sym} 2000 -220 0 0 {name=l72 lab=vss}
T {vbpc line to the OTA} 1940 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Moutc1b L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l101 lab=vbpc}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l102 lab=out_mid}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l104 lab=col}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=Moutc2b L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l105 lab=vbpc}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l106 lab=out_mid}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l108 lab=col}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=Moutc3b L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l109 lab=vbpc}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l110 lab=out_mid}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l112 lab=col}
T {second cascode unit of each output unit: halves the cascode Vdsat and lowers vbpc less than out_mid, so the unit keeps more Vds} 540 -40 0 0 0.2 0.2 {}
