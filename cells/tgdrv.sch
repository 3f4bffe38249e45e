v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 40 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 60 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 100 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vtgh}
C {devices/iopin.sym} -300 140 0 0 {name=p6 lab=vtgl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -500 0 0 {name=Mp_in L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l2 lab=vtgh}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l3 lab=vtgh}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l4 lab=in_b}
T {W/L 1/0.35 lvt: turns on from a 1 V rail at ss and 0 C} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=Mn_in L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l6 lab=in_b}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l8 lab=vss}
T {W/L 0.42/0.15: between VSS and VDD like any logic gate} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=Mp_buf L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l9 lab=in_b}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l10 lab=vtgh}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l11 lab=vtgh}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l12 lab=in_v}
T {W/L 1/0.35 lvt: in again, from 0 to VTGH} 340 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=Mn_buf L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l13 lab=in_b}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l14 lab=in_v}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l16 lab=vss}
T {W/L 0.42/0.15} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=Mp_set L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l17 lab=in_b}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l18 lab=vtgh}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l19 lab=vtgh}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l20 lab=hi}
T {W/L 2/0.35 lvt: wins against the latch nfet at ss and 0 C} 640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=Mn_set L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l21 lab=lo}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l22 lab=hi}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l23 lab=vtgl}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l24 lab=vtgl}
T {W/L 0.42/2: weak latch half, body on vtgl (isolated p-well)} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -500 0 0 {name=Mp_reset L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l25 lab=in_v}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l26 lab=vtgh}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l27 lab=vtgh}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l28 lab=lo}
T {W/L 2/0.35 lvt} 940 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=Mn_reset L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l29 lab=hi}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l30 lab=lo}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l31 lab=vtgl}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l32 lab=vtgl}
T {W/L 0.42/2: the latch keeps every device within VTGH - VTGL} 940 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=Mup L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l33 lab=lo}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l34 lab=vtgh}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l35 lab=vtgh}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l36 lab=out}
T {W/L 1/0.15: rising edge of a few ns, the TG rise is the settling reference} 1240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=Mdown L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l37 lab=lo}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l38 lab=out}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l39 lab=vtgl}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l40 lab=vtgl}
T {W/L 0.42/10: falls in 45 to 95 ns over the corners, so TG's channel drains to the low side} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -400 0 0 {name=Cslew W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l42 lab=vtgl}
T {7 x 7 um, about 100 fF: sets the falling slope with Mdown} 1540 -330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -400 0 0 {name=Cw_out m=1 value=2f}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l44 lab=vss}
T {row line to the pixel} 1740 -330 0 0 0.2 0.2 {}
