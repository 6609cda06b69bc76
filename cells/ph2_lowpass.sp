* ph2_lowpass: class-A log-domain low-pass, tau = C n UT / I0
.subckt ph2_lowpass in l_gate vtau vdd vss

* input turned into a sink on the loop's diode
* cascoded, because the NMOS output current rises by a third or more from 0.2 V to 0.8 V of drain
* lower devices are stacks of minimum-length segments, so they stay above 4 UT at ff_hot
xflipbd1 mid mid fb1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xflipbd2 fb1 mid fb2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xflipbd3 fb2 mid fb3 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xflipbd4 fb3 mid vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfliptd in in mid vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xflipbo1 fold mid fo1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xflipbo2 fo1 mid fo2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xflipbo3 fo2 mid fo3 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xflipbo4 fo3 mid vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xflipto loop in fold vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* translinear loop: loop -> shift -> state, all wells on sources
* the loop's devices set the DC gain by their threshold mismatch, so each has 9 um2 or more
* the input diode carries I_in + I0 up to 300 nA, W/L 10 keeps it weakly inverted
xinput loop loop vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* level shift carries 4 I0
xshift shift shift loop loop sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* charge transistor, a quarter of the shift, pulls I0 (I_in + 4 I0) / I_state, scaled by the sizes, out of the state node
xcharge vss shift state state sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* state transistor sets k = 0.3, its width trimmed on the onset ratio at tt
xstate l_gate state vdd vdd sg13_lv_pmos w=4.4u l=2u as=1.5p ad=1.5p ps=9.48u pd=9.48u

* I0 units on vtau: one discharges the state node, four feed the shift
xtau state vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshiftsrc1 nshift vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshiftsrc2 nshift vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshiftsrc3 nshift vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshiftsrc4 nshift vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascoded sink for the shift. At ff_hot a long NMOS at a few nA sits within 20 mV of vss and
* doubles its copy, so the lower devices are stacks of minimum-length segments, whose threshold
* is 0.15 V higher and whose mismatch averages over the stack
xshiftbd1 smid smid sb1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftbd2 sb1 smid sb2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftbd3 sb2 smid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshifttd nshift nshift smid vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftbo1 sfold smid so1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftbo2 so1 smid so2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftbo3 so2 smid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftto shift nshift sfold vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* state capacitor, top plate on the state node, 18.26 um square is 500 fF
xcap state vdd cap_cmim w=18.26u l=18.26u

* k*L diode for the PH1 sink
xlout l_gate l_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ph2_lowpass
