"""Write doc/datasheet.md and its plots from the last signoff runs and the space-time record.

Usage: python -m tools.datasheet SIGNOFF_FOLDER RUN_LABEL (from the project's root)

SIGNOFF_FOLDER holds rosedge/, strip/ and bias/ as `signoff run` leaves them (report.json, spec/values.csv and each
bench's run folders). RUN_LABEL names the run in the datasheet, for example the CI run and its commit.
"""

import csv
import json
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.report import printed
from measure.waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
PITCH_UM = 40
STRIP_PIXELS = 3
LEVELS = ("3n", "10n", "30n", "100n", "300n")
CODES = (0, 1, 2, 3)
CODE_LEVELS = ("3n", "30n", "300n")
NETLISTS = {"schematic": "schematic", "layout": "extracted"}

# Where each row is read. Every bench of the row runs the transistor row with the extracted strip as
# pixels 7 to 9, except the ones listed here.
SOURCES = {
    "power": "schematic row",
    "readout_gain": "schematic pixel 6", "weight_a": "schematic pixel 6", "weight_k": "schematic pixel 6",
    "diode_gate": "schematic pixel 6", "cascode_inner": "schematic pixel 6",
    "model_agreement": "model against the extracted strip",
    "strip_tau": "extracted strip alone",
}
SCAN_SOURCE = "RTL in Icarus"
FLOW_SOURCE = "sequencer through the stock flow"


def spec_rows(path):
    return {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}


def values(folder):
    table = {}
    with open(folder / "spec" / "values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            corner = entry["where"].split()[0]
            table.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    return table


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def holds(row, numbers):
    return all((row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])
               for value in numbers)


def span(numbers):
    low, high = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
    return low if low == high else f"{low} to {high}"


def source_of(name):
    if name.startswith("scan_"):
        return SCAN_SOURCE
    if name.startswith("flow_"):
        return FLOW_SOURCE
    return SOURCES.get(name, "row, extracted strip")


# What the datasheet could not read. It is written only when this stays empty.
PROBLEMS = []


def pending_keys():
    """The keys of the open items in signoff/pending."""
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def corner_of(run_folder):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if run_folder.startswith(corner):
            return corner
    PROBLEMS.append(f"run folder {run_folder} names no corner")
    return run_folder


def printed_by_runs(folder, figure):
    """A row's figure as each of its bench's run folders printed it, by corner, and the runs that printed none."""
    bench, name = figure.split(".")
    found, silent = {}, []
    logs = sorted((folder / "spec" / bench).glob("*/post.log"))
    if not logs:
        PROBLEMS.append(f"bench {bench} left no post.log under {folder / 'spec' / bench}")
    for log in logs:
        numbers = [value for key, value in printed(log.read_text()) if key == name]
        if numbers:
            found.setdefault(corner_of(log.parent.name), []).extend(numbers)
        else:
            silent.append(log.parent.name)
    return found, silent


def results_table(rows, table, folder, config, pending):
    lines = ["| Figure | Limit | tt | ss_cold | ff_hot | Read on | Status |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        found = table.get(name, {})
        status = None
        if not found:
            # A row with no value stands in the datasheet only where signoff/pending lists it as open.
            if f"{config}:spec:{name}" not in pending:
                PROBLEMS.append(f"row {name} has no value in the signoff run")
                continue
            found, silent = printed_by_runs(folder, row["figure"])
            status = f"missed, no value at {', '.join(silent) or 'any run'}; listed in signoff/pending"
        cells = [span(found[corner]) if corner in found else "" for corner in CORNERS]
        numbers = [value for corner_values in found.values() for value in corner_values]
        if status is None:
            status = "met" if holds(row, numbers) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        about = row.get("about", name).replace("|", "/")
        lines.append(f"| {about} | {limit_text(row)} | " + " | ".join(cells) + f" | {source_of(name)} | {status} |")
    return "\n".join(lines)


def bench_figures(folder, bench, corner, log="post.log"):
    path = folder / "spec" / bench / corner / log
    if not path.exists():
        PROBLEMS.append(f"there is no {path}")
        return []
    return printed(path.read_text())


def finish(figure, axes, title, path):
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    import matplotlib.pyplot as plt
    plt.close(figure)


def plot_tau(folder, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=110)
    light = [3, 10, 30, 100, 300]
    for corner in CORNERS:
        found = dict.fromkeys(LEVELS)
        for name, value in bench_figures(folder, "tau", corner):
            level = name[len("tau_"):-len("_us")] if name.startswith("tau_") and name.endswith("n_us") else None
            if level in found:
                found[level] = (found[level] or []) + [value]
        if not all(found.values()):
            PROBLEMS.append(f"tau bench at {corner}: not every light level printed a time constant")
            continue
        axes.plot(light, [np.mean(found[level]) for level in LEVELS], marker="o", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("light (nA)")
    axes.set_ylabel("PH2 time constant (us)")
    axes.axhspan(12, 30, color="0.9", zorder=0)
    finish(figure, axes, "Time constant, mean of pixels 7 to 9 (extracted strip)", path)


def plot_onset(folder, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=110)
    for corner in CORNERS:
        try:
            record = read_table(folder / "spec" / "onset" / corner / "onset.dat")
        except MeasureError as error:
            PROBLEMS.append(str(error))
            continue
        axes.plot(record["time"] * 1e6, record["ipix8"] * 1e9, label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("pixel 8 output (nA)")
    finish(figure, axes, "Uniform light step from 10 to 100 nA at 5 us (extracted strip)", path)


def plot_edge(folder, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=110)
    for corner in CORNERS:
        found = dict(bench_figures(folder, "main", corner))
        pixels = [found.get(f"ipix{pixel}_na") for pixel in range(16)]
        if any(value is None for value in pixels):
            PROBLEMS.append(f"main bench at {corner}: not every pixel printed its scanned output")
            continue
        axes.plot(range(16), pixels, marker="o", label=corner)
    axes.axvline(7.5, color="0.6", linestyle=":")
    axes.set_xlabel("pixel (0 to 7 at 10 nA, 8 to 15 at 100 nA)")
    axes.set_ylabel("scanned output (nA)")
    finish(figure, axes, "Edge profile read through the sequencer and the bus", path)


def model_table(folder):
    lines = ["| Corner | tau, model (us) | tau, strip (us) | Error | Onset, model | Onset, strip | "
             "Edge, model | Edge, row |", "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = dict(bench_figures(folder, "model", corner, "command.log"))
        needed = ("tau_us", "strip_tau_us", "tau_error_pct", "onset_ratio", "strip_onset_ratio", "edge_excess_pct",
                  "row_edge_excess_pct")
        if any(name not in found for name in needed):
            PROBLEMS.append(f"model bench at {corner}: a comparison figure is missing")
            continue
        lines.append(f"| {corner} | {found['tau_us']:.2f} | {found['strip_tau_us']:.2f} | {found['tau_error_pct']:.1f}% | "
                     f"{found['onset_ratio']:.2f} | {found['strip_onset_ratio']:.2f} | {found['edge_excess_pct']:.1f}% | "
                     f"{found['row_edge_excess_pct']:.1f}% |")
    return "\n".join(lines)


def parameter_table(folder):
    names = [("tau_block_us", "PH2 time constant (us)")]
    names += [(f"tau_block_code{code}_us", f"PH2 time constant at code {code} (us)") for code in CODES[1:]]
    names += [("copy_dif", "diffusor copies of the input"),
             ("a", "a, against the H diodes, which carry those copies"), ("k", "k"), ("is_na", "I_s (nA)"),
             ("gain", "readout gain"), ("lambda", "diffusor space constant (pixels)")]
    found = {corner: dict(bench_figures(folder, "model", corner, "command.log")) for corner in CORNERS}
    lines = ["| Parameter | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
    for name, about in names:
        if any(name not in found[corner] for corner in CORNERS):
            PROBLEMS.append(f"model bench: parameter {name} is missing at a corner")
            continue
        cells = [f"{found[corner][name]:.4g}" for corner in CORNERS]
        lines.append(f"| {about} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def code_figures(bias):
    """PH2's time constant in us by code and light level at tt, and at code 0 and 30 nA, from the bias_tau bench."""
    found = dict(bench_figures(bias, "bias_tau", "tt"))
    names = [f"tau_code{code}_{level}_us" for code in CODES for level in CODE_LEVELS] + ["tau_us"]
    missing = [name for name in names if name not in found]
    if missing:
        PROBLEMS.append(f"bias_tau bench at tt printed no {', '.join(missing)}")
        return None, None
    taus = {(code, level): found[f"tau_code{code}_{level}_us"] for code in CODES for level in CODE_LEVELS}
    return taus, found["tau_us"]


def bias_netlist(bias):
    """Whether the bias_tau row at tt ran on the bias's schematic or on its extracted layout."""
    path = bias / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            kinds = {entry["netlist"] for entry in csv.DictReader(stream)
                     if entry.get("row") == "bias_tau" and entry.get("where", "").split()[:1] == ["tt"]}
    except (OSError, KeyError, csv.Error) as error:
        PROBLEMS.append(f"{path} can't be read ({error})")
        return "unknown"
    if len(kinds) != 1 or not kinds <= NETLISTS.keys():
        PROBLEMS.append(f"{path}: the bias_tau row at tt names no single netlist ({', '.join(sorted(kinds)) or 'none'})")
        return "unknown"
    return NETLISTS[kinds.pop()]


def code_table(taus, reference):
    lines = ["| Code | tau_sel1 | tau_sel0 | 3 nA (us) | 30 nA (us) | 300 nA (us) | Over code 0, 30 nA |",
             "|---|---|---|---|---|---|---|"]
    for code in CODES:
        cells = [f"{taus[code, level]:.2f}" for level in CODE_LEVELS]
        lines.append(f"| {code} | {code >> 1} | {code & 1} | " + " | ".join(cells) +
                     f" | {taus[code, '30n'] / reference:.3f} |")
    return "\n".join(lines)


def code_ratio_table(bias):
    """tau(code) over tau(0) at 30 nA at every corner, and the corners where one misses its row in the bias's
    configuration (a 3% window about 0.5, 2 and 4)."""
    rows = spec_rows(ROOT / "signoff" / "bias.toml")
    lines = ["| Corner | Code 1 | Code 2 | Code 3 |", "|---|---|---|---|"]
    outside = []
    for corner in CORNERS:
        found = dict(bench_figures(bias, "bias_tau", corner))
        ratios = [found.get(f"ratio_code{code}") for code in CODES[1:]]
        if any(not isinstance(ratio, float) for ratio in ratios):
            PROBLEMS.append(f"bias_tau bench at {corner} printed no ratio for every code")
            return None
        lines.append(f"| {corner} | " + " | ".join(f"{ratio:.3f}" for ratio in ratios) + " |")
        if not all(holds(rows[f"ratio_code{code}"], [ratio]) for code, ratio in zip(CODES[1:], ratios)):
            outside.append(corner)
    if outside:
        verdict = (f"At {' and '.join(outside)} a ratio falls outside 3% of its nominal; signoff/pending lists it, "
                   "and the design notes (\"Bias block\") give the cause.")
    else:
        verdict = "Every ratio holds within 3% of its nominal at every corner."
    return "\n".join(lines) + "\n\n" + verdict


def plot_codes(taus, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=110)
    light = [3, 30, 300]
    for code in CODES:
        axes.plot(light, [taus[code, level] for level in CODE_LEVELS], marker="o", label=f"code {code}")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks(light, [str(level) for level in light])
    axes.set_yticks([5, 10, 20, 40, 80], ["5", "10", "20", "40", "80"])
    axes.minorticks_off()
    axes.set_ylim(5, 600)
    axes.set_xlabel("light (nA)")
    axes.set_ylabel("PH2 time constant (us)")
    finish(figure, axes, "Time constant at each code, tt, one schematic pixel on the bias", path)


def dark_pixel(folder):
    """Pixel 7's scanned output at ss_cold, the dark pixel beside the edge on the drawn strip."""
    found = dict(bench_figures(folder, "main", "ss_cold"))
    if "ipix7_na" not in found:
        PROBLEMS.append("main bench at ss_cold: no ipix7_na")
        return float("nan")
    return found["ipix7_na"]


def pixel_height(strip):
    """A drawn pixel's height in um, from the strip's area in its LVS record and the pitch."""
    path = strip / "report.json"
    try:
        area = json.loads(path.read_text())["figures"]["strip.area_um2"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        PROBLEMS.append(f"{path}: no strip.area_um2 ({error})")
        return float("nan")
    return area / (STRIP_PIXELS * PITCH_UM)


def spacetime_figures():
    path = DOC / "spacetime.txt"
    if not path.exists():
        PROBLEMS.append(f"there is no {path}; run make spacetime")
        return {}
    figures = dict(printed(path.read_text()))
    for name in ("onset_ratio", "bar_edge_excess_pct", "offset_dark_us", "offset_recovery_us"):
        if name not in figures:
            PROBLEMS.append(f"{path} has no {name}")
    return figures


TEMPLATE = """# rosedge datasheet

Generated by tools/datasheet.py (make datasheet) from {run}. Do not edit by hand.

rosedge is an edge-enhancing retina row of sixteen pixels for the focal plane of a vision sensor, in IHP
SG13G2 LV MOS at 1.2 V. Each pixel takes its photocurrent, subtracts a spatial average from a MOS diffusor
network (weight a) and a temporal low-pass of its own light (PH2, weight k), adds a small offset I_s, and
mirrors the sum five times onto the bus or its dump pin. The output therefore overshoots at spatial edges and
at light onsets. PH2 is a log-domain filter whose time constant C n UT / I0 takes I0 from a subthreshold
constant-gm reference, so n and UT cancel and the time constant holds at about 20 us from 3 to 300 nA, -10 to
85 C and 1.08 to 1.32 V. A one-hot sequencer selects one pixel at a time onto the bus.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | supply of the select logic and the readout switches, tied to vdd |
| vss | supply | ground |
| vsm, vh | in | diffusor gate lines, each held at one value (0.25 V); lambda is sqrt(S_lat/S_vert) exp((vh - vsm)/(2 n UT)) |
| pd0 to pd15 | in | photodiode nodes, one a pixel |
| sel0 to sel15 | in | pixel selects from the sequencer, high puts the pixel's output on iout |
| iout | out | bus current, into a transimpedance input held near 0.6 V |
| idump0 to idump15 | out | each pixel's output while it is not selected, tied to vdd on a chip |
| tau_sel0, tau_sel1 | in | time-constant code on vddd levels, tied low for the results below |
| en | in | bias enable on vddd levels, tied high for the results below |

The sequencer (rtl/scan_sequencer.sv) has clk (50 MHz), rst_n, run and dwell (8 bits, clock cycles per pixel
minus one) in, and sel (16), index (4) and frame out.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Supply vddd | tied to vdd |
| Temperature | -10 to 85 C |
| Photocurrent | 3 to 300 nA a pixel |
| vsm, vh | 0.25 V |
| Bus | held near 0.6 V by the transimpedance input, 200 fF of pad and wire |
| Corners | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -10 C, high passives), ff_hot (ff, 1.32 V, 85 C, low passives) |

## Results

The table gives each row of the specification at the three corners. "Row, extracted strip" means the whole
transistor row with pixels 7 to 9 taken from the drawn strip's extracted netlist. Ranges are over the pixels,
light levels or samples that a row reads.

{results}

The drawn strip alone (pixels 7 to 9 with the bias):

{strip}

![PH2 time constant against light](datasheet_tau.png)

![Onset response](datasheet_onset.png)

![Edge profile](datasheet_edge.png)

## Time-constant code

The code, 2 tau_sel1 + tau_sel0, switches unit blocks into the bias's vtau diode group, so the mirror ratio M
in tau = M R C / ln 8 changes by whole units and R, C and n UT stay as they are. Codes 1, 2 and 3 give half,
twice and four times the time constant of code 0. The table below is read at tt on the bias configuration's
own bench, with one schematic pixel on the {bias_netlist} bias and a 20% light step. Each code's fit starts
at the later of one tau and 20 us after the edge and ends at eight tau, so the input's own pole at 3 nA does
not pull the short code's reading.

{codes}

The same bench at every corner, the time constant at each code over the one at code 0, 30 nA:

{code_ratios}

![PH2 time constant at each code](datasheet_codes.png)

## Model

The Verilog-A pixel (model/rosedge_pixel.va) takes its parameters from runs of the schematic blocks at each
corner. Its parameter code selects the time constant, which is PH2's own at code 0 times ratio1, ratio2 or
ratio3, the block runs' time constants at codes 1 to 3 over the one at code 0. It is compared at code 0 with
the extracted strip on the time constant and the onset ratio, and with the transistor row on the edge excess.

{parameters}

{model}

The space-time record below runs the model alone on 64 pixels, with pixels 29 to 34 at 100 nA on a 10 nA
background from 20 us to 220 us (parameters fitted at tt; make spacetime). Model figures: onset ratio
{st_onset}, edge excess along the bar {st_edge}%, output clipped at zero for {st_dark} us after the bar goes
off, and back within 10% of its background after {st_recovery} us.

![Space-time record of the model row](spacetime.png)

## Layout

Pixels 7 to 9 are drawn as one strip at a {pitch} um pitch, so each pixel is {pitch} um by {height} um.

![Drawn strip](strip_layout.png)

## Limits of use

- PH1 is a one-quadrant current. On the dark side of an edge, and for a while after a large step down, the sum
  turns negative and the output clips at zero. The stepdown recovery (100 to 10 nA) is listed in the table.
- The output fixed-pattern sigma across the row at 30 nA is listed in the table against its stretch limit of
  5%. It is set by the mismatch of the NMOS units, which count five times at the output, and calls for a
  trim or an offline correction where an application needs a flat response.
- The same mismatch can take a pixel's sum below zero in uniform light. Such a pixel rests at zero and its
  time constant can't be read from its output; the time-constant sigma row above names the samples where
  that happened.
- A dark pixel selected onto the bus first brings its steering node down to the bus's level through its bus
  switch alone, which is slow at ss_cold on the drawn strip: there the dark pixel beside the edge reads
  {dark_pixel} nA in the main bench's 320 ns window (design notes, section "Dark pixels on the bus").
- vddd must be tied to vdd, because the bias's enable and mode controls take vddd levels on PMOS devices whose
  sources sit on vdd, so with vddd below vdd they stay partly on and the time constant fails its limits at the
  fast corner.
- rst_n of the sequencer is asynchronous and must be released while run is low, which the flow's constraints
  assume.
- The model's accuracy is the one found in the model table above; it has no mismatch and no input or H-path
  dynamics.
"""


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, run = Path(sys.argv[1]), sys.argv[2]
    rosedge, strip, bias = folder / "rosedge", folder / "strip", folder / "bias"
    import matplotlib
    matplotlib.use("Agg")

    rows = spec_rows(ROOT / "signoff" / "rosedge.limits.toml") | spec_rows(ROOT / "signoff" / "rosedge.toml")
    strip_rows = spec_rows(ROOT / "signoff" / "strip.limits.toml")
    pending = pending_keys()
    # the plots go to a scratch folder and reach doc/ only with the datasheet
    scratch = Path(tempfile.mkdtemp(prefix="datasheet-"))
    plots = {"datasheet_tau.png": plot_tau, "datasheet_onset.png": plot_onset, "datasheet_edge.png": plot_edge}
    for file_name, plot in plots.items():
        plot(rosedge, scratch / file_name)
    code_taus, code_reference = code_figures(bias)
    if code_taus:
        plot_codes(code_taus, scratch / "datasheet_codes.png")
        plots["datasheet_codes.png"] = plot_codes
    st = spacetime_figures()
    text = TEMPLATE.format(
        run=run, results=results_table(rows, values(rosedge), rosedge, "rosedge", pending),
        strip=results_table(strip_rows, values(strip), strip, "strip", pending),
        parameters=parameter_table(rosedge), model=model_table(rosedge),
        codes=code_table(code_taus, code_reference) if code_taus else "", bias_netlist=bias_netlist(bias),
        code_ratios=code_ratio_table(bias) or "",
        dark_pixel=f"{dark_pixel(rosedge):.1f}", pitch=PITCH_UM, height=f"{pixel_height(strip):.1f}",
        st_onset=f"{st.get('onset_ratio', float('nan')):.2f}", st_edge=f"{st.get('bar_edge_excess_pct', float('nan')):.1f}",
        st_dark=f"{st.get('offset_dark_us', float('nan')):.0f}", st_recovery=f"{st.get('offset_recovery_us', float('nan')):.0f}")
    if PROBLEMS:
        sys.exit("datasheet not written:\n  " + "\n  ".join(PROBLEMS))
    for file_name in plots:
        shutil.move(scratch / file_name, DOC / file_name)
    shutil.rmtree(scratch)
    (DOC / "datasheet.md").write_text(text)


if __name__ == "__main__":
    main()
