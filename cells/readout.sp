* readout: x5 mirror of PH1 steered to the bus or the dump pin

* Self-cascode NMOS unit, the same as the PH1 diode. The stack of minimum-length segments has the
* kit's short-channel threshold, so it stays in weak-inversion saturation at 3 nA and ff_hot,
* and the long top holds the stack's drain at the diode's level whatever the output voltage.
.subckt readout_unit drain gate vss
* long top, four times the stack's W/L, so the inner node holds a few UT at ff_hot
xtop drain gate inner vss sg13_lv_nmos w=1.2u l=1u as=0.41p ad=0.41p ps=3.08u pd=3.08u
* sixteen minimum-length segments in one active strip, contacted at the ends only
xseg1 inner gate s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.2p ps=0 pd=1.88u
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
xseg16 s15 gate vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.054p ps=1.88u pd=0
.ends readout_unit

.subckt readout ph1_gate sel iout idump vdd vddd vss

* five units of the PH1 diode, repeated for their own mismatch draws
xcopy1 steer ph1_gate vss readout_unit
xcopy2 steer ph1_gate vss readout_unit
xcopy3 steer ph1_gate vss readout_unit
xcopy4 steer ph1_gate vss readout_unit
xcopy5 steer ph1_gate vss readout_unit

* steering pair
xbus  iout  sel  steer vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdump idump selb steer vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* local select inverter on vddd
xinvp selb sel vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xinvn selb sel vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends readout
