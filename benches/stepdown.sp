* stepdown: uniform 100 to 10 nA light step, recovery of the strip pixels
.include lit_row.sp
.include supplies.sp

vdump7 dump7 0 {vdd}
vdump8 dump8 0 {vdd}
vdump9 dump9 0 {vdd}

xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ vdd vdd vdd vdd vdd vdd vdd dump7 dump8 dump9 vdd vdd vdd vdd vdd vdd
+ low low vddd
+ lit_row left=100n right=100n step=0.1 tedge=5u

.control
set wr_singlescale
set wr_vecnames
* steps up to 1 us, as in the tau bench
tran 0.2u 200u 0 1u
let light = i(v.xlit.xpd8.vsense)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
wrdata stepdown.dat light ipix7 ipix8 ipix9
.endc
.end
