* XN delay of xk_xorxnor2_kim22_1 against the load on X
.lib cornerMOSlv.lib mos_tt
.include ../../cells/xk_xorxnor2_kim22_1/xk_xorxnor2_kim22_1.spice
.param cx=1f
vdd vdd 0 1.2
va a 0 pwl(0 0 1n 0 1.02n 1.2)
vb b 0 0
xdut a b x xn vdd 0 xk_xorxnor2_kim22_1
cx x 0 {cx}
cxn xn 0 1f
.control
set num_threads=1
foreach load 1f 300f
  alterparam cx = $load
  reset
  tran 1p 8n
  meas tran d_ax trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
  meas tran d_axn trig v(a) val=0.6 rise=1 targ v(xn) val=0.6 fall=1
  echo "x_load=$load d_ax=$&d_ax d_axn=$&d_axn"
end
.endc
.end
