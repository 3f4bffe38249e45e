v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=tg}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} -200 100 0 0 {name=p4 lab=rs}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=vrst}
C {devices/iopin.sym} -200 140 0 0 {name=p6 lab=col}
C {devices/iopin.sym} -200 160 0 0 {name=p7 lab=fd}
C {devices/iopin.sym} -200 180 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=Mtg L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as=0 ps=0
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l1 lab=tg}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l2 lab=fd}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 lab=pd}
T {W/L 0.42/0.15: least overlap and channel charge on fd. No source junction, the pinned well is its source} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mrst L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l5 lab=rst}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l6 lab=vrst}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l8 lab=fd}
T {W/L 0.42/0.15: least overlap and junction on fd} 240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=Msf L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l9 lab=fd}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l10 lab=col}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l11 lab=col}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l12 lab=drain}
T {W/L 0.42/0.15, well tied to col: Cgs and Cgb bootstrapped out of C_FD} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=Mrs L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l13 lab=rs}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l14 lab=drain}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l16 lab=vss}
T {W/L 0.42/0.15: drain side, under 30 mV at 4 uA} 640 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -300 0 0 {name=Cfd_plate m=1 value=2.0f footprint=1206 device="metal plate"}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l17 lab=fd}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l18 lab=vss}
T {Drawn in the core as a metal plate, m2 between vss plates on m1 and m3 (fd_plate_ff in layout/core.tcl).
The value is the plate's share of C_FD in the extracted core. LVS matches the core against this netlist without it} 1040 -250 0 0 0.2 0.2 {}
