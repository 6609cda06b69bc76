* ph1_subtractor: I_in - a*H - k*L at a held node, plus I_s
.subckt ph1_subtractor in_src h_gate l_gate vstd vcg ph1_gate vdd vss

* sinks on the summing node, a = 0.5 of the diffusor diode, k = 1 of the PH2 diode
xsinkh in_src h_gate vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsinkl in_src l_gate vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* common gate holds the node one VSG above vcg and passes the positive sum
xcg ph1_gate vcg in_src in_src sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* clamp supplies the deficit when the sum turns negative, near vcg
* W/L 4 sets it only a little below the normal node level, so the sinks stay saturated
xclamp vdd vcg in_src vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* I_s goes straight into the output diode, so the output rests at I_s
xstd ph1_gate vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output diode, unit of the x5 readout mirror
xout ph1_gate ph1_gate vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ph1_subtractor
