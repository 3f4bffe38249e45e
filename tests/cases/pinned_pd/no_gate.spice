* pd port with nothing on it
.subckt core pd0 fd0 vss
Cw1 fd0 vss 1.9e-16
.ends
