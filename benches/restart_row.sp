* restart_row: the row and its records for the restart benches, which set the light
.include lit_row.sp
.param step=1 vlow=0.3
.param enfall=1 enrise=2 brownout=1 codeup=1 codedown=2

* Supplies hold their value unless brownout falls inside the record: then both fall to vlow in 50 us,
* stay there 200 us and come back over 2 ms. A fall in 10 us stopped the row at 300 nA and ff_hot with
* 'timestep too small' at a photodiode junction as the lit nodes went into forward bias. en sits on vddd, drops to 0 at enfall and rises to vddd
* at enrise, with 10 ns edges through 100 ohm. Both code pins rise at codeup
* and fall at codedown, code 0 to 3 and back.
vdd vdd 0 pwl(0 {vdd} {brownout} {vdd} {brownout+50u} {vlow} {brownout+250u} {vlow} {brownout+2.25m} {vdd})
vddd vddd 0 pwl(0 {vddd} {brownout} {vddd} {brownout+50u} {vlow} {brownout+250u} {vlow} {brownout+2.25m} {vddd})
ven ensrc vddd pwl(0 0 {enfall} 0 {enfall+10n} {-vddd} {enrise} {-vddd} {enrise+10n} 0)
ren ensrc en 100
vsel selsrc 0 pwl(0 0 {codeup} 0 {codeup+10n} {vddd} {codedown} {vddd} {codedown+10n} 0)
rsel0 selsrc sel0 100
rsel1 selsrc sel1 100

* KLU stops the row with 'timestep too small' at a photodiode junction just after en falls, where
* the default sparse solver goes on.
.option sparse

vsm vsm 0 0.25
vh vh 0 0.25
vlow low 0 0
vtia tia 0 0.6
rtia iout tia 1k
xpad iout 0 cparasitic c=200f

* strip pixels read on their dump pins, which follow vdd
vdump7 dump7 vdd 0
vdump8 dump8 vdd 0
vdump9 dump9 vdd 0

xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ vdd vdd vdd vdd vdd vdd vdd dump7 dump8 dump9 vdd vdd vdd vdd vdd vdd
+ sel0 sel1 en
+ lit_row left={light} right={light} step={step} tedge=5u

* The cell's resistor has no terminal a bench can break, so a replica of the same size sees
* the same two terminal voltages and its current is read as I_ref. Keep w and l equal to xres.
etop replicatop 0 vdd 0 1
ebottom replicabottom 0 xlit.xrow.xbias.degen 0 1
vreplica replicatop replicain 0
xreplica replicain replicabottom 0 rppd w=0.5u l=655u

* one pixel I0 unit on vtau, drain at half the supply, reads the line's settling after a code change
vprobetau probetau 0 {vdd/2}
xprobetau probetau xlit.xrow.vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
tran 0.2u 235u
let iref = i(vreplica)
let vr = v(vdd) - v(xlit.xrow.xbias.degen)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
wrdata restart_enable.dat vdd iref vr ipix7 ipix8 ipix9

* en dropped from 10 us to 20 us while running
alterparam enfall=10u
alterparam enrise=20u
reset
save vdd xlit.xrow.xbias.degen vreplica#branch vdump7#branch vdump8#branch vdump9#branch
tran 0.2u 200u
let iref = i(vreplica)
let vr = v(vdd) - v(xlit.xrow.xbias.degen)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
wrdata restart_drop.dat vdd iref vr ipix7 ipix8 ipix9

* Supplies down to 0.3 V from 60 us to 260 us, back at 2.27 ms. The photodiodes' transit time is
* held at zero, as in the start-up bench, because the brown-out takes their junctions through forward bias.
alterparam enfall=1
alterparam enrise=2
alterparam brownout=10u
reset
altermod darea tt=0
save vdd xlit.xrow.xbias.degen vreplica#branch vdump7#branch vdump8#branch vdump9#branch
tran 2u 2.45m 0 4u
let iref = i(vreplica)
let vr = v(vdd) - v(xlit.xrow.xbias.degen)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
wrdata restart_brownout.dat vdd iref vr ipix7 ipix8 ipix9
alterparam brownout=1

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
