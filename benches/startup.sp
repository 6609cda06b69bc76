Start-up of the constant-gm bias from a discharged state, 1 us and 1 ms supply ramps

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/cgm_bias.sp
.include bias_load.sp
.param vdd=1.2

* bias with the row load
.param ramp=1u
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vblock vdd vddbias 0
xbias vtau vstd vcg vddbias 0 cgm_bias
xload vtau vstd vcg vdd 0 bias_load

* The cell's resistor has no terminal a bench can break, so a replica of the same size sees
* the same two terminal voltages and its current is read as I_ref. Keep w and l equal to xres.
etop replicatop 0 vdd 0 1
ebottom replicabottom 0 xbias.degen 0 1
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
set num_threads=1
set wr_singlescale
set wr_vecnames

* fast ramp
save vdd xbias.degen vreplica#branch
tran 0.1u 301u 0 0.2u uic
let iref = i(vreplica)
let vr = v(vdd) - v(xbias.degen)
wrdata startup_fast.dat vdd iref vr

* slow ramp
alterparam ramp=1m
reset
save vdd xbias.degen vreplica#branch vblock#branch temperature
tran 1u 1.3m 0 1u uic
let iref = i(vreplica)
let vr = v(vdd) - v(xbias.degen)
wrdata startup_slow.dat vdd iref vr
let last = length(iref) - 1
let iref_na = iref[last] * 1e9
let bias_supply_na = i(vblock)[last] * 1e9
let ut = 1.380649e-23 * (v(temperature)[last] + 273.15) / 1.602176634e-19
let n_ref = vr[last] / (ut * ln(8))
print iref_na
print bias_supply_na
print n_ref
set iref_final = $&iref_na

* specific current of the unit, 4 n^2 UT^2 (d sqrt(Id) / dVSG)^2, only for a live reference
if (n_ref > 1.15) & (n_ref < 1.7)
  save vunitdrain#branch temperature
  dc vunitgate 0 1.0 1m
  let ut = 1.380649e-23 * (v(temperature)[0] + 273.15) / 1.602176634e-19
  let id = abs(i(vunitdrain))
  let gmid = deriv(id) / id
  let n_unit = 1 / (ut * maximum(gmid))
  let slope = maximum(deriv(sqrt(id)))
  let ispec = 4 * n_unit^2 * ut^2 * slope^2
  let ref_ic = $iref_final * 1e-9 / ispec
  print ref_ic
else
  echo "the reference is not conducting after the slow ramp, no inversion coefficient"
end
.endc
.end
