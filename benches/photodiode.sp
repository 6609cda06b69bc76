* photodiode: photocurrent with the junction of a 10 um by 10 um kit diode
.subckt photodiode pd vss light=30n after=30n tedge=5u
* the light steps from light to after in 100 ns at tedge; vsense reads it back
ilight pd sense pwl(0 {light} {tedge} {light} {tedge+100n} {after})
vsense sense vss 0
xjunction vss pd dantenna l=10u w=10u
.ends photodiode
