* xk_fill_1 supply current at DC
vdd vdd 0 {vdd}
xfill vdd 0 xk_fill_1
.control
op
let idd_na = -i(vdd) * 1e9
echo "idd_na = $&idd_na"
.endc
.end
