* loop: gain of the bias loop between its PMOS and NMOS gate lines, in the whole row at 30 nA uniform
.include lit_row.sp
.include supplies.sp

xlit vdd vddd 0 vsm vh iout
+ low low low low low low low low low low low low low low low low
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low low vddd
+ lit_row left=30n right=30n step=1

* one pixel unit on each PMOS line, drain at half the supply
vprobetau probetau 0 {vdd/2}
xprobetau probetau xlit.xrow.vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vprobestd probestd 0 {vdd/2}
xprobestd probestd xlit.xrow.vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Test currents into the two gate lines, reached by their flattened names. The cell has no
* wire a bench can break, so we take the 2 x 2 impedance matrix of the two lines from two AC
* runs and form T = Zpn Znp / (Zpp Znn), the gain around the loop through both lines. Side paths
* that return to the same line (the cascode gate, output conductances) count as line loading,
* which makes T read a few percent below a cut at the gates of the degenerated pair.
iprobep 0 xlit.xrow.xbias.pgate dc 0 ac 1
iproben 0 xlit.xrow.xbias.ngate dc 0 ac 0

btemperature temperature 0 v=temper

.control
* operating point
op
let ut = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
let n_ref = (v(vdd) - v(xlit.xrow.xbias.degen)) / (ut * ln(8))
let i0_na = i(vprobetau) * 1e9
let is_na = i(vprobestd) * 1e9
let vcg_mv = v(xlit.xrow.vcg) * 1e3
print n_ref
print i0_na
print is_na
print vcg_mv

* test current into the PMOS gate line
ac dec 10 0.1 100meg
let zpp = v(xlit.xrow.xbias.pgate)
let znp = v(xlit.xrow.xbias.ngate)
set pline = $curplot

* test current into the NMOS gate line
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 1
ac dec 10 0.1 100meg
let zpn = v(xlit.xrow.xbias.pgate)
let znn = v(xlit.xrow.xbias.ngate)
let loop = zpn * {$pline}.znp / ({$pline}.zpp * znn)

* The reference is a regenerative loop, closed-loop gain 1 / (1 - T), with T real and
* positive at low frequency. While |T| stays below 1 at every frequency, T cannot encircle +1,
* so the loop has no unity-gain crossing and no phase margin to read.
let loopreal = real(loop)
let magnitude = abs(loop)
let bias_loop_gain_peak = maximum(magnitude)

* A dead reference would show a loop gain too, so no figure is given unless vr shows the
* conducting state.
if (op1.n_ref > 1.15) & (op1.n_ref < 1.7)
  meas ac bias_loop_gain find loopreal at=1
  print bias_loop_gain_peak
else
  echo "the reference is not conducting at the operating point, no loop gain"
end
.endc
.end
