* startup: the bias in the whole row, discharged, after 1 us and 1 ms supply ramps at 3 nA and 300 nA
.include lit_row.sp
.param light=3n ramp=1u

* The rails ramp from zero, so this deck sets its own pins rather than including supplies.sp. The
* transients start discharged with uic, and the dc values serve only the sweep of the unit copy.

* vdd ramps in twenty straight pieces, whose corners are breakpoints and hold the timestep near
* ramp/20. With longer steps on the 1 us ramp the lit photodiodes' junctions stall at ss_cold and
* 300 nA ("timestep too small") as they turn to reverse bias.
vdd vdd 0 dc {vdd} pwl(0 0
+ {0.05*ramp} {0.05*vdd} {0.1*ramp} {0.1*vdd} {0.15*ramp} {0.15*vdd} {0.2*ramp} {0.2*vdd} {0.25*ramp} {0.25*vdd}
+ {0.3*ramp} {0.3*vdd} {0.35*ramp} {0.35*vdd} {0.4*ramp} {0.4*vdd} {0.45*ramp} {0.45*vdd} {0.5*ramp} {0.5*vdd}
+ {0.55*ramp} {0.55*vdd} {0.6*ramp} {0.6*vdd} {0.65*ramp} {0.65*vdd} {0.7*ramp} {0.7*vdd} {0.75*ramp} {0.75*vdd}
+ {0.8*ramp} {0.8*vdd} {0.85*ramp} {0.85*vdd} {0.9*ramp} {0.9*vdd} {0.95*ramp} {0.95*vdd} {1*ramp} {1*vdd})
vddd vddd 0 dc {vddd} pwl(0 0 {ramp} {vddd})
vsm vsm 0 0.25
vh vh 0 0.25
vlow low 0 0
vtia tia 0 0.6
rtia iout tia 1k
xpad iout 0 cparasitic c=200f

* dump pins on the rail, as on a chip
xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low low vddd
+ lit_row left={light} right={light} step=1

* The cell's resistor has no terminal a bench can break, so a replica of the same size sees
* the same two terminal voltages and its current is read as I_ref. Keep w and l equal to xres.
etop replicatop 0 vdd 0 1
ebottom replicabottom 0 xlit.xrow.xbias.degen 0 1
vreplica replicatop replicain 0
xreplica replicain replicabottom 0 rppd w=0.5u l=655u

* A lone copy of the reference's unit device, for its specific current. Its mu Cox comes from
* the peak slope of sqrt(Id) against VSG in saturation, which includes mobility degradation and
* reads low, so ref_ic comes out on the high side. The slope factor n is taken from the peak
* of gm/Id.
vunitsource unitsource 0 {vdd}
vunitgate unitsource unitgate 0
vunitdrain unitdrain 0 {vdd/2}
xunitcopy unitdrain unitgate unitsource unitsource sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u

btemperature temperature 0 v=temper

.control
set wr_singlescale
set wr_vecnames

* ngspice gives the area junction of each photodiode (darea, in dantenna) its soft-breakdown current
* only below -3 N kT/q, where that current steps in by 10 pA at -10 C and 171 pA at 85 C and the
* stored charge TT I steps with it. A lit node at 3 nA can't be integrated across the charge step on
* the 1 ms ramp, and ngspice stops with 'timestep too small' as the reverse bias passes 93 mV at 85 C. Every
* record therefore runs with TT of darea at zero. TT I is 2 fC at 3 nA and 0.2 pC at 300 nA, and it
* is held only while a photodiode is forward biased, early in each ramp.

* fast ramps; reset drops the save list and the model change, so both follow each reset
foreach level 3n 300n
  alterparam light=$level
  alterparam ramp=1u
  reset
  altermod darea tt=0
  save vdd xlit.xrow.xbias.degen vreplica#branch temperature
  tran 0.1u 61u 0 0.2u uic
  let iref = i(vreplica)
  let vr = v(vdd) - v(xlit.xrow.xbias.degen)
  wrdata startup_fast_{$level}.dat vdd iref vr
end

* slow ramps, steps of up to 2 us; the ramp's twenty corners are breakpoints. Against 1 us the
* settling times moved by under 0.01 us at the three corners, and the bench ran about a fifth faster.
foreach level 3n 300n
  alterparam light=$level
  alterparam ramp=1m
  reset
  altermod darea tt=0
  save vdd xlit.xrow.xbias.degen vreplica#branch temperature
  tran 2u 1.06m 0 2u uic
  let iref = i(vreplica)
  let vr = v(vdd) - v(xlit.xrow.xbias.degen)
  wrdata startup_slow_{$level}.dat vdd iref vr
end

* reference at the end of the last record
let last = length(iref) - 1
let ut = 1.380649e-23 * (temperature[last] + 273.15) / 1.602176634e-19
let n_ref = vr[last] / (ut * ln(8))
let iref_end = iref[last]
set iref_final = $&iref_end

* specific current of the unit, 4 n^2 UT^2 (d sqrt(Id) / dVSG)^2, only for a live reference
if (n_ref > 1.15) & (n_ref < 1.7)
  save vunitdrain#branch temperature
  dc vunitgate 0 1.0 2m
  let ut = 1.380649e-23 * (v(temperature)[0] + 273.15) / 1.602176634e-19
  let id = abs(i(vunitdrain))
  let gmid = deriv(id) / id
  let n_unit = 1 / (ut * maximum(gmid))
  let slope = maximum(deriv(sqrt(id)))
  let ispec = 4 * n_unit^2 * ut^2 * slope^2
  let ref_ic = $iref_final / ispec
  print ref_ic
else
  echo "the reference is not conducting after the last ramp, no inversion coefficient"
end
.endc
.end
