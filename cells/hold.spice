* hold: sample-and-hold banks, trim DAC and comparator on the four hold nodes
.subckt hold out vcm vtgt shr1 shr2 shr3 shr4 shs1 shs2 shs3 shs4 cms join dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ cmp_clk swap cmp_p cmp_n vbp outr outs refr refs vdd vss

* units 2 to 4 of each node, joined onto it through the sample-and-hold's join switches
xsh out vcm vtgt shr1 shr2 shr3 shr4 shs1 shs2 shs3 shs4 cms join outr outs refr refs
+ outr2 outr3 outr4 outs2 outs3 outs4 refr2 refr3 refr4 refs2 refs3 refs4 vdd vss sh
xdac outs outr refr refs outs2 outs3 outs4 outr2 outr3 outr4 refr2 refr3 refr4 refs2 refs3 refs4
+ dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh vdd vss trimdac
xcmp outs outr refs refr cmp_clk swap cmp_p cmp_n vbp vdd vss strongarm
.ends hold
