v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp1}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=inn1}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=inp2}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=inn2}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vss}
C {sky130_stdcells/inv_1.sym} -200 -400 0 0 {name=xinv_clk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -240 -400 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -160 -400 0 1 {name=l2 lab=clk_b}
C {devices/capa.sym} -50 -400 0 0 {name=Cw_clk_b m=1 value=3f}
C {devices/lab_pin.sym} -50 -430 0 0 {name=l3 lab=clk_b}
C {devices/lab_pin.sym} -50 -370 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=Mtail L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l5 lab=clk_b}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l8 lab=tail}
T {W/L 10/0.15 each: a tail for each input pair, so a common-mode step between the pairs steers no current} 360 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=Mtail2 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l5t2 lab=clk_b}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l6t2 lab=vdd}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l7t2 lab=vdd}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l8t2 lab=tail2}
C {devices/capa.sym} 850 -400 0 0 {name=Cw_tail2 m=1 value=4f}
C {devices/lab_pin.sym} 850 -430 0 0 {name=l9t2 lab=tail2}
C {devices/lab_pin.sym} 850 -370 0 0 {name=l10t2 lab=vss}
C {devices/capa.sym} 550 -400 0 0 {name=Cw_tail m=1 value=4f}
C {devices/lab_pin.sym} 550 -430 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 550 -370 0 0 {name=l10 lab=vss}
T {side a carries outs and refr, side b outr and refs} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=Mi_p1 L=1 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l11 lab=inp1}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l12 lab=tail}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l14 lab=xa}
T {W/L 50/1: 50 um2 for 3 sigma 5 mV, short L for gm at ss_cold} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=Mi_n2 L=1 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l15 lab=inn2}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l16 lab=tail2}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l18 lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=Mi_n1 L=1 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l19 lab=inn1}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l20 lab=tail}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l22 lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=Mi_p2 L=1 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l23 lab=inp2}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l24 lab=tail2}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l26 lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Mx_a L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l27 lab=outb}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l28 lab=xa}
C {devices/lab_pin.sym} 120 0 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 120 30 0 1 {name=l30 lab=outa}
T {W/L 8/0.15: regeneration at ss_cold} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mx_b L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l31 lab=outa}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l32 lab=xb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l34 lab=outb}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mn_a L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l35 lab=outb}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l36 lab=outa}
C {devices/lab_pin.sym} 520 0 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 520 30 0 1 {name=l38 lab=vss}
T {W/L 4/0.15: regeneration at ss_cold} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mn_b L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l39 lab=outa}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l40 lab=outb}
C {devices/lab_pin.sym} 720 0 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 720 30 0 1 {name=l42 lab=vss}
T {reset low while clk is low} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=Mr_outa L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l43 lab=clk_b}
C {devices/lab_pin.sym} 120 220 0 1 {name=l44 lab=outa}
C {devices/lab_pin.sym} 120 250 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 120 280 0 1 {name=l46 lab=vss}
T {W/L 1/0.15: clears in 10 ns} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=Mr_outb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l47 lab=clk_b}
C {devices/lab_pin.sym} 320 220 0 1 {name=l48 lab=outb}
C {devices/lab_pin.sym} 320 250 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 320 280 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=Mr_xa L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 250 0 0 {name=l51 lab=clk_b}
C {devices/lab_pin.sym} 520 220 0 1 {name=l52 lab=xa}
C {devices/lab_pin.sym} 520 250 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 520 280 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=Mr_xb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 250 0 0 {name=l55 lab=clk_b}
C {devices/lab_pin.sym} 720 220 0 1 {name=l56 lab=xb}
C {devices/lab_pin.sym} 720 250 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 720 280 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=Mr_tail L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 250 0 0 {name=l59 lab=clk_b}
C {devices/lab_pin.sym} 920 220 0 1 {name=l60 lab=tail}
C {devices/lab_pin.sym} 920 250 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 920 280 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=Mr_tail2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l59t2 lab=clk_b}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l60t2 lab=tail2}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l61t2 lab=vss}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l62t2 lab=vss}
C {devices/capa.sym} 100 450 0 0 {name=Cw_outa m=1 value=2f}
C {devices/lab_pin.sym} 100 420 0 0 {name=l63 lab=outa}
C {devices/lab_pin.sym} 100 480 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 250 450 0 0 {name=Cw_outb m=1 value=2f}
C {devices/lab_pin.sym} 250 420 0 0 {name=l65 lab=outb}
C {devices/lab_pin.sym} 250 480 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 400 450 0 0 {name=Cw_xa m=1 value=2f}
C {devices/lab_pin.sym} 400 420 0 0 {name=l67 lab=xa}
C {devices/lab_pin.sym} 400 480 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 550 450 0 0 {name=Cw_xb m=1 value=2f}
C {devices/lab_pin.sym} 550 420 0 0 {name=l69 lab=xb}
C {devices/lab_pin.sym} 550 480 0 0 {name=l70 lab=vss}
T {equal loads on outa and outb, whatever the latch holds} 0 560 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 650 0 0 {name=xinv_a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 650 0 0 {name=l71 lab=outa}
C {devices/lab_pin.sym} 40 650 0 1 {name=l72 lab=seta_b}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=xinv_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 800 0 0 {name=l73 lab=outb}
C {devices/lab_pin.sym} 40 800 0 1 {name=l74 lab=setb_b}
T {SR latch, outp high when outb wins} 0 900 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 1000 0 0 {name=xnand_p VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 980 0 0 {name=l75 lab=setb_b}
C {devices/lab_pin.sym} 240 1020 0 0 {name=l76 lab=outn}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l77 lab=outp}
C {sky130_stdcells/nand2_1.sym} 300 1150 0 0 {name=xnand_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 1130 0 0 {name=l78 lab=seta_b}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l79 lab=outp}
C {devices/lab_pin.sym} 360 1150 0 1 {name=l80 lab=outn}
