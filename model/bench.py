"""Model bench: the pixel's parameters from block runs at the corner, then the Verilog-A row against the
transistors on the time constant, the onset ratio and the edge excess.

signoff runs it once a corner as a command bench. Every simulation here includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, which hold the schematic blocks and the extracted strip.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.bias_tau import CODES, NOMINAL_TAU, code_tau
from measure.fit import edge_time, time_constant
from measure.metrics import edge_excess_pct, onset_ratio
from measure.report import printed, run, scaled
from measure.waveform import read_table

ROOT = Path.cwd()
CONFIG = ROOT / "signoff" / "rosedge.toml"
MODEL_OSDI = ROOT / "build" / "model" / "rosedge_pixel.osdi"
KIT_OSDI = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

PIXELS = 16
EDGE_PIXEL = 8
FAR_PIXEL = 15
FIT_PIXEL = 8
LAMBDA_SOURCE = 8
LAMBDA_REACH = 4
TROUBLE = re.compile(r"error|too small|aborted|singular matrix.*failed", re.IGNORECASE)


class Simulator:
    """ngspice decks in the run folder, with the corner's header and netlist."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise MeasureError(f"{missing} is not set; the model bench runs under signoff") from None
        if not MODEL_OSDI.is_file():
            raise MeasureError(f"{MODEL_OSDI} is missing; run make model")
        kit = sorted(KIT_OSDI.glob("*.osdi"))
        if not kit:
            raise MeasureError(f"no OSDI models in {KIT_OSDI}")
        init = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("init", [])
        lines = [f"osdi {path}" for path in (*kit, MODEL_OSDI)] + list(init)
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, body, control, transistors=True):
        """Write NAME.sp, run it, and return the values it printed as name = number."""
        parts = [f"* model bench: {name}", self.header if transistors else ""]
        if transistors:
            parts += [f".include {self.netlist}", f".include {ROOT / 'cells' / 'pixel.sp'}",
                      f".include {ROOT / 'benches' / 'photodiode.sp'}", f".include {ROOT / 'benches' / 'supplies.sp'}"]
        parts += [body, ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end", ""]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(parts))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
        if result.returncode != 0 or trouble:
            reason = trouble[0] if trouble else f"exit status {result.returncode}"
            raise MeasureError(f"{name}: ngspice failed ({reason.strip()})")
        return dict(printed(log))

    def table(self, name):
        return read_table(self.folder / name)


def current(device, kind="nmos"):
    return f"@n.{device}.nsg13_lv_{kind}[ids]"


# One pixel of the schematic blocks with its diffusor ends tied, as at the row ends, under uniform light.
PIXEL = """
.param light=30n after=30n
xbias vtau vstd vcg low low vddd vdd vddd 0 cgm_bias
xpd pd 0 photodiode light={light} after={after} tedge=5u
vdump dump 0 {vdd}
xpix pd dnode dnode dnode vsm vh vtau vstd vcg low iout dump vdd vddd 0 pixel
"""

BRANCHES = {
    "input": ("xpix.xphoto.xdiode", "pmos"), "copy_ph1": ("xpix.xphoto.xph1", "pmos"),
    "copy_dif1": ("xpix.xphoto.xdif1", "pmos"), "copy_dif2": ("xpix.xphoto.xdif2", "pmos"),
    "copy_ph2": ("xpix.xphoto.xph2", "pmos"),
    "hdiode1": ("xpix.xdiff.xhdiode1.xtop", "nmos"), "hdiode2": ("xpix.xdiff.xhdiode2.xtop", "nmos"),
    "sinkh": ("xpix.xph1.xsinkh.xtop", "nmos"), "ldiode": ("xpix.xph2.xlout.xtop", "nmos"),
    "sinkl": ("xpix.xph1.xsinkl.xtop", "nmos"), "istd": ("xpix.xph1.xstd", "pmos"),
    "ph1": ("xpix.xph1.xout.xtop", "nmos"),
}


def block_parameters(sim):
    """Copies, weights, I_s and the readout gain at 30 nA, and PH2's own time constant on a 20% step."""
    control = ["op", "let light = abs(i(v.xpd.vsense))", "print light", "let output = -i(vdump)", "print output"]
    for name, (device, kind) in BRANCHES.items():
        control += [f"let {name} = abs({current(device, kind)})", f"print {name}"]
    dc = sim.run("pixel_dc", PIXEL, "\n".join(control))
    needed = ["light", "output", *BRANCHES]
    missing = [name for name in needed if name not in dc]
    if missing:
        raise MeasureError(f"pixel_dc: no value for {', '.join(missing)}")
    if min(dc[name] for name in needed) <= 0:
        raise MeasureError("pixel_dc: a branch carries no current")

    parameters = {
        "copy_ph1": dc["copy_ph1"] / dc["input"],
        # the diffusor takes two copies, so it carries twice the input and a is against that
        "copy_dif": (dc["copy_dif1"] + dc["copy_dif2"]) / dc["input"],
        "copy_ph2": dc["copy_ph2"] / dc["input"],
        "a": dc["sinkh"] / (dc["hdiode1"] + dc["hdiode2"]),
        "k": dc["sinkl"] / dc["copy_ph2"],
        "is": dc["istd"],
        "gain": dc["output"] / dc["ph1"],
    }

    # PH2 alone: its output diode carries L, which follows the input copy with tau
    body = PIXEL.replace(".param light=30n after=30n", ".param light=30n after=36n")
    control = "\n".join([f"save v.xpd.vsense#branch {current('xpix.xph2.xlout.xtop')}", "tran 0.2u 170u 0 1u",
                         "let light = abs(i(v.xpd.vsense))", f"let ldiode = abs({current('xpix.xph2.xlout.xtop')})",
                         "wrdata ph2_step.dat light ldiode"])
    sim.run("ph2_step", body, control)
    table = sim.table("ph2_step.dat")
    time = table["time"]
    tau = time_constant(time, table["ldiode"], edge_time(time, table["light"]))
    if tau is None:
        raise MeasureError("ph2_step: the two fits of PH2's time constant disagree")
    parameters["tau"] = tau
    return parameters, dc


# The same pixel with the code pins on vddd levels through 100 ohm, as a chip's logic drives them
CODED_PIXEL = """
.param light=30n after=36n sel0=0 sel1=0
vsel0 selsource0 0 {sel0*vddd}
rsel0 selsource0 tau_sel0 100
vsel1 selsource1 0 {sel1*vddd}
rsel1 selsource1 tau_sel1 100
xbias vtau vstd vcg tau_sel0 tau_sel1 vddd vdd vddd 0 cgm_bias
xpd pd 0 photodiode light={light} after={after} tedge=5u
vdump dump 0 {vdd}
xpix pd dnode dnode dnode vsm vh vtau vstd vcg low iout dump vdd vddd 0 pixel
"""

# Each record runs past eight of its code's time constant at ss_cold. A step limit of a twentieth of the
# nominal tau reads the same time constant as one of a hundredth within 0.1%, in less than half the time.
CODE_RECORDS = {1: ("0.5u", "120u"), 2: ("2u", "430u"), 3: ("4u", "850u")}


def code_time_constant(table, code):
    """PH2's time constant at a code, from a record of the light and the output diode's current."""
    time = table["time"]
    tau, departure = code_tau(time, table["ldiode"], edge_time(time, table["light"]), CODES[code] * NOMINAL_TAU)
    if tau is None:
        reason = "a fit failed" if departure is None else f"the two fits are {departure:.2g}% apart"
        raise MeasureError(f"ph2_codes: PH2's time constant at code {code} can't be read ({reason})")
    return tau


def code_parameters(sim):
    """PH2's own time constant at codes 1 to 3, on the same 20% step at 30 nA as at code 0."""
    control = []
    for code, (step, stop) in CODE_RECORDS.items():
        control += [f"alterparam sel0={code & 1}", f"alterparam sel1={code >> 1}", "reset",
                    f"save v.xpd.vsense#branch {current('xpix.xph2.xlout.xtop')}", f"tran {step} {stop}",
                    "let light = abs(i(v.xpd.vsense))", f"let ldiode = abs({current('xpix.xph2.xlout.xtop')})",
                    f"wrdata ph2_code{code}.dat light ldiode"]
    sim.run("ph2_codes", CODED_PIXEL, "\n".join(control))
    taus = {}
    for code in CODE_RECORDS:
        # A code that can't be read gives no figure. The model keeps that code's unit count, because
        # the bench compares the model at code 0 alone and a planted fault must not stop it.
        try:
            taus[code] = code_time_constant(sim.table(f"ph2_code{code}.dat"), code)
        except MeasureError as error:
            print(f"model: {error}", file=sys.stderr)
            taus[code] = None
    return taus


def diffusor_lambda(sim):
    """Space constant of the diffusor network alone, from the spread of 30 nA put into one node on 30 nA."""
    lines = []
    for node in range(PIXELS):
        left, right = f"d{max(node - 1, 0)}", f"d{min(node + 1, PIXELS - 1)}"
        value = "{30n + extra}" if node == LAMBDA_SOURCE else "30n"
        lines.append(f"iinj{node} vdd d{node} {value}")
        lines.append(f"xd{node} d{node} {left} {right} vsm vh h{node} vdd 0 diffusor")
    body = ".param extra=0\n" + "\n".join(lines)
    reach = range(LAMBDA_SOURCE, LAMBDA_SOURCE + LAMBDA_REACH + 1)
    control = []
    for case, extra in (("base", "0"), ("lit", "30n")):
        control += [f"alterparam extra={extra}", "reset", "op"]
        for node in reach:
            total = " + ".join(f"abs({current(f'xd{node}.xhdiode{unit}.xtop')})" for unit in (1, 2))
            control += [f"let h{node}_{case} = {total}", f"print h{node}_{case}"]
    values = sim.run("diffusor", body, "\n".join(control))
    try:
        spread = np.array([values[f"h{node}_lit"] - values[f"h{node}_base"] for node in reach])
    except KeyError as missing:
        raise MeasureError(f"diffusor: no value for {missing}") from None
    if not (spread > 0).all():
        raise MeasureError("diffusor: the added current does not spread as a decaying profile")
    distance = np.arange(spread.size)
    slope = np.polyfit(distance, np.log(spread), 1)[0]
    if not slope < 0:
        raise MeasureError("diffusor: the profile does not decay")
    return -1 / slope


def model_row(parameters, left, right, step):
    """Sixteen Verilog-A pixels under current sources that step by `step` at 5 us."""
    settings = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    lines = [f".model rosedge rosedge_pixel {settings}"]
    for pixel in range(PIXELS):
        light = left if pixel < PIXELS // 2 else right
        before, after = light, light * step
        # the light steps in 100 ns, as the photodiode's does, and a sense source reads it back
        lines.append(f"ilight{pixel} 0 sense{pixel} pwl(0 {before:.6g} 5u {before:.6g} 5.1u {after:.6g})")
        lines.append(f"vsense{pixel} sense{pixel} pd{pixel} 0")
        lines.append(f"vout{pixel} out{pixel} 0 1.2")
        left_node, right_node = f"d{max(pixel - 1, 0)}", f"d{min(pixel + 1, PIXELS - 1)}"
        lines.append(f"npix{pixel} pd{pixel} d{pixel} {left_node} {right_node} out{pixel} rosedge")
    return "\n".join(lines)


def model_step(sim, parameters, name, level, step):
    """Output of the model's pixel FIT_PIXEL on a uniform step, with the time of the step."""
    body = model_row(parameters, level, level, step)
    control = "\n".join(["tran 0.1u 170u 0 0.2u", f"let light = i(vsense{FIT_PIXEL})", f"let output = -i(vout{FIT_PIXEL})",
                         f"wrdata {name}.dat light output"])
    sim.run(name, body, control, transistors=False)
    table = sim.table(f"{name}.dat")
    time = table["time"]
    return time, table["output"], edge_time(time, table["light"])


def model_edge(sim, parameters):
    body = model_row(parameters, 10e-9, 100e-9, 1)
    control = "\n".join(["op", f"let near = -i(vout{EDGE_PIXEL})", "print near", f"let far = -i(vout{FAR_PIXEL})",
                         "print far"])
    values = sim.run("model_edge", body, control, transistors=False)
    return edge_excess_pct(values["near"], values["far"])


# the drawn strip alone with the bias, its open ends tied to its own outer pixels, as in strip_tau
STRIP = """
.param light=30n after=36n
xbias vtau vstd vcg low low vddd vdd vddd 0 cgm_bias
xpd7 pd7 0 photodiode light={light} after={after} tedge=5u
xpd8 pd8 0 photodiode light={light} after={after} tedge=5u
xpd9 pd9 0 photodiode light={light} after={after} tedge=5u
vdump7 dump7 0 {vdd}
vdump8 dump8 0 {vdd}
vdump9 dump9 0 {vdd}
xstrip pd7 pd8 pd9 d7 d7 d9 d9 vsm vh vtau vstd vcg low low low iout dump7 dump8 dump9 vdd vddd 0 strip
"""


def strip_step(sim, name, light, after):
    body = STRIP.replace(".param light=30n after=36n", f".param light={light} after={after}")
    control = "\n".join([f"save v.xpd{FIT_PIXEL}.vsense#branch vdump{FIT_PIXEL}#branch", "tran 0.2u 170u 0 1u",
                         f"let light = abs(i(v.xpd{FIT_PIXEL}.vsense))", f"let output = -i(vdump{FIT_PIXEL})",
                         f"wrdata {name}.dat light output"])
    sim.run(name, body, control)
    table = sim.table(f"{name}.dat")
    time = table["time"]
    return time, table["output"], edge_time(time, table["light"])


def row_edge(sim):
    """Edge excess of the transistor row, with the extracted strip in it, at its operating point."""
    text = (ROOT / "cells" / "row.sp").read_text()
    row = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))
    selects = " ".join(["low"] * PIXELS)
    dumps = " ".join(f"dump{pixel}" if pixel in (EDGE_PIXEL, FAR_PIXEL) else "vdd" for pixel in range(PIXELS))
    lights = "\n".join(f"xpd{pixel} pd{pixel} 0 photodiode light={10e-9 if pixel < PIXELS // 2 else 100e-9:.6g} "
                       f"after={10e-9 if pixel < PIXELS // 2 else 100e-9:.6g}" for pixel in range(PIXELS))
    body = "\n".join([row, lights, f"vdump{EDGE_PIXEL} dump{EDGE_PIXEL} 0 {{vdd}}",
                      f"vdump{FAR_PIXEL} dump{FAR_PIXEL} 0 {{vdd}}",
                      f"xrow vdd vddd 0 vsm vh iout {selects}",
                      "+ " + " ".join(f"pd{pixel}" for pixel in range(PIXELS)),
                      f"+ {dumps}", "+ low low vddd row"])
    control = "\n".join(["op", f"let near = -i(vdump{EDGE_PIXEL})", "print near", f"let far = -i(vdump{FAR_PIXEL})",
                         "print far"])
    values = sim.run("row_edge", body, control)
    return edge_excess_pct(values["near"], values["far"])


def measure():
    sim = Simulator()
    parameters, dc = block_parameters(sim)
    parameters["lambda"] = diffusor_lambda(sim)
    code_taus = code_parameters(sim)
    parameters |= {f"ratio{code}": CODES[code] if tau is None else tau / parameters["tau"]
                   for code, tau in code_taus.items()}

    figures = [("tau_block_us", parameters["tau"] * 1e6)]
    figures += [(f"tau_block_code{code}_us", scaled(tau, 1e6)) for code, tau in code_taus.items()]
    figures += [("a", parameters["a"]), ("k", parameters["k"]), ("is_na", parameters["is"] * 1e9),
                ("gain", parameters["gain"]), ("lambda", parameters["lambda"])]
    figures += [(name, parameters[name]) for name in ("copy_ph1", "copy_dif", "copy_ph2")]

    # time constant: the same 20% step at 30 nA and the same fit as the tau bench
    time, output, edge = model_step(sim, parameters, "model_tau", 30e-9, 1.2)
    model_tau = time_constant(time, output, edge)
    time, output, edge = strip_step(sim, "strip_tau", "30n", "36n")
    strip_tau = time_constant(time, output, edge)
    if model_tau is None or strip_tau is None:
        raise MeasureError("a time-constant fit of the model or of the strip failed")
    figures += [("tau_us", model_tau * 1e6), ("strip_tau_us", strip_tau * 1e6),
                ("tau_error_pct", 100 * abs(model_tau - strip_tau) / strip_tau)]

    # onset ratio on the uniform 10 to 100 nA step
    time, output, edge = model_step(sim, parameters, "model_onset", 10e-9, 10)
    model_onset = onset_ratio(time, output, edge)
    time, output, edge = strip_step(sim, "strip_onset", "10n", "100n")
    strip_onset = onset_ratio(time, output, edge)
    figures += [("onset_ratio", model_onset), ("strip_onset_ratio", strip_onset),
                ("onset_difference", model_onset - strip_onset)]

    # edge excess, half row at 10 nA and half at 100 nA
    model_edge_pct = model_edge(sim, parameters)
    row_edge_pct = row_edge(sim)
    figures += [("edge_excess_pct", model_edge_pct), ("row_edge_excess_pct", row_edge_pct),
                ("edge_difference_pct", model_edge_pct - row_edge_pct)]
    return figures


def main():
    run("model", measure)


if __name__ == "__main__":
    main()
