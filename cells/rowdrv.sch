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
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vrsl}
C {sky130_stdcells/inv_1.sym} -200 -200 0 0 {name=xinv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -240 -200 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -160 -200 0 1 {name=l2 lab=in_b}
T {logic input through a standard cell} -260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -260 0 0 {name=Mup L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l3 lab=in_b}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l6 lab=out}
T {W/L 1/0.5 thick oxide: spans VDD - VRSL, 2.03 V at ff, past the 1.8 V devices' 1.95 V} 160 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -140 0 0 {name=Mdown L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 -140 0 0 {name=l7 lab=in_b}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l8 lab=out}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l9 lab=vrsl}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l10 lab=vrsl}
T {W/L 0.42/4 thick oxide, body on vrsl (isolated p-well): about 1 uA, so RST falls in about 60 ns and the reset channel drains to vrst} 160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=Cslew W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l12 lab=vss}
T {7 x 7 um, about 100 fF: sets the falling slope with Mdown} 540 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -200 0 0 {name=Cw_out m=1 value=2f}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l14 lab=vss}
T {row line to the pixel} 740 -210 0 0 0.2 0.2 {}
