* mismatch: 30 nA uniform with a 20% step, all sixteen dump pins in one run
.include lit_row.sp
.include supplies.sp

vdump0 dump0 0 {vdd}
vdump1 dump1 0 {vdd}
vdump2 dump2 0 {vdd}
vdump3 dump3 0 {vdd}
vdump4 dump4 0 {vdd}
vdump5 dump5 0 {vdd}
vdump6 dump6 0 {vdd}
vdump7 dump7 0 {vdd}
vdump8 dump8 0 {vdd}
vdump9 dump9 0 {vdd}
vdump10 dump10 0 {vdd}
vdump11 dump11 0 {vdd}
vdump12 dump12 0 {vdd}
vdump13 dump13 0 {vdd}
vdump14 dump14 0 {vdd}
vdump15 dump15 0 {vdd}

xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ dump0 dump1 dump2 dump3 dump4 dump5 dump6 dump7
+ dump8 dump9 dump10 dump11 dump12 dump13 dump14 dump15
+ low low vddd
+ lit_row left=30n right=30n step=1.2 tedge=5u

.control
set wr_singlescale
set wr_vecnames
* steps up to 1 us, as in the tau bench
tran 0.2u 170u 0 1u
let light = i(v.xlit.xpd8.vsense)
let ipix0 = -i(vdump0)
let ipix1 = -i(vdump1)
let ipix2 = -i(vdump2)
let ipix3 = -i(vdump3)
let ipix4 = -i(vdump4)
let ipix5 = -i(vdump5)
let ipix6 = -i(vdump6)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
let ipix10 = -i(vdump10)
let ipix11 = -i(vdump11)
let ipix12 = -i(vdump12)
let ipix13 = -i(vdump13)
let ipix14 = -i(vdump14)
let ipix15 = -i(vdump15)
wrdata mismatch.dat light ipix0 ipix1 ipix2 ipix3 ipix4 ipix5 ipix6 ipix7 ipix8 ipix9 ipix10 ipix11 ipix12 ipix13 ipix14 ipix15
.endc
.end
