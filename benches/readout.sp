* readout: gain, weights and NMOS operating points of pixel 6 in uniform light
.include lit_row.sp
.param light=30n
.include supplies.sp

* pixel 6 is a schematic pixel beside the strip, so its device currents can be probed
vdump6 dump6 0 {vdd}

xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ vdd vdd vdd vdd vdd vdd dump6 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low low vddd
+ lit_row left={light} right={light} step=1

btemperature temperature 0 v=temper

.control
set num_threads=1
foreach level 3n 30n 300n
  alterparam light=$level
  reset
  op
  let ut = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19

  * gain of the x5 mirror and the two weights
  let ph1_na = @n.xlit.xrow.xp6.xph1.xout.xtop.nsg13_lv_nmos[ids] * 1e9
  let input_na = @n.xlit.xrow.xp6.xph2.xflipdiode.xtop.nsg13_lv_nmos[ids] * 1e9
  let h_na = (@n.xlit.xrow.xp6.xdiff.xhdiode1.xtop.nsg13_lv_nmos[ids] + @n.xlit.xrow.xp6.xdiff.xhdiode2.xtop.nsg13_lv_nmos[ids]) * 1e9
  let gain = -i(vdump6) * 1e9 / ph1_na
  * the diffusor takes two copies of the input, so its H diodes carry twice H
  let a = @n.xlit.xrow.xp6.xph1.xsinkh.xtop.nsg13_lv_nmos[ids] * 1e9 / (h_na / 2)
  let k = @n.xlit.xrow.xp6.xph1.xsinkl.xtop.nsg13_lv_nmos[ids] * 1e9 / input_na
  print gain a k ph1_na input_na h_na

  * NMOS diode gates: PH1, H, k*L, the PH2 input flip and its shift
  let diode_gate_v = vector(5)
  let diode_gate_v[0] = v(xlit.xrow.xp6.pgate)
  let diode_gate_v[1] = v(xlit.xrow.xp6.hgate)
  let diode_gate_v[2] = v(xlit.xrow.xp6.lgate)
  let diode_gate_v[3] = v(xlit.xrow.xp6.ph2)
  let diode_gate_v[4] = v(xlit.xrow.xp6.xph2.nshift)
  let diode_gate_{$level}_mv = minimum(diode_gate_v) * 1e3
  let diode_gate_{$level}_ut = minimum(diode_gate_v) / ut

  * inner nodes of the pixel's self-cascode units; the five readout copies are alike, so one stands for all
  let inner_v = vector(11)
  let inner_v[0] = v(xlit.xrow.xp6.xph1.xout.inner)
  let inner_v[1] = v(xlit.xrow.xp6.xread.xcopy1.inner)
  let inner_v[2] = v(xlit.xrow.xp6.xph1.xsinkh.inner)
  let inner_v[3] = v(xlit.xrow.xp6.xph1.xsinkl.inner)
  let inner_v[4] = v(xlit.xrow.xp6.xdiff.xhdiode1.inner)
  let inner_v[5] = v(xlit.xrow.xp6.xdiff.xhdiode2.inner)
  let inner_v[6] = v(xlit.xrow.xp6.xph2.xlout.inner)
  let inner_v[7] = v(xlit.xrow.xp6.xph2.xflipdiode.inner)
  let inner_v[8] = v(xlit.xrow.xp6.xph2.xflipcopy.inner)
  let inner_v[9] = v(xlit.xrow.xp6.xph2.xshiftdiode.inner)
  let inner_v[10] = v(xlit.xrow.xp6.xph2.xshiftcopy.inner)
  let inner_mv = minimum(inner_v) * 1e3
  let inner_ut = minimum(inner_v) / ut
  let ph1_inner_mv = inner_v[0] * 1e3
  let copy_inner_mv = inner_v[1] * 1e3
  print diode_gate_{$level}_mv diode_gate_{$level}_ut inner_mv inner_ut ph1_inner_mv copy_inner_mv
end
.endc
.end
