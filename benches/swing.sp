* Output levels of the XOR cells at FO4, 2 ns after each edge and at DC
.include sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vload vload 0 {vdd}

* ideal ramps, 0 to 1, scaled to vdd
* AB goes 00 10 11 01 00 01 11 10 00, one edge each 2.5 ns from 0.5 ns, so each
* state is reached once by each input, and A and B differ after the odd edges
vsa sa 0 pwl(0 0 0.5n 0 0.55n 1 5.5n 1 5.55n 0 13n 0 13.05n 1 18n 1 18.05n 0)
vsb sb 0 pwl(0 0 3n 0 3.05n 1 8n 1 8.05n 0 10.5n 0 10.55n 1 15.5n 1 15.55n 0)
ea ina 0 sa 0 {vdd}
eb inb 0 sb 0 {vdd}

* xk_xorxnor2_kim22_1
xkim22_da kim22_a ina vdrv 0 sg13g2_buf_2
xkim22_db kim22_b inb vdrv 0 sg13g2_buf_2
xkim22 kim22_a kim22_b kim22_x kim22_xn vdd 0 xk_xorxnor2_kim22_1
* load B held low, the heavier state: P2 then joins each load's A to its own X
xkim22_x1 kim22_x 0 kim22_x1_x kim22_x1_xn vload 0 xk_xorxnor2_kim22_1
xkim22_x2 kim22_x 0 kim22_x2_x kim22_x2_xn vload 0 xk_xorxnor2_kim22_1
xkim22_x3 kim22_x 0 kim22_x3_x kim22_x3_xn vload 0 xk_xorxnor2_kim22_1
xkim22_x4 kim22_x 0 kim22_x4_x kim22_x4_xn vload 0 xk_xorxnor2_kim22_1
xkim22_xn1 kim22_xn 0 kim22_xn1_x kim22_xn1_xn vload 0 xk_xorxnor2_kim22_1
xkim22_xn2 kim22_xn 0 kim22_xn2_x kim22_xn2_xn vload 0 xk_xorxnor2_kim22_1
xkim22_xn3 kim22_xn 0 kim22_xn3_x kim22_xn3_xn vload 0 xk_xorxnor2_kim22_1
xkim22_xn4 kim22_xn 0 kim22_xn4_x kim22_xn4_xn vload 0 xk_xorxnor2_kim22_1

* xk_xorxnor2_kk14_1
xkk14_da kk14_a ina vdrv 0 sg13g2_buf_2
xkk14_db kk14_b inb vdrv 0 sg13g2_buf_2
xkk14 kk14_a kk14_b kk14_x kk14_xn vdd 0 xk_xorxnor2_kk14_1
* load A drives only gates, so B's level hardly matters; B low
xkk14_x1 kk14_x 0 kk14_x1_x kk14_x1_xn vload 0 xk_xorxnor2_kk14_1
xkk14_x2 kk14_x 0 kk14_x2_x kk14_x2_xn vload 0 xk_xorxnor2_kk14_1
xkk14_x3 kk14_x 0 kk14_x3_x kk14_x3_xn vload 0 xk_xorxnor2_kk14_1
xkk14_x4 kk14_x 0 kk14_x4_x kk14_x4_xn vload 0 xk_xorxnor2_kk14_1
xkk14_xn1 kk14_xn 0 kk14_xn1_x kk14_xn1_xn vload 0 xk_xorxnor2_kk14_1
xkk14_xn2 kk14_xn 0 kk14_xn2_x kk14_xn2_xn vload 0 xk_xorxnor2_kk14_1
xkk14_xn3 kk14_xn 0 kk14_xn3_x kk14_xn3_xn vload 0 xk_xorxnor2_kk14_1
xkk14_xn4 kk14_xn 0 kk14_xn4_x kk14_xn4_xn vload 0 xk_xorxnor2_kk14_1

* xk_xorxnor2_kn17_1
xkn17_da kn17_a ina vdrv 0 sg13g2_buf_2
xkn17_db kn17_b inb vdrv 0 sg13g2_buf_2
xkn17 kn17_a kn17_b kn17_x kn17_xn vdd 0 xk_xorxnor2_kn17_1
* load B high loads more: N2 then joins each load's A to its own XN
xkn17_x1 kn17_x vload kn17_x1_x kn17_x1_xn vload 0 xk_xorxnor2_kn17_1
xkn17_x2 kn17_x vload kn17_x2_x kn17_x2_xn vload 0 xk_xorxnor2_kn17_1
xkn17_x3 kn17_x vload kn17_x3_x kn17_x3_xn vload 0 xk_xorxnor2_kn17_1
xkn17_x4 kn17_x vload kn17_x4_x kn17_x4_xn vload 0 xk_xorxnor2_kn17_1
xkn17_xn1 kn17_xn vload kn17_xn1_x kn17_xn1_xn vload 0 xk_xorxnor2_kn17_1
xkn17_xn2 kn17_xn vload kn17_xn2_x kn17_xn2_xn vload 0 xk_xorxnor2_kn17_1
xkn17_xn3 kn17_xn vload kn17_xn3_x kn17_xn3_xn vload 0 xk_xorxnor2_kn17_1
xkn17_xn4 kn17_xn vload kn17_xn4_x kn17_xn4_xn vload 0 xk_xorxnor2_kn17_1

* xk_xorxnor2_kim19_1
xkim19_da kim19_a ina vdrv 0 sg13g2_buf_2
xkim19_db kim19_b inb vdrv 0 sg13g2_buf_2
xkim19 kim19_a kim19_b kim19_x kim19_xn vdd 0 xk_xorxnor2_kim19_1
* load B high loads more: N2 then joins each load's A to its own F
xkim19_x1 kim19_x vload kim19_x1_x kim19_x1_xn vload 0 xk_xorxnor2_kim19_1
xkim19_x2 kim19_x vload kim19_x2_x kim19_x2_xn vload 0 xk_xorxnor2_kim19_1
xkim19_x3 kim19_x vload kim19_x3_x kim19_x3_xn vload 0 xk_xorxnor2_kim19_1
xkim19_x4 kim19_x vload kim19_x4_x kim19_x4_xn vload 0 xk_xorxnor2_kim19_1
xkim19_xn1 kim19_xn vload kim19_xn1_x kim19_xn1_xn vload 0 xk_xorxnor2_kim19_1
xkim19_xn2 kim19_xn vload kim19_xn2_x kim19_xn2_xn vload 0 xk_xorxnor2_kim19_1
xkim19_xn3 kim19_xn vload kim19_xn3_x kim19_xn3_xn vload 0 xk_xorxnor2_kim19_1
xkim19_xn4 kim19_xn vload kim19_xn4_x kim19_xn4_xn vload 0 xk_xorxnor2_kim19_1

* xk_xor2_1
xxor2_da xor2_a ina vdrv 0 sg13g2_buf_2
xxor2_db xor2_b inb vdrv 0 sg13g2_buf_2
xxor2 xor2_a xor2_b xor2_x vdd 0 xk_xor2_1
* load B held high, the heavier state
xxor2_x1 xor2_x vload xor2_x1_x vload 0 xk_xor2_1
xxor2_x2 xor2_x vload xor2_x2_x vload 0 xk_xor2_1
xxor2_x3 xor2_x vload xor2_x3_x vload 0 xk_xor2_1
xxor2_x4 xor2_x vload xor2_x4_x vload 0 xk_xor2_1

* xk_xor2tg_1
xxor2tg_da xor2tg_a ina vdrv 0 sg13g2_buf_2
xxor2tg_db xor2tg_b inb vdrv 0 sg13g2_buf_2
xxor2tg xor2tg_a xor2tg_b xor2tg_x vdd 0 xk_xor2tg_1
* load B held low, the heavier state: P2 then joins each load's A to its own X
xxor2tg_x1 xor2tg_x 0 xor2tg_x1_x vload 0 xk_xor2tg_1
xxor2tg_x2 xor2tg_x 0 xor2tg_x2_x vload 0 xk_xor2tg_1
xxor2tg_x3 xor2tg_x 0 xor2tg_x3_x vload 0 xk_xor2tg_1
xxor2tg_x4 xor2tg_x 0 xor2tg_x4_x vload 0 xk_xor2tg_1

* sg13g2_xor2_1, the reference
xkit_xor2_da kit_xor2_a ina vdrv 0 sg13g2_buf_2
xkit_xor2_db kit_xor2_b inb vdrv 0 sg13g2_buf_2
xkit_xor2 kit_xor2_x kit_xor2_a kit_xor2_b vdd 0 sg13g2_xor2_1
* load B held high, the heavier state by delay
xkit_xor2_x1 kit_xor2_x1_x kit_xor2_x vload vload 0 sg13g2_xor2_1
xkit_xor2_x2 kit_xor2_x2_x kit_xor2_x vload vload 0 sg13g2_xor2_1
xkit_xor2_x3 kit_xor2_x3_x kit_xor2_x vload vload 0 sg13g2_xor2_1
xkit_xor2_x4 kit_xor2_x4_x kit_xor2_x vload vload 0 sg13g2_xor2_1

.control
set outputs = ( kim22_x kim22_xn xor2_x kit_xor2_x kk14_x kk14_xn kn17_x kn17_xn kim19_x kim19_xn xor2tg_x )
* 1 for an XNOR output
set inverted = ( 0 1 0 0 0 1 0 1 0 1 0 )

* levels 2 ns after each edge's midpoint
tran 20p 20.1n
let supply = v(vdd)[0]
let equal = vector(4)
let unequal = vector(4)
let k = 1
while k <= 11
  set out = $outputs[$&k]
  let n = 0
  while n < 4
    let odd_edge = 2.525e-9 + n * 5e-9
    let even_edge = odd_edge + 2.5e-9
    meas tran level_unequal find v($out) at=$&odd_edge
    meas tran level_equal find v($out) at=$&even_edge
    let unequal[n] = level_unequal
    let equal[n] = level_equal
    let n = n + 1
  end
  let low_pct = 100 * vecmax(equal) / supply
  let high_pct = 100 * vecmin(unequal) / supply
  if $inverted[$&k] = 1
    let low_pct = 100 * vecmax(unequal) / supply
    let high_pct = 100 * vecmin(equal) / supply
  end
  echo "$out[1]_low_2ns_pct = $&low_pct"
  echo "$out[1]_high_2ns_pct = $&high_pct"
  let k = k + 1
end

* levels at DC, swept as AB = 00 10 01 11
dc vsa 0 1 1 vsb 0 1 1
let supply = v(vdd)[0]
let equal = vector(2)
let unequal = vector(2)
let k = 1
while k <= 11
  set out = $outputs[$&k]
  let level = v($out)
  let equal[0] = level[0]
  let equal[1] = level[3]
  let unequal[0] = level[1]
  let unequal[1] = level[2]
  let low_pct = 100 * vecmax(equal) / supply
  let high_pct = 100 * vecmin(unequal) / supply
  if $inverted[$&k] = 1
    let low_pct = 100 * vecmax(unequal) / supply
    let high_pct = 100 * vecmin(equal) / supply
  end
  echo "$out[1]_low_dc_pct = $&low_pct"
  echo "$out[1]_high_dc_pct = $&high_pct"
  let k = k + 1
end
.endc
.end
