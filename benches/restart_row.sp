* restart_row: the row for the restart and brown-out benches, which set the light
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
