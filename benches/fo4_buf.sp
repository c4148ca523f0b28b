* Delay and energy of the X4 buffers at FO4
.include sg13g2_stdcell.spice

* supplies, one for each cell and one for each cell's driver
vbuf_vdd buf_vdd 0 {vdd}
vbuf_drv buf_drv 0 {vdd}
vkit_buf_vdd kit_buf_vdd 0 {vdd}
vkit_buf_drv kit_buf_drv 0 {vdd}
vref_drv ref_drv 0 {vdd}
vload vload 0 {vdd}

* ideal ramp, 0 to 1, scaled to vdd: a rising and a falling edge 2 ns apart
vsa sa 0 pwl(0 0 0.5n 0 0.55n 1 2.5n 1 2.55n 0)
ea ina 0 sa 0 {vdd}

* driver with no cell, for the driver's own energy
xref_da ref_a ina ref_drv 0 sg13g2_buf_2

* xk_buf_4, loaded by four copies of itself
xbuf_da buf_a ina buf_drv 0 sg13g2_buf_2
xbuf buf_a buf_x buf_vdd 0 xk_buf_4
xbuf_x1 buf_x buf_x1_x vload 0 xk_buf_4
xbuf_x2 buf_x buf_x2_x vload 0 xk_buf_4
xbuf_x3 buf_x buf_x3_x vload 0 xk_buf_4
xbuf_x4 buf_x buf_x4_x vload 0 xk_buf_4

* sg13g2_buf_4, loaded by four copies of itself
xkit_buf_da kit_buf_a ina kit_buf_drv 0 sg13g2_buf_2
xkit_buf kit_buf_x kit_buf_a kit_buf_vdd 0 sg13g2_buf_4
xkit_buf_x1 kit_buf_x1_x kit_buf_x vload 0 sg13g2_buf_4
xkit_buf_x2 kit_buf_x2_x kit_buf_x vload 0 sg13g2_buf_4
xkit_buf_x3 kit_buf_x3_x kit_buf_x vload 0 sg13g2_buf_4
xkit_buf_x4 kit_buf_x4_x kit_buf_x vload 0 sg13g2_buf_4

.control
tran 10p 4.5n
let supply = v(buf_vdd)[0]
let half = supply / 2

* delays from the cell's input pin and from the driver's input
foreach cell buf kit_buf
  meas tran plh_pin trig v({$cell}_a) val=$&half rise=1 targ v({$cell}_x) val=$&half rise=1
  meas tran phl_pin trig v({$cell}_a) val=$&half fall=1 targ v({$cell}_x) val=$&half fall=1
  meas tran plh_buf trig v(ina) val=$&half rise=1 targ v({$cell}_x) val=$&half rise=1
  meas tran phl_buf trig v(ina) val=$&half fall=1 targ v({$cell}_x) val=$&half fall=1
  let figure = (plh_pin + phl_pin) / 2 * 1e12
  echo "{$cell}_tavg_pin_ps = $&figure"
  let figure = (plh_buf + phl_buf) / 2 * 1e12
  echo "{$cell}_tavg_buf_ps = $&figure"

  * energy per input transition: the cell's own supply and the driver's extra
  meas tran q_ref integ i(vref_drv) from=0.4n to=4.5n
  meas tran q_cell integ i(v{$cell}_vdd) from=0.4n to=4.5n
  meas tran q_drv integ i(v{$cell}_drv) from=0.4n to=4.5n
  let figure = -supply * (q_cell + q_drv - q_ref) / 2 * 1e15
  echo "{$cell}_energy_fj = $&figure"
end
.endc
.end
