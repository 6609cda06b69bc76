* tau: PH2 time constant from a 20% uniform light step at five levels
.include lit_row.sp
.param light=30n
.include supplies.sp

* strip pixels read on their dump pins
vdump7 dump7 0 {vdd}
vdump8 dump8 0 {vdd}
vdump9 dump9 0 {vdd}

xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ vdd vdd vdd vdd vdd vdd vdd dump7 dump8 dump9 vdd vdd vdd vdd vdd vdd
+ low low vddd
+ lit_row left={light} right={light} step=1.2 tedge=5u

.control
set wr_singlescale
set wr_vecnames
* steps up to 1 us: the fits read the same within 0.2% on half the run time
foreach level 3n 10n 30n 100n 300n
  alterparam light=$level
  reset
  tran 0.2u 170u 0 1u
  let light = i(v.xlit.xpd8.vsense)
  let ipix7 = -i(vdump7)
  let ipix8 = -i(vdump8)
  let ipix9 = -i(vdump9)
  wrdata tau_{$level}.dat light ipix7 ipix8 ipix9
  meas tran ph1_node_min_v min v(xlit.xrow.xp6.ph1) from=1u to=170u
end
.endc
.end
