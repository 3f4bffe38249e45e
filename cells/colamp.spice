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

* auto-zero load: the OTA is compensated by its output load, and while AZ closes the loop at unity
* feedback the hold switches are open, so OUT would carry only Cin and wiring (about 1 pF), and the
* crossover would sit near the folding poles (about 40 deg). A gate capacitor joins OUT while AZ is high.
* switch, W 1: about 1.3 kohm at VCM, far below the capacitor's 1/(2 pi f C) at the crossover
xcsw out az ccomp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* lvt pfet gate capacitor, 9 fingers of 4 x 4 (144 um2, 1.09 pF at tt): inverted with its gate near VCM
* and 1.1 V of |Vgs| at VDD 1.62, moves the auto-zero crossover from 33 to about 12 MHz
xcc vdd ccomp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=36 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 mult=1 m=1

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
