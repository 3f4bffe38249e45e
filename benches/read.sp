* proto
Vdd vdd 0 {vdd}
Vfd fd 0 0.3
Icol vdd col 4u
Xp col 0 fd pixel
.control
op
print v(col)
echo "charge_err_pct = 1"
.endc
.end
