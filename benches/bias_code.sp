* bias_code: I0 of one pixel unit at each time-constant code, at the operating point
.include ../cells/cgm_bias.sp
.param sel0=0 sel1=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vddd}

* code pins on vddd levels through 100 ohm
vsel0 selsrc0 0 {sel0*vddd}
rsel0 selsrc0 tau_sel0 100
vsel1 selsrc1 0 {sel1*vddd}
rsel1 selsrc1 tau_sel1 100

xbias vtau vstd vcg tau_sel0 tau_sel1 en vdd vddd 0 cgm_bias

* the row's load on vtau: three I0 units a pixel, drains at their running levels
vstate state 0 {vdd-0.6}
vshift nshift 0 0.3
vloop loop 0 {vdd-0.6}
xstate state vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=15
xshiftsrc nshift vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16
xreturn loop vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16
xwtau vtau 0 cparasitic c=80f

* the unit read, a state-node discharge unit
vunit unit 0 {vdd-0.6}
xunit unit vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
op
let i0_code0 = i(vunit)

alterparam sel0=1
reset
op
let i0_code1 = i(vunit)

alterparam sel0=0
alterparam sel1=1
reset
op
let i0_code2 = i(vunit)

alterparam sel0=1
reset
op
let i0_code3 = i(vunit)

* tau goes as 1 / I0, so each ratio is I0 at code 0 over I0 at the code
let i0_code0_na = 1e9 * op1.i0_code0
let unit_ratio_code1 = op1.i0_code0 / op2.i0_code1
let unit_ratio_code2 = op1.i0_code0 / op3.i0_code2
let unit_ratio_code3 = op1.i0_code0 / op4.i0_code3

* the smallest step between neighbouring codes in time-constant order (1, 0, 2, 3), nominally 2
let step_0 = op2.i0_code1 / op1.i0_code0
let step_2 = op1.i0_code0 / op3.i0_code2
let step_3 = op3.i0_code2 / op4.i0_code3
let code_step = min(step_0, min(step_2, step_3))
print i0_code0_na unit_ratio_code1 unit_ratio_code2 unit_ratio_code3 code_step
.endc
.end
