v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -800 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -770 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 -740 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -200 -710 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -200 -680 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -200 -650 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -620 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=Mtail1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l4 sig_type=std_logic lab=tc}
T {16 units: 16 uA, pair gm for tau under 220 ns at ss_hot} 140 -960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -1000 0 0 {name=Mtail2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 360 -1030 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -1000 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -970 0 1 {name=l8 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 480 -1000 0 0 {name=Mtail3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -1000 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 -1030 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -1000 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -970 0 1 {name=l12 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1000 0 0 {name=Mtail4 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1000 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -1000 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -970 0 1 {name=l16 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 760 -1000 0 0 {name=Mtail5 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1000 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 780 -1030 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -1000 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -970 0 1 {name=l20 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1000 0 0 {name=Mtail6 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l24 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1000 0 0 {name=Mtail7 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1000 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1000 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -970 0 1 {name=l28 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -1000 0 0 {name=Mtail8 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -1000 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1200 -1030 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -1000 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -970 0 1 {name=l32 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -1000 0 0 {name=Mtail9 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -1000 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1340 -1030 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -1000 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -970 0 1 {name=l36 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1000 0 0 {name=Mtail10 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -1000 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1480 -1030 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1000 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -970 0 1 {name=l40 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1000 0 0 {name=Mtail11 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 -1030 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -970 0 1 {name=l44 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -1000 0 0 {name=Mtail12 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -1000 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1760 -1030 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -1000 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -970 0 1 {name=l48 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -1000 0 0 {name=Mtail13 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -1000 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1900 -1030 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -1000 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -970 0 1 {name=l52 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -1000 0 0 {name=Mtail14 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1000 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2040 -1030 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -1000 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -970 0 1 {name=l56 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -1000 0 0 {name=Mtail15 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -1000 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2180 -1030 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -1000 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -970 0 1 {name=l60 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1000 0 0 {name=Mtail16 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 -1030 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -1000 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l64 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 200 -850 0 0 {name=Mtailc1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -850 0 0 {name=l65 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 220 -880 0 1 {name=l66 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 220 -850 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -820 0 1 {name=l68 sig_type=std_logic lab=tail}
T {16 cascode units} 140 -810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -850 0 0 {name=Mtailc2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 0 {name=l69 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 360 -880 0 1 {name=l70 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 360 -850 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -820 0 1 {name=l72 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 480 -850 0 0 {name=Mtailc3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -850 0 0 {name=l73 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 500 -880 0 1 {name=l74 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 500 -850 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -820 0 1 {name=l76 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 620 -850 0 0 {name=Mtailc4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -850 0 0 {name=l77 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 640 -880 0 1 {name=l78 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 640 -850 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -820 0 1 {name=l80 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 760 -850 0 0 {name=Mtailc5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -850 0 0 {name=l81 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 780 -880 0 1 {name=l82 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 780 -850 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -820 0 1 {name=l84 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 900 -850 0 0 {name=Mtailc6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -850 0 0 {name=l85 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 920 -880 0 1 {name=l86 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -820 0 1 {name=l88 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -850 0 0 {name=Mtailc7 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -850 0 0 {name=l89 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1060 -880 0 1 {name=l90 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1060 -850 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -820 0 1 {name=l92 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -850 0 0 {name=Mtailc8 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -850 0 0 {name=l93 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1200 -880 0 1 {name=l94 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1200 -850 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -820 0 1 {name=l96 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -850 0 0 {name=Mtailc9 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -850 0 0 {name=l97 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1340 -880 0 1 {name=l98 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1340 -850 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -820 0 1 {name=l100 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -850 0 0 {name=Mtailc10 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -850 0 0 {name=l101 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1480 -880 0 1 {name=l102 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1480 -850 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -820 0 1 {name=l104 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -850 0 0 {name=Mtailc11 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -850 0 0 {name=l105 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1620 -880 0 1 {name=l106 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1620 -850 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -820 0 1 {name=l108 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -850 0 0 {name=Mtailc12 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -850 0 0 {name=l109 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1760 -880 0 1 {name=l110 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1760 -850 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -820 0 1 {name=l112 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -850 0 0 {name=Mtailc13 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -850 0 0 {name=l113 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1900 -880 0 1 {name=l114 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1900 -850 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -820 0 1 {name=l116 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -850 0 0 {name=Mtailc14 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -850 0 0 {name=l117 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2040 -880 0 1 {name=l118 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 2040 -850 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -820 0 1 {name=l120 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -850 0 0 {name=Mtailc15 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -850 0 0 {name=l121 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2180 -880 0 1 {name=l122 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 2180 -850 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -820 0 1 {name=l124 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -850 0 0 {name=Mtailc16 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -850 0 0 {name=l125 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2320 -880 0 1 {name=l126 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 2320 -850 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -820 0 1 {name=l128 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=Minp L=1 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l129 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l130 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l131 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l132 sig_type=std_logic lab=folda}
T {lvt 80/1: tail headroom at ss_cold, low gds, 80 um2 for 1/f} 140 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -700 0 0 {name=Minn L=1 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l133 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 -730 0 1 {name=l134 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -700 0 1 {name=l135 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -670 0 1 {name=l136 sig_type=std_logic lab=foldb}
T {matches Minp} 380 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -550 0 0 {name=Mlda1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l137 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 220 -580 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l140 sig_type=std_logic lab=lca}
T {2 units: 2 uA a branch} 140 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -550 0 0 {name=Mlda2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -550 0 0 {name=l141 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 360 -580 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -550 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -520 0 1 {name=l144 sig_type=std_logic lab=lca}
C {sky130_fd_pr/pfet_01v8.sym} 580 -550 0 0 {name=Mldb1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -550 0 0 {name=l145 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 600 -580 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -550 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -520 0 1 {name=l148 sig_type=std_logic lab=lcb}
T {matches Mlda} 520 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -550 0 0 {name=Mldb2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -550 0 0 {name=l149 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 740 -580 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -550 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -520 0 1 {name=l152 sig_type=std_logic lab=lcb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=Mlca1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l153 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l154 sig_type=std_logic lab=lca}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l156 sig_type=std_logic lab=mir}
T {2 cascode units, drain sets the mirror gate} 140 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=Mlca2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l157 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 360 -430 0 1 {name=l158 sig_type=std_logic lab=lca}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l160 sig_type=std_logic lab=mir}
C {sky130_fd_pr/pfet_01v8.sym} 580 -400 0 0 {name=Mlcb1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l161 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l162 sig_type=std_logic lab=lcb}
C {devices/lab_pin.sym} 600 -400 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l164 sig_type=std_logic lab=out}
T {2 cascode units: out up to VDD - 0.3 V} 520 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -400 0 0 {name=Mlcb2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l165 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l166 sig_type=std_logic lab=lcb}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l168 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=Mnca L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l169 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l170 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l172 sig_type=std_logic lab=folda}
T {8/1: weak inversion, swing to 0.4 V and gain} 140 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -250 0 0 {name=Mncb L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l173 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 460 -280 0 1 {name=l174 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -220 0 1 {name=l176 sig_type=std_logic lab=foldb}
T {matches Mnca} 380 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Msa1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l177 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l178 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l180 sig_type=std_logic lab=vss}
T {10 sink units, 10 uA: 2/4, low gm and 1/f} 140 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -100 0 0 {name=Msa2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l181 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l182 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=Msa3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l185 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l186 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=Msa4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l189 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l190 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 -100 0 0 {name=Msa5 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l193 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l194 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -70 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=Msa6 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l197 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l198 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=Msa7 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l201 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l202 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -100 0 0 {name=Msa8 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l205 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l206 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -100 0 0 {name=Msa9 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l209 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l210 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1340 -100 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -70 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -100 0 0 {name=Msa10 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -100 0 0 {name=l213 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1480 -130 0 1 {name=l214 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1480 -100 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -70 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=Msb1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l217 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l218 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l220 sig_type=std_logic lab=vss}
T {matches Msa} 1640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -100 0 0 {name=Msb2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l221 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1860 -130 0 1 {name=l222 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1860 -100 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 -70 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -100 0 0 {name=Msb3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l225 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l226 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2000 -100 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -100 0 0 {name=Msb4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l229 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l230 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2140 -100 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -70 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -100 0 0 {name=Msb5 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -100 0 0 {name=l233 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2280 -130 0 1 {name=l234 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2280 -100 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=Msb6 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l237 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l238 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -100 0 0 {name=Msb7 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -100 0 0 {name=l241 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2560 -130 0 1 {name=l242 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2560 -100 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 -70 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -100 0 0 {name=Msb8 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -100 0 0 {name=l245 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l246 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2700 -100 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 -70 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -100 0 0 {name=Msb9 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -100 0 0 {name=l249 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2840 -130 0 1 {name=l250 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2840 -100 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 -70 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -100 0 0 {name=Msb10 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -100 0 0 {name=l253 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2980 -130 0 1 {name=l254 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2980 -100 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -70 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -550 0 0 {name=Mbn L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -550 0 0 {name=l257 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 -580 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -550 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -520 0 1 {name=l260 sig_type=std_logic lab=bnc}
T {one unit: 1 uA for vbn} 900 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -400 0 0 {name=Mbnc L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l261 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 980 -430 0 1 {name=l262 sig_type=std_logic lab=bnc}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l264 sig_type=std_logic lab=vbn}
T {cascode unit} 900 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=Mdn L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l265 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l266 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l268 sig_type=std_logic lab=vss}
T {one sink unit as diode} 3140 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -550 0 0 {name=Mbc L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l269 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -580 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -520 0 1 {name=l272 sig_type=std_logic lab=bcc}
T {one unit: 1 uA for vbnc} 1140 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mbcc L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l273 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l274 sig_type=std_logic lab=bcc}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l276 sig_type=std_logic lab=vbnc}
T {cascode unit} 1140 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -250 0 0 {name=Mdc L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -250 0 0 {name=l277 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l278 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 700 -250 0 1 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l280 sig_type=std_logic lab=bs}
T {weak diode: Vgs above the cascode gates} 620 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -100 0 0 {name=Mds L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -100 0 0 {name=l281 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 3460 -130 0 1 {name=l282 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 3460 -100 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3460 -70 0 1 {name=l284 sig_type=std_logic lab=vss}
T {triode: sets the sink Vds near 0.25 V} 3380 -60 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 200 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l285 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 230 0 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/capa.sym} 280 200 0 0 {name=Cw_inn m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 280 170 0 0 {name=l287 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 230 0 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 200 0 0 {name=Cw_inp m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 360 170 0 0 {name=l289 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 360 230 0 0 {name=l290 sig_type=std_logic lab=vss}
C {devices/capa.sym} 440 200 0 0 {name=Cw_tail m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 440 170 0 0 {name=l291 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 230 0 0 {name=l292 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 200 0 0 {name=Cw_folda m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 520 170 0 0 {name=l293 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 520 230 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 200 0 0 {name=Cw_foldb m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 170 0 0 {name=l295 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 600 230 0 0 {name=l296 sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 200 0 0 {name=Cw_mir m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 170 0 0 {name=l297 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 680 230 0 0 {name=l298 sig_type=std_logic lab=vss}
C {devices/capa.sym} 760 200 0 0 {name=Cw_vbn m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 760 170 0 0 {name=l299 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 760 230 0 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/capa.sym} 840 200 0 0 {name=Cw_vbnc m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 840 170 0 0 {name=l301 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 840 230 0 0 {name=l302 sig_type=std_logic lab=vss}
T {wire loads, estimated} 200 260 0 0 0.2 0.2 {}
