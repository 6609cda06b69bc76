* diffusor: one node of the PMOS pseudo-conductance network
.subckt diffusor inj left right vsm vh h_gate vdd vss

* half of each lateral link lives in each cell, so the row ends need no other cell
* two halves of W/L 1.125 make a link of 2.25 vertical units: lambda = 1.5 at vsm = vh
xleft  left  vsm inj vdd sg13_lv_pmos w=0.9u l=0.8u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xright right vsm inj vdd sg13_lv_pmos w=0.9u l=0.8u as=0.31p ad=0.31p ps=2.48u pd=2.48u

* vertical transistor into the H diode
xvert h_gate vh inj vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* H diode, twice the PH1 sink so a = 0.5
xhdiode1 h_gate h_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhdiode2 h_gate h_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends diffusor
