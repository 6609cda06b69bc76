* bias_start: the bias with one pixel after 1 us and 1 ms supply ramps, and after en rises at a steady supply
.include photodiode.sp
.include ../cells/cgm_bias.sp
.include ../cells/pixel.sp
.include ../cells/photo_mirror.sp
.include ../cells/diffusor.sp
.include ../cells/ph2_lowpass.sp
.include ../cells/ph1_subtractor.sp
.include ../cells/readout.sp
.param ramp=1u enlow=0 enrise=60u

* The bias has a supply source of its own, so its current is read apart from the pixel's light
* copies. Both ramp together in twenty straight pieces, whose corners hold the timestep near ramp/20.
vdd vdd 0 dc {vdd} pwl(0 0
+ {0.05*ramp} {0.05*vdd} {0.1*ramp} {0.1*vdd} {0.15*ramp} {0.15*vdd} {0.2*ramp} {0.2*vdd} {0.25*ramp} {0.25*vdd}
+ {0.3*ramp} {0.3*vdd} {0.35*ramp} {0.35*vdd} {0.4*ramp} {0.4*vdd} {0.45*ramp} {0.45*vdd} {0.5*ramp} {0.5*vdd}
+ {0.55*ramp} {0.55*vdd} {0.6*ramp} {0.6*vdd} {0.65*ramp} {0.65*vdd} {0.7*ramp} {0.7*vdd} {0.75*ramp} {0.75*vdd}
+ {0.8*ramp} {0.8*vdd} {0.85*ramp} {0.85*vdd} {0.9*ramp} {0.9*vdd} {0.95*ramp} {0.95*vdd} {1*ramp} {1*vdd})
ebias vbias 0 vdd 0 1
vbias vbias biasvdd 0
vddd vddd 0 dc {vddd} pwl(0 0 {ramp} {vddd})
* en follows vddd, or stays low until enrise and then rises in 100 ns
ven en 0 dc {vddd} pwl(0 0 {ramp} {vddd*(1-enlow)} {enrise} {vddd*(1-enlow)} {enrise+100n} {vddd})
vsel0 sel0 0 0
vsel1 sel1 0 0

xbias vtau vstd vcg sel0 sel1 en biasvdd vddd 0 cgm_bias

* one pixel at 30 nA, its diffusor ends on its own node, its dump pin on the rail
vsm vsm 0 0.25
vh vh 0 0.25
vlow low 0 0
xpd pd 0 photodiode light=30n after=30n
xpixel pd dnode dnode dnode vsm vh vtau vstd vcg low iout dump vdd vddd 0 pixel
vdump dump 0 dc {vdd} pwl(0 0 {ramp} {vdd})
viout iout 0 dc 0.6 pwl(0 0 {ramp} 0.6)

btemperature temperature 0 v=temper

.control
set wr_singlescale
set wr_vecnames

* TT of the photodiode's area junction is held at zero, as in the row's startup bench, because its
* charge step stalls the 1 ms ramp; reset drops the model change and the save list, so both follow it

* 1 us ramp
alterparam ramp=1u
alterparam enlow=0
reset
altermod darea tt=0
save vdd en vbias#branch xbias.degen @n.xbias.xunit.nsg13_lv_pmos[ids]
save @n.xbias.xinject.nsg13_lv_pmos[ids] @n.xbias.xsensedown.xf1.nsg13_lv_nmos[ids]
tran 0.1u 60u 0 0.2u uic
let iref = abs(@n.xbias.xunit.nsg13_lv_pmos[ids])
let vr = v(vdd) - v(xbias.degen)
let ibias = i(vbias)
let istart = abs(@n.xbias.xinject.nsg13_lv_pmos[ids]) + abs(@n.xbias.xsensedown.xf1.nsg13_lv_nmos[ids])
wrdata bias_start_fast.dat vdd en iref vr ibias istart

* 1 ms ramp. The PWL of en needs rising times, so its rise moves past the record.
alterparam ramp=1m
alterparam enlow=0
alterparam enrise=2m
reset
altermod darea tt=0
save vdd en vbias#branch xbias.degen @n.xbias.xunit.nsg13_lv_pmos[ids]
save @n.xbias.xinject.nsg13_lv_pmos[ids] @n.xbias.xsensedown.xf1.nsg13_lv_nmos[ids]
tran 0.1u 1.06m 0 1u uic
let iref = abs(@n.xbias.xunit.nsg13_lv_pmos[ids])
let vr = v(vdd) - v(xbias.degen)
let ibias = i(vbias)
let istart = abs(@n.xbias.xinject.nsg13_lv_pmos[ids]) + abs(@n.xbias.xsensedown.xf1.nsg13_lv_nmos[ids])
wrdata bias_start_slow.dat vdd en iref vr ibias istart

* en rises at 60 us
alterparam ramp=1u
alterparam enlow=1
alterparam enrise=60u
reset
altermod darea tt=0
save vdd en vbias#branch xbias.degen @n.xbias.xunit.nsg13_lv_pmos[ids]
save @n.xbias.xinject.nsg13_lv_pmos[ids] @n.xbias.xsensedown.xf1.nsg13_lv_nmos[ids]
tran 0.1u 160u 0 0.2u uic
let iref = abs(@n.xbias.xunit.nsg13_lv_pmos[ids])
let vr = v(vdd) - v(xbias.degen)
let ibias = i(vbias)
let istart = abs(@n.xbias.xinject.nsg13_lv_pmos[ids]) + abs(@n.xbias.xsensedown.xf1.nsg13_lv_nmos[ids])
wrdata bias_start_enable.dat vdd en iref vr ibias istart

.endc
.end
