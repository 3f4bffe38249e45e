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
T {lvt followers 200/4, nf=10 (800 um2), body on the source: each hold node drives a gate of its own, so no hold node is pulled through a shared source} 100 -1700 0 0 0.2 0.2 {}
T {A follower's threshold goes straight into the offset (0.38 mV sigma at this area), so the followers carry the largest area. At W/L 50 they stay in weak inversion with a low source-gate voltage, which leaves the bias units 0.36 V at ss_cold and 1.62 V} 100 -1670 0 0 0.2 0.2 {}
T {three 6/12 units on vbf a follower, 1 uA each: at 0.2 V of Vdsat a unit passes about a sixth of its threshold mismatch to the follower, where a 4/1 unit on vbp passed nearly all of it} 100 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -1200 0 0 {name=Mf_fp1 L=4 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -1200 0 0 {name=l5 lab=inp1}
C {devices/lab_pin.sym} 120 -1230 0 1 {name=l6 lab=fp1}
C {devices/lab_pin.sym} 120 -1200 0 1 {name=l7 lab=fp1}
C {devices/lab_pin.sym} 120 -1170 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1400 0 0 {name=Mfs_fp11 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -1400 0 0 {name=l9 lab=vbf}
C {devices/lab_pin.sym} 120 -1430 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 120 -1400 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 -1370 0 1 {name=l12 lab=fp1}
C {sky130_fd_pr/pfet_01v8.sym} 220 -1400 0 0 {name=Mfs_fp12 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1400 0 0 {name=l13 lab=vbf}
C {devices/lab_pin.sym} 240 -1430 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 240 -1400 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 240 -1370 0 1 {name=l16 lab=fp1}
C {sky130_fd_pr/pfet_01v8.sym} 340 -1400 0 0 {name=Mfs_fp13 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1400 0 0 {name=l17 lab=vbf}
C {devices/lab_pin.sym} 360 -1430 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 360 -1400 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 360 -1370 0 1 {name=l20 lab=fp1}
C {devices/capa.sym} 220 -1200 0 0 {name=Cw_fp1 m=1 value=5f}
C {devices/lab_pin.sym} 220 -1230 0 0 {name=l21 lab=fp1}
C {devices/lab_pin.sym} 220 -1170 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1200 0 0 {name=Mf_fn1 L=4 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l23 lab=inn1}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l24 lab=fn1}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l25 lab=fn1}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1400 0 0 {name=Mfs_fn11 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l27 lab=vbf}
C {devices/lab_pin.sym} 620 -1430 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 620 -1400 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 620 -1370 0 1 {name=l30 lab=fn1}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1400 0 0 {name=Mfs_fn12 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -1400 0 0 {name=l31 lab=vbf}
C {devices/lab_pin.sym} 740 -1430 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 740 -1400 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 740 -1370 0 1 {name=l34 lab=fn1}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1400 0 0 {name=Mfs_fn13 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1400 0 0 {name=l35 lab=vbf}
C {devices/lab_pin.sym} 860 -1430 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 860 -1400 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 860 -1370 0 1 {name=l38 lab=fn1}
C {devices/capa.sym} 720 -1200 0 0 {name=Cw_fn1 m=1 value=5f}
C {devices/lab_pin.sym} 720 -1230 0 0 {name=l39 lab=fn1}
C {devices/lab_pin.sym} 720 -1170 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -1200 0 0 {name=Mf_fp2 L=4 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -1200 0 0 {name=l41 lab=inp2}
C {devices/lab_pin.sym} 1120 -1230 0 1 {name=l42 lab=fp2}
C {devices/lab_pin.sym} 1120 -1200 0 1 {name=l43 lab=fp2}
C {devices/lab_pin.sym} 1120 -1170 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1400 0 0 {name=Mfs_fp21 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -1400 0 0 {name=l45 lab=vbf}
C {devices/lab_pin.sym} 1120 -1430 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1120 -1400 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1120 -1370 0 1 {name=l48 lab=fp2}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -1400 0 0 {name=Mfs_fp22 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -1400 0 0 {name=l49 lab=vbf}
C {devices/lab_pin.sym} 1240 -1430 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1240 -1400 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1240 -1370 0 1 {name=l52 lab=fp2}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1400 0 0 {name=Mfs_fp23 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1400 0 0 {name=l53 lab=vbf}
C {devices/lab_pin.sym} 1360 -1430 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1360 -1400 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1360 -1370 0 1 {name=l56 lab=fp2}
C {devices/capa.sym} 1220 -1200 0 0 {name=Cw_fp2 m=1 value=5f}
C {devices/lab_pin.sym} 1220 -1230 0 0 {name=l57 lab=fp2}
C {devices/lab_pin.sym} 1220 -1170 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -1200 0 0 {name=Mf_fn2 L=4 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1200 0 0 {name=l59 lab=inn2}
C {devices/lab_pin.sym} 1620 -1230 0 1 {name=l60 lab=fn2}
C {devices/lab_pin.sym} 1620 -1200 0 1 {name=l61 lab=fn2}
C {devices/lab_pin.sym} 1620 -1170 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1400 0 0 {name=Mfs_fn21 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1400 0 0 {name=l63 lab=vbf}
C {devices/lab_pin.sym} 1620 -1430 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1620 -1400 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1620 -1370 0 1 {name=l66 lab=fn2}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1400 0 0 {name=Mfs_fn22 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1400 0 0 {name=l67 lab=vbf}
C {devices/lab_pin.sym} 1740 -1430 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1740 -1400 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1740 -1370 0 1 {name=l70 lab=fn2}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -1400 0 0 {name=Mfs_fn23 L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1400 0 0 {name=l71 lab=vbf}
C {devices/lab_pin.sym} 1860 -1430 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1860 -1400 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1860 -1370 0 1 {name=l74 lab=fn2}
C {devices/capa.sym} 1720 -1200 0 0 {name=Cw_fn2 m=1 value=5f}
C {devices/lab_pin.sym} 1720 -1230 0 0 {name=l75 lab=fn2}
C {devices/lab_pin.sym} 1720 -1170 0 0 {name=l76 lab=vss}
T {bias leg: one unit of I_REF into a diode of tail size, mirrored 1:1 by every tail unit} 2100 -1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1400 0 0 {name=Mleg L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -1400 0 0 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 2120 -1430 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 2120 -1400 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2120 -1370 0 1 {name=l80 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1200 0 0 {name=Mleg_diode L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -1200 0 0 {name=l81 lab=nbias}
C {devices/lab_pin.sym} 2120 -1230 0 1 {name=l82 lab=nbias}
C {devices/lab_pin.sym} 2120 -1200 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2120 -1170 0 1 {name=l84 lab=vss}
C {devices/capa.sym} 2250 -1200 0 0 {name=Cw_nbias m=1 value=2f}
C {devices/lab_pin.sym} 2250 -1230 0 0 {name=l85 lab=nbias}
C {devices/lab_pin.sym} 2250 -1170 0 0 {name=l86 lab=vss}
T {vbf: a tail unit on nbias draws 1 uA through a 6/12 diode, so the follower units run at a larger overdrive than vbp gives them} 2100 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -1200 0 0 {name=Mfb_sink L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2430 -1200 0 0 {name=l87 lab=nbias}
C {devices/lab_pin.sym} 2470 -1230 0 1 {name=l88 lab=vbf}
C {devices/lab_pin.sym} 2470 -1200 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2470 -1170 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -1400 0 0 {name=Mfb_diode L=12 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2430 -1400 0 0 {name=l91 lab=vbf}
C {devices/lab_pin.sym} 2470 -1430 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2470 -1400 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2470 -1370 0 1 {name=l94 lab=vbf}
C {devices/capa.sym} 2600 -1200 0 0 {name=Cw_vbf m=1 value=2f}
C {devices/lab_pin.sym} 2600 -1230 0 0 {name=l95 lab=vbf}
C {devices/lab_pin.sym} 2600 -1170 0 0 {name=l96 lab=vss}
T {tails: 4 units of 4/16 a pair, always on, so each pair's gm is set by its own current and not by its common mode. A tail mismatch reads as a gain error at the 60 and 100 mV targets, hence 64 um2 a unit} 100 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -900 0 0 {name=Mtail_a1 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l97 lab=nbias}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l98 lab=tail_a}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -900 0 0 {name=Mtail_a2 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l101 lab=nbias}
C {devices/lab_pin.sym} 260 -930 0 1 {name=l102 lab=tail_a}
C {devices/lab_pin.sym} 260 -900 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 260 -870 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -900 0 0 {name=Mtail_a3 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -900 0 0 {name=l105 lab=nbias}
C {devices/lab_pin.sym} 400 -930 0 1 {name=l106 lab=tail_a}
C {devices/lab_pin.sym} 400 -900 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -900 0 0 {name=Mtail_a4 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -900 0 0 {name=l109 lab=nbias}
C {devices/lab_pin.sym} 540 -930 0 1 {name=l110 lab=tail_a}
C {devices/lab_pin.sym} 540 -900 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 540 -870 0 1 {name=l112 lab=vss}
C {devices/capa.sym} 660 -900 0 0 {name=Cw_tail_a m=1 value=5f}
C {devices/lab_pin.sym} 660 -930 0 0 {name=l113 lab=tail_a}
C {devices/lab_pin.sym} 660 -870 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -900 0 0 {name=Mtail_b1 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l115 lab=nbias}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l116 lab=tail_b}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 -900 0 0 {name=Mtail_b2 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -900 0 0 {name=l119 lab=nbias}
C {devices/lab_pin.sym} 960 -930 0 1 {name=l120 lab=tail_b}
C {devices/lab_pin.sym} 960 -900 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 960 -870 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -900 0 0 {name=Mtail_b3 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -900 0 0 {name=l123 lab=nbias}
C {devices/lab_pin.sym} 1100 -930 0 1 {name=l124 lab=tail_b}
C {devices/lab_pin.sym} 1100 -900 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1100 -870 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -900 0 0 {name=Mtail_b4 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -900 0 0 {name=l127 lab=nbias}
C {devices/lab_pin.sym} 1240 -930 0 1 {name=l128 lab=tail_b}
C {devices/lab_pin.sym} 1240 -900 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1240 -870 0 1 {name=l130 lab=vss}
C {devices/capa.sym} 1360 -900 0 0 {name=Cw_tail_b m=1 value=5f}
C {devices/lab_pin.sym} 1360 -930 0 0 {name=l131 lab=tail_b}
C {devices/lab_pin.sym} 1360 -870 0 0 {name=l132 lab=vss}
T {nfet 28/4, nf=2 (112 um2) at 2 uA, near weak inversion: a high gm/I divides the latch offset. A 100 mV differential is compressed, which raises the offset at that target only} 60 -330 0 0 0.2 0.2 {}
T {side a carries inp1 and inn2, side b inn1 and inp2} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=Mi_p1 L=4 W=28 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l133 lab=fp1}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l134 lab=xa}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l136 lab=tail_a}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mi_n1 L=4 W=28 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l137 lab=fn1}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l138 lab=xb}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l140 lab=tail_a}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=Mi_p2 L=4 W=28 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l141 lab=fp2}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l142 lab=xb}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l144 lab=tail_b}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=Mi_n2 L=4 W=28 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l145 lab=fn2}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l146 lab=xa}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l148 lab=tail_b}
T {lvt latch, 6/0.25 and 6/0.5: regenerates while xa and xb are still high, before the pairs leave saturation at ss_cold. Larger devices would lower the offset further but slow the decision and move the common-mode trip at ss_cold} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=Mx_a L=0.25 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l149 lab=outb}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l150 lab=outa}
C {devices/lab_pin.sym} 120 0 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 120 30 0 1 {name=l152 lab=xa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=Mx_b L=0.25 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l153 lab=outa}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l154 lab=outb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 320 30 0 1 {name=l156 lab=xb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=Mp_a L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l157 lab=outb}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 520 30 0 1 {name=l160 lab=outa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=Mp_b L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l161 lab=outa}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l164 lab=outb}
T {reset high while clk is low; the reset of xa and xb also carries the pair currents} 0 140 0 0 0.2 0.2 {}
T {W/L 1/0.15: clears in 10 ns} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=Mr_outa L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l165 lab=clk_buf}
C {devices/lab_pin.sym} 120 220 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 120 250 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 120 280 0 1 {name=l168 lab=outa}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=Mr_outb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l169 lab=clk_buf}
C {devices/lab_pin.sym} 320 220 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 320 250 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 320 280 0 1 {name=l172 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=Mr_xa L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 250 0 0 {name=l173 lab=clk_buf}
C {devices/lab_pin.sym} 520 220 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 520 250 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 520 280 0 1 {name=l176 lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=Mr_xb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 250 0 0 {name=l177 lab=clk_buf}
C {devices/lab_pin.sym} 720 220 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 720 250 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 720 280 0 1 {name=l180 lab=xb}
C {devices/capa.sym} 100 450 0 0 {name=Cw_outa m=1 value=2f}
C {devices/lab_pin.sym} 100 420 0 0 {name=l181 lab=outa}
C {devices/lab_pin.sym} 100 480 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 250 450 0 0 {name=Cw_outb m=1 value=2f}
C {devices/lab_pin.sym} 250 420 0 0 {name=l183 lab=outb}
C {devices/lab_pin.sym} 250 480 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 400 450 0 0 {name=Cw_xa m=1 value=2f}
C {devices/lab_pin.sym} 400 420 0 0 {name=l185 lab=xa}
C {devices/lab_pin.sym} 400 480 0 0 {name=l186 lab=vss}
C {devices/capa.sym} 550 450 0 0 {name=Cw_xb m=1 value=2f}
C {devices/lab_pin.sym} 550 420 0 0 {name=l187 lab=xb}
C {devices/lab_pin.sym} 550 480 0 0 {name=l188 lab=vss}
T {equal loads on outa and outb, whatever the latch holds} 0 560 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 650 0 0 {name=xbuf_a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 650 0 0 {name=l189 lab=outa}
C {devices/lab_pin.sym} 40 650 0 1 {name=l190 lab=seta_b}
C {sky130_stdcells/buf_1.sym} 0 800 0 0 {name=xbuf_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 800 0 0 {name=l191 lab=outb}
C {devices/lab_pin.sym} 40 800 0 1 {name=l192 lab=setb_b}
T {SR latch: outp high when side a falls first, that is when inp1 - inn1 exceeds inp2 - inn2} 0 900 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 1000 0 0 {name=xnand_p VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 980 0 0 {name=l193 lab=seta_b}
C {devices/lab_pin.sym} 240 1020 0 0 {name=l194 lab=outn}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l195 lab=outp}
C {sky130_stdcells/nand2_1.sym} 300 1150 0 0 {name=xnand_n VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 1130 0 0 {name=l196 lab=setb_b}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l197 lab=outp}
C {devices/lab_pin.sym} 360 1150 0 1 {name=l198 lab=outn}
T {hold caps on the follower outputs, 10/10 MIM (about 200 fF) each: the pairs' gate-drain charge moves these nodes, and the follower gates would carry that step onto the floating hold nodes during a search} 3000 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -1400 0 0 {name=Ck_fp1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -1430 0 0 {name=lk1 lab=fp1}
C {devices/lab_pin.sym} 3000 -1370 0 0 {name=lk2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -1400 0 0 {name=Ck_fn1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3150 -1430 0 0 {name=lk3 lab=fn1}
C {devices/lab_pin.sym} 3150 -1370 0 0 {name=lk4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -1400 0 0 {name=Ck_fp2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -1430 0 0 {name=lk5 lab=fp2}
C {devices/lab_pin.sym} 3300 -1370 0 0 {name=lk6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 -1400 0 0 {name=Ck_fn2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3450 -1430 0 0 {name=lk7 lab=fn2}
C {devices/lab_pin.sym} 3450 -1370 0 0 {name=lk8 lab=vss}
