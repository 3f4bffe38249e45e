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
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=vbp}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=vss}
C {sky130_stdcells/buf_1.sym} -200 -1300 0 0 {name=xbuf_clk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -240 -1300 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -160 -1300 0 1 {name=l2 lab=clk_buf}
C {devices/capa.sym} -50 -1300 0 0 {name=Cw_clk_buf m=1 value=3f}
C {devices/lab_pin.sym} -50 -1330 0 0 {name=l3 lab=clk_buf}
C {devices/lab_pin.sym} -50 -1270 0 0 {name=l4 lab=vss}
T {lvt followers 28/2, nf=4 (56 um2), body on the source: each hold node drives a gate of its own, so no hold node is pulled through a shared source, and weak inversion leaves the mirror unit above 0.3 V at 1.62 V} 100 -1480 0 0 0.2 0.2 {}
T {one unit of I_REF each} 100 -1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1200 0 0 {name=Mf_fp1 L=2 W=28 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -1200 0 0 {name=l5 lab=inp1}
C {devices/lab_pin.sym} 120 -1230 0 1 {name=l6 lab=fp1}
C {devices/lab_pin.sym} 120 -1200 0 1 {name=l7 lab=fp1}
C {devices/lab_pin.sym} 120 -1170 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1350 0 0 {name=Mfs_fp11 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -1350 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 120 -1380 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 120 -1350 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 -1320 0 1 {name=l12 lab=fp1}
C {devices/capa.sym} 200 -1200 0 0 {name=Cw_fp1 m=1 value=3f}
C {devices/lab_pin.sym} 200 -1230 0 0 {name=l13 lab=fp1}
C {devices/lab_pin.sym} 200 -1170 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -1200 0 0 {name=Mf_fn1 L=2 W=28 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 330 -1200 0 0 {name=l15 lab=inn1}
C {devices/lab_pin.sym} 370 -1230 0 1 {name=l16 lab=fn1}
C {devices/lab_pin.sym} 370 -1200 0 1 {name=l17 lab=fn1}
C {devices/lab_pin.sym} 370 -1170 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 -1350 0 0 {name=Mfs_fn11 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 -1350 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 370 -1380 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 370 -1350 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 370 -1320 0 1 {name=l22 lab=fn1}
C {devices/capa.sym} 450 -1200 0 0 {name=Cw_fn1 m=1 value=3f}
C {devices/lab_pin.sym} 450 -1230 0 0 {name=l23 lab=fn1}
C {devices/lab_pin.sym} 450 -1170 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1200 0 0 {name=Mf_fp2 L=2 W=28 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l25 lab=inp2}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l26 lab=fp2}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l27 lab=fp2}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1350 0 0 {name=Mfs_fp21 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1350 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 620 -1380 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 620 -1350 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 -1320 0 1 {name=l32 lab=fp2}
C {devices/capa.sym} 700 -1200 0 0 {name=Cw_fp2 m=1 value=3f}
C {devices/lab_pin.sym} 700 -1230 0 0 {name=l33 lab=fp2}
C {devices/lab_pin.sym} 700 -1170 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -1200 0 0 {name=Mf_fn2 L=2 W=28 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 830 -1200 0 0 {name=l35 lab=inn2}
C {devices/lab_pin.sym} 870 -1230 0 1 {name=l36 lab=fn2}
C {devices/lab_pin.sym} 870 -1200 0 1 {name=l37 lab=fn2}
C {devices/lab_pin.sym} 870 -1170 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 -1350 0 0 {name=Mfs_fn21 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 830 -1350 0 0 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 870 -1380 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 870 -1350 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 870 -1320 0 1 {name=l42 lab=fn2}
C {devices/capa.sym} 950 -1200 0 0 {name=Cw_fn2 m=1 value=3f}
C {devices/lab_pin.sym} 950 -1230 0 0 {name=l43 lab=fn2}
C {devices/lab_pin.sym} 950 -1170 0 0 {name=l44 lab=vss}
T {bias leg: one unit of I_REF into a diode, mirrored 1:1 by every tail unit} 1300 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1350 0 0 {name=Mleg L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1350 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 1320 -1380 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1320 -1350 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 -1320 0 1 {name=l48 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1200 0 0 {name=Mleg_diode L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1200 0 0 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 1320 -1230 0 1 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 1320 -1200 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1320 -1170 0 1 {name=l52 lab=vss}
C {devices/capa.sym} 1450 -1200 0 0 {name=Cw_nbias m=1 value=2f}
C {devices/lab_pin.sym} 1450 -1230 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 1450 -1170 0 0 {name=l54 lab=vss}
T {tails: 4 units of 2/4 a pair, always on, so each pair's gm is set by its own current and not by its common mode} 100 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -900 0 0 {name=Mtail_a1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l55 lab=nbias}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l56 lab=tail_a}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -900 0 0 {name=Mtail_a2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l59 lab=nbias}
C {devices/lab_pin.sym} 260 -930 0 1 {name=l60 lab=tail_a}
C {devices/lab_pin.sym} 260 -900 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 260 -870 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -900 0 0 {name=Mtail_a3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -900 0 0 {name=l63 lab=nbias}
C {devices/lab_pin.sym} 400 -930 0 1 {name=l64 lab=tail_a}
C {devices/lab_pin.sym} 400 -900 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -900 0 0 {name=Mtail_a4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -900 0 0 {name=l67 lab=nbias}
C {devices/lab_pin.sym} 540 -930 0 1 {name=l68 lab=tail_a}
C {devices/lab_pin.sym} 540 -900 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 540 -870 0 1 {name=l70 lab=vss}
C {devices/capa.sym} 660 -900 0 0 {name=Cw_tail_a m=1 value=4f}
C {devices/lab_pin.sym} 660 -930 0 0 {name=l71 lab=tail_a}
C {devices/lab_pin.sym} 660 -870 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -900 0 0 {name=Mtail_b1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l74 lab=tail_b}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 -900 0 0 {name=Mtail_b2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -900 0 0 {name=l77 lab=nbias}
C {devices/lab_pin.sym} 960 -930 0 1 {name=l78 lab=tail_b}
C {devices/lab_pin.sym} 960 -900 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 960 -870 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -900 0 0 {name=Mtail_b3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -900 0 0 {name=l81 lab=nbias}
C {devices/lab_pin.sym} 1100 -930 0 1 {name=l82 lab=tail_b}
C {devices/lab_pin.sym} 1100 -900 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1100 -870 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -900 0 0 {name=Mtail_b4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -900 0 0 {name=l85 lab=nbias}
C {devices/lab_pin.sym} 1240 -930 0 1 {name=l86 lab=tail_b}
C {devices/lab_pin.sym} 1240 -900 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1240 -870 0 1 {name=l88 lab=vss}
C {devices/capa.sym} 1360 -900 0 0 {name=Cw_tail_b m=1 value=4f}
C {devices/lab_pin.sym} 1360 -930 0 0 {name=l89 lab=tail_b}
C {devices/lab_pin.sym} 1360 -870 0 0 {name=l90 lab=vss}
T {nfet 7/8 (56 um2) at 2 uA: strong inversion, so a 100 mV differential stays near the linear range} 60 -330 0 0 0.2 0.2 {}
T {side a carries inp1 and inn2, side b inn1 and inp2} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=Mi_p1 L=8 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l91 lab=fp1}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l92 lab=xa}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l94 lab=tail_a}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mi_n1 L=8 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l95 lab=fn1}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l96 lab=xb}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l98 lab=tail_a}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=Mi_p2 L=8 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l99 lab=fp2}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l100 lab=xb}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l102 lab=tail_b}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=Mi_n2 L=8 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l103 lab=fn2}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l104 lab=xa}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l106 lab=tail_b}
T {lvt latch, 4/0.15 and 4/0.35: regenerates while xa and xb are still high, before the pair leaves saturation at ss_cold} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=Mx_a L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l107 lab=outb}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l108 lab=outa}
C {devices/lab_pin.sym} 120 0 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 120 30 0 1 {name=l110 lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=Mx_b L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l111 lab=outa}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l112 lab=outb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 320 30 0 1 {name=l114 lab=xb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=Mp_a L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l115 lab=outb}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 520 30 0 1 {name=l118 lab=outa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=Mp_b L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l119 lab=outa}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l122 lab=outb}
T {reset high while clk is low; the reset of xa and xb also carries the pair currents} 0 140 0 0 0.2 0.2 {}
T {W/L 1/0.15: clears in 10 ns} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=Mr_outa L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l123 lab=clk_buf}
C {devices/lab_pin.sym} 120 220 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 120 250 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 120 280 0 1 {name=l126 lab=outa}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=Mr_outb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l127 lab=clk_buf}
C {devices/lab_pin.sym} 320 220 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 320 250 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 320 280 0 1 {name=l130 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=Mr_xa L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 250 0 0 {name=l131 lab=clk_buf}
C {devices/lab_pin.sym} 520 220 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 520 250 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 520 280 0 1 {name=l134 lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=Mr_xb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 250 0 0 {name=l135 lab=clk_buf}
C {devices/lab_pin.sym} 720 220 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 720 250 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 720 280 0 1 {name=l138 lab=xb}
C {devices/capa.sym} 100 450 0 0 {name=Cw_outa m=1 value=2f}
C {devices/lab_pin.sym} 100 420 0 0 {name=l139 lab=outa}
C {devices/lab_pin.sym} 100 480 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 250 450 0 0 {name=Cw_outb m=1 value=2f}
C {devices/lab_pin.sym} 250 420 0 0 {name=l141 lab=outb}
C {devices/lab_pin.sym} 250 480 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 400 450 0 0 {name=Cw_xa m=1 value=2f}
C {devices/lab_pin.sym} 400 420 0 0 {name=l143 lab=xa}
C {devices/lab_pin.sym} 400 480 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 550 450 0 0 {name=Cw_xb m=1 value=2f}
C {devices/lab_pin.sym} 550 420 0 0 {name=l145 lab=xb}
C {devices/lab_pin.sym} 550 480 0 0 {name=l146 lab=vss}
T {equal loads on outa and outb, whatever the latch holds} 0 560 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 650 0 0 {name=xbuf_a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 650 0 0 {name=l147 lab=outa}
C {devices/lab_pin.sym} 40 650 0 1 {name=l148 lab=seta_b}
C {sky130_stdcells/buf_1.sym} 0 800 0 0 {name=xbuf_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 800 0 0 {name=l149 lab=outb}
C {devices/lab_pin.sym} 40 800 0 1 {name=l150 lab=setb_b}
T {SR latch: outp high when side a falls first, that is when inp1 - inn1 exceeds inp2 - inn2} 0 900 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 1000 0 0 {name=xnand_p VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 980 0 0 {name=l151 lab=seta_b}
C {devices/lab_pin.sym} 240 1020 0 0 {name=l152 lab=outn}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l153 lab=outp}
C {sky130_stdcells/nand2_1.sym} 300 1150 0 0 {name=xnand_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 1130 0 0 {name=l154 lab=setb_b}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l155 lab=outp}
C {devices/lab_pin.sym} 360 1150 0 1 {name=l156 lab=outn}
