* ph1_subtractor: I_in - a*H - k*L at a held node, plus I_s
.subckt ph1_subtractor in_src h_gate l_gate vstd vcg ph1_gate vdd vss

* sinks on the summing node, a = 0.5 of the diffusor diode, k = 1 of the PH2 diode
* 16 um2 each, because the output is only 0.2 of the input and every sink error counts five times
xsinkh in_src h_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkl in_src l_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* common gate holds the node one VSG above vcg and passes the positive sum
xcg ph1_gate vcg in_src in_src sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* clamp supplies the deficit when the sum turns negative, below vcg
* minimum length, so it leaks nothing at ff_hot where vcg and the node are within 30 mV
xclamp vdd vcg in_src vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* I_s joins the sum, so a pixel whose sinks run a little high still reads
xstd in_src vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output diode, unit of the x5 readout mirror
xout ph1_gate ph1_gate vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ph1_subtractor
