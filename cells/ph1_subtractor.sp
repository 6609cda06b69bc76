* ph1_subtractor: I_in - a*H - k*L at a held node, plus I_s

* self-cascode NMOS unit of the sinks and the PH1 diode
.subckt ph1_unit drain gate vss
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
.ends ph1_unit

* k*L sink unit, the same as PH2's k*L diode (1.2u segments, four times the gate area of the 0.6u units)
.subckt lsink_unit drain gate vss
* long top, four times the stack's W/L, so the inner node holds a few UT at ff_hot
xtop drain gate inner vss sg13_lv_nmos w=1.2u l=1u as=0.41p ad=0.41p ps=3.08u pd=3.08u
* thirty-two minimum-length 1.2u segments in one active strip, contacted at the ends only
xseg1 inner gate s1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.408p ps=0 pd=3.08u
xseg2 s1 gate s2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg3 s2 gate s3 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg4 s3 gate s4 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg5 s4 gate s5 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg6 s5 gate s6 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg7 s6 gate s7 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg8 s7 gate s8 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg9 s8 gate s9 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg10 s9 gate s10 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg11 s10 gate s11 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg12 s11 gate s12 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg13 s12 gate s13 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg14 s13 gate s14 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg15 s14 gate s15 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg16 s15 gate s16 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg17 s16 gate s17 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg18 s17 gate s18 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg19 s18 gate s19 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg20 s19 gate s20 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg21 s20 gate s21 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg22 s21 gate s22 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg23 s22 gate s23 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg24 s23 gate s24 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg25 s24 gate s25 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg26 s25 gate s26 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg27 s26 gate s27 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg28 s27 gate s28 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg29 s28 gate s29 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg30 s29 gate s30 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg31 s30 gate s31 vss sg13_lv_nmos w=1.2u l=0.13u as=0.108p ad=0.108p ps=0 pd=0
xseg32 s31 gate vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.108p ps=3.08u pd=0
.ends lsink_unit

* a*H sink unit: the segments and top of the diffusor's H diode unit, with twice the segments in series
.subckt hsink_unit drain gate vss
* long top, eight times the stack's W/L
xtop drain gate inner vss sg13_lv_nmos w=1.2u l=1u as=0.41p ad=0.41p ps=3.08u pd=3.08u
* thirty-two 0.6u segments: the chain of two H diode units, so half their W/L and twice their gate area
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
xseg16 s15 gate s16 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg17 s16 gate s17 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg18 s17 gate s18 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg19 s18 gate s19 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg20 s19 gate s20 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg21 s20 gate s21 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg22 s21 gate s22 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg23 s22 gate s23 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg24 s23 gate s24 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg25 s24 gate s25 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg26 s25 gate s26 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg27 s26 gate s27 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg28 s27 gate s28 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg29 s28 gate s29 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg30 s29 gate s30 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg31 s30 gate s31 vss sg13_lv_nmos w=0.6u l=0.13u as=0.054p ad=0.054p ps=0 pd=0
xseg32 s31 gate vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.054p ps=1.88u pd=0
.ends hsink_unit

.subckt ph1_subtractor in_src h_gate l_gate vstd vcg ph1_gate vdd vss

* sinks on the summing node: the a*H sink has a quarter of the W/L of the diffusor's two H diodes, which
* carry two copies of the input, so a = 0.5; k from PH2's one unit
xsinkh in_src h_gate vss hsink_unit
xsinkl in_src l_gate vss lsink_unit

* common gate holds the node one VSG above vcg and passes the positive sum
xcg ph1_gate vcg in_src in_src sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* clamp supplies the deficit when the sum turns negative, below vcg
* minimum length, so it leaks nothing at ff_hot where vcg and the node are within 30 mV
xclamp vdd vcg in_src vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* I_s joins the sum, so a pixel whose sinks run a little high still reads
xstd in_src vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PH1 diode, unit of the x5 readout mirror
xout ph1_gate ph1_gate vss ph1_unit
.ends ph1_subtractor
