* diffusor: one node of the PMOS pseudo-conductance network

* Self-cascode NMOS unit of the H diodes, the same as the pixel's other 0.6u units. Its segments and top
* also make the a*H sink, which chains thirty-two of them.
.subckt diffusor_unit drain gate vss
* long top, four times the stack's W/L, so the inner node holds a few UT at ff_hot
xtop drain gate inner vss sg13_lv_nmos w=1.2u l=1u as=0.41p ad=0.41p ps=3.08u pd=3.08u
* sixteen minimum-length segments in one active strip, contacted at the ends only
xseg1 inner gate s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.204p ps=0 pd=1.88u
xseg2 s1 gate s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg3 s2 gate s3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg4 s3 gate s4 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg5 s4 gate s5 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg6 s5 gate s6 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg7 s6 gate s7 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg8 s7 gate s8 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg9 s8 gate s9 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg10 s9 gate s10 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg11 s10 gate s11 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg12 s11 gate s12 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg13 s12 gate s13 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg14 s13 gate s14 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg15 s14 gate s15 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg16 s15 gate vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.054p ps=1.88u pd=0
.ends diffusor_unit

.subckt diffusor inj left right vsm vh h_gate vdd vss

* half of each lateral link lives in each cell, so the row ends need no other cell
* two halves of W/L 2.25 against a vertical of W/L 2, the ratio of a one-copy network: lambda = 1.5 at
* vsm = vh. The network carries two copies of the input, so every device has twice the width of a
* one-copy network and works at the same inversion level.
xleft  left  vsm inj vdd sg13_lv_pmos w=1.8u l=0.8u as=0.61p ad=0.61p ps=4.28u pd=4.28u
xright right vsm inj vdd sg13_lv_pmos w=1.8u l=0.8u as=0.61p ad=0.61p ps=4.28u pd=4.28u

* vertical transistor into the H diodes
xvert h_gate vh inj vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* H diodes: two units, four times the W/L of the a*H sink. Two copies of the input double their
* transconductance, so they settle h_gate with the sink's doubled gate area and no loss of speed.
xhdiode1 h_gate h_gate vss diffusor_unit
xhdiode2 h_gate h_gate vss diffusor_unit
.ends diffusor
