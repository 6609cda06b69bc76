"""Space-time record of the Verilog-A row: a bar of six bright pixels switched on and off over 64 pixels.

Usage: python -m model.spacetime PARAMETERS PICTURE FIGURES

PARAMETERS is the command log of the model bench at tt, whose fitted parameters the row uses. The record is
the model's alone, and the picture and the figures say so.
"""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.metrics import onset_ratio
from measure.report import printed
from measure.waveform import read_table
from .bench import MODEL_OSDI

PIXELS = 64
BAR = range(29, 35)
BACKGROUND = 10e-9
BRIGHT = 100e-9
ON, OFF, STOP = 20e-6, 220e-6, 420e-6
RISE = 100e-9
MODEL_PARAMETERS = ("tau", "a", "k", "is", "gain", "lambda", "copy_ph1", "copy_dif", "copy_ph2")


def fitted_parameters(log):
    found = dict(printed(Path(log).read_text()))
    try:
        values = {"tau": found["tau_block_us"] * 1e-6, "is": found["is_na"] * 1e-9}
        values |= {name: found[name] for name in MODEL_PARAMETERS if name not in values}
    except KeyError as missing:
        raise MeasureError(f"{log}: the model bench printed no {missing}") from None
    return values


def deck(parameters):
    settings = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    lines = ["* space-time record of the model row", f".model rosedge rosedge_pixel {settings}"]
    for pixel in range(PIXELS):
        if pixel in BAR:
            light = (f"pwl(0 {BACKGROUND:g} {ON:g} {BACKGROUND:g} {ON + RISE:g} {BRIGHT:g} "
                     f"{OFF:g} {BRIGHT:g} {OFF + RISE:g} {BACKGROUND:g})")
        else:
            light = f"dc {BACKGROUND:g}"
        left, right = f"d{max(pixel - 1, 0)}", f"d{min(pixel + 1, PIXELS - 1)}"
        lines += [f"ilight{pixel} 0 pd{pixel} {light}", f"vout{pixel} out{pixel} 0 1.2",
                  f"npix{pixel} pd{pixel} d{pixel} {left} {right} out{pixel} rosedge"]
    outputs = " ".join(f"out{pixel}" for pixel in range(PIXELS))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.2u {STOP:g} 0 0.5u"]
    lines += [f"let out{pixel} = -i(vout{pixel})" for pixel in range(PIXELS)]
    lines += [f"wrdata spacetime.dat {outputs}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(parameters):
    with tempfile.TemporaryDirectory(prefix="spacetime") as folder:
        Path(folder, ".spiceinit").write_text(f"osdi {MODEL_OSDI}\nset num_threads=1\n")
        Path(folder, "spacetime.sp").write_text(deck(parameters))
        result = subprocess.run(["ngspice", "-b", "spacetime.sp"], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or "rror" in result.stdout + result.stderr:
            raise MeasureError(f"ngspice failed on the space-time deck:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        table = read_table(Path(folder, "spacetime.dat"))
    time = table["time"]
    outputs = np.array([table[f"out{pixel}"] for pixel in range(PIXELS)])
    return time, outputs


def settle(time, output, start, target, tolerance=0.1):
    """Time from start until output enters and keeps within tolerance of target."""
    outside = np.flatnonzero((time >= start) & (np.abs(output - target) > tolerance * target))
    return 0.0 if outside.size == 0 else float(time[outside[-1]] - start)


def figures(time, outputs):
    centre, edge = BAR[len(BAR) // 2], BAR[0]
    before = np.interp(ON - 1e-6, time, outputs[centre])
    steady = outputs[:, np.searchsorted(time, OFF - 1e-6)]

    # after the bar goes off, its pixels' sum turns negative and their output clips at zero
    late = time >= OFF
    steps = np.diff(time)[late[1:]]
    dark = outputs[centre][1:][late[1:]] < 0.1 * before
    return [
        ("background_na", before * 1e9),
        ("onset_ratio", onset_ratio(time[time < OFF], outputs[centre][time < OFF], ON)),
        ("bar_edge_excess_pct", 100 * (steady[edge] / steady[centre] - 1)),
        ("offset_dark_us", float(np.sum(steps * dark)) * 1e6),
        ("offset_recovery_us", settle(time, outputs[centre], OFF, before) * 1e6),
    ]


def picture(time, outputs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = np.linspace(0, STOP, 600)
    image = np.array([np.interp(grid, time, row) for row in outputs]) * 1e9
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=110)
    shown = axes.imshow(image, aspect="auto", origin="lower", cmap="inferno",
                        extent=(0, STOP * 1e6, -0.5, PIXELS - 0.5))
    axes.set_xlabel("time (us)")
    axes.set_ylabel("pixel")
    axes.set_title("Model row, bar of pixels 29 to 34 at 100 nA on 10 nA, on at 20 us and off at 220 us",
                   fontsize=8)
    figure.colorbar(shown, ax=axes, label="output (nA)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    parameters_log, picture_path, figures_path = sys.argv[1:]
    try:
        time, outputs = simulate(fitted_parameters(parameters_log))
        values = figures(time, outputs)
    except MeasureError as error:
        sys.exit(f"spacetime: {error}")
    picture(time, outputs, picture_path)
    text = ["# Space-time record of the Verilog-A row: model only, parameters fitted at tt.",
            "# Written by make spacetime (model/spacetime.py)."]
    text += [f"{name} = {value:.6g}" for name, value in values]
    Path(figures_path).write_text("\n".join(text) + "\n")
    print("\n".join(text))


if __name__ == "__main__":
    main()
