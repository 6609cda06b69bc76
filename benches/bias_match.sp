* bias_match: the bias alone at its operating point, code 0, en high
.include ../cells/cgm_bias.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vddd}
vsel0 sel0 0 0
vsel1 sel1 0 0

* the lines as the row loads them, gate capacitance aside
xbias vtau vstd vcg sel0 sel1 en vdd vddd 0 cgm_bias

btemperature temperature 0 v=temper

.control
op

* line currents, each the sum of its cascode fingers
let tau_line = @n.xbias.xtaucas1.xc.nsg13_lv_nmos[ids] + @n.xbias.xtaucas2.xc.nsg13_lv_nmos[ids]
let std_line = @n.xbias.xstdcas.xc.nsg13_lv_nmos[ids]
let iref = abs(@n.xbias.xunit.nsg13_lv_pmos[ids])
let ut = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
let vr_ratio = (v(vdd) - v(xbias.degen)) / (ut * ln(8))
let startup = -@n.xbias.xinject.nsg13_lv_pmos[ids]
let sensedown = @n.xbias.xsensedown.xf1.nsg13_lv_nmos[ids]
let tau_line_na = 1e9 * tau_line
let std_line_na = 1e9 * std_line
let iref_na = 1e9 * iref
let startup_na = 1e9 * (abs(startup) + abs(sensedown))
print tau_line_na std_line_na iref_na vr_ratio startup_na
print v(xbias.ngate) v(xbias.cascode) v(xbias.mirror) v(xbias.tauinner) v(xbias.stdinner)
print v(xbias.pgate) v(xbias.degen) v(vtau) v(vstd) v(vcg) v(xbias.sense)
.endc
.end
