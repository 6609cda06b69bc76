* restart_events: records after en rises and after a code change
* KLU stops the row with 'timestep too small' at a photodiode junction just after en falls, where
* the default sparse solver goes on.
.option sparse

.control
set wr_singlescale
set wr_vecnames

* reset drops the save list and any model change, so both follow each reset

* en low from 5 us to 55 us. The row's operating point with en low reaches ngspice only through
* the transient fallback, so the record starts enabled and holds en low for 50 us.
alterparam enfall=5u
alterparam enrise=55u
reset
save vdd xlit.xrow.xbias.degen vreplica#branch vdump7#branch vdump8#branch vdump9#branch
* steps up to 1 us, which moves the settling times by about half a microsecond
tran 0.2u 235u 0 1u
let iref = i(vreplica)
let vr = v(vdd) - v(xlit.xrow.xbias.degen)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
wrdata restart_enable.dat vdd iref vr ipix7 ipix8 ipix9

* code 0 to 3 at 5 us and back at 35 us
alterparam enfall=1
alterparam enrise=2
alterparam codeup=5u
alterparam codedown=35u
reset
save vprobetau#branch
tran 0.1u 60u
let iunit = i(vprobetau)
wrdata restart_code.dat iunit
.endc
