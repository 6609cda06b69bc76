* bias_tau: one schematic pixel on the bias, a 20% light step at 3, 30 and 300 nA at every time-constant code
.include photodiode.sp
.include ../cells/photo_mirror.sp
.include ../cells/diffusor.sp
.include ../cells/ph2_lowpass.sp
.include ../cells/ph1_subtractor.sp
.include ../cells/readout.sp
.include ../cells/pixel.sp
.include supplies.sp
.param light=30n sel0=0 sel1=0
* The sparse solver: with KLU the operating point at ss_cold fell back to the transient at codes 1 to 3
* in runs of this deck's netlist, and with this solver it converges by gmin stepping at every code and level.
.option sparse

* code pins on vddd levels through 100 ohm
vsel0 selsrc0 0 {sel0*vddd}
rsel0 selsrc0 tau_sel0 100
vsel1 selsrc1 0 {sel1*vddd}
rsel1 selsrc1 tau_sel1 100

xbias vtau vstd vcg tau_sel0 tau_sel1 vddd vdd vddd 0 cgm_bias

* the row's wiring on the bias lines
xwtau vtau 0 cparasitic c=80f
xwstd vstd 0 cparasitic c=80f
xwcg  vcg  0 cparasitic c=80f

* the diffusor's ends tied to the pixel's own node, as at the row ends
xpd pd 0 photodiode light={light} after={1.2*light} tedge=5u
vdump dump 0 {vdd}
xpix pd dnode dnode dnode vsm vh vtau vstd vcg low iout dump vdd vddd 0 pixel

.control
set wr_singlescale
set wr_vecnames

* Each record runs to about eight of its code's time constant at the slow corner, so the fit can end
* at eight of its own. Steps reach a twentieth of the code's time constant, except at code 1, whose
* 3 nA fits sit close to their 2% agreement at ff_hot and keep the fine grid.
foreach level 3n 30n 300n
  alterparam light=$level

  alterparam sel0=0
  alterparam sel1=0
  reset
  save v.xpd.vsense#branch vdump#branch
  tran 0.2u 220u 0 1u
  let light = i(v.xpd.vsense)
  let ipix0 = -i(vdump)
  wrdata bias_tau_code0_{$level}.dat light ipix0

  alterparam sel0=1
  reset
  save v.xpd.vsense#branch vdump#branch
  tran 0.1u 120u
  let light = i(v.xpd.vsense)
  let ipix0 = -i(vdump)
  wrdata bias_tau_code1_{$level}.dat light ipix0

  alterparam sel0=0
  alterparam sel1=1
  reset
  save v.xpd.vsense#branch vdump#branch
  tran 0.4u 430u 0 2u
  let light = i(v.xpd.vsense)
  let ipix0 = -i(vdump)
  wrdata bias_tau_code2_{$level}.dat light ipix0

  alterparam sel0=1
  reset
  save v.xpd.vsense#branch vdump#branch
  tran 0.8u 850u 0 4u
  let light = i(v.xpd.vsense)
  let ipix0 = -i(vdump)
  wrdata bias_tau_code3_{$level}.dat light ipix0
end
.endc
.end
