* Constant-gm bias of the row, a subthreshold PMOS beta multiplier with K = 8

* self-cascode NMOS unit of the pixel's PH1 diode, for the vcg replica
.subckt bias_unit drain gate vss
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
.ends bias_unit


.subckt cgm_bias vtau vstd vcg tau_sel0 tau_sel1 en vdd vddd vss

* Reference pair. Every PMOS finger here is 10u by 1u, because wider fingers fall outside the
* model's width range and the PMOS threshold moves with finger width. K and the vcg copy are
* then exact finger counts.
* unit, W/L 100, for an inversion coefficient below 0.02 at ff_hot
xunit pgate pgate vdd vdd sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
* K = 8 repeated units in one n-well tied to their source, so n UT ln(8) falls across R
xdegen1 cascode pgate degen degen sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
xdegen2 cascode pgate degen degen sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
xdegen3 cascode pgate degen degen sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
xdegen4 cascode pgate degen degen sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
xdegen5 cascode pgate degen degen sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
xdegen6 cascode pgate degen degen sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
xdegen7 cascode pgate degen degen sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
xdegen8 cascode pgate degen degen sg13_lv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
* 1310 squares, 332 kohm at tt, for I_ref = 200 nA with n = 1.24
xres vdd degen vss rppd w=0.5u l=655u

* NMOS mirror, 16 fingers of 12.5 nA. This NMOS changes its current by about 10% per 100 mV of
* drain voltage, and at ff_hot the diode sits at only 3.5 UT, so every output has a cascode that
* holds its drain at the diode's voltage.
* diode, 0.5u by 10u fingers for the most VGS in little area
xdiode ngate ngate vss vss sg13_lv_nmos w=8u l=10u ng=16 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cascode diode, 1u by 10u fingers, long for low DIBL and wider for headroom at ss_cold
xdiodecas cascode cascode ngate vss sg13_lv_nmos w=16u l=10u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* output into the unit, same fingers as the diode
xmirror mirror ngate vss vss sg13_lv_nmos w=8u l=10u ng=16 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same fingers as the cascode diode
xmirrorcas pgate cascode mirror vss sg13_lv_nmos w=16u l=10u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* vtau. Fourteen of the pixel's own unit device form the diode, so the pixel's unit carries
* I0 = I_ref / M with M = 16 * 14 * 0.5u / (xtausink width), 234 here, set for tau = 20 us at tt.
* Trim M by the unit count, or by the widths of xtausink and xtaucas together (cascode twice the sink).
xtau1 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau2 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau3 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau4 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau5 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau6 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau7 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau8 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau9 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau10 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau11 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau12 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau13 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtau14 vtau vtau vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one mirror finger trimmed to 0.478u, and its cascode
xtaucas vtau cascode tausink vss sg13_lv_nmos w=0.956u l=10u as=0.325p ad=0.325p ps=2.592u pd=2.592u
xtausink tausink ngate vss vss sg13_lv_nmos w=0.478u l=10u as=0.163p ad=0.163p ps=1.636u pd=1.636u

* vstd. Six unit devices carry 6 * I_s, from a mirror finger trimmed for I_s = 2 nA at tt
xstd1 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd2 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd3 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd4 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd5 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd6 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstdcas vstd cascode stdsink vss sg13_lv_nmos w=0.944u l=10u as=0.321p ad=0.321p ps=2.568u pd=2.568u
xstdsink stdsink ngate vss vss sg13_lv_nmos w=0.472u l=10u as=0.1605p ad=0.1605p ps=1.624u pd=1.624u

* vcg. A quarter finger gives I_ref / 40, about 5 nA
xcgsource vcg pgate vdd vdd sg13_lv_pmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* Replica of the pixel's PH1 diode at 5 nA. The PH1 node then sits one common-gate VSG above the
* diode's level at 5 nA, and the PH1 diode itself below it by the difference of the two laws.
xcgdiode vcg vcg vss bias_unit

* Start-up. The kick capacitor lifts the sense node with the supply ramp, so xstart pulls the
* PMOS gates down and pushes current into the NMOS cascode diode. Once the reference conducts,
* xsense holds the sense node at ground and xstart sits with its gate a cascode voltage below
* its source, at under 5 pA. The kick fades on ramps much slower than 1 ms, and the reference
* then starts from its own leakage, because its loop gain at very low current is about K.
* short and narrow, so the kick stays within a few uA
xstart pgate sense cascode vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one mirror finger, 12.5 nA once the reference runs, which is far above the kick current
xsense sense ngate vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 150 fF, several times the sense node's own capacitance
xkick sense vdd cap_cmim w=10u l=10u

.ends cgm_bias
