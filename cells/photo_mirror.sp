* photo_mirror: PMOS diode on the photodiode and three 1:1 copies
.subckt photo_mirror pd out_ph1 out_dif out_ph2 vdd vss
* W/L 4 keeps 300 nA below IC 0.3; 4 um2 each keeps the 3 nA input pole near 2 us
xdiode pd  pd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xph1 out_ph1 pd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdif out_dif pd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xph2 out_ph2 pd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends photo_mirror
