* ph2_lowpass: class-A log-domain low-pass, tau = C n UT / I0
.subckt ph2_lowpass in l_gate vtau vdd vss

* input turned into a sink on the loop's diode
* cascoded, because the NMOS output current rises by a third from 0.2 V to 0.8 V of drain
xflipbd mid mid vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfliptd in in mid vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xflipbo fold mid vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xflipto loop in fold vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* translinear loop: loop -> shift -> state, all wells on sources
* the input diode carries I_in + I0 up to 300 nA, W/L 10 keeps it weakly inverted
xinput loop loop vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* level shift carries I0, same unit as the charge transistor
xshift shift shift loop loop sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* charge transistor pulls I0 * (I_in + I0) / I_state out of the state node
xcharge vss shift state state sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* state transistor is 0.3 of the input diode, so its current is k * L with k = 0.3
xstate l_gate state vdd vdd sg13_lv_pmos w=2.55u l=1u as=0.87p ad=0.87p ps=5.78u pd=5.78u

* I0 units on vtau: one discharges the state node, one feeds the shift
xtau state vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshiftsrc nshift vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascoded sink for the shift, narrow and long for 0.9 nA
xshiftbd smid smid vss vss sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xshifttd nshift nshift smid vss sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xshiftbo sfold smid vss vss sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xshiftto shift nshift sfold vss sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* state capacitor, top plate on the state node, 18.26 um square is 500 fF
xcap state vdd cap_cmim w=18.26u l=18.26u

* k*L diode for the PH1 sink
xlout l_gate l_gate vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ph2_lowpass
