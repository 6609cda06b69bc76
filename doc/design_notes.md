# Design notes

Each design failure met while building the row, with its cause and the fix. Figures come from single-pixel or row
decks at tt unless said otherwise.

## NMOS mirrors gain with drain voltage

The first PH2 input flip was a plain 1:1 NMOS mirror with L = 1 um. Its output delivered 57 nA for a 30.6 nA input,
because its drain sat at 0.94 V against 0.17 V on the diode side. In weak inversion the kit's LV NMOS carries about
1.9 times more current at 0.8 V of drain than at 0.2 V for L = 0.5 um, 1.7 times for 1 um and still 1.3 times for
8 um. PMOS of 1 um change by under 2% over the same range. We cascoded the flip and the shift sink in PH2, so both
sides of each mirror have the same drain voltage, and kept every other NMOS mirror with its drains close together.

## Summing node clamped in uniform light

With the a*H and k*L sinks' drains at 0.35 to 0.45 V and their diodes at 0.17 to 0.19 V, the sinks took 10 to 13%
more than their share. Together with the error above, the sum went negative at 30 nA and the output sat at I_s. The
common-gate transistor was widened to W/L 16 and vcg lowered to about 0.05 V, which puts the node 30 to 60 mV above
the diode levels. The sink errors came down to 3 to 6%, with the settled output at 0.16 of the input instead of 0.2.
The self-cascode sinks below replaced that arrangement, and vcg was raised again.

## State transistor ratio

A state transistor of 3u/1u against the 10u/1u input diode gave k = 0.36 instead of 0.30, because subthreshold
current does not scale exactly with W at these widths. The state transistor was trimmed to 4.4u/2u against a 20u/2u
input diode (onset ratio 2.59). Both are now built from fingers of nearly one width, as described under PH2 static
gain below.

## Light read back from a current source

`@i.xlit.xpd8.ilight[current]` returned the source's final value at every time point after `alterparam`, so the post
found no edge. The photodiode model now carries a zero-volt source in series, and the decks read its current.

## Readout gain and the NMOS diodes at ff_hot

The first readout mirrored a 2u/1u PH1 diode five times. Its copies sat 0.5 to 1 V above the diode, so it delivered
about 9.5 times the PH1 current at tt, and at ff_hot and 3 nA the diode itself sat at 3.7 mV of gate, in triode, and
the mirror gained 95. The ratio rows passed because they divide the gain out. The a*H sink had the same trouble at
ff_hot (a = 0.70).

In this kit a long NMOS has a threshold near 0.2 V and a minimum-length one near 0.5 V, so at ff_hot and a few nA a
long diode sits within a few millivolts of vss. Every NMOS diode and mirror device of the pixel is now a self-cascode
unit: a stack of sixteen 0.6u/0.13u segments, which behaves as one long device with the short-channel threshold, under
a 1.2u/1u top with the same gate (the units on h_gate and on the PH2 mirrors were later changed, see H path and
Mismatch below). The long
top has the lower threshold, so it holds the stack's drain (the inner node) at 0.18 to 0.28 V whatever the output
voltage. The order matters. A minimum-length top over a long device leaves the inner node at a few millivolts at
ff_hot. In isolated runs the unit copies within 1.3% from 1 to 150 nA and 0.3 to 0.9 V of output, and its diode gate
sits at 173 mV at 1 nA and ff_hot (5.6 UT).

## PH2 static gain at low light

Once the sinks copied correctly, k turned out to depend on the light level: 0.27 at 300 nA and 0.58 at 3 nA at tt
(1.03 at ff_hot). The translinear loop's input diode carried the level-shift current 4 I0 as well as I_in, so L
followed I_in + 4 I0. One I0 unit now feeds the loop node with the shift current, so the input diode carries I_in
alone. The shift runs at I0 and has the charge transistor's size.

Two smaller errors showed at ff_hot. The PMOS sources with their drains near vdd (the returned I0, the I0 unit on the
state node and the input diode itself) sat at about 3.5 UT and lost a few percent, and the 5u input diode against a
1.2u state transistor did not keep its width ratio over two decades of current. The input diode and the state
transistor are now ten and three 8 um long fingers of nearly the same width, W/L 0.4 for the diode, which puts those
drains 4.3 UT below vdd at 3 nA and ff_hot. The input fingers are 0.32u against 0.3u for the state's, which centres k
at 0.285 at tt, so the spread over the corners (0.276 to 0.321) stays inside 0.27 to 0.33.

## PH2 input path at 3 nA

At 3 nA the tau bench's fits from 20 us and from 30 us differed by 1.98% at tt, and by 2.1% and 2.3% at slow
transistors at 85 C and at fast, hot and 1.08 V, where the bench gave no value because the rule is 2%. No single
pole did this. The light reaches L through five nodes that each carry a nanoampere or less: the photodiode node, the
flip input, the loop node, the shift node and l_gate. A one-pixel run at tt with the strip's extracted wiring put
them at 2.0, 1.2, 1.1, 3.7 and 3.2 us (capacitance over conductance). One such pole is gone 20 us after the edge, but
five in a row leave a tail that still bends the fit. The 63% times after the edge in the same deck at tt were 1.9 us
on the photodiode node, 3.3 us on the flip input, 4.7 us on the loop node and 6.3 us on the shift node.

The shift node was the slowest. It runs on I0 alone, so its settling time is its capacitance over I0 / n UT at every
light level, and it carried the shift and charge transistors' 35 fF each and 25 fF of wiring, half of it along the
loop node's track. The shift and charge transistors are now 1u/4u, the same W/L in a quarter of the area, and the
shift and loop risers in the strip continue their lower risers, so neither net runs along the loop's channel. The
shift node's wiring fell from 25.3 to 13.1 fF and its pole to 1.8 us, and the loop node's wiring from 48.8 to 39.2
fF. k moves by under 0.002, and over five mismatch samples at tt the time-constant sigma read 3.5 to 4.9% and the
output pattern 19.1 to 31.6%, so the smaller loop transistors cost no visible matching. A shift current of several
I0 was not used, because it needs more I0 units than the pixel has room for and adds the return unit's mismatch at
the loop node. The slowest node is now l_gate, whose two 32-segment k*L units run on 0.3 I_in.

In runs of the tau bench on the row with the extracted strip, one corner a run, the two fits at 3 nA then agreed
within 0.45% at tt, 0.04% at ss_cold, 0.49% at ff_hot, 0.56% at slow transistors and 85 C and 0.62% fast and hot at
1.08 V. The bench prints each pixel's departure of the 30 us fit from the 20 us fit beside its time constant
(tau_LEVEL_fit_diff_pct). "Crossings" below has the figures of the whole set.

## PH2 decay at 300 nA

At 300 nA the later fits read longer (20.28, 20.51 and 20.65 us from 20, 30 and 40 us after the edge at tt, the
same shape at every corner), so that decay is not one exponential. A one-pixel run at 360 nA, with n and the
specific current of each device taken from a DC sweep of a lone copy, puts the input diode at an inversion
coefficient of 5.0 at tt (5.7 at ss_cold) and the state transistor at 4.9 (5.5), against the plan's 0.3. The shift
and charge transistors, which carry I0, sit at 0.02. The time constant is set by C and the charge transistor, which
stays in weak inversion, so tau itself holds. The input diode and the state transistor only map the loop and state
voltages to currents through a static curve, and off weak inversion that curve bends the 20% step into a second
term of the main term's sign that decays at about tau/2, so the early fits read short. A mend would need about 20
times the W/L of both devices, which would take the I0 units' drains within 4 UT of vdd at 3 nA and ff_hot (see PH2
static gain above). We leave it: the two 300 nA fits agree within 0.9 to 1.3% against the 2% rule and the ratio of
time constants over light stays at 1.02 to 1.04.

## Common-gate level

With self-cascode diodes the PH1 diode sits at 0.24 to 0.56 V, so the common gate's old vcg of 38 mV left it in
triode with the summing node at the diode's gate. vcg now comes from a copy of the PH1 diode unit at 5 nA in the bias
block, and the common gate is 4u/1u. The summing node sits 0.09 to 0.26 V above the PH1 diode over the corners and
at most 0.84 V at ss_cold, 0.24 V below the supply.

## Operating point at ss_cold

At ss_cold the row's operating point first failed direct iteration, gmin stepping and source stepping, and ngspice's
fallback, a 10 us transient, stopped with every PH2 state node near vdd and L near zero. The edge bench then read
29% instead of 64%. A gmin of 1e-13 S converged on the row for a while, and the fallback transient was lengthened to
400 us so that the state nodes settle when stepping still fails.

With the present pixel the row again reached its operating point at ss_cold only through that fallback, in the edge
and main benches, which took 468 s and 944 s there against 38 s and 486 s at tt. The cause is the dim pixels beside
the edge. Their sum is negative, so the PH1 diode carries no current, and its gate, its inner node and the steering
node rest on leakage far below 1e-13 S at -10 C. Dynamic gmin stepping steps its shunt down to gmin and then removes
it for one last Newton solve. From 1e-13 S those nodes still had about 0.1 V to go, and that last solve failed with a
singular matrix. With every node preset to the fallback's solution, plain Newton converged in 19 iterations, so the
failure lies in the path and not in a missing solution. Presetting only the bias nodes did not help, so the bias's
zero-current state is not the cause. The fallback also left the dark steering nodes at 0.76 V against an exact 0.85 V.

We now use a gmin of 1e-14 S in every configuration. Dynamic gmin stepping then ends close enough and converges on
the row at every corner. In this kit gmin reaches only the rppd resistor and the photodiode junction (the MOS model
keeps its own fixed conductance), so the lower value makes the solution more exact, not less. In runs of one bench at
one corner, the edge bench at ss_cold took 60 s instead of 469 s and read 62.8% instead of 62.6%, because the
fallback had left the PH2 states about 0.1 mV short of rest, and the main bench took 480 s instead of 944 s. The
strip alone with the bias (strip_tau) still fell back at ss_cold with the old bias; with the present bias its
operating point at ss_cold comes from gmin stepping (CI run of commit 4759c65). The 400 us fallback stays in place.

## Stepdown recovery

After the readout repair the stepdown recovery reads 96.5 us at tt, 120.3 us at ss_cold and 72.4 us at ff_hot (full
signoff run). The 6.7 us read at ff_hot before was an artefact of the readout's standing offset, which kept the output
off zero. The PH2 decay alone takes about 4.2 tau to come within 10%, 83 us at tt.

With vcg at 0.28 to 0.47 V, the clamp (an NMOS with its gate on vcg) conducts only once the summing node is within
about 0.1 V of vss, so on the step the node falls from 0.63 V to 0.05 V at tt in a one-pixel run. We tried a clamp
level of its own in one-pixel runs: a PMOS follower on vcg, four 4u/1u fingers in their own well, fed by an I_s unit,
drives the clamp's gate about 50 mV below the node's working level. The node then held at 0.14 V at tt, 0.16 V at
ss_cold and 0.11 V at ff_hot, and the recovery moved by under 0.1 us at each corner, since the PH2 decay sets it. A
single clamp device can't do much better. It must stay off at the node's working level, which is 0.35 V at 3 nA and
ff_hot, and carry a deficit of tens of nA once the sum turns negative. That is three decades of subthreshold current,
about 0.28 V of gate swing at ff_hot. A 1u clamp in place of the 0.3u one held the node at 0.15 to 0.21 V, and its
leakage added 0.5 nA to the output at 3 nA and ff_hot. The clamp stays as it is. Note that the added devices change
every later device's mismatch draw in these runs, so the outputs of the variants differ by a few percent for that
reason alone.

## H path on the extracted strip

The two H diode units and the a*H sink first put 7.3 um2 of gate on h_gate, against 48 um2 before, and the onset
record shows no spike at the light edge on the schematic or on the extracted strip. The H path's own delay, the 63%
settling time of h_gate less that of the photodiode node, was 0.33 of the photodiode node's on the schematic at tt.
On the extracted strip the first drawing put 20.6 fF of wiring on h_gate, from tracks in two channels and a riser,
and the ratio rose to 0.45. The vertical transistor now sits above the H group and reaches its gates by one Metal2
strap, which left 7.7 fF on h_gate and a ratio of 0.37 at tt, still over the budget of a third.

The operating point shows where the rest of h_gate's capacitance comes from. In weak inversion a unit's top device
has only 1.6 fF of gate capacitance, while each minimum-length segment adds 0.36 fF of overlap at either end, about
12 fF a unit. The three units on h_gate are now stacks of twelve 0.45u/0.13u segments under the same 1.2u/1u top.
The stack keeps the W/L and the short-channel threshold of the sixteen 0.6u segments, so the diode gate at 3 nA and
ff_hot stays at 207 mV, and the overlap falls to about 56%. In a one-pixel run on the schematic the ratio went from
0.31 to 0.22 at tt. A shorter top (1.2u/0.5u) gained only 0.02, and eight 0.26u segments dropped the diode gate at
ff_hot to 93 mV (3 UT). On the extracted strip the ratio is now 0.290 at tt, 0.282 at ss_cold and 0.290 at ff_hot
(onset bench, one corner a run). The stack's gate area falls from 1.25 to 0.70 um2, so the mismatch of a grows by
about a third.

That cost sample 3 of the mismatch bench its time constant, and the H path was rebuilt again: the diffusor now
takes two copies of the input, the H diodes are two 0.6u units of sixteen segments, and the a*H sink chains 32 of
those segments (Mismatch below). The H path delay then reads 0.227 of the photodiode node's at tt on the extracted
strip (signoff sim of the onset bench).

## Drawing the strip

The strip is drawn by layout/strip.py from the kit's PCells and hand-drawn stacks. The traps met on the way:

- The ntap1 PCell draws nBuLay, and rule NBL.e then wants 1 um to any N+ of another net. The well ties are drawn by
  hand (active, contacts and Metal1 in the well), which Magic reads as well contacts.
- signoff drops a dummy only when its gate, source and drain share one net, so a dummy stack with floating inner nodes
  fails LVS. Each dummy column is one long-gate device tied to vss.
- The wider active under a unit's top device broke Act.c and Gat.d. The active widens 0.07 um past the last segment
  and the top gate starts 0.30 um above it.
- A pair of single units can't be placed in common centroid. Each unit is drawn as two series halves of eight
  segments, cut and contacted after the eighth and joined on metal, which keeps the schematic's topology.
- Small Metal1 pads under Via1 missed M1.d (0.09 um2), and pads wider than a 0.2 um track broke M3.b at a 0.42 um
  pitch. Pads are 0.31 um, and the tracks carry bare Via2 and Via3 cuts.
- At L = 0.13 um the source, gate and drain vias fall within 0.26 um of each other. The gate's Via1 sits 0.9 um aside.
- A poly gate pad over a well tie's N+ forms a transistor (pSD.j, Cnt.e), and wells on different nets need 1.8 um
  between them (NW.b1). Gate pads keep off tie active, and the common gate's well keeps 1.8 um from the photo-input's.
- Metal2 jumpers between channels met device stubs, so the risers run on Metal4.

Extraction adds 26.5 fF of wiring to each PH2 state node, and tau rises by 4.2 to 4.8% against the schematic strip
(19.86 against 19.01 us at tt, strip_tau bench). The design review expected 2 to 3%.

## Extracted strip against its schematic

The same benches were run at tt with the strip's schematic (`signoff sim ... --schematic`, and for the onset bench
a run before the strip's layout key was added, since its H-path probe names the extracted net) and with the
extracted strip in the row (full signoff run).

| Figure at tt | Schematic strip | Extracted strip |
|---|---|---|
| PH2 time constant at 30 nA | 19.01 us | 19.84 us |
| Time constant over 3 to 300 nA | 18.33 to 19.23 us | 19.23 to 20.02 us |
| PH1 peak over settled change | 2.34 | 2.39 |
| PH2 peak over settled change | 2.29 | 2.31 |
| Spike width at the light edge | none | none |
| H path's own delay over the input node's | 0.33 | 0.37 (0.290 with the present H units) |
| Edge excess | 62.87% | 62.87% |

The time constant moves by 4.4%, from the 26 fF of wiring on each state node. The onset ratio follows it up a little,
because a slower PH2 leaves more of the step in the output while the H path settles, and the edge figure, which is a
steady state, does not move. That table was read on the first drawing.

On the present drawing (pixel 40 um by 59.8 um, PH2's shift and charge transistors at 1u/4u, 25.4 fF of wiring on
each state node) and the present bias, the strip_tau bench of the strip alone reads 19.78 us extracted against 18.85
us with the strip's schematic at tt (`signoff sim signoff/strip.toml strip_tau --corner tt`, with and without
`--schematic`), 4.9% longer, so the wiring's share is about what it was.

## Start-up on the whole row

The start-up bench runs the bias inside the whole row with its photodiodes. On the 1 us ramp at ss_cold and 300 nA,
and on the 1 ms ramp at ss_cold with the extracted strip, ngspice stopped with 'timestep too small' at a photodiode
junction as it turned to reverse bias. The supply ramps in twenty straight pieces, whose corners are breakpoints, and
the 1 ms ramp runs with steps of at most 1 us. That cleared the locked corners only with a step limit chosen per
supply (1.5 us at 1.32 V, 1 us at 1.08 V), and the 1 ms record still stopped at ff_hot with 1.08 V and at ss_cold with
85 C.

Cause: the kit's area junction of the photodiode (darea, in dantenna) has a transit time of 0.7 us, and ngspice gives
it its soft-breakdown current only below -3 N kT/q. There that current steps in by 10 pA at -10 C and 171 pA at 85 C,
and the stored charge TT I steps with it. A lit node at 3 nA can't be integrated across that charge step, and the run
stopped as the junctions' reverse bias passed 93 mV (3 N kT/q at 85 C). Fix: each record runs with TT of darea at zero (`altermod` after each
reset, which drops model changes). TT I is 2 fC at 3 nA and 0.2 pC at 300 nA and is held only while a photodiode is
forward biased, early in each ramp; the photodiode's junction capacitance stays in. The 1 ms ramp then ran with a
1 us step limit at every supply. Steps of up to 2 us moved the worst settling time by under 0.01 us at tt, ss_cold
and ff_hot (6.84, 7.55 and 5.98 us; signoff sim of startup at the three corners against the CI run of commit
5764285) and cut the bench's time by about a fifth, so the 1 ms ramp now runs with that limit. At the five
crossings of make crossings the bench with that limit reads the figures given under "Crossings" to 0.01 us
(signoff sim of startup at each crossing).

The bias's own supply current can't be read inside the row, so the loop bench no longer prints it; the power bench
covers the whole row's supply.

## Mismatch

tau_sigma reads on every sample again since the pixel's matched NMOS area was rebuilt, as below. The earlier state
and its four attempts are kept here as the record of the failure.

The failure. With the H units at twelve 0.45u segments (H path section), the CI run on a clean clone of commit
3b11e83 read a time-constant sigma of 4.0 to 5.4% on samples 1, 2, 4 and 5, and no value on sample 3: pixels 4 and
6 clamped at zero in uniform light at 30 nA, so their outputs carried no decay. The operating point of sample 3 at
tt and 30 nA, from zero-volt sense sources in a copy of the cells, showed pixel 4's a*H sink at 22.2 nA against 15.5
and 13.8 nA in its two H diodes (1.51 times half their sum), and pixel 6's sink at 1.23 times half of its H diodes
with L at 0.42 of its input, because its PH2 shift copy carried 1.43 times its diode. In a bench of 60 pairs (seed
11), one pair of NMOS units at 15 nA mismatches by 13%. Four attempts on copies of the cells, seed 3 at tt, with the
strip's extracted pixels kept at their sizes and widths alone changed, left sample 3 without a value:

1. H units with 0.18u and with 0.26u segments (stack area 1.4 and 2 times): pixel 4 read 0.02 and 2.8 nA at its
   dump pin, and pixel 6 stayed at zero (op).
2. Every NMOS unit at twice its width: pixel 4 read 10.9 nA and pixel 6 stayed at zero (op).
3. Every NMOS unit of the pixel at four times its width: pixels 4 and 6 read 23.5 and 7.3 nA at the dump pin, a sum
   of 1.5 nA for pixel 6, whose two tau fits then disagreed by more than 2%. The other samples read 3.7 to 5.2%.
4. a = 0.4, the a*H sink at 0.8 of a unit's width: pixel 6 stayed at zero, its L still 42% high (op).

Where the spread comes from. A study deck (operating point of the schematic row at 30 nA uniform light, tt, eight
seeds, 128 pixels) switched the kit's instance mismatch (mm_ok) on for one group of devices at a time. Against a sum
of 8.5 nA the sigma of the sum was 3.1 nA with every group on, and, group by group: a*H sink 1.66 nA, H diodes 1.27,
k*L diode and sink 1.16, PH2 input flip pair 1.09, PH2 shift pair 1.07, photo-input mirror 0.77, diffusor PMOS
0.69, PH2 loop PMOS 0.29, I0 unit on the state node 0.26, shift I0 units 0.27, I_s and the common gate 0.07. Their
root sum of squares, 3.05 nA, matches the whole. The kit draws 3.9 mV um of NMOS threshold mismatch against 2.2
mV um of PMOS, so the NMOS mirrors set the spread, and in weak inversion a unit of 1.25 um2 misses by about 10%.

Two of those groups carry DC or slow currents: the shift pair carries I0, the k*L pair carries L, and the flip pair
feeds the 20 us loop, so their capacitance costs no speed. Those units are now 1.2u wide with 32 segments under the
same 1.2u/1u top, the W/L and diode voltage of the 0.6u units with four times their gate area. The H path can't grow
that way, because h_gate must settle in a third of the photodiode node's time, and its speed is its capacitance over
the H diodes' current. So the diffusor now takes two copies of the input: the H diodes carry twice the current, and
the a*H sink, which must still carry half the input, has a quarter of their W/L. The sink is a chain of 32 of the
0.6u segments under the same top, twice a unit's gate area, and the two H diodes are 0.6u units of 16 segments. Both
sides then have 2.5 um2 of gate. The network's PMOS are twice as wide, so they work at the same inversion level and
lambda holds. The cost is one more photo-input copy on the photodiode node and 0.48 uA more from the supply at 30
nA across the row.

Figures of the study deck on sixteen seeds (256 pixels): the old pixel's sum had a sigma of 3.11 nA and 18 pixels
under 3 nA. With the H path alone rebuilt (four 0.6u H diodes against one sink) it was 2.50 nA with 4 under 3 nA, and
adding 0.9u/24 units on the flip, shift and k*L pairs gave 2.16 nA with 5 under 3 nA. With the pixel as built, 1.93
nA, the least of 256 pixels at 3.5 nA, none under 3 nA. A taller H sink (0.75u and 0.9u wide) gained under 0.1 nA.

On the row, signoff sim of the mismatch bench at tt with the extracted strip in place, five fixed seeds: tau_sigma
3.7 to 5.3%, mean time constant 18.3 to 20.0 us, output pattern 19.5 to 31.4% (it was 29.9 to 51.8%). The onset
bench at tt reads an H path delay of 0.227 of the photodiode node's (limit a third) and an onset ratio of 2.36; the
readout bench on the schematic reads a = 0.498 and k = 0.284 at tt. The CI run on a clean clone of commit 812e82e
read the same five samples and met every row of the row at every corner.

The strip was redrawn for this: both unit rows are as tall as a unit of 32 segments, the k*L pair moved to the
lower row beside the readout, the H group puts the whole-column sink between two diodes that are each the upper
half of a column, and the photo-input mirror went to three rows of four fingers, which keeps its five devices on
one centroid.

## Output fixed pattern

The stretch row asks for an output fixed-pattern sigma of 5% at 30 nA. With the mirrors rebuilt for matching
(Mismatch above) the pixel reads 19.5 to 31.4% over five samples (CI run on a clean clone of commit 812e82e). It
read 29.9 to 51.8% (CI run of commit 3b11e83) with the 0.45u H units; before the H units went to twelve 0.45u segments it read 29.9 to
39.3%, and the attempt below was made then. At 30 nA the output is 0.2 of the input, so every sink error counts five times. As one
recorded attempt, every self-cascode unit was built with four times the gate area at the same W/L (32 segments of
1.2u/0.13u under a 2.4u/1u top) in a copy of the cells, and the mismatch bench was run on the schematic with the same
five seeds. The pattern fell to 16.4 to 23.5%, and tau_sigma read 2.8 to 4.9%. Splitting the variance between the
two runs puts about 33% on the NMOS units at their present size and about 11% on everything else (the photo-input
copies, the PH2 loop and the I_s units). Reaching 5% would take the NMOS units about 90 times their present area
and the PMOS devices about 10 times theirs, roughly 3500 um2 of gate per pixel against a drawn pixel of 40 um by 59.8 um. The
attempt was not carried into the design, since it doubles the unit rows and still misses by a factor of four. A
trim, which the specification excludes for this row, or a larger pitch would be needed.

## Bus spike at select edges

Each select edge couples a spike of about 1.5 uA into the bus for a few nanoseconds. The main bench's post reads each
pixel over the last quarter of its window and stops 2% short of the window's end, which keeps the spike out.

## Mismatch of the PH2 loop

The first mismatch runs gave no tau_sigma_pct at all, and an output fixed pattern of 42 to 58%. The state current L
ranged from 6 to 14 nA across the row at 30 nA, because the loop's shift and charge transistors were 1 um2 and the
DC gain of the loop goes as the exponential of their threshold differences. Pixels whose sum then went negative
clipped, and their two tau fits disagreed. The loop's shift and charge transistors went to 16 um2, the a*H and k*L
mirrors to 2u/8u devices, and I_s joined the sum, so a pixel whose sinks run a little high still reads. tau_sigma_pct
then read 3.4 to 4.0% over five samples and the output pattern 27 to 50%. The section on the output pattern below has
the figures of the present pixel.

## NMOS at ff_hot

At ff_hot the onset ratio was 8.9 and the 300 nA tau fits disagreed. A long NMOS carrying 1 nA at 85 C in the fast
corner has VGS of 10 to 20 mV, so the cascoded shift sink in PH2, whose diodes were in deep triode, delivered twice its
input and put L at the level of the input. The lower devices of both PH2 cascodes became stacks of minimum-length
segments, whose threshold is about 0.15 V higher, which left copy errors of 4 to 11% at ff_hot. The self-cascode units
described above replaced them.

The PH1 clamp (an NMOS with its gate on vcg) leaked 4 nA into the summing node at ff_hot, where vcg and the node were
both within 30 mV of vss. It is minimum length. With vcg now at 0.28 to 0.47 V it conducts only when the summing node
falls well below vcg, so in the stepdown it no longer holds the node up (see Stepdown recovery).

## Dark pixels on the bus

At ss_cold the dim pixels beside the edge have a negative sum and no output. The main bench's post refused any
non-positive bus current as a sign slip. It now asks that only the two pixels of the figure be positive.

In the CI run on a clean clone of commit 2e7b154, pixel 7, the dark pixel next to the edge and the first of the
drawn strip, read -6.7 nA on the bus at ss_cold, while the dark schematic pixels 5 and 6 read -0.07 nA. A rerun of
that bench's deck, saving the steering nodes, shows the cause. The dump switch is an NMOS with its gate at vddd, so
a deselected pixel's steering node rests near 0.85 V at 1.08 V, not at vdd. Once selected, a dark pixel's copies
carry nothing, and the node comes down to the bus's 0.6 V through the bus switch alone, whose gate is only 0.48 V
above its source and near threshold at ss_cold. On the drawn strip the node has 9.2 fF of wiring besides its
devices, about four times a schematic pixel's, so it takes about 0.5 us, and pushes 12 nA decaying to 6 nA into
the bus over a 320 ns window. Pixels with light pull their nodes down with their own current, and the edge rows,
read on pixels 8 and 15, are not moved. Not mended, and no remedy was run: a pass gate with a PMOS or a dump pin held
near the bus's level would keep the node from swinging, and since the error decays through the window (12 nA at its
start, 5.7 nA at its end) a longer dwell at ss_cold shrinks it. The datasheet lists it under its limits of use. The CI run of commit 812e82e read -7.8 nA for the same pixel, and a run of the main bench at ss_cold
with the operating point reached by gmin stepping ("Operating point at ss_cold") -7.54 nA.

## Bias block

The kit's PMOS model is valid up to 10 um a finger, so every wide PMOS of the reference is built from 10u/1u fingers
and ratios are set by finger count. The kit's n is 1.22 to 1.30 rather than 1.38, so R is 332 kohm (655 um of rppd)
for 200 nA. W/L 40 for the reference unit gave an inversion coefficient of 0.03, so it is W/L 100 (0.015 at ff_hot).
The NMOS mirror of the reference is cascoded for the same drain-voltage reason as in the pixel.

### Matching of I0 from die to die

Across five mismatch samples the row's mean time constant ran from 18.3 to 20.0 us (sigma near 4%), because I0 was
tapped from the reference through one 0.478u/10u NMOS finger. Every NMOS of the tap mirror is now the same
0.5u/10u finger, and ratios are set by strings in series and parallel, since in weak inversion a string of s
fingers acts as one device of s times the length. The loop's diode and mirror are sixteen strings of two fingers
(160 um2 a side), the vtau sink is six strings of six (180 um2, I_ref / 8) and the vstd sink two strings of four
(I_ref / 16, I_s = 2.1 nA). Every cascode is a 1u/10u finger at the same current density. The vtau diode group holds
28 of the pixel's own I0 units at code 0, so M is 8 times the unit count, 224 by count and 228 measured at tt. In
30 fixed-seed samples at tt the vtau line current spreads by 1.44% (sigma over mean, signoff sim of bias_match, the
row tau_line_match). The kit's rppd mismatch alone spreads I_ref by about 1.9%.

### Static start-up

The kick capacitor of the first bias fired only while the supply ramped, so it could not restart the reference
after en rose or after a disturbance at a steady supply. The first static start-up copied I_ref / 10 onto a sense
node against a zero-VGS NMOS leak, and a PMOS injector gated by that node pushed current into the cascode diode.
The leak spans about a thousand times over the corners and is near 1 pA at ss_cold. During a 1 us ramp there the
sense node was coupled high, the leak could not pull it back, and the reference crept up on its own loop gain for
about 135 us. The sense node now compares the two sides of the K = 8 pair: a unit-side copy of I_ref / 60 pulls it
up and a degenerated-side sink of I_ref / 192 (24 mirror fingers in series) pulls it down. The two sides carry equal
currents only at V(R) = n UT ln 8, so the node goes high only once V(R) is above n UT ln 3.2, at every corner. A 45
fF MIM capacitor to vss keeps the node low through a supply ramp, so the injector fires as soon as the supply is up.
With one pixel (bias_start) the reference restarts in 9 to 11 us after a 1 us ramp and after en rises, at the three
corners and at slow and 85 C and fast at -10 C with 1.08 V, with 0.8 to 1.6 nA of standing current. The comparator
discharges quickly only from a low sense node, which is the state after a ramp or after en was low, so a reference
stopped by a disturbance while en stays high would come back only at tens of pA at ss_cold.

### Enable

With en low, pgate, vtau and vstd are pulled to vdd and ngate, the cascode node, the mirror node and both sink inner
nodes to vss, and the group switches close, so no node of the bias floats. The bias then draws 5.4 nA at tt
(bias_start, its own supply source) against 10 nA allowed at 27 C, and 132 nA at ff_hot, where the limit does not
apply. The row's operating point with en low reaches ngspice only through the transient
fallback, so the restart bench starts enabled and holds en low for 50 us before it rises. With KLU that record
stopped with 'timestep too small' at a photodiode junction just after en fell, and the sparse solver goes on, so
the restart decks select it for themselves. The events run as three benches at each light (restart with the code
change, drop and brownout), because in one deck the four records took 10 to 15 minutes a corner and set the
length of CI. The brown-out stays on the sparse solver too: with KLU its record alone ran 17 minutes at tt without
finishing.

### Time-constant code

The vtau diode group is built from blocks of 14 units: block a is always in, and blocks b, c (two) and d (four)
join through PMOS switches in their drains, for 14, 28, 56 and 112 units at codes 1, 0, 2 and 3. Mode logic on vddd
(inverters, a NOR2, a NOR3 and an AOI21) drives the switches. The one-pixel bias_tau bench reads tau(code) over
tau(0) of 0.509, 1.987 and 3.905 at tt and 0.528, 1.882 and 3.458 at ff_hot (signoff sim of bias_tau, one corner a
run), so the ratio rows miss at ff_hot. There the group's source-gate voltage is 0.12 V at code 0 and 0.076 V at
code 3, 2.5 to 4 UT, so the diode-connected units run in weak-inversion triode while each pixel's unit is saturated,
and each 1u/4u switch that is on loses about 0.8 nA through its gate oxide, current that leaves between the units
and the sink. Three attempts are recorded:

1. The diode-connected group with 1u/4u switches (a 1u/0.13u switch left open leaked 4 nA into vtau at ff_hot):
   0.528, 1.882 and 3.458 at ff_hot, the design as it stands.
2. The units' drains on a node of their own, one PMOS source-follower VSG below vtau (two 10u/1u fingers in their
   own well on I_ref / 5), 0.3u/1u switches each in its own well, and 600 fF on that node: per-unit ratios within
   their limits at five corners and crossings by operating point, but vtau overshot by 34 to 57 mV on a code step.
3. The same with four follower fingers (80 nA) and 2.4 pF: bias_tau read 0.508 to 0.509, 1.987 to 1.989 and 3.961
   to 3.998 at tt, ss_cold and ff_hot, with 78 to 82 degrees of loop phase margin and a code step settling to 1% in
   20 us, but the whole row's operating point at ss_cold then failed every stepping method and fell back to the
   transient (edge bench), so it was not taken.

Three more attempts followed. Each was judged first by the I0 of one pixel unit on vtau at the operating point, at
the three corners and five crossings (a quick deck outside the project), then by bias_tau and by the row's edge
bench at ss_cold, whose operating point is the hardest one of the row:

4. An NMOS follower down from the drains and a PMOS follower back up to vtau (four 10u/1u NMOS fingers on
   I_ref / 16, two 10u/1u PMOS on 80 nA, 2.4 pF on the drains). The shift, a difference of two subthreshold gate
   voltages, is 0.13 to 0.20 V at the corners and crossings read, and the loop has 78 to 81 degrees of phase margin
   at every code at tt, ss_cold, ff_hot and fast at -10 C.
   bias_tau read 0.508, 1.990 and 4.003 at ff_hot, but the row's operating point at ss_cold failed dynamic gmin,
   true gmin and source stepping, with KLU and with the sparse solver, with nodesets on the bias's nodes, with more
   stepping and with pivtol at 1e-18. With an ideal buffer in place of both followers it failed the same way, so
   the cause is the high-impedance node between the drains and vtau, not the followers.
5. No high-impedance node: seven units of block a diode-connected on vtau, and their current taken down to the
   other units' drains through a unit-sized PMOS diode (and a reverse diode for the search), so every unit's current
   still ends in the sink and the drains sit one VSG under vtau. The edge bench's operating point at ss_cold then
   converged by dynamic gmin stepping, and bias_tau read 0.509, 1.984 and 3.966 at ff_hot. But bias_tau's one-pixel
   operating point at ss_cold and 3 nA failed every stepping method at codes 2 and 3, and at code 3 the transient
   fallback failed too, so its ss_cold rows had no value. With gmin at 1e-13 or 1e-12 in a copy of that deck, code 3
   still failed every stepping method.
6. The present group with only the switches made small (0.3u/1u, each in its own well): bias_tau read 0.513, 1.941
   and 3.672 at ff_hot, which leaves code 3 short, and its one-pixel operating point at ss_cold failed as in 5.

A seventh attempt followed:

7. Attempt 5 with block a diode-connected whole (14 units) through a diode of two unit devices, the switched blocks
   joined by gate as well as drain (gates held at vdd by pull-ups while out, so that a joining block shares its gate
   charge onto vtau the way vtau has to move), the sparse solver in bias_tau and a nodeset of vdd less 0.45 V on
   taudrain in the cell. bias_tau read 0.508, 1.990 and 3.967 at ss_cold and 0.510, 1.977 and 3.938 at ff_hot, with
   no transient fallback, and the code change on the row at ss_cold settled in 7.3 and 18.4 us (restart benches).
   One run of make crossings met every code ratio at the five crossings (0.506 to 0.510, 1.978 to 2.000 and 3.927
   to 4.020). But in the CI run of its commit (429a568, 2620 s against 30 minutes) the drawn strip with the bias
   (strip_tau, and the model bench's strip_tau and strip_onset) reached its operating point at tt and ss_cold only
   through the transient fallback, and the row's 300 nA restart, drop and brown-out records at ff_hot ran twice as
   long as with attempt 1 (drop_300n alone at ff_hot: 249 s against 132 s, both run side by side). The strip's
   operating point at ss_cold, read alone, converged in 10 s with the bias of attempt 1 and fell back with that of
   attempt 7 with KLU or the sparse solver, with or without the nodeset, with other nodesets on taudrain and vtau,
   with more gmin and source steps and with more iterations. Attempt 7 was therefore not taken; its cell is kept
   in the repository's history at that commit.

In the failing cases ngspice reports singular matrices at nodes inside long chains of subthreshold segments, often
at the internal noise node of a PSP device (the vcg replica's segments, the start-up's sense string, the PH2 diodes'
segments). With KLU the one-pixel deck's operating point at ss_cold fell back to the transient at code 3 with the
bias of attempt 1 too (runs of the deck's netlist, one code and level a process). The internal noise node of a PSP
device has 1/mig as its only conductance, vanishingly small in deep subthreshold.
A shunt of 1e-15 to 1e-13 S on every node (rshunt) and pivtol at 1e-20 did not help; the sparse solver did: with it
the bias of attempt 1 converged by gmin stepping at every code and level at ss_cold, 21 s for the twelve operating
points against 147 s with KLU, so bias_tau selects that solver for itself. The bias is kept as in attempt 1, and
the ratio rows stay on signoff/pending with its figures. Attempt 7 is the circuit to take once the strip's
operating point with it is made robust and its transient cost at ff_hot is found.

The code decoding itself has a row of its own, read in a short bench (bias_code): the I0 of one pixel unit at each
code at the operating point, with the codes in time-constant order (1, 0, 2, 3) each at least 1.5 times the one
before. It reads 1.98 at tt, 2.00 at ss_cold and 1.82 at ff_hot (signoff sim of bias_code), and the bias's planted
fault, the two select bits swapped in the port list, drops it to 0.50.

### The row at codes 1 and 3

`make tau-codes` runs the row with the extracted strip at codes 1 and 3, at the five light levels of the tau bench,
each fit placed by its own code's time constant as in bias_tau. Its results (signoff sim of tau_code1 and
tau_code3, one run a corner):

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 9.96 to 10.36 us, ratio 1.040 | 11.92 to 12.49 us, ratio 1.047 | 8.09 to 8.47 us at 10 to 300 nA; no value at 3 nA |
| 3 | 76.19 to 77.63 us, ratio 1.019 | not read (below) | 53.16 to 54.00 us, ratio 1.016 |

At code 1, 3 nA and ff_hot the fits from 20 us and 30 us after the edge differ by 2.7%, beyond the 2% at which the
fit gives no value. At tt they differ by 1.9% there, and at 10 nA and above within 1%. The one-pixel bench reads the
same case 1.8% apart. The input path's pole at 3 nA (about 2 us) has decayed to e^-10 by the first fit's start, so
it alone does not explain the difference, and the cause is not yet found (signoff/pending, code1-3n-fit). At code 3
and ss_cold the row's operating point at 10 nA failed every stepping method and went to the transient fallback
(signoff/pending, bias-code3-op), and that run was stopped before its last three levels so as not to share the
machine with a CI run.

## Crossings

`make crossings` runs the tau, onset, edge and startup benches of the row, and the bias_tau and bias_start benches
of the bias configuration, outside CI where the locked corners leave gaps: slow transistors at 85 C, fast
transistors at -10 C, fast and hot at 1.08 V, and slow transistors with fast passives and the reverse (two corners
added to scratch copies of the configurations). The figures below come from one run of each of its commands with
the present pixel (PH2's 1u/4u shift and charge transistors, the strip redrawn for them) and the present bias, the
row's benches on the extracted strip.

| Crossing | tau, 3 to 300 nA | 3 nA fits apart | Onset | Edge | H path | Start-up |
|---|---|---|---|---|---|---|
| slow, 85 C | 23.62 to 24.09 us (1.020) | -0.56% | 2.32 | 60.3% | 0.200 | 7.56 us, 1.25 |
| fast, -10 C | 15.41 to 16.09 us (1.044) | -0.19% | 2.46 | 64.0% | 0.244 | 6.19 us, 1.23 |
| fast and hot, 1.08 V | 15.72 to 16.27 us (1.035) | -0.64% | 2.46 | 62.5% | 0.224 | 6.03 us, 1.28 |
| slow, fast passives | 16.09 to 16.85 us (1.047) | 0.14% | 2.35 | 61.8% | 0.223 | 6.56 us, 1.21 |
| fast, slow passives | 22.00 to 22.43 us (1.020) | -0.39% | 2.50 | 64.9% | 0.224 | 6.83 us, 1.30 |

The time-constant ratio over light is in parentheses, the onset column is the PH1 peak over its settled change
(no spike at any crossing), the H path column is h_gate's own delay over the photodiode node's, and the start-up
column is the settling after the slowest ramp with the voltage across R over UT ln 8. The two 3 nA fits now agree
within 1% at every crossing. tau_typ is stated at tt alone and reads as missed at every crossing.

The bias alone with one pixel: bias_tau 15.0 to 22.95 us at code 0, restart 9.5 to 11.3 us, V(R) over UT ln 8 at
1.21 to 1.30. The code ratios hold slow at 85 C (0.507, 1.992, 3.984) and with slow transistors and fast passives
(0.510, 1.981, 3.939), and miss wherever the transistors are fast: 0.519, 1.937 and 3.765 at -10 C, 0.519, 1.914 and
3.562 at 1.08 V, and 0.532, 1.862 and 3.359 with slow passives, for the reason given under "Bias block". At fast and
hot with 1.08 V the code 1 fits at 3 nA differ by 2.07%, so that level gives no value and light_ratio_code1 none. The
bias's current with en low, judged at tt only, reads 7.8 nA fast at -10 C, 19.8 nA slow at 85 C and 122 to 128 nA
hot and fast.

## CI time

CI is bound by processor time. In the CI run of commit 71e2696 (2419 s) the row's benches took about 290 minutes of
simulation on 8 cores. The main bench took 17 to 20 minutes a corner, the tau and startup benches 10 to 13, and
the restart benches, then four records in one deck, 7 to 10. Three changes followed. Every event of the restart
bench is now a bench of its own (restart with the code change, drop, brownout), so they run side by side. The
row's long records (tau, mismatch, stepdown, the strip's tau and the restart and drop records) let ngspice take steps
of up to 1 us instead of 0.2 us. The tau figures moved by at most 0.2% and the settling times by about half a
microsecond. The three configurations run side by side, because the row extracts the strip for itself. The CI run
of commit fa6bfba then took 1929 s, with 225 minutes of simulation in the row's configuration. Steps of up to 4 us
in the startup bench's 1 ms ramp stopped the row at ss_cold with 'timestep too small', and up to 20 ns in the main
bench saved no time, so both keep their grids. The configuration lists the benches longest first. In that run the main bench
started first, but the startup bench only after the tau, onset, edge, mismatch, power and model benches, so the
list sets only part of the order in which signoff starts them. bias_tau's records at codes 0, 2 and 3 then took
steps of up to a twentieth of their time constant, and the model bench's 170 us records up to 1 us, and the CI run
of commit 36477b2 took 1689 s with 196 minutes of processor time. The code ratios moved by at most 0.2% (0.528 to
0.529 at code 1 and ff_hot).

The seventh attempt at the code ratios (commit 429a568) took CI to 2620 s: the drawn strip's decks with that bias
fell back to the transient operating point, which cost the model bench and its planted fault about 150 s a deck,
and its 300 nA restart records at ff_hot ran twice as long. With the bias of attempt 1 back (commit 5764285) CI took
1967 s, and the row's simulations 12051 s of processor time against 9927 s in the CI run of commit c54261f with the
same decks: the main bench took 630 to 667 s a corner against 496 to 507 s, the same deck on the same machine. The
startup bench's 1 ms ramps then took steps of up to 2 us, and the row's own rows are listed with their longest
benches first (restart, then drop and brown-out, readout, stepdown), since in the runs read signoff started the
own benches in the order of their rows. The CI run of commit 750f630 took 1625 s, with 10201 s of the row's simulations: in it the
last eight benches ended within a minute of one another, and the planted faults took 233 s. A CI run here can thus vary
by a fifth with the row's decks unchanged, and 1625 s leaves less than that below 30 minutes.

## Main bench and the clock

The main bench first clocked the sequencer at 50 MHz with dwell 15, and took 13 CPU minutes at tt against the budget
of ten for one simulation. The clock reaches only the sequencer model through its bridge, yet each of its edges is a
breakpoint, after which ngspice restarts the whole row from a 20 ps step and needs about a dozen solutions to get back
to a few nanoseconds. A digital clock from d_osc and 1 ns edges gave the same count, and `set xtrtol=7` saved 6%. The
bench now clocks the sequencer at 12.5 MHz with dwell 3, which selects each pixel for the same 320 ns and leaves the
select edges and the readout unchanged. The frame takes 5.8 CPU minutes at tt, and the pixels read within 0.05% of the
50 MHz run, except pixel 15, whose window the longer record now holds whole (edge excess 63.7% against 64.3%). The
sequencer's timing at 50 MHz is shown by the flow.

The bus reading of a pixel settles over about 100 ns after its select rises, because the steering node drops from
the dump pin's level to the bus's and kicks the PH1 diode's gate through the five copies' overlap. A dwell of 7 at
50 MHz would read pixel 8 at 177 nA instead of 189 nA, so the dwell was not shortened.

## Model

The Verilog-A pixel (model/rosedge_pixel.va) is the pixel's equations: three copies of the light, the diffusor as a
resistor network of the whole row in which 1 V stands for 1 uA of H, PH2 as tau dL/dt = I_in - L, the sum
I_in - a H - k L + I_s clamped at zero with a 10 pA corner, and the readout gain. The model bench fits its parameters
at each corner from runs of the schematic blocks. One pixel with its diffusor ends tied gives the copies, a, k, I_s
and the gain at 30 nA from device currents, and PH2's own time constant from its output diode on a 20% step. Sixteen
diffusor cells with 30 nA more in one node give lambda from the spread. The same bench then runs the model row, the
extracted strip and the transistor row on the tau, onset and edge figures.

In the runs of the model bench at each corner, the model's time constant was 4.3% (tt), 3.9% (ss_cold) and 4.5%
(ff_hot) below the extracted strip's, which is the 26 fF of wiring on each state node. The onset ratio came out 0.08
and 0.11 below the strip's at tt and ss_cold and 0.05 above at ff_hot. The model has no input or H-path pole, so its
peak is (1 - a) over (1 - a - k) of the settled change. The edge excess was within 0.5% of the transistor row at tt
and ss_cold and 2.6% above it at ff_hot, where k is highest. The planted fault that halves the length of the PH2 I0
unit in the schematic moved the fitted time constant to 9.4 us at tt and the agreement to 53%.

## Sequencer bench

The sequencer's own bench (rtl/scan_sequencer_tb.sv, `make scan`) compares sel, index and frame with a behavioural
model of the ring on every clock, over directed cases (run dropped and raised mid-frame, dwell lowered below the count
and to 0, reset mid-frame, the ring forced empty and two-hot) and 6000 random cycles with a fixed seed. index is its own
register, so a ring emptied by an upset while run is low keeps its old index until run rises and pixel 0 is reloaded.
The sequencer never empties its ring by itself, and the bench forces the ring with run high. The planted slip that
compares the count with == instead of >= stalls the ring after dwell is lowered below the count, and the bench counts
mismatches on it.

## Flow

`make flow` takes the sequencer through the stock OpenROAD flow at 50 MHz with the slow and fast Liberty corners, then
times the final database with its extracted parasitics at both corners with a 5% derate and runs the kit's KLayout
DRC deck on the GDS. The OpenRCX model of the platform has one corner, so both Liberty corners see the same
parasitics. Density rules are left out because the block has no metal fill.
