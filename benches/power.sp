* power: whole row of schematic pixels at 30 nA uniform, pixel 8 on the bus
.include photodiode.sp
.include ../cells/row_schematic.sp
.include supplies.sp

vsel sel 0 {vddd}

xpd0  pd0  0 photodiode light=30n after=30n
xpd1  pd1  0 photodiode light=30n after=30n
xpd2  pd2  0 photodiode light=30n after=30n
xpd3  pd3  0 photodiode light=30n after=30n
xpd4  pd4  0 photodiode light=30n after=30n
xpd5  pd5  0 photodiode light=30n after=30n
xpd6  pd6  0 photodiode light=30n after=30n
xpd7  pd7  0 photodiode light=30n after=30n
xpd8  pd8  0 photodiode light=30n after=30n
xpd9  pd9  0 photodiode light=30n after=30n
xpd10 pd10 0 photodiode light=30n after=30n
xpd11 pd11 0 photodiode light=30n after=30n
xpd12 pd12 0 photodiode light=30n after=30n
xpd13 pd13 0 photodiode light=30n after=30n
xpd14 pd14 0 photodiode light=30n after=30n
xpd15 pd15 0 photodiode light=30n after=30n

* the dump pins go to vdd, as on a chip
xrow vdd vddd 0 vsm vh iout
+ low low low low low low low low sel low low low low low low low
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low low vddd row_schematic

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 10u
let ivdd = -i(vdd)
let ivddd = -i(vddd) - i(vsel)
let vdd = v(vdd)
let vddd = v(vddd)
wrdata power.dat vdd ivdd vddd ivddd
.endc
.end
