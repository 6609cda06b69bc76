* ph2_lowpass: class-A log-domain low-pass, tau = C n UT / I0

* Self-cascode NMOS unit of the flip and shift mirrors and of the k*L diode, the same as the k*L sink in
* PH1: twice the width and twice the segments of the pixel's 0.6u units, so the same W/L and diode voltage
* with four times their gate area. Their mismatch sets most of the spread of L across the row. Their
* capacitance is not free, since at 3 nA the flip, nshift and l_gate nodes take 1.2, 2.8 and 3.2 us.
.subckt ph2_unit drain gate vss
* long top, four times the stack's W/L, so the inner node holds a few UT at ff_hot
xtop drain gate inner vss sg13_lv_nmos w=1.2u l=1u as=0.41p ad=0.41p ps=3.08u pd=3.08u
* thirty-two minimum-length 1.2u segments in one active strip, contacted at the ends only
xseg1 inner gate s1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.408p ps=0 pd=3.08u
xseg2 s1 gate s2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg3 s2 gate s3 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg4 s3 gate s4 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg5 s4 gate s5 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg6 s5 gate s6 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg7 s6 gate s7 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg8 s7 gate s8 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg9 s8 gate s9 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg10 s9 gate s10 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg11 s10 gate s11 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg12 s11 gate s12 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg13 s12 gate s13 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg14 s13 gate s14 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg15 s14 gate s15 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg16 s15 gate s16 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg17 s16 gate s17 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg18 s17 gate s18 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg19 s18 gate s19 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg20 s19 gate s20 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg21 s20 gate s21 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg22 s21 gate s22 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg23 s22 gate s23 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg24 s23 gate s24 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg25 s24 gate s25 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg26 s25 gate s26 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg27 s26 gate s27 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg28 s27 gate s28 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg29 s28 gate s29 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg30 s29 gate s30 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg31 s30 gate s31 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg32 s31 gate vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.108p ps=3.08u pd=0
.ends ph2_unit

.subckt ph2_lowpass in l_gate vtau vdd vss

* input turned into a sink on the loop's diode
xflipdiode in in vss ph2_unit
xflipcopy loop in vss ph2_unit

* translinear loop: loop -> shift -> state, all wells on sources
* the loop's devices set the DC gain by their threshold mismatch
* the input diode carries I_in alone, up to 360 nA; 8u fingers of nearly the state transistor's width,
* ten 0.32u here and three 0.3u there, so k = 0.3 holds at every level. W/L 0.4 keeps the diode and
* the I0 units' drains four UT below vdd at 3 nA and ff_hot
xinput loop loop vdd vdd sg13_lv_pmos w=3.2u l=8u ng=10 as=0.64p ad=0.64p ps=11.2u pd=11.2u
* Level shift and charge transistor, one size. The shift node runs on I0 alone, so its settling is its
* capacitance over I0 / n UT, and with 16 um2 each it left a 3.7 us pole behind the loop node at 3 nA that
* showed in the tau fits. At 4 um2 each the pole is under 2 us and the DC gain's spread grows a little.
* level shift carries I0
xshift shift shift loop loop sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* charge transistor pulls I0 I_in / I_state, scaled by the sizes, out of the state node
xcharge vss shift state state sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* state transistor, three fingers of the input diode's ten, so k = 0.3
xstate l_gate state vdd vdd sg13_lv_pmos w=0.9u l=8u ng=3 as=0.18p ad=0.18p ps=3.24u pd=3.24u

* I0 units on vtau: one discharges the state node, one feeds the shift
xtau state vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshiftsrc nshift vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* One more unit returns the shift current to the loop node, so the input diode carries I_in
* alone. Without it L follows I_in + I0, and k rises by a third at 3 nA.
xreturn loop vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shift sink
xshiftdiode nshift nshift vss ph2_unit
xshiftcopy shift nshift vss ph2_unit

* state capacitor, top plate on the state node, 18.26 um square is 500 fF
xcap state vdd cap_cmim w=18.26u l=18.26u

* k*L diode for the PH1 sink
xlout l_gate l_gate vss ph2_unit
.ends ph2_lowpass
