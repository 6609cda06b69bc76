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

* Mirror fingers. Every NMOS of the tap mirror is the same 0.5u/10u finger, and a ratio is set by
* how many fingers sit in parallel and in series. In weak inversion a series string of s fingers is
* one device of s times the length, so a string's top node is its drain whatever s is.
.subckt bias_string2 drain gate vss
xf1 drain gate s1 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.17p ps=0 pd=1.68u
xf2 s1 gate vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.09p ps=1.68u pd=0
.ends bias_string2

.subckt bias_string4 drain gate vss
xf1 drain gate s1 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.17p ps=0 pd=1.68u
xf2 s1 gate s2 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf3 s2 gate s3 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf4 s3 gate vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.09p ps=1.68u pd=0
.ends bias_string4

.subckt bias_string6 drain gate vss
xf1 drain gate s1 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.17p ps=0 pd=1.68u
xf2 s1 gate s2 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf3 s2 gate s3 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf4 s3 gate s4 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf5 s4 gate s5 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf6 s5 gate vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.09p ps=1.68u pd=0
.ends bias_string6

.subckt bias_string24 drain gate vss
xf1 drain gate s1 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.17p ps=0 pd=1.68u
xf2 s1 gate s2 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf3 s2 gate s3 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf4 s3 gate s4 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf5 s4 gate s5 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf6 s5 gate s6 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf7 s6 gate s7 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf8 s7 gate s8 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf9 s8 gate s9 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf10 s9 gate s10 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf11 s10 gate s11 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf12 s11 gate s12 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf13 s12 gate s13 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf14 s13 gate s14 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf15 s14 gate s15 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf16 s15 gate s16 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf17 s16 gate s17 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf18 s17 gate s18 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf19 s18 gate s19 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf20 s19 gate s20 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf21 s20 gate s21 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf22 s21 gate s22 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf23 s22 gate s23 vss sg13_lv_nmos w=0.5u l=10u as=0.09p ad=0.09p ps=0 pd=0
xf24 s23 gate vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.09p ps=1.68u pd=0
.ends bias_string24

* Diode or mirror side of the reference, 200 nA: sixteen strings of two fingers, 160 um2
.subckt bias_side drain gate vss
xs1 drain gate vss bias_string2
xs2 drain gate vss bias_string2
xs3 drain gate vss bias_string2
xs4 drain gate vss bias_string2
xs5 drain gate vss bias_string2
xs6 drain gate vss bias_string2
xs7 drain gate vss bias_string2
xs8 drain gate vss bias_string2
xs9 drain gate vss bias_string2
xs10 drain gate vss bias_string2
xs11 drain gate vss bias_string2
xs12 drain gate vss bias_string2
xs13 drain gate vss bias_string2
xs14 drain gate vss bias_string2
xs15 drain gate vss bias_string2
xs16 drain gate vss bias_string2
.ends bias_side

* cascode finger, 1u by 10u, long for low DIBL and wider for headroom at ss_cold
.subckt bias_cascode drain gate source vss
xc drain gate source vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_cascode

* Fourteen of the pixel's own I0 unit device, a block of the vtau diode group
.subckt bias_tau14 drain gate vdd
xu1 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu6 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu7 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu8 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu9 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu10 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu11 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu12 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu13 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu14 drain gate vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_tau14

* two-input and three-input NOR and an and-or-invert on vddd, for the group switches
.subckt bias_nor2 out a b vddd vss
xpa mid a vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.11p ps=1.88u pd=0
xpb out b mid vddd sg13_lv_pmos w=0.6u l=0.13u as=0.11p ad=0.2p ps=0 pd=1.88u
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends bias_nor2

.subckt bias_nor3 out a b c vddd vss
xpa mid1 a vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.11p ps=1.88u pd=0
xpb mid2 b mid1 vddd sg13_lv_pmos w=0.6u l=0.13u as=0.11p ad=0.11p ps=0 pd=0
xpc out c mid2 vddd sg13_lv_pmos w=0.6u l=0.13u as=0.11p ad=0.2p ps=0 pd=1.88u
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnc out c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends bias_nor3

* out = not (a and b, or c)
.subckt bias_aoi21 out a b c vddd vss
xpa mid a vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.11p ps=1.88u pd=0
xpb mid b vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.11p ps=1.88u pd=0
xpc out c mid vddd sg13_lv_pmos w=0.6u l=0.13u as=0.11p ad=0.2p ps=0 pd=1.88u
xna out a nab vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.1p ps=0 pd=1.28u
xnb nab b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.06p ps=1.28u pd=0
xnc out c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends bias_aoi21

.subckt bias_inv out in vddd vss
xp out in vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends bias_inv


.subckt cgm_bias vtau vstd vcg tau_sel0 tau_sel1 en vdd vddd vss

* Reference pair. Every PMOS finger here is 10u by 1u, because wider fingers fall outside the
* model's width range and the PMOS threshold moves with finger width. K and the copies are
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

* NMOS mirror of the loop and diode of the taps. This NMOS changes its current by about 10% per
* 100 mV of drain voltage and sits at a few UT at ff_hot, so every output has a cascode that holds
* its drain at the diode's voltage.
xdiode ngate ngate vss bias_side
xdiodecas1 cascode cascode ngate vss bias_cascode
xdiodecas2 cascode cascode ngate vss bias_cascode
xdiodecas3 cascode cascode ngate vss bias_cascode
xdiodecas4 cascode cascode ngate vss bias_cascode
xdiodecas5 cascode cascode ngate vss bias_cascode
xdiodecas6 cascode cascode ngate vss bias_cascode
xdiodecas7 cascode cascode ngate vss bias_cascode
xdiodecas8 cascode cascode ngate vss bias_cascode
xdiodecas9 cascode cascode ngate vss bias_cascode
xdiodecas10 cascode cascode ngate vss bias_cascode
xdiodecas11 cascode cascode ngate vss bias_cascode
xdiodecas12 cascode cascode ngate vss bias_cascode
xdiodecas13 cascode cascode ngate vss bias_cascode
xdiodecas14 cascode cascode ngate vss bias_cascode
xdiodecas15 cascode cascode ngate vss bias_cascode
xdiodecas16 cascode cascode ngate vss bias_cascode
xmirror mirror ngate vss bias_side
xmirrorcas1 pgate cascode mirror vss bias_cascode
xmirrorcas2 pgate cascode mirror vss bias_cascode
xmirrorcas3 pgate cascode mirror vss bias_cascode
xmirrorcas4 pgate cascode mirror vss bias_cascode
xmirrorcas5 pgate cascode mirror vss bias_cascode
xmirrorcas6 pgate cascode mirror vss bias_cascode
xmirrorcas7 pgate cascode mirror vss bias_cascode
xmirrorcas8 pgate cascode mirror vss bias_cascode
xmirrorcas9 pgate cascode mirror vss bias_cascode
xmirrorcas10 pgate cascode mirror vss bias_cascode
xmirrorcas11 pgate cascode mirror vss bias_cascode
xmirrorcas12 pgate cascode mirror vss bias_cascode
xmirrorcas13 pgate cascode mirror vss bias_cascode
xmirrorcas14 pgate cascode mirror vss bias_cascode
xmirrorcas15 pgate cascode mirror vss bias_cascode
xmirrorcas16 pgate cascode mirror vss bias_cascode

* vtau sink, I_ref / 8: six strings of six fingers (180 um2) against the diode's sixteen strings
* of two, with two cascode fingers against sixteen for the same current density
xtausink1 tauinner ngate vss bias_string6
xtausink2 tauinner ngate vss bias_string6
xtausink3 tauinner ngate vss bias_string6
xtausink4 tauinner ngate vss bias_string6
xtausink5 tauinner ngate vss bias_string6
xtausink6 tauinner ngate vss bias_string6
xtaucas1 vtau cascode tauinner vss bias_cascode
xtaucas2 vtau cascode tauinner vss bias_cascode

* vtau diode group of the pixel's own I0 unit, so each pixel's unit carries I0 = I_ref / M with
* M = 8 times the units in the group. Block a is always in; b, c and d join through switches in
* their drains, for 14, 28, 56 and 112 units at codes 1, 0, 2 and 3.
xgroupa vtau vtau vdd bias_tau14
xgroupb taub vtau vdd bias_tau14
xgroupc1 tauc vtau vdd bias_tau14
xgroupc2 tauc vtau vdd bias_tau14
xgroupd1 taud vtau vdd bias_tau14
xgroupd2 taud vtau vdd bias_tau14
xgroupd3 taud vtau vdd bias_tau14
xgroupd4 taud vtau vdd bias_tau14
* Group switches, on with their gate low. They are long because an open switch sees only the
* units' VSG (0.12 V at ff_hot) and a short one leaks about a nA there, 4% of the line current.
xswitchb vtau offb taub vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitchc vtau offc tauc vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitchd vtau offd taud vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vstd. Six unit devices carry 6 I_s from I_ref / 16 (two strings of four fingers), so I_s is 2.1 nA
xstd1 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd2 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd3 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd4 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd5 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstd6 vstd vstd vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstdsink1 stdinner ngate vss bias_string4
xstdsink2 stdinner ngate vss bias_string4
xstdcas vstd cascode stdinner vss bias_cascode

* vcg. A quarter finger gives I_ref / 40, about 5 nA
xcgsource vcg pgate vdd vdd sg13_lv_pmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* Replica of the pixel's PH1 diode at 5 nA. The PH1 node then sits one common-gate VSG above the
* diode's level at 5 nA, and the PH1 diode itself below it by the difference of the two laws.
xcgdiode vcg vcg vss bias_unit

* Start-up. The sense node compares the two sides of the K = 8 pair. A string of six unit fingers
* copies I_ref / 60 from the unit's side, and a string of 24 mirror fingers sinks I_ref / 192 from the
* degenerated side. The sides carry equal currents only at V(R) = n UT ln 8, while a dead or creeping
* loop (V(R) near zero) gives the degenerated side eight times the unit's current. So the node is
* pulled high only once V(R) is above n UT ln 3, whatever the corner, and the injector stops.
xsenseup1 sense pgate senseup1 vdd sg13_lv_pmos w=10u l=1u as=1.8p ad=3.4p ps=0 pd=20.68u
xsenseup2 senseup1 pgate senseup2 vdd sg13_lv_pmos w=10u l=1u as=1.8p ad=1.8p ps=0 pd=0
xsenseup3 senseup2 pgate senseup3 vdd sg13_lv_pmos w=10u l=1u as=1.8p ad=1.8p ps=0 pd=0
xsenseup4 senseup3 pgate senseup4 vdd sg13_lv_pmos w=10u l=1u as=1.8p ad=1.8p ps=0 pd=0
xsenseup5 senseup4 pgate senseup5 vdd sg13_lv_pmos w=10u l=1u as=1.8p ad=1.8p ps=0 pd=0
xsenseup6 senseup5 pgate vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=1.8p ps=20.68u pd=0
xsensedown sense ngate vss bias_string24
* 45 fF to vss, eight times the node's own capacitance to vdd, so a supply ramp leaves the node low
* and the injector fires as soon as the supply is up
xsensecap sense vss cap_cmim w=5.5u l=5.5u
* with en low the sense node is held low, so the injector fires at once when en rises
xsensereset sense enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* a few uA at most while it fires
xinject cascode sense injectsource vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinjectenable injectsource enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Power-down. With en low the PMOS gates and both supply lines go to vdd and every NMOS gate
* and inner node to vss, so nothing conducts and nothing floats.
xoffpgate pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xofftau vtau en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffstd vstd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffngate ngate enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xoffcascode cascode enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xoffmirror mirror enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xofftauinner tauinner enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xoffstdinner stdinner enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Mode logic on vddd. A group's switch opens only with en high, so with en low every switched
* drain sits on vtau at vdd.
xinven enb en vddd vss bias_inv
xinvsel0 sel0b tau_sel0 vddd vss bias_inv
* b is out at code 1
xgateb offb enb sel0b tau_sel1 vddd vss bias_nor3
* c is out at codes 0 and 1
xgatec offc enb tau_sel1 vddd vss bias_nor2
* d is in at code 3 alone
xgated offd tau_sel0 tau_sel1 enb vddd vss bias_aoi21
.ends cgm_bias
