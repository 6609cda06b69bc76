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
a 1.2u/1u top with the same gate. The long top has the lower threshold, so it holds the stack's drain (the inner node)
at 0.18 to 0.28 V whatever the output voltage. The order matters. A minimum-length top over a long device leaves the
inner node at a few millivolts at ff_hot. In isolated runs the unit copies within 1.3% from 1 to 150 nA and 0.3 to
0.9 V of output, and its diode gate sits at 173 mV at 1 nA and ff_hot (5.6 UT).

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

## Common-gate level

With self-cascode diodes the PH1 diode sits at 0.24 to 0.56 V, so the common gate's old vcg of 38 mV left it in
triode with the summing node at the diode's gate. vcg now comes from a copy of the PH1 diode unit at 5 nA in the bias
block, and the common gate is 4u/1u. The summing node sits 0.09 to 0.26 V above the PH1 diode over the corners and
at most 0.84 V at ss_cold, 0.24 V below the supply.

## Operating point at ss_cold

At ss_cold the row's operating point failed direct iteration, gmin stepping and source stepping, and ngspice's
fallback, a 10 us transient, stopped with every PH2 state node near vdd and L near zero. The edge bench then read
29% instead of 64%. A gmin of 1e-13 S converges on the row, and the fallback transient now runs 400 us, long enough
for the state nodes to settle, for the cases where stepping still fails (the strip alone at ss_cold). Both settings
are in the [spice] section of each configuration.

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

At ss_cold the dim pixels beside the edge read zero, which is correct, since their sum is negative. The main bench's
post refused any non-positive bus current as a sign slip. It now asks that only the two pixels of the figure be
positive.

## Bias block

The kit's PMOS model is valid up to 10 um a finger, so every wide PMOS of the reference is built from 10u/1u fingers
and ratios are set by finger count. The kit's n is 1.22 to 1.30 rather than 1.38, so R is 332 kohm (655 um of rppd)
for 200 nA. W/L 40 for the reference unit gave an inversion coefficient of 0.03, so it is W/L 100 (0.015 at ff_hot).
A static pull-up start-up would carry 0.7 uA at ff_hot even at minimum size, so the start-up is a 150 fF kick
capacitor on the supply ramp with no standing current. The NMOS mirror of the reference is cascoded for the same
drain-voltage reason as in the pixel.

## Crossings

`make crossings` runs the tau, onset, edge and startup benches outside CI where the locked corners leave gaps: slow
transistors at 85 C, fast transistors at -10 C, fast and hot at 1.08 V, and slow transistors with fast passives and
the reverse (two corners added to a scratch copy of the configuration). Every row that applies held in its run. The
time constant ran from 15.4 us (fast and hot at 1.08 V) to 25.2 us (slow at 85 C), the onset ratio from 2.33 to 2.99,
the edge excess from 36% to 78%, and the bias settled within 4.2 us. tau_typ is stated at tt alone and is not judged
there. At 30 nA the time constant moved by 1.1% (slow) and 2.7% (fast) between -10 C and 85 C at the same process
and passives, which is the point of the log-domain PH2.
