* Load of the sixteen pixels and their wires on the bias lines

.subckt bias_load_pixel vtau vstd vcg vdd vss
* time-constant units, each into a small NMOS diode
xtau1 tau1 vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdiode1 tau1 tau1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau2 tau2 vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdiode2 tau2 tau2 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* standing current into the summing node, common gate and PH1 diode
xstd sum vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcommon ph1 vcg sum vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xph1 ph1 ph1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clamp on the summing node, off in normal operation
xclamp vdd vcg sum vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_load_pixel

.subckt bias_load vtau vstd vcg vdd vss
xpixel0 vtau vstd vcg vdd vss bias_load_pixel
xpixel1 vtau vstd vcg vdd vss bias_load_pixel
xpixel2 vtau vstd vcg vdd vss bias_load_pixel
xpixel3 vtau vstd vcg vdd vss bias_load_pixel
xpixel4 vtau vstd vcg vdd vss bias_load_pixel
xpixel5 vtau vstd vcg vdd vss bias_load_pixel
xpixel6 vtau vstd vcg vdd vss bias_load_pixel
xpixel7 vtau vstd vcg vdd vss bias_load_pixel
xpixel8 vtau vstd vcg vdd vss bias_load_pixel
xpixel9 vtau vstd vcg vdd vss bias_load_pixel
xpixel10 vtau vstd vcg vdd vss bias_load_pixel
xpixel11 vtau vstd vcg vdd vss bias_load_pixel
xpixel12 vtau vstd vcg vdd vss bias_load_pixel
xpixel13 vtau vstd vcg vdd vss bias_load_pixel
xpixel14 vtau vstd vcg vdd vss bias_load_pixel
xpixel15 vtau vstd vcg vdd vss bias_load_pixel

* wire along the row, 640 um per line
xwiretau vtau vss cparasitic c=80f
xwirestd vstd vss cparasitic c=80f
xwirecg vcg vss cparasitic c=80f
.ends bias_load
