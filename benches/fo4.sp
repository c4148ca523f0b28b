* Delay and energy of the XOR cells at FO4
.include sg13g2_stdcell.spice

* side inputs of the load copies, 1 for high; the run takes the heavier state
* first and then repeats with the other
.param kim22_side=0 xor2_side=1 kit_xor2_side=1 kk14_side=0 kn17_side=1 kim19_side=1 xor2tg_side=0

* supplies, one for each cell and one for each cell's drivers
vkim22_vdd kim22_vdd 0 {vdd}
vkim22_drv kim22_drv 0 {vdd}
vxor2_vdd xor2_vdd 0 {vdd}
vxor2_drv xor2_drv 0 {vdd}
vkit_xor2_vdd kit_xor2_vdd 0 {vdd}
vkit_xor2_drv kit_xor2_drv 0 {vdd}
vkk14_vdd kk14_vdd 0 {vdd}
vkk14_drv kk14_drv 0 {vdd}
vkn17_vdd kn17_vdd 0 {vdd}
vkn17_drv kn17_drv 0 {vdd}
vkim19_vdd kim19_vdd 0 {vdd}
vkim19_drv kim19_drv 0 {vdd}
vxor2tg_vdd xor2tg_vdd 0 {vdd}
vxor2tg_drv xor2tg_drv 0 {vdd}
vref_drv ref_drv 0 {vdd}
vload vload 0 {vdd}
vkim22_side kim22_side 0 {kim22_side * vdd}
vxor2_side xor2_side 0 {xor2_side * vdd}
vkit_xor2_side kit_xor2_side 0 {kit_xor2_side * vdd}
vkk14_side kk14_side 0 {kk14_side * vdd}
vkn17_side kn17_side 0 {kn17_side * vdd}
vkim19_side kim19_side 0 {kim19_side * vdd}
vxor2tg_side xor2tg_side 0 {xor2tg_side * vdd}

* ideal ramps, 0 to 1, scaled to vdd
* AB goes 00 10 11 01 00 01 11 10 00, one edge each 2 ns from 0.5 ns, so each input
* toggles both ways with the other at 0 and at 1, and X rises on the odd edges
vsa sa 0 pwl(0 0 0.5n 0 0.55n 1 4.5n 1 4.55n 0 10.5n 0 10.55n 1 14.5n 1 14.55n 0)
vsb sb 0 pwl(0 0 2.5n 0 2.55n 1 6.5n 1 6.55n 0 8.5n 0 8.55n 1 12.5n 1 12.55n 0)
ea ina 0 sa 0 {vdd}
eb inb 0 sb 0 {vdd}

* drivers with no cell, for the drivers' own energy
xref_da ref_a ina ref_drv 0 sg13g2_buf_2
xref_db ref_b inb ref_drv 0 sg13g2_buf_2

* xk_xorxnor2_kim22_1
xkim22_da kim22_da ina kim22_drv 0 sg13g2_buf_2
xkim22_db kim22_db inb kim22_drv 0 sg13g2_buf_2
vkim22_ia kim22_da kim22_a 0
vkim22_ib kim22_db kim22_b 0
xkim22 kim22_a kim22_b kim22_x kim22_xn kim22_vdd 0 xk_xorxnor2_kim22_1
* B low loads more: P2 then joins each load's A to its own X
xkim22_x1 kim22_x kim22_side kim22_x1_x kim22_x1_xn vload 0 xk_xorxnor2_kim22_1
xkim22_x2 kim22_x kim22_side kim22_x2_x kim22_x2_xn vload 0 xk_xorxnor2_kim22_1
xkim22_x3 kim22_x kim22_side kim22_x3_x kim22_x3_xn vload 0 xk_xorxnor2_kim22_1
xkim22_x4 kim22_x kim22_side kim22_x4_x kim22_x4_xn vload 0 xk_xorxnor2_kim22_1
xkim22_xn1 kim22_xn kim22_side kim22_xn1_x kim22_xn1_xn vload 0 xk_xorxnor2_kim22_1
xkim22_xn2 kim22_xn kim22_side kim22_xn2_x kim22_xn2_xn vload 0 xk_xorxnor2_kim22_1
xkim22_xn3 kim22_xn kim22_side kim22_xn3_x kim22_xn3_xn vload 0 xk_xorxnor2_kim22_1
xkim22_xn4 kim22_xn kim22_side kim22_xn4_x kim22_xn4_xn vload 0 xk_xorxnor2_kim22_1

* xk_xor2_1
xxor2_da xor2_da ina xor2_drv 0 sg13g2_buf_2
xxor2_db xor2_db inb xor2_drv 0 sg13g2_buf_2
vxor2_ia xor2_da xor2_a 0
vxor2_ib xor2_db xor2_b 0
xxor2 xor2_a xor2_b xor2_x xor2_vdd 0 xk_xor2_1
* B high loads more
xxor2_x1 xor2_x xor2_side xor2_x1_x vload 0 xk_xor2_1
xxor2_x2 xor2_x xor2_side xor2_x2_x vload 0 xk_xor2_1
xxor2_x3 xor2_x xor2_side xor2_x3_x vload 0 xk_xor2_1
xxor2_x4 xor2_x xor2_side xor2_x4_x vload 0 xk_xor2_1

* xk_xorxnor2_kk14_1
xkk14_da kk14_da ina kk14_drv 0 sg13g2_buf_2
xkk14_db kk14_db inb kk14_drv 0 sg13g2_buf_2
vkk14_ia kk14_da kk14_a 0
vkk14_ib kk14_db kk14_b 0
xkk14 kk14_a kk14_b kk14_x kk14_xn kk14_vdd 0 xk_xorxnor2_kk14_1
* A drives only gates, so B's level hardly matters; B low
xkk14_x1 kk14_x kk14_side kk14_x1_x kk14_x1_xn vload 0 xk_xorxnor2_kk14_1
xkk14_x2 kk14_x kk14_side kk14_x2_x kk14_x2_xn vload 0 xk_xorxnor2_kk14_1
xkk14_x3 kk14_x kk14_side kk14_x3_x kk14_x3_xn vload 0 xk_xorxnor2_kk14_1
xkk14_x4 kk14_x kk14_side kk14_x4_x kk14_x4_xn vload 0 xk_xorxnor2_kk14_1
xkk14_xn1 kk14_xn kk14_side kk14_xn1_x kk14_xn1_xn vload 0 xk_xorxnor2_kk14_1
xkk14_xn2 kk14_xn kk14_side kk14_xn2_x kk14_xn2_xn vload 0 xk_xorxnor2_kk14_1
xkk14_xn3 kk14_xn kk14_side kk14_xn3_x kk14_xn3_xn vload 0 xk_xorxnor2_kk14_1
xkk14_xn4 kk14_xn kk14_side kk14_xn4_x kk14_xn4_xn vload 0 xk_xorxnor2_kk14_1

* xk_xorxnor2_kn17_1
xkn17_da kn17_da ina kn17_drv 0 sg13g2_buf_2
xkn17_db kn17_db inb kn17_drv 0 sg13g2_buf_2
vkn17_ia kn17_da kn17_a 0
vkn17_ib kn17_db kn17_b 0
xkn17 kn17_a kn17_b kn17_x kn17_xn kn17_vdd 0 xk_xorxnor2_kn17_1
* B high loads more: N2 then joins each load's A to its own XN
xkn17_x1 kn17_x kn17_side kn17_x1_x kn17_x1_xn vload 0 xk_xorxnor2_kn17_1
xkn17_x2 kn17_x kn17_side kn17_x2_x kn17_x2_xn vload 0 xk_xorxnor2_kn17_1
xkn17_x3 kn17_x kn17_side kn17_x3_x kn17_x3_xn vload 0 xk_xorxnor2_kn17_1
xkn17_x4 kn17_x kn17_side kn17_x4_x kn17_x4_xn vload 0 xk_xorxnor2_kn17_1
xkn17_xn1 kn17_xn kn17_side kn17_xn1_x kn17_xn1_xn vload 0 xk_xorxnor2_kn17_1
xkn17_xn2 kn17_xn kn17_side kn17_xn2_x kn17_xn2_xn vload 0 xk_xorxnor2_kn17_1
xkn17_xn3 kn17_xn kn17_side kn17_xn3_x kn17_xn3_xn vload 0 xk_xorxnor2_kn17_1
xkn17_xn4 kn17_xn kn17_side kn17_xn4_x kn17_xn4_xn vload 0 xk_xorxnor2_kn17_1

* xk_xorxnor2_kim19_1
xkim19_da kim19_da ina kim19_drv 0 sg13g2_buf_2
xkim19_db kim19_db inb kim19_drv 0 sg13g2_buf_2
vkim19_ia kim19_da kim19_a 0
vkim19_ib kim19_db kim19_b 0
xkim19 kim19_a kim19_b kim19_x kim19_xn kim19_vdd 0 xk_xorxnor2_kim19_1
* B high loads more: N2 then joins each load's A to its own F
xkim19_x1 kim19_x kim19_side kim19_x1_x kim19_x1_xn vload 0 xk_xorxnor2_kim19_1
xkim19_x2 kim19_x kim19_side kim19_x2_x kim19_x2_xn vload 0 xk_xorxnor2_kim19_1
xkim19_x3 kim19_x kim19_side kim19_x3_x kim19_x3_xn vload 0 xk_xorxnor2_kim19_1
xkim19_x4 kim19_x kim19_side kim19_x4_x kim19_x4_xn vload 0 xk_xorxnor2_kim19_1
xkim19_xn1 kim19_xn kim19_side kim19_xn1_x kim19_xn1_xn vload 0 xk_xorxnor2_kim19_1
xkim19_xn2 kim19_xn kim19_side kim19_xn2_x kim19_xn2_xn vload 0 xk_xorxnor2_kim19_1
xkim19_xn3 kim19_xn kim19_side kim19_xn3_x kim19_xn3_xn vload 0 xk_xorxnor2_kim19_1
xkim19_xn4 kim19_xn kim19_side kim19_xn4_x kim19_xn4_xn vload 0 xk_xorxnor2_kim19_1

* xk_xor2tg_1
xxor2tg_da xor2tg_da ina xor2tg_drv 0 sg13g2_buf_2
xxor2tg_db xor2tg_db inb xor2tg_drv 0 sg13g2_buf_2
vxor2tg_ia xor2tg_da xor2tg_a 0
vxor2tg_ib xor2tg_db xor2tg_b 0
xxor2tg xor2tg_a xor2tg_b xor2tg_x xor2tg_vdd 0 xk_xor2tg_1
* B low loads more: P2 then joins each load's A to its own X
xxor2tg_x1 xor2tg_x xor2tg_side xor2tg_x1_x vload 0 xk_xor2tg_1
xxor2tg_x2 xor2tg_x xor2tg_side xor2tg_x2_x vload 0 xk_xor2tg_1
xxor2tg_x3 xor2tg_x xor2tg_side xor2tg_x3_x vload 0 xk_xor2tg_1
xxor2tg_x4 xor2tg_x xor2tg_side xor2tg_x4_x vload 0 xk_xor2tg_1

* sg13g2_xor2_1
xkit_xor2_da kit_xor2_da ina kit_xor2_drv 0 sg13g2_buf_2
xkit_xor2_db kit_xor2_db inb kit_xor2_drv 0 sg13g2_buf_2
vkit_xor2_ia kit_xor2_da kit_xor2_a 0
vkit_xor2_ib kit_xor2_db kit_xor2_b 0
xkit_xor2 kit_xor2_x kit_xor2_a kit_xor2_b kit_xor2_vdd 0 sg13g2_xor2_1
* B high loads more by delay, though by under 1%
xkit_xor2_x1 kit_xor2_x1_x kit_xor2_x kit_xor2_side vload 0 sg13g2_xor2_1
xkit_xor2_x2 kit_xor2_x2_x kit_xor2_x kit_xor2_side vload 0 sg13g2_xor2_1
xkit_xor2_x3 kit_xor2_x3_x kit_xor2_x kit_xor2_side vload 0 sg13g2_xor2_1
xkit_xor2_x4 kit_xor2_x4_x kit_xor2_x kit_xor2_side vload 0 sg13g2_xor2_1

.control
set cells = ( kim22 xor2 kit_xor2 kk14 kn17 kim19 xor2tg )
set outputs = ( kim22_x kim22_xn xor2_x kit_xor2_x kk14_x kk14_xn kn17_x kn17_xn kim19_x kim19_xn xor2tg_x )
set owners = ( kim22 kim22 xor2 kit_xor2 kk14 kk14 kn17 kn17 kim19 kim19 xor2tg )
set x_senses = ( rise fall rise fall rise fall rise fall )
set xn_senses = ( fall rise fall rise fall rise fall rise )
* 1 for an XNOR output
set inverted = ( 0 1 0 0 0 1 0 1 0 1 0 )
set pins = ( a b a b b a b a )
set pin_senses = ( rise rise fall fall rise rise fall fall )

* heavier load state first, then the other
let pass = 0
while pass < 2
  if pass = 1
    alterparam kim22_side = 1
    alterparam xor2_side = 0
    alterparam kit_xor2_side = 0
    alterparam kk14_side = 1
    alterparam kn17_side = 0
    alterparam kim19_side = 0
    alterparam xor2tg_side = 1
    reset
  end
  tran 20p 16.5n
  let supply = v(kim22_vdd)[0]
  let half = supply / 2
  foreach cell $cells
    let tp_$cell = 0
    let missed_$cell = 0
  end

  * delays, each the mean of the four arcs that move the output that way
  let j = 1
  while j <= 11
    set out = $outputs[$&j]
    set owner = $owners[$&j]
    if $inverted[$&j] = 1
      set out_senses = ( $xn_senses )
    else
      set out_senses = ( $x_senses )
    end
    let plh_pin = 0
    let phl_pin = 0
    let plh_buf = 0
    let phl_buf = 0
    let slowest = 0
    let missed = 0
    let k = 1
    while k <= 8
      set pin = $pins[$&k]
      set pin_sense = $pin_senses[$&k]
      set out_sense = $out_senses[$&k]
      let start = 0.5e-9 + (k - 1) * 2e-9
      let middle = start + 25e-12
      * an output that does not cross within its 2 ns keeps the negative value set here
      let from_pin = -1
      let from_buf = -1
      meas tran from_pin trig v($owner[1]_$pin) val=$&half td=$&start $pin_sense=1 targ v($out) val=$&half td=$&start $out_sense=1
      meas tran from_buf trig at=$&middle targ v($out) val=$&half td=$&start $out_sense=1
      if from_pin < 0 | from_buf < 0
        let missed = 1
        let missed_$owner = 1
      end
      strcmp differs $out_sense rise
      if $differs = 0
        let plh_pin = plh_pin + from_pin / 4
        let plh_buf = plh_buf + from_buf / 4
      else
        let phl_pin = phl_pin + from_pin / 4
        let phl_buf = phl_buf + from_buf / 4
      end
      * slowest arc from the driver's input
      let slowest = (slowest + from_buf + abs(slowest - from_buf)) / 2
      let k = k + 1
    end
    let tavg_pin = (plh_pin + phl_pin) / 2
    let tavg_buf = (plh_buf + phl_buf) / 2
    * the cell's delay is that of its later output
    let tp_$owner = (tp_$owner + tavg_buf + abs(tp_$owner - tavg_buf)) / 2
    if pass = 0
      set name = $out
    else
      set name = "$out[1]_light"
    end
    if missed = 1
      echo "$name[1]: an edge does not cross half the supply within its 2 ns, so no delay is given"
    else
      let figure = plh_pin * 1e12
      echo "$name[1]_tplh_pin_ps = $&figure"
      let figure = phl_pin * 1e12
      echo "$name[1]_tphl_pin_ps = $&figure"
      let figure = tavg_pin * 1e12
      echo "$name[1]_tavg_pin_ps = $&figure"
      let figure = plh_buf * 1e12
      echo "$name[1]_tplh_buf_ps = $&figure"
      let figure = phl_buf * 1e12
      echo "$name[1]_tphl_buf_ps = $&figure"
      let figure = tavg_buf * 1e12
      echo "$name[1]_tavg_buf_ps = $&figure"
      let figure = slowest * 1e12
      echo "$name[1]_tmax_buf_ps = $&figure"
    end
    let j = j + 1
  end

  * energy per input transition over the eight edges
  meas tran q_ref integ i(vref_drv) from=0.4n to=16.5n
  foreach cell $cells
    meas tran q_cell integ i(v$cell[1]_vdd) from=0.4n to=16.5n
    meas tran q_drv integ i(v$cell[1]_drv) from=0.4n to=16.5n
    let e_cell = -supply * q_cell / 8
    let e_drv = -supply * (q_drv - q_ref) / 8
    let energy = e_cell + e_drv

    * second method: VDD times the charge into each pin on its rising edges
    meas tran q_a_rise1 integ i(v$cell[1]_ia) from=0.5n to=2.5n
    meas tran q_a_rise2 integ i(v$cell[1]_ia) from=10.5n to=12.5n
    meas tran q_b_rise1 integ i(v$cell[1]_ib) from=2.5n to=4.5n
    meas tran q_b_rise2 integ i(v$cell[1]_ib) from=8.5n to=10.5n
    let e_rise = e_cell + supply * (q_a_rise1 + q_a_rise2 + q_b_rise1 + q_b_rise2) / 8

    * and over all the time each pin is high, because a pin held high feeds the
    * pass devices on the other input's edges
    meas tran q_a_high1 integ i(v$cell[1]_ia) from=0.5n to=4.5n
    meas tran q_a_high2 integ i(v$cell[1]_ia) from=10.5n to=14.5n
    meas tran q_b_high1 integ i(v$cell[1]_ib) from=2.5n to=6.5n
    meas tran q_b_high2 integ i(v$cell[1]_ib) from=8.5n to=12.5n
    let e_high = e_cell + supply * (q_a_high1 + q_a_high2 + q_b_high1 + q_b_high2) / 8

    * PDP from the mean power over the 16 ns of edges
    let tp = tp_$cell
    let pdp = energy * 8 / 16e-9 * tp
    let edp = pdp * tp
    if pass = 0
      set name = $cell
    else
      set name = "$cell[1]_light"
    end
    let figure = energy * 1e15
    echo "$name[1]_energy_fj = $&figure"
    let figure = e_cell * 1e15
    echo "$name[1]_energy_cell_fj = $&figure"
    let figure = e_drv * 1e15
    echo "$name[1]_energy_drv_fj = $&figure"
    let figure = e_rise * 1e15
    echo "$name[1]_energy_rise_charge_fj = $&figure"
    let figure = e_high * 1e15
    echo "$name[1]_energy_high_charge_fj = $&figure"
    if missed_$cell = 0
      let figure = tp * 1e12
      echo "$name[1]_tp_ps = $&figure"
      let figure = pdp * 1e15
      echo "$name[1]_pdp_fj = $&figure"
      let figure = edp * 1e27
      echo "$name[1]_edp_fj_ps = $&figure"
    end
  end
  let pass = pass + 1
end
.endc
.end
