* readout: x5 mirror of PH1 steered to the bus or the dump pin
.subckt readout ph1_gate sel iout idump vdd vddd vss

* five units of the PH1 diode, repeated for their own mismatch draws
xmirror1 steer ph1_gate vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirror2 steer ph1_gate vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirror3 steer ph1_gate vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirror4 steer ph1_gate vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirror5 steer ph1_gate vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steering pair
xbus  iout  sel  steer vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdump idump selb steer vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* local select inverter on vddd
xinvp selb sel vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xinvn selb sel vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends readout
