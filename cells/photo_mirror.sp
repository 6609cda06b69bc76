* photo_mirror: PMOS diode on the photodiode and four 1:1 copies, two of them into the diffusor
.subckt photo_mirror pd out_ph1 out_dif out_ph2 vdd vss
* W/L 4 keeps 300 nA weakly inverted; 9 um2 each for matching, and the 3 nA input pole is 1.7 us at ff_hot
xdiode pd  pd vdd vdd sg13_lv_pmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xph1 out_ph1 pd vdd vdd sg13_lv_pmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdif1 out_dif pd vdd vdd sg13_lv_pmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdif2 out_dif pd vdd vdd sg13_lv_pmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xph2 out_ph2 pd vdd vdd sg13_lv_pmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends photo_mirror
