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
the diode levels. The sink errors are now 3 to 6%, and the settled output is 0.16 of the input instead of 0.2.

## State transistor ratio

A state transistor of 3u/1u against the 10u/1u input diode gave k = 0.36 instead of 0.30, because subthreshold
current does not scale exactly with W at these widths. The state transistor's width is trimmed against the onset
ratio at tt (now 4.4u/2u against a 20u/2u input diode, onset ratio 2.59).

## Light read back from a current source

`@i.xlit.xpd8.ilight[current]` returned the source's final value at every time point after `alterparam`, so the post
found no edge. The photodiode model now carries a zero-volt source in series, and the decks read its current.

## Readout gain

The x5 readout mirror has its diode at 0.07 to 0.17 V and its outputs at 0.6 V (bus) or about 0.9 V (dump), so it
delivers about 9 times the PH1 current rather than 5. Ratios between pixels, which every figure of the specification
uses, move by about 1% or less by the drain slope above, so the first cut keeps it. A cascoded output needs a second gate line from PH1 to the readout,
which changes the block's ports and waits for a review of that change. It is listed in signoff/pending.

## Bus spike at select edges

Each select edge couples a spike of about 1.5 uA into the bus for a few nanoseconds. The main bench's post reads each
pixel over the last quarter of its window and stops 2% short of the window's end, which keeps the spike out.

## Mismatch of the PH2 loop

The first mismatch runs gave no tau_sigma_pct at all, and an output fixed pattern of 42 to 58%. The state current L
ranged from 6 to 14 nA across the row at 30 nA, because the loop's shift and charge transistors were 1 um2 and the
DC gain of the loop goes as the exponential of their threshold differences. Pixels whose sum then went negative
clipped, and their two tau fits disagreed. The loop's PMOS are now 16 um2 or more, the a*H and k*L mirrors use
2u/8u units, and I_s joins the sum, so a pixel whose sinks run a little high still reads. tau_sigma_pct is 3.4 to
4.0% over five samples. The output pattern is still 27 to 50%, against the 5% stretch row.

## NMOS at ff_hot

At ff_hot the onset ratio was 8.9 and the 300 nA tau fits disagreed. A long NMOS carrying 1 nA at 85 C in the fast
corner has VGS of 10 to 20 mV, so the cascoded shift sink in PH2, whose diodes were in deep triode, delivered twice its
input and put L at the level of the input. The lower devices of both PH2 cascodes are now stacks of minimum-length
segments, whose threshold is about 0.15 V higher, and the shift runs at four I0 units with a charge transistor a
quarter of the shift's size. In isolated mirror runs the copy errors at ff_hot are now 4 to 11%, and every binding row holds at ff_hot.

The PH1 clamp (an NMOS with its gate on vcg) leaked 4 nA into the summing node at ff_hot, where vcg and the node are
both within 30 mV of vss. It is now minimum length.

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
