Design review of the row plan
=============================

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand and with small
numerical models. A second reading of the plan added case 10. The first-cut row was then read as netlists, operating
points and waveforms at tt, ss_cold and ff_hot, and the readout and drawn-strip additions to the plan were reviewed the
same way (cases 11 to 20). Cases 21 to 24 come from the review of the drawn strip in the row. Cases 27 to 36 come
from the review of the row with its rebuilt matching (its waveforms, records and runs of the same netlists at the
crossings) and of the plan's bias, modes and start-up, and from the work on them. Each finding is kept here with the
fix we carried into the design and the test or run that covers it. Runs named here are the signoff configuration signoff/rosedge.toml, bench
and corner as given.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A time-constant fit started 2 us after the light edge reads the input, diffusor and PH1 poles at 3 nA. A true
       20 us read as 16.5 to 23.6 us, and the error fell on the minimum, maximum and ratio.
     - high
     - The fit runs from 20 us to 160 us after the edge on a 170 us record, and is repeated from 30 us. A pixel whose two
       fits differ by more than 2% gives no value, so the row fails.
     - tau bench at every corner; pytest cases of a two-pole step in both step directions, including one that shows a
       fit from 2 us missing by more than 2%
   * - 2
     - With the PH1 summing node at the gate voltage of a long NMOS diode, the a*H and k*L sinks leave saturation at
       3 nA and ff_hot, and the edge excess fell from 68% to 13%.
     - high
     - A wide PMOS common-gate transistor (gate on vcg) holds the node a little above the diode levels. NMOS in this kit
       show a strong drain dependence even at 8 um (30% more current from 0.2 V to 0.8 V of drain), so the sinks'
       drains are kept within about 0.1 V of their diodes' drains instead of far above them. The PH2 input flip and
       shift sink are cascoded, with lower devices built from minimum-length segments, which stay above 4 UT at
       ff_hot where a long NMOS at 1 nA sits within 20 mV of vss.
     - lowest summing-node voltage printed by the tau bench (ph1_node_min_v); tau and edge benches at ff_hot
   * - 3
     - A reference pair at an inversion coefficient of 0.3 puts I_ref 18% high and typical tau at 16.9 us.
     - high
     - The reference pair runs at an inversion coefficient of 0.02 or less at ff_hot, M is set from the simulated
       typical I_ref, and C counts every capacitance on the state node.
     - tau_typ row; startup bench prints the inversion coefficient (ref_ic) and I_ref (iref_na)
   * - 4
     - Reading sixteen pixels by scanning the bus with a 50 MHz clock cost about 15 CPU minutes a sample.
     - high
     - Every pixel has its own dump pin. The tau, onset, edge, stepdown and mismatch benches read dump pins with the
       selects static, and only the main bench clocks the sequencer, for one frame from the operating point.
     - mismatch bench; CI wall time recorded in the README
   * - 5
     - The sequencer held every select low after reset and rotated an empty ring forever.
     - medium
     - It loads pixel 0 on the first step after run rises and whenever the selects are not exactly one-hot.
     - main bench at tt (main_tt row); the sequencer's own bench is not built yet and is listed in signoff/pending
   * - 6
     - The power netlist had no bias block, so the gate lines were undriven or ideal.
     - medium
     - row_schematic holds the bias block and power is read on vdd and vddd.
     - power bench
   * - 7
     - On the 10 to 100 nA step the a*H term waits for the diffusor node, and the onset ratio came out at 3.3 to 4.4.
     - medium
     - The H path settles in a third of the input node's time or less at every corner.
     - onset bench at every corner (2.45 to 2.93 in the full signoff run) and at the crossings of make crossings
       (2.33 to 2.99)
   * - 8
     - On a 100 to 10 nA step the PH1 sum goes to about -23 nA. The node discharged and then needed 8 to 12 us to
       recharge before the bus moved.
     - medium
     - The self-cascode sinks stop the summing node a few tenths of a volt down, where their tops leave saturation,
       and it recharges from there once the sum turns positive. I_s joins the sum, so the output rests near zero
       rather than at I_s while the sum is negative. The minimum-length NMOS clamp on vcg no longer conducts since vcg
       was raised (case 11), which is listed in signoff/pending.
     - stepdown bench (recovery_us, a stretch row of the project's own: 96.5 us at tt, 120.3 us at ss_cold and
       72.4 us at ff_hot against 85 us in the full signoff run)
   * - 9
     - The plan said tying vh to vdd moves lambda by a factor of five over the supply range. It is about 35.
     - low
     - vh and vsm are pins held at one value. The lateral and vertical sizes give lambda = 1.5 at vsm = vh, so the gate
       difference is zero and lambda does not move with temperature either.
     - edge bench at every corner
   * - 10
     - The start-up bench could pass a reference that never starts, because a dead bias sits flat at zero and is
       settled as soon as the ramp ends.
     - high
     - Settling is measured against the conducting current at the same corner. The final voltage across R must lie
       between 1.15 and 1.7 UT ln 8 (the range of n), or settle_us is printed as failed and the row fails.
     - startup bench and the project's own row startup_conducts (final voltage across R over UT ln 8 between
       1.15 and 1.7); pytest case of a reference stuck at zero current
   * - 11
     - At ff_hot and 3 nA the PH1 NMOS diode (2u/1u) sat at 3.7 mV, in triode, while each of the five readout copies,
       drain at 0.96 V, carried 23.5 nA. The readout gained 95 (9.5 at tt), and the dump current held an offset of
       about 110 nA. The ratio rows passed because they divide it out.
     - high
     - Every NMOS diode and mirror device of the pixel is a self-cascode unit: sixteen 0.6u/0.13u segments under a
       1.2u/1u top with the same gate. The PH1 diode is one unit and the readout five more, so diode and copies sit at
       one inner-node voltage whatever the output voltage.
     - readout bench on pixel 6 at every corner, the project's own row readout_gain (4.5 to 5.5 at 3, 30 and
       300 nA)
   * - 12
     - At ff_hot and 3 nA the a*H sink carried 2.67 nA against 1.92 nA in one H diode, so a was 0.70.
     - high
     - The H diode is two units and the a*H sink one; the k*L diode and its sink are one unit each. The sinks' tops hold
       their stacks at the diodes' inner-node level, so the summing node's voltage drops out.
     - readout bench, the project's own rows weight_a (0.45 to 0.55) and weight_k (0.27 to 0.33)
   * - 13
     - The stepdown recovery read 6.7 us at ff_hot against 86 us at tt, only because the offset of case 11 kept the
       output off zero.
     - medium
     - None beyond case 11. Read again, it is 96.5 us at tt, 120.3 us at ss_cold and 72.4 us at ff_hot, the PH2
       decay (about 4.2 tau) plus the summing node's recharge.
     - stepdown bench (recovery_us, the project's own stretch row)
   * - 14
     - The start-up and loop benches loaded the bias with a stand-in pixel that no longer matched the real one.
     - medium
     - Both benches run the bias inside the whole row with its sixteen photodiodes, the start-up at 3 nA and at
       300 nA for 1 us and 1 ms ramps. The stand-in is gone.
     - startup bench (four records) and loop bench at every corner
   * - 15
     - The onset figure was set by a 0.5 us spike at the light edge while the H path waited for the diffusor node,
       and extraction adds capacitance to that node.
     - medium
     - See case 19.
     - onset bench prints spike_width_us and ph2_peak_ratio beside ph1_peak_ratio, on the row with the extracted strip
   * - 16
     - A self-cascode with minimum-length segments on top of a long device holds its inner node at 6.6 mV at ff_hot,
       because the shorter device has the higher threshold in this kit.
     - high
     - The stack of minimum-length segments is the mirror device and the long device (W/L 1.2, four times the stack's) sits
       on top, as in case 11.
     - readout bench, the project's own row cascode_inner (least inner node of the pixel's units, one readout copy for the five, at
       least 3.5 UT)
   * - 17
     - The sinks kept their drains on the summing node, about 0.1 V above their diodes, worth 4.5 to 11% on a and k
       with one sign.
     - high
     - Cases 11 and 12. The same review found that PH2's input diode carried the shift current as well as I_in, so
       k rose from 0.27 at 300 nA to 0.58 at 3 nA (1.03 at ff_hot). One I0 unit now returns the shift current to the
       loop node, and the input diode and state transistor are ten and three identical 0.32u/8u and 0.3u/8u fingers.
     - readout bench (weight_k at 3, 30 and 300 nA); onset bench at every corner
   * - 18
     - No NMOS length gives both a 0.15 V diode gate at 1.5 nA and ff_hot and an inversion coefficient of 0.3 at
       150 nA and ss_cold.
     - medium
     - NMOS diodes and mirrors are stacks of minimum-length segments. The inversion-coefficient budget is kept for
       PH2's loop, the diffusor and the reference pair only.
     - readout bench, the project's own row diode_gate (least NMOS diode gate of the pixel at 3 nA, at least 4 UT)
   * - 19
     - Three 2u/8u devices put about 170 fF on h_gate, so the H path took about as long as the input node instead of a
       third of it.
     - medium
     - The two H diode units and the a*H sink put 7.3 um2 of gate on h_gate. Every dummy in the drawn strip has its
       gate, source and drain on its own rail.
     - onset bench prints the 63% settling times of h_gate and of the photodiode node on a 20% step at 3 nA, and the
       H path's own delay over the input node's (hpath_delay_ratio)
   * - 20
     - A readout bench on pixels 7 to 9 can't probe device currents on the extracted strip, whose devices are
       renumbered.
     - medium
     - The readout bench reads pixel 6, a schematic pixel beside the strip. The strip labels its PH1 and NMOS diode
       gates in its top cell.
     - readout bench; strip benches under the layout fault
   * - 21
     - On the extracted strip the H path's own delay was 0.37 of the photodiode node's settling time at tt, against a
       third. In weak inversion the three units' gate overlaps, about 12 fF a unit, carry most of h_gate's
       capacitance, not their gate area.
     - medium
     - The H diodes and the a*H sink are stacks of twelve 0.45u/0.13u segments under the 1.2u/1u top, with the W/L and
       threshold of the other units and about 56% of their overlap. The ratio reads 0.290, 0.282 and 0.290 at tt,
       ss_cold and ff_hot on the extracted strip.
       Row 25's fix later replaced these units: the diffusor takes two input copies, so two 0.6u H diodes and a
       32-segment sink settle h_gate within the budget.
     - onset bench (hpath_delay_ratio) at every corner; readout bench (weight_a, diode_gate)
   * - 22
     - The main bench took 13 CPU minutes at tt against the budget of ten for one simulation. Each edge of the 50 MHz
       clock is a breakpoint, and the whole row then restarts from a 20 ps timestep, about a dozen solutions an edge,
       although the clock reaches only the sequencer model.
     - medium
     - The main bench clocks the sequencer at 12.5 MHz with dwell 3, so each pixel is selected for the same 320 ns,
       and the frame takes 5.8 CPU minutes at tt. The sequencer's timing at 50 MHz is the flow's to show.
     - main bench at every corner; CI wall time in the README
   * - 23
     - With the whole row as the bias's load, the start-up bench's 1 ms ramp stopped with ngspice 'timestep too small'
       at ff_hot with 1.08 V and at ss_cold with 85 C, and passed at the locked corners only with a step limit chosen
       per supply. The kit's photodiode area junction has a 0.7 us transit time, and ngspice steps its reverse
       current in below -3 N kT/q (by 171 pA at 85 C), so its stored charge steps too.
     - medium
     - The start-up records run with the transit time of that junction at zero, set after each reset; its stored
       charge is 2 fC at 3 nA and is held only while a photodiode is forward biased early in a ramp. One 1 us step
       limit serves every supply. Start-up settled in 2.70 to 4.17 us at every crossing.
     - startup bench at every corner and in make crossings
   * - 24
     - Since vcg was raised for the self-cascode PH1 diode, the summing-node clamp (gate on vcg) conducts only with the
       node within about 0.1 V of vss. On the 100 to 10 nA step a one-pixel run lets the node fall from 0.63 V to
       0.05 V at tt (0.02 V at ss_cold, 0.10 V at ff_hot), and the output rests near zero, not at I_s.
     - low
     - None. A clamp level of its own, a PMOS follower on vcg fed by an I_s unit, held the node at 0.14, 0.16 and
       0.11 V in one-pixel runs and moved the stepdown recovery by under 0.1 us, with the PH2 decay setting the
       figure. The clamp must stay off at the node's working level (0.35 V at 3 nA and ff_hot) and carry a deficit
       of tens of nA, three decades of subthreshold current and about 0.28 V of gate at ff_hot, so no single-device
       clamp holds the node much nearer its working level there. A 1u clamp held 0.15 to 0.21 V, but its leakage
       added 0.5 nA to the output at 3 nA and ff_hot against a 0.3u one.
     - stepdown bench (recovery_us, a stretch row of our own)
   * - 25
     - In the mismatch bench at tt, sample 3 of five gives no time-constant sigma: pixels 4 and 6 clamp at zero in
       uniform light at 30 nA. Their a*H sinks carry 1.51 and 1.23 times half their H diodes, and pixel 6's PH2 shift
       copy carries 1.43 times its diode, so their sums come to -0.8 and -2.2 nA. At 30 nA the sum is 8 nA and its
       sigma about 2.7 nA, from NMOS unit pairs that mismatch by 13%. The H units of twelve 0.45u segments (row 21)
       cut their gate area and moved the draws; before that all five samples read.
     - high
     - Four attempts on copies of the cells (longer H segments, every NMOS unit at two and at four times its width,
       a = 0.4) left sample 3 without a value. A study of the spread by device group then put it on the NMOS
       mirrors. The PH2 flip, shift and k*L mirrors, which carry DC or slow currents, became 1.2u units of 32
       segments (four times the gate area at the same W/L). The diffusor takes two input copies, so its two 0.6u H
       diodes settle h_gate with twice the current against a 32-segment a*H sink of the same gate area. The strip
       was redrawn with both unit rows 32 segments tall. Every sample now reads (design notes, "Mismatch").
     - mismatch bench (tau_sigma and fpn_stretch), five fixed seeds
   * - 26
     - At ss_cold pixel 7, the dark pixel beside the edge on the drawn strip, reads -6.7 nA on the bus. An NMOS dump
       switch leaves a deselected pixel's steering node near 0.85 V, and a dark pixel's node then comes down to the
       bus through the bus switch alone, near threshold at ss_cold, with 9.2 fF of wiring on the strip; it takes
       about 0.5 us against a 320 ns window.
     - low
     - None yet, and no remedy was run. A pass gate with a PMOS or a dump pin held near the bus's level would keep
       the node from swinging, and a longer dwell shrinks the error, which decays through the window; the datasheet
       lists it under its limits of use.
     - main bench at ss_cold (ipix7_na), and a rerun of its deck that saves the steering nodes. The CI run of
       commit 812e82e read -7.8 nA, and the main bench at ss_cold with a gmin of 1e-14 S (case 29) -7.54 nA.
   * - 27
     - At 3 nA the tau fits from 20 us and 30 us differ by 1.98% at tt and ff_hot against the 2% at which a pixel
       gives no value, and by 2.1% slow at 85 C and 2.3% fast and hot at 1.08 V, where tau_3n_us has no value. Five
       sub-nA nodes sit between the light and L, and the shift node, biased by I0 alone, was the slowest at 3.7 us.
     - high
     - Shift and charge transistors at 1u/4u (same W/L, a quarter of the area) and the shift and loop risers of the
       strip moved off the loop's channel. The two fits now agree within 0.62% at the locked corners and those two
       crossings (design notes, "PH2 input path at 3 nA").
     - tau bench at every corner and in make crossings, which prints tau_LEVEL_fit_diff_pct beside each figure
   * - 28
     - At 300 nA the fits from 20, 30 and 40 us read 20.28, 20.51 and 20.65 us at tt, so the decay is not one
       exponential. The input diode and state transistor run at an inversion coefficient of 5 to 5.7, not the plan's
       0.3.
     - low
     - None. The time constant rests on the charge transistor, which stays at 0.02; the static curve of the input
       and state devices bends the step into a faster second term. A mend needs about 20 times their W/L, which
       costs the I0 units' drain headroom at 3 nA and ff_hot (design notes, "PH2 decay at 300 nA").
     - tau bench (tau_300n_fit_diff_pct), 2% rule
   * - 29
     - The edge and main benches reach their operating point at ss_cold only through the transient fallback (468 s
       and 944 s against 38 s and 486 s at tt). The dim pixels' PH1 gate, inner and steering nodes rest on leakage far
       below the 1e-13 S gmin, and the last Newton solve after gmin stepping fails from 0.1 V away.
     - medium
     - gmin of 1e-14 S in every configuration, which makes the solution more exact in this kit; the fallback stays
       for safety. The edge bench at ss_cold takes 60 s and reads 62.8% (62.6% from the fallback).
     - edge and main benches at ss_cold, whose logs show dynamic gmin stepping completed; CI wall time in the README
   * - 30
     - Typed figures in the documents went stale: the pixel's height (50 um against a drawn 59.8 um), the dark
       pixel's bus reading and the CI time.
     - low
     - The datasheet takes the pixel's height from the strip's area in its LVS record; the README's figures come
       from the CI run it names.
     - make datasheet; README results table
   * - 31
     - Across five mismatch samples the row's mean time constant ran from 18.3 to 20.0 us (sigma near 4%), because I0
       was tapped through one 4.8 um2 NMOS finger.
     - medium
     - The tap mirror is 0.5u/10u fingers in strings, 160 um2 on the loop's side and 180 um2 on the vtau sink's,
       and the vtau diode group has 28 units at code 0. The vtau line current's sigma over mean is 1.44% over 30
       samples; the kit's rppd mismatch alone spreads I_ref by 1.9%.
     - bias configuration, tau_line_match (bias_match, 30 fixed seeds)
   * - 32
     - The kick capacitor fires only while the supply ramps, so it can't restart the reference after en or a
       disturbance at a steady supply. A first static start-up compared a copy of I_ref with a zero-VGS leak, about
       1 pA at ss_cold, and after a 1 us ramp there the reference crept up for over 100 us.
     - high
     - The sense node compares the two sides of the K = 8 pair (I_ref/60 from the unit side against I_ref/192 into
       the degenerated side), so it turns at V(R) = n UT ln 3 at every corner, and a 45 fF MIM holds it low through a
       ramp. Standing current 0.8 to 1.6 nA.
     - bias configuration, bias_restart, bias_conducts and startup_standing; startup bench of the row
   * - 33
     - At ff_hot the diode-connected vtau group sits at 2.5 to 4 UT of source-gate voltage, in triode, and each on
       switch loses about 0.8 nA through its gate oxide, so the code ratios read 0.518, 1.92 and 3.68 against 0.5, 2
       and 4.
     - high
     - Open. Seven attempts are in the design notes ("Bias block"). Four met every ratio at ff_hot; three of them
       left an operating point at ss_cold unsolved, and the seventh (a level-shift diode under the group, blocks
       joined by gate and drain) met the ratios at every corner and crossing read but left the strip decks'
       operating point to the transient fallback and took CI to 2620 s. The group stays diode-connected, the
       one-pixel bench selects the sparse solver, and the rows stay on signoff/pending.
     - bias configuration, ratio_code1 to ratio_code3 at every corner; code_step (bias_code) for the decoding
   * - 34
     - A fit of a code's time constant from one tau after the edge reads 10% high at code 1 and ff_hot behind a
       2.5 us pole.
     - medium
     - Each code's fit starts at the later of one tau and 20 us, its repeat at the later of 1.5 tau and 30 us, and
       both end at eight of its own tau, placed by a first fit on the nominal tau.
     - bias_tau bench; pytest cases of the code fits, a swapped pair of codes and a record too short
   * - 35
     - In the restart bench the row stops with 'timestep too small' at a photodiode junction just after en falls,
       with KLU; the sparse solver goes on. The row's operating point with en low reaches ngspice only through the
       transient fallback.
     - medium
     - The restart decks select the sparse solver for themselves, and start enabled with en held low for 50 us.
       The operating point with en low stays open.
     - restart, drop and brownout benches at every corner
   * - 36
     - The four restart records in one deck took 10 to 15 minutes a corner, and the bias's planted fault was caught
       on bias_tau, twelve transients, so CI took 2610 to 2685 s against 30 minutes.
     - medium
     - Each event is a bench of its own, the fault is aimed at a short operating-point bench (bias_code, row
       code_step), and the bias configuration runs beside the strip and the row.
     - CI wall time in the README
   * - 37
     - With vddd below vdd, the bias's PMOS enable and mode switches stay partly on and the time constant fails
       its limits at ff_hot.
     - high
     - vddd is tied to vdd, stated in the README and datasheet.
     - none; every bench ties vddd to vdd
