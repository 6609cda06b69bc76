# rosedge

rosedge is an edge-enhancing retina row of sixteen pixels for the focal plane of a vision sensor, in IHP SG13G2 LV
MOS at 1.2 V. Each pixel works in current mode with its signal transistors in weak inversion. It subtracts a spatial
average of the light (a MOS diffusor) and a temporal low-pass of its own light (PH2) from its photocurrent, so its
output overshoots at edges and at onsets.

PH2 is a log-domain low-pass whose time constant is C n UT / I0. I0 is mirrored down from a subthreshold constant-gm
reference, where I_ref = n UT ln 8 / R, so n and UT cancel and the time constant is M R C / ln 8. It rests on a kit
rppd resistor, a cap_cmim and a mirror ratio, and it is the same at 3 nA and at 300 nA of light.

Every NMOS diode and mirror of the pixel is one self-cascode unit: a stack of minimum-length segments, which has the
kit's short-channel threshold and so stays in weak-inversion saturation at 3 nA and 85 C, under a long top device
that holds the stack's drain at the diode's level. The readout, the PH1 diode and the two H diodes are sixteen 0.6u
segments. The PH2 flip, shift and k*L mirrors, whose capacitance costs no speed, are 32 segments of 1.2u, the same
W/L with four times the gate area. The diffusor takes two copies of the input, so its H diodes settle h_gate with
twice the current, and the a*H sink is a chain of 32 of the 0.6u segments, a quarter of the diodes' W/L with as much
gate area as the pair. The readout's gain of 5, a = 0.5 and the PH2 weight k are then mirror ratios that hold from 3
to 300 nA at every corner. Pixels 7 to 9 are drawn as one strip at a 40 um pitch,
and every bench of the row runs with the strip's extracted netlist in place.

The bias taps I0 through a mirror of matched 0.5u/10u NMOS strings into a diode group of the pixel's own I0 units,
and a static start-up compares the two sides of the reference's K = 8 pair, so it starts the reference from a
supply ramp, from en and at a steady supply alike. Two mode pins select the time constant by whole units of that
group (10, 20, 40 or 80 us at tt), and en powers the bias down. The bias is judged alone, with one schematic pixel,
in signoff/bias.toml, and inside the row by the restart, drop and brown-out benches.

## Block diagram

```
              vdd
               |
   pd ---> photo_mirror ---> out_ph1 -----------------------------> ph1_subtractor ---> readout ---> iout
 (photodiode)   |                                                  (I_in - a H - k L + I_s)  (x5, sel)  or idump
               +-----------> out_dif ---> diffusor ---- h_gate ------^   ^
               |                       (to neighbours                    |
               |                        on vsm, vh)                      |
               +-----------> out_ph2 ---> ph2_lowpass -- l_gate ---------+
                                              ^
   cgm_bias (beta multiplier, K = 8, rppd) ---+-- vtau (I0), vstd (I_s), vcg (common-gate level)
```

The row holds pixels 0 to 6 and 10 to 15, the strip of pixels 7 to 9 and the bias block. With a = 0.5 and k = 0.3 the
settled output in uniform light is 0.2 of the input plus I_s, and the first response to a light step is 0.5 of it.
The selected pixel's current goes to the bus iout. Every other pixel's goes to its own dump pin, which a chip ties to
vdd or a column-parallel readout can use.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V analog supply and ground |
| vddd | supply | select logic supply, tied to vdd |
| vsm, vh | in | diffusor gates, held at one value at every corner (0.25 V in the benches, lambda = 1.5 pixels when equal) |
| pd0 to pd15 | in | photodiode cathodes |
| sel0 to sel15 | in | one-hot pixel select, from the sequencer in rtl/scan_sequencer.sv |
| iout | out | bus current of the selected pixel, into about 0.6 V |
| idump0 to idump15 | out | each pixel's current while it is not selected |
| tau_sel0, tau_sel1 | in | time-constant code on vddd levels: 0 gives 20 us, 1, 2 and 3 half, twice and four times it |
| en | in | bias enable on vddd levels; low powers the bias down and holds vtau and vstd at vdd |

The specification's rows are read with tau_sel0 and tau_sel1 tied low and en tied high, which a chip gets by tying
the pins; every bench of the row does the same unless it exercises the modes.

## Results

The figures below come from the CI run on a clean clone of commit 750f630 with the shared folder beside it, which
read every row of the three configurations and caught every planted fault. signoff/rosedge.toml runs every bench of
the row with the extracted netlist of the drawn strip (pixels 7 to 9); signoff/strip.toml judges the strip alone and signoff/bias.toml the bias alone with one schematic pixel. Power is
read on row_schematic, sixteen schematic pixels, and the readout bench reads pixel 6, a schematic pixel beside the
strip, because device currents can't be probed on an extracted netlist. signoff calls every row of
signoff/rosedge.toml "on the schematic", its term for a configuration of kind models. Corners: tt (1.2 V, 27 C),
ss_cold (1.08 V, -10 C, slow passives), ff_hot (1.32 V, 85 C, fast passives). The mismatch rows are five fixed-seed
samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| PH2 time constant at 30 nA | 17 to 23 us | 19.76 us |  |  | extracted strip | met |
| Least time constant, 3 to 300 nA | 12 us or more | 19.34 us | 23.58 us | 15.22 us | extracted strip | met |
| Largest time constant, 3 to 300 nA | 30 us or less | 19.96 us | 24.21 us | 15.82 us | extracted strip | met |
| Largest over smallest, 3 to 300 nA | 1.5 or less (1.2 stretch) | 1.032 | 1.027 | 1.039 | extracted strip | met |
| PH1 peak over settled change, 10 to 100 nA | 1.5 to 4 | 2.37 | 2.33 | 2.49 | extracted strip | met |
| Edge excess, half row 100 nA and 10 nA, dump pins | 20% or more | 61.7% | 62.6% | 63.2% | extracted strip | met |
| Edge excess, scanned through the sequencer and bus | 20% or more | 61.1% | 62.3% | 58.3% | extracted strip | met |
| Time-constant sigma across sixteen pixels | 8% or less | 2.8 to 5.2% |  |  | extracted strip | met |
| Output fixed-pattern sigma at 30 nA (stretch) | 5% or less | 25.6 to 41.3% |  |  | extracted strip | missed, listed in signoff/pending |
| Supply power at 30 nA, whole row | 15 uW or less | 5.06 uW |  |  | schematic | met |
| Model time constant against the extracted strip, 30 nA | 10% or less | 4.8% | 4.3% | 5.2% | model and extracted strip | met |
| Bias settling after a 1 us and a 1 ms ramp, 3 and 300 nA | 100 us or less | 6.8 us | 7.6 us | 6.0 us | extracted strip | met |
| Reference conducting after each ramp, V(R) over UT ln 8 | 1.15 to 1.7 | 1.23 | 1.21 | 1.29 | extracted strip | met |
| Bias loop gain | 0.7 or less | 0.321 | 0.323 | 0.297 | extracted strip | met |
| Restart in the row after en rises and after an en drop, 3 and 300 nA: I_ref (own rows) | 100 us or less | 6.8 us | 7.5 us | 6.3 us | extracted strip | met |
| Same events: strip outputs within 10% (own rows) | 160 us or less | 7.5 us | 14.2 us | 9.0 us | extracted strip | met |
| Brown-out, 3 and 300 nA: I_ref within 2% and outputs within 10% once the supply is back (own rows) | 100 us, 160 us | 0.0 us | 0.0 us | 0.0 us | extracted strip | met |
| Reference conducting at the end of every restart record (own rows) | 1.15 to 1.7 | 1.23 | 1.21 | 1.29 | extracted strip | met |
| I0 unit after a code change 0 to 3 and back, within 1% (own rows) | 20 us or less | 14.9 us | 15.7 us | 13.1 us | extracted strip | met |
| Sequencer bench: mismatches, unknown outputs after reset, checked cycles | 0, 0, 1000 or more | 0, 0, 7263 |  |  | RTL in Icarus | met |
| Sequencer flow at 20 ns, 5% derate: setup and hold slack | 0 ns or more | 9.006 ns, 0.122 ns |  |  | stock OpenROAD flow, slow and fast Liberty | met |
| Sequencer flow: routing violations, kit DRC errors | 0 | 0, 0 |  |  | stock OpenROAD flow | met |
| Readout gain, 3 to 300 nA (own row) | 4.5 to 5.5 | 5.005 to 5.010 | 4.999 to 5.003 | 5.013 to 5.035 | schematic pixel 6 | met |
| a, 3 to 300 nA (own row) | 0.45 to 0.55 | 0.498 | 0.497 to 0.498 | 0.499 to 0.501 | schematic pixel 6 | met |
| k, 3 to 300 nA (own row) | 0.27 to 0.33 | 0.284 to 0.285 | 0.276 to 0.280 | 0.293 to 0.316 | schematic pixel 6 | met |
| Least NMOS diode gate at 3 nA (own row) | 4 UT or more | 11.7 UT | 17.9 UT | 6.0 UT | schematic pixel 6 | met |
| Least self-cascode inner node (own row) | 3.5 UT or more | 8.3 UT | 9.6 UT | 5.7 UT | schematic pixel 6 | met |
| Recovery after a 100 to 10 nA step (own stretch row) | 85 us or less | 95.7 us | 118.4 us | 73.5 us | extracted strip | missed, listed in signoff/pending |
| Strip time constant at 30 nA, strip alone | 12 to 30 us | 19.77 us | 24.09 us | 15.59 us | extracted strip | met |
| Bias with one pixel: time constant at 30 nA, code 0 | 12 to 30 us | 18.83 us | 23.09 us | 14.77 us | schematic bias and pixel | met on the schematic; the bias is not drawn yet |
| Code ratios tau(1), tau(2), tau(3) over tau(0) (own rows) | 0.5, 2, 4 within 3% | 0.512, 1.975, 3.904 | 0.509, 1.987, 3.955 | 0.529, 1.882, 3.457 | schematic bias and pixel | missed at ff_hot, listed in signoff/pending |
| Code decoding: least I0 step between neighbouring codes (own row) | 1.5 or more | 1.983 | 1.997 | 1.817 | schematic bias | met on the schematic |
| Time constant over light at each code (own rows) | 1.5 or less | 1.016 to 1.058 | 1.016 to 1.057 | 1.013 to 1.058 | schematic bias and pixel | met on the schematic |
| vtau line current, sigma over mean, 30 samples (own row) | 1.5% or less | 1.44% |  |  | schematic bias | met on the schematic |
| Bias start-up: restart, standing current (own rows) | 100 us, 2 nA | 10.4 us, 1.03 nA | 11.2 us, 0.79 nA | 9.6 us, 1.61 nA | schematic bias and pixel | met on the schematic |
| Bias current with en low, 27 C (own row) | 10 nA or less | 5.4 nA |  |  | schematic bias | met on the schematic |

The specification's rows hold at every corner. At ss_cold the dark pixel beside the edge, pixel 7 on the drawn
strip, reads -7.5 nA on the bus in this run, because its steering node comes down to the bus's level slowly through
the bus switch alone (design notes, "Dark pixels on the bus"). The strip passes the kit's KLayout DRC with no error
and matches its schematic in LVS; its pixel is 40 um by 59.8 um, and extraction adds 4.9% to the strip's time
constant against its schematic (design notes, "Extracted strip against its schematic"). In this CI run every planted
fault was caught: the strip's layout fault, the bias's swapped select bits (on the code_step row) and the row's three.
make crossings was last run with the present pixel and bias, before the step limits of the row's long records were
widened; its startup bench was run again at the five crossings with the present step limits and read the same
figures, and the design notes ("Crossings") give them. doc/datasheet.md is written from this run.
signoff/pending lists every open item with its reason.

## Use

```
make sim      # every bench of the row once at typical, the main bench with the sequencer in d_cosim
make check    # pytest of the measurement code, then signoff run on the strip, the bias and the row
```

`make corners` runs every bench at the three corners, `make crossings` the shortest benches where the corners leave
gaps (slow and hot, fast and cold, fast and hot at 1.08 V, passives against transistors), `make tau-codes` the row's
five light levels at codes 1 and 3 at the three corners, and `make mc` the mismatch bench with five samples. `make rtl` builds the sequencer for d_cosim, and `make rtl-check` synthesises it in Yosys and
fails on a latch. `make layout` draws the strip of pixels 7 to 9 (build/layout/strip.gds) and runs its DRC and LVS,
`make pex` extracts it, and `make layout-picture` redraws doc/strip_layout.png from the GDS. `make model` compiles the
Verilog-A pixel with OpenVAF, and `make spacetime` fits it at tt through the model bench and runs it alone on 64 pixels
(doc/spacetime.png and doc/spacetime.txt). `make scan` runs the sequencer's own bench in Icarus, `make flow` takes the
sequencer through the stock OpenROAD flow, and `make datasheet` writes doc/datasheet.md and its plots from the last
signoff runs.

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog, Yosys with read_slang, KLayout with
its Python module, Magic and netgen, the OpenROAD flow scripts under $FLOW_HOME, Python 3 with NumPy and pytest, the
IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off tool. The plots of `make spacetime` and `make
datasheet` use matplotlib, which these targets install in a virtual environment under build/. `signoff run` judges every figure against the specification's limits, and only its last line
SIGNOFF PASS means signed off. While items stay on signoff/pending it ends with SIGNOFF OPEN. `.ci/run` installs what
it can and runs `make check`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | the six blocks, one hand-written SPICE file each with its self-cascode NMOS unit, and the pixel, strip, row and row_schematic instance lists |
| layout/ | the klayout.db script that draws the strip, and the script that renders its picture |
| benches/ | ngspice decks, one for each bench, with the photodiode model and the scan driver |
| measure/ | measurement code used by the benches' post scripts (exponential fit, onset ratio, edge excess, power) |
| model/ | the Verilog-A pixel, the model bench that fits it and compares it with the transistors, and the space-time record |
| rtl/ | the pixel-select sequencer, its d_cosim wrapper and its self-checking bench |
| tests/ | pytest cases on synthetic waveforms, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the row, the drawn strip and the bias, their locked limits and the pending list |
| doc/ | the datasheet and its plots (made by `make datasheet`), the design review table, the design notes, the space-time record and the strip's layout picture |
| tools/ | the datasheet generator |

## CI

CI runs `.ci/run` on a fresh clone. The run on a clean clone of commit 750f630, on 8 cores with nothing else
running, took 1625 s of wall time, within the 30 minutes the project aims at. The same design at commit 5764285,
before the startup bench's 1 ms ramps took steps of up to 2 us and the row's own restart benches were listed
longest first, took 1967 s, over that aim: the row's simulations took 12051 s of processor time there against
10201 s here, and the same decks ran about a fifth slower on the same machine, so a run can vary by that much
(design notes, "CI time"). It holds pytest, then the strip's DRC, LVS,
extraction and bench, the bias configuration and the row's configuration side by side, each with its planted
faults, the row's configuration holding the model bench, the sequencer's bench and its flow. The longest single
simulations are the main bench (about 15 minutes at each corner with the machine full) and the startup bench
(8 to 11 minutes).
