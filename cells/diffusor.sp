* diffusor: one node of the PMOS pseudo-conductance network

* Self-cascode NMOS unit of the H diode, the same as the a*H sink. It has fewer, narrower segments than
* the pixel's other units, because their gate overlaps set most of h_gate's capacitance.
.subckt diffusor_unit drain gate vss
* long top, four times the stack's W/L, so the inner node holds a few UT at ff_hot
xtop drain gate inner vss sg13_lv_nmos w=1.2u l=1u as=0.41p ad=0.41p ps=3.08u pd=3.08u
* twelve 0.45u segments, the W/L of the sixteen 0.6u ones with about half their gate overlap
xseg1 inner gate s1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.15p ps=0 pd=1.73u
xseg2 s1 gate s2 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg3 s2 gate s3 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg4 s3 gate s4 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg5 s4 gate s5 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg6 s5 gate s6 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg7 s6 gate s7 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg8 s7 gate s8 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg9 s8 gate s9 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg10 s9 gate s10 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg11 s10 gate s11 vss sg13_lv_nmos w=0.45u l=0.13u as=0.0405p ad=0.0405p ps=0 pd=0
xseg12 s11 gate vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.0405p ps=1.73u pd=0
.ends diffusor_unit

.subckt diffusor inj left right vsm vh h_gate vdd vss

* half of each lateral link lives in each cell, so the row ends need no other cell
* two halves of W/L 1.125 make a link of 2.25 vertical units: lambda = 1.5 at vsm = vh
xleft  left  vsm inj vdd sg13_lv_pmos w=0.9u l=0.8u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xright right vsm inj vdd sg13_lv_pmos w=0.9u l=0.8u as=0.31p ad=0.31p ps=2.48u pd=2.48u

* vertical transistor into the H diode
xvert h_gate vh inj vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* H diode, two units against the one of the a*H sink, so a = 0.5
xhdiode1 h_gate h_gate vss diffusor_unit
xhdiode2 h_gate h_gate vss diffusor_unit
.ends diffusor
