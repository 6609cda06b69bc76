* edge: half row at 10 nA and half at 100 nA, steady state
.include lit_row.sp
.include supplies.sp

* the bright pixel beside the edge and the farthest bright pixel
vdump8 dump8 0 {vdd}
vdump15 dump15 0 {vdd}

xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ vdd vdd vdd vdd vdd vdd vdd vdd dump8 vdd vdd vdd vdd vdd vdd dump15
+ low low vddd
+ lit_row left=10n right=100n step=1

.control
set wr_singlescale
set wr_vecnames
tran 0.2u 20u
let ipix8 = -i(vdump8)
let ipix15 = -i(vdump15)
wrdata edge.dat ipix8 ipix15
.endc
.end
