* strip_tau: PH2 time constant of the drawn strip alone, 30 nA uniform light with a 20% step
.include photodiode.sp
.include ../cells/cgm_bias.sp
.include supplies.sp

xbias vtau vstd vcg low low vddd vdd vddd 0 cgm_bias

xpd7 pd7 0 photodiode light=30n after=36n tedge=5u
xpd8 pd8 0 photodiode light=30n after=36n tedge=5u
xpd9 pd9 0 photodiode light=30n after=36n tedge=5u

* dump pins read at the rail
vdump7 dump7 0 {vdd}
vdump8 dump8 0 {vdd}
vdump9 dump9 0 {vdd}

* the open diffusor ends tie to their own pixel's node, as at the row ends
xstrip pd7 pd8 pd9 d7 d7 d9 d9 vsm vh vtau vstd vcg low low low iout dump7 dump8 dump9 vdd vddd 0 strip

.control
set wr_singlescale
set wr_vecnames
* steps up to 1 us, as in the tau bench
tran 0.2u 170u 0 1u
let light = i(v.xpd8.vsense)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
wrdata strip_tau.dat light ipix7 ipix8 ipix9
.endc
.end
