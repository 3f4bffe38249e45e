* two pixels, one transfer gate drawn each way round
.subckt core pd0 tg0 fd0 pd1 tg1 fd1 col vss
X1 fd0 tg0 pd0 vss sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1302 ps=1.46 w=0.42 l=0.15
X2 pd1 tg1 fd1 vss sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.0693 ps=0.75 w=0.42 l=0.15
X3 drain fd0 col col sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw1 fd0 pd0 6.67e-17
Cw2 pd1 vss 9.3e-17
Cw3 fd0 vss 1.9e-16
.ends
