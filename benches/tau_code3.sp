* tau_code3: PH2 time constant on the row at time-constant code 3, a 20% uniform light step at five levels
.include lit_row.sp
.param light=30n
.include supplies.sp

* strip pixels read on their dump pins
vdump7 dump7 0 {vdd}
vdump8 dump8 0 {vdd}
vdump9 dump9 0 {vdd}

* tau_sel0, tau_sel1 and en on the last line of pins
xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ vdd vdd vdd vdd vdd vdd vdd dump7 dump8 dump9 vdd vdd vdd vdd vdd vdd
+ vddd vddd vddd
+ lit_row left={light} right={light} step=1.2 tedge=5u

* each record runs to about eight of this code's time constant at the slow corner
.control
set wr_singlescale
set wr_vecnames
foreach level 3n 10n 30n 100n 300n
  alterparam light=$level
  reset
  tran 0.8u 850u
  let light = i(v.xlit.xpd8.vsense)
  let ipix7 = -i(vdump7)
  let ipix8 = -i(vdump8)
  let ipix9 = -i(vdump9)
  wrdata tau_code3_{$level}.dat light ipix7 ipix8 ipix9
end
.endc
.end
