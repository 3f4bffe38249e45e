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
C {devices/ipin.sym} -400 90 0 0 {name=p11 lab=swap}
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
T {lvt followers 28/2, nf=4 (56 um2), body on the source: each hold node drives a gate of its own through the swap switches, so no hold node is pulled through a shared source, and weak inversion leaves the mirror unit above 0.3 V at 1.62 V} 100 -1480 0 0 0.2 0.2 {}
T {one unit of I_REF each} 100 -1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1200 0 0 {name=Mf_fp1 L=2 W=28 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -1200 0 0 {name=l5 lab=gp1}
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
C {devices/lab_pin.sym} 330 -1200 0 0 {name=l15 lab=gn1}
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
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l25 lab=gp2}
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
C {devices/lab_pin.sym} 830 -1200 0 0 {name=l35 lab=gn2}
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
T {swap switches: transmission gates 0.42/0.5, carrying no DC current, so their mismatch adds no offset. With swap high each pair's two hold nodes trade followers, so the held differential arrives turned over while the comparator's own offset keeps its sign, and the search averages the two passes} 1600 -1480 0 0 0.2 0.2 {}
T {L of 0.5 um keeps an off switch's leakage between the two nodes of a pair below a pA at ff_hot} 1600 -1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1350 0 0 {name=Msw_n_inp1_gp1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1350 0 0 {name=lsw1 lab=en_nrm}
C {devices/lab_pin.sym} 1620 -1380 0 1 {name=lsw2 lab=inp1}
C {devices/lab_pin.sym} 1620 -1350 0 1 {name=lsw3 lab=vss}
C {devices/lab_pin.sym} 1620 -1320 0 1 {name=lsw4 lab=gp1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1200 0 0 {name=Msw_p_inp1_gp1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1200 0 0 {name=lsw5 lab=en_nrm_b}
C {devices/lab_pin.sym} 1620 -1230 0 1 {name=lsw6 lab=inp1}
C {devices/lab_pin.sym} 1620 -1200 0 1 {name=lsw7 lab=vdd}
C {devices/lab_pin.sym} 1620 -1170 0 1 {name=lsw8 lab=gp1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1350 0 0 {name=Msw_n_inn1_gn1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1350 0 0 {name=lsw9 lab=en_nrm}
C {devices/lab_pin.sym} 1820 -1380 0 1 {name=lsw10 lab=inn1}
C {devices/lab_pin.sym} 1820 -1350 0 1 {name=lsw11 lab=vss}
C {devices/lab_pin.sym} 1820 -1320 0 1 {name=lsw12 lab=gn1}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1200 0 0 {name=Msw_p_inn1_gn1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=lsw13 lab=en_nrm_b}
C {devices/lab_pin.sym} 1820 -1230 0 1 {name=lsw14 lab=inn1}
C {devices/lab_pin.sym} 1820 -1200 0 1 {name=lsw15 lab=vdd}
C {devices/lab_pin.sym} 1820 -1170 0 1 {name=lsw16 lab=gn1}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1350 0 0 {name=Msw_n_inp2_gp2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -1350 0 0 {name=lsw17 lab=en_nrm}
C {devices/lab_pin.sym} 2020 -1380 0 1 {name=lsw18 lab=inp2}
C {devices/lab_pin.sym} 2020 -1350 0 1 {name=lsw19 lab=vss}
C {devices/lab_pin.sym} 2020 -1320 0 1 {name=lsw20 lab=gp2}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1200 0 0 {name=Msw_p_inp2_gp2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -1200 0 0 {name=lsw21 lab=en_nrm_b}
C {devices/lab_pin.sym} 2020 -1230 0 1 {name=lsw22 lab=inp2}
C {devices/lab_pin.sym} 2020 -1200 0 1 {name=lsw23 lab=vdd}
C {devices/lab_pin.sym} 2020 -1170 0 1 {name=lsw24 lab=gp2}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1350 0 0 {name=Msw_n_inn2_gn2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -1350 0 0 {name=lsw25 lab=en_nrm}
C {devices/lab_pin.sym} 2220 -1380 0 1 {name=lsw26 lab=inn2}
C {devices/lab_pin.sym} 2220 -1350 0 1 {name=lsw27 lab=vss}
C {devices/lab_pin.sym} 2220 -1320 0 1 {name=lsw28 lab=gn2}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1200 0 0 {name=Msw_p_inn2_gn2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -1200 0 0 {name=lsw29 lab=en_nrm_b}
C {devices/lab_pin.sym} 2220 -1230 0 1 {name=lsw30 lab=inn2}
C {devices/lab_pin.sym} 2220 -1200 0 1 {name=lsw31 lab=vdd}
C {devices/lab_pin.sym} 2220 -1170 0 1 {name=lsw32 lab=gn2}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1350 0 0 {name=Msw_n_inp1_gn1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -1350 0 0 {name=lsw33 lab=en_swp}
C {devices/lab_pin.sym} 2420 -1380 0 1 {name=lsw34 lab=inp1}
C {devices/lab_pin.sym} 2420 -1350 0 1 {name=lsw35 lab=vss}
C {devices/lab_pin.sym} 2420 -1320 0 1 {name=lsw36 lab=gn1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1200 0 0 {name=Msw_p_inp1_gn1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -1200 0 0 {name=lsw37 lab=en_swp_b}
C {devices/lab_pin.sym} 2420 -1230 0 1 {name=lsw38 lab=inp1}
C {devices/lab_pin.sym} 2420 -1200 0 1 {name=lsw39 lab=vdd}
C {devices/lab_pin.sym} 2420 -1170 0 1 {name=lsw40 lab=gn1}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1350 0 0 {name=Msw_n_inn1_gp1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1350 0 0 {name=lsw41 lab=en_swp}
C {devices/lab_pin.sym} 2620 -1380 0 1 {name=lsw42 lab=inn1}
C {devices/lab_pin.sym} 2620 -1350 0 1 {name=lsw43 lab=vss}
C {devices/lab_pin.sym} 2620 -1320 0 1 {name=lsw44 lab=gp1}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1200 0 0 {name=Msw_p_inn1_gp1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1200 0 0 {name=lsw45 lab=en_swp_b}
C {devices/lab_pin.sym} 2620 -1230 0 1 {name=lsw46 lab=inn1}
C {devices/lab_pin.sym} 2620 -1200 0 1 {name=lsw47 lab=vdd}
C {devices/lab_pin.sym} 2620 -1170 0 1 {name=lsw48 lab=gp1}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1350 0 0 {name=Msw_n_inp2_gn2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -1350 0 0 {name=lsw49 lab=en_swp}
C {devices/lab_pin.sym} 2820 -1380 0 1 {name=lsw50 lab=inp2}
C {devices/lab_pin.sym} 2820 -1350 0 1 {name=lsw51 lab=vss}
C {devices/lab_pin.sym} 2820 -1320 0 1 {name=lsw52 lab=gn2}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1200 0 0 {name=Msw_p_inp2_gn2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -1200 0 0 {name=lsw53 lab=en_swp_b}
C {devices/lab_pin.sym} 2820 -1230 0 1 {name=lsw54 lab=inp2}
C {devices/lab_pin.sym} 2820 -1200 0 1 {name=lsw55 lab=vdd}
C {devices/lab_pin.sym} 2820 -1170 0 1 {name=lsw56 lab=gn2}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1350 0 0 {name=Msw_n_inn2_gp2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -1350 0 0 {name=lsw57 lab=en_swp}
C {devices/lab_pin.sym} 3020 -1380 0 1 {name=lsw58 lab=inn2}
C {devices/lab_pin.sym} 3020 -1350 0 1 {name=lsw59 lab=vss}
C {devices/lab_pin.sym} 3020 -1320 0 1 {name=lsw60 lab=gp2}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1200 0 0 {name=Msw_p_inn2_gp2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -1200 0 0 {name=lsw61 lab=en_swp_b}
C {devices/lab_pin.sym} 3020 -1230 0 1 {name=lsw62 lab=inn2}
C {devices/lab_pin.sym} 3020 -1200 0 1 {name=lsw63 lab=vdd}
C {devices/lab_pin.sym} 3020 -1170 0 1 {name=lsw64 lab=gp2}
T {break before make: en_nrm falls as swap rises and en_swp rises only once the delayed copy has, and the reverse on the way down} 1600 -1050 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1700 -950 0 0 {name=xswap_delay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1660 -950 0 0 {name=lsw65 lab=swap}
C {devices/lab_pin.sym} 1740 -950 0 1 {name=lsw66 lab=swap_late}
C {sky130_stdcells/nor2_1.sym} 1900 -950 0 0 {name=xswap_nrm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1840 -970 0 0 {name=lsw67 lab=swap}
C {devices/lab_pin.sym} 1840 -930 0 0 {name=lsw68 lab=swap_late}
C {devices/lab_pin.sym} 1960 -950 0 1 {name=lsw69 lab=en_nrm}
C {sky130_stdcells/and2_1.sym} 2100 -950 0 0 {name=xswap_swp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 -970 0 0 {name=lsw70 lab=swap}
C {devices/lab_pin.sym} 2040 -930 0 0 {name=lsw71 lab=swap_late}
C {devices/lab_pin.sym} 2160 -950 0 1 {name=lsw72 lab=en_swp}
C {sky130_stdcells/inv_1.sym} 2300 -950 0 0 {name=xswap_nrm_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2260 -950 0 0 {name=lsw73 lab=en_nrm}
C {devices/lab_pin.sym} 2340 -950 0 1 {name=lsw74 lab=en_nrm_b}
C {sky130_stdcells/inv_1.sym} 2500 -950 0 0 {name=xswap_swp_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2460 -950 0 0 {name=lsw75 lab=en_swp}
C {devices/lab_pin.sym} 2540 -950 0 1 {name=lsw76 lab=en_swp_b}
C {devices/capa.sym} 1600 -850 0 0 {name=Cw_gp1 m=1 value=3f}
C {devices/lab_pin.sym} 1600 -880 0 0 {name=lsw77 lab=gp1}
C {devices/lab_pin.sym} 1600 -820 0 0 {name=lsw78 lab=vss}
C {devices/capa.sym} 1800 -850 0 0 {name=Cw_gn1 m=1 value=3f}
C {devices/lab_pin.sym} 1800 -880 0 0 {name=lsw79 lab=gn1}
C {devices/lab_pin.sym} 1800 -820 0 0 {name=lsw80 lab=vss}
C {devices/capa.sym} 2000 -850 0 0 {name=Cw_gp2 m=1 value=3f}
C {devices/lab_pin.sym} 2000 -880 0 0 {name=lsw81 lab=gp2}
C {devices/lab_pin.sym} 2000 -820 0 0 {name=lsw82 lab=vss}
C {devices/capa.sym} 2200 -850 0 0 {name=Cw_gn2 m=1 value=3f}
C {devices/lab_pin.sym} 2200 -880 0 0 {name=lsw83 lab=gn2}
C {devices/lab_pin.sym} 2200 -820 0 0 {name=lsw84 lab=vss}
