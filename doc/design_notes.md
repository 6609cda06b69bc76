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
current does not scale exactly with W at these widths. The width was trimmed to 2.55 um, which gives 0.31 at 30 nA
(0.30 plus the I0 offset of the class-A loop).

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
