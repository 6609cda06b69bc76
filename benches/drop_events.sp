* drop_events: the record of en dropped for 10 us while running
* KLU stops the row with 'timestep too small' at a photodiode junction just after en falls, where
* the default sparse solver goes on.
.option sparse

.control
set wr_singlescale
set wr_vecnames

* en dropped from 10 us to 20 us while running
alterparam enfall=10u
alterparam enrise=20u
reset
save vdd xlit.xrow.xbias.degen vreplica#branch vdump7#branch vdump8#branch vdump9#branch
* steps up to 1 us, which moves the settling times by about half a microsecond
tran 0.2u 200u 0 1u
let iref = i(vreplica)
let vr = v(vdd) - v(xlit.xrow.xbias.degen)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
wrdata restart_drop.dat vdd iref vr ipix7 ipix8 ipix9
.endc
