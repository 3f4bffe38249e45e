* column amplifier, gain Cin/Cf = 8 with auto-zero
* The OTA output (drive) is kept apart from the node it drives (out), so the loop bench can put its
* probe between them. The core ties the two.
.subckt colamp col vcm inn drive out az vbp vbpc vdd vss

* folded-cascode OTA, non-inverting input on vcm
xota vcm inn drive vbp vbpc vdd vss ota

* auto-zero switch, W 0.84: about 5 kohm, twice the smallest dummy
xsw inn az out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
* full-size dummy: OUT is the low-impedance side, so nearly all of the switch's channel charge lands on inn
xswd inn azb inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
* local complement of az, smallest cell: drives one minimum gate
xinv az vss vss vdd vdd azb sky130_fd_sc_hd__inv_1

* capacitor array, 5 x 5 units of 4.8 x 4.8 um
* Each unit is about 50 fF (2 fF/um2 plus edge). Cf takes the centre and Cin the eight units around it,
* so both share one centroid. The outer ring is dummies with both plates on vss.
* row 0, dummies
xcd1 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd2 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd3 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd4 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd5 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1

* row 1, dummy, Cin x 3, dummy
xcd6 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcin1 inn col sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcin2 inn col sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcin3 inn col sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd7 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1

* row 2, dummy, Cin, Cf, Cin, dummy
xcd8 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcin4 inn col sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcf inn out sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcin5 inn col sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd9 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1

* row 3, dummy, Cin x 3, dummy
xcd10 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcin6 inn col sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcin7 inn col sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcin8 inn col sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd11 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1

* row 4, dummies
xcd12 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd13 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd14 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd15 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcd16 vss vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
.ends colamp
