* Driver of a pass-driven input of xk_xor2tg_1 against the load on X
.lib cornerMOSlv.lib mos_tt
.include ../../cells/xk_xor2tg_1/xk_xor2tg_1.spice
.include sg13g2_stdcell.spice
.param cx=1f
vdd vdd 0 1.2
vin in 0 pwl(0 0 1n 0 1.02n 1.2)
vb b 0 0
xdrv a in vdd 0 sg13g2_buf_1
xdut a b x vdd 0 xk_xor2tg_1
cx x 0 {cx}
* the same cell from a stiff ramp as fast as the buffer's edge
vstiff as 0 pwl(0 0 1n 0 1.05n 1.2)
xref as b xs vdd 0 xk_xor2tg_1
cxs xs 0 {cx}
.control
set num_threads=1
foreach load 1f 100f
  alterparam cx = $load
  reset
  tran 1p 12n
  meas tran d_drv trig v(in) val=0.6 rise=1 targ v(a) val=0.6 rise=1
  meas tran d_x trig v(in) val=0.6 rise=1 targ v(x) val=0.6 rise=1
  meas tran d_stiff trig v(as) val=0.6 rise=1 targ v(xs) val=0.6 rise=1
  meas tran s_a trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1
  echo "x_load=$load driver_delay=$&d_drv driver_slew=$&s_a in_to_x=$&d_x stiff_a_to_x=$&d_stiff"
end
.endc
.end
