* onset: uniform 10 to 100 nA light step, strip pixels read, then the H path on a 20% step at 3 nA
.include lit_row.sp
.param light=10n scale=10
.include supplies.sp

vdump7 dump7 0 {vdd}
vdump8 dump8 0 {vdd}
vdump9 dump9 0 {vdd}

xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ vdd vdd vdd vdd vdd vdd vdd dump7 dump8 dump9 vdd vdd vdd vdd vdd vdd
+ low low vddd
+ lit_row left={light} right={light} step={scale} tedge=5u

.control
set wr_singlescale
set wr_vecnames

* onset and spike
save v.xlit.xpd8.vsense#branch vdump7#branch vdump8#branch vdump9#branch
tran 0.2u 170u
let light = i(v.xlit.xpd8.vsense)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
wrdata onset.dat light ipix7 ipix8 ipix9

* H path against the photodiode node. The extracted strip names its labelled nets xpN_NET.
* reset drops the save list, so it is given again after it
alterparam light=3n
alterparam scale=1.2
reset
save v.xlit.xpd8.vsense#branch xlit.xrow.xstrip.xp8_hgate xlit.pd8
tran 0.1u 25u
let light = i(v.xlit.xpd8.vsense)
let hgate = v(xlit.xrow.xstrip.xp8_hgate)
let pd = v(xlit.pd8)
wrdata hpath.dat light hgate pd
.endc
.end
