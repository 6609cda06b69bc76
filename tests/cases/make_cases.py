# Generates the synthetic run folders in tests/cases that the post-script tests read.
# Rerun it from the project root after changing a case.

import math
import sys
from pathlib import Path

import numpy as np

EDGE = 10e-6
RISE = 10e-9
FAST_TAU = 2e-6
FAST_SHARE = 0.3

# tau bench: slow pole per light level, scaled per pixel
TAU_US = {"3n": 23.0, "10n": 21.0, "30n": 20.0, "100n": 19.0, "300n": 17.0}
LIGHT_A = {"3n": 3e-9, "10n": 10e-9, "30n": 30e-9, "100n": 100e-9, "300n": 300e-9}
TAU_PIXEL_SCALE = {7: 0.97, 8: 1.0, 9: 1.04}

# onset bench: PH1 peak ratio per pixel
ONSET_RATIO = {7: 2.5, 8: 2.0, 9: 3.2}
ONSET_PEAK_TIME = 50e-9

# onset bench: spike width and PH2 peak ratio per pixel, and the nodes' time constants at 3 nA
SPIKE_WIDTH = {7: 0.3e-6, 8: 0.5e-6, 9: 0.8e-6}
SPIKE_START = 0.1e-6
SPIKE_EDGE = 10e-9
PH2_PEAK_RATIO = {7: 2.0, 8: 1.6, 9: 2.4}
PH2_TAU = 10e-6
PH2_PEAK_TIME = 2e-6
HPATH_TAU = {"hgate": 0.6e-6, "pd": 1.8e-6}
HPATH_VOLTS = {"hgate": (0.330, 6.6e-3), "pd": (1.010, -5.6e-3)}

# stepdown bench: recovery pole per pixel, and a pixel that rings to the end of the record
STEPDOWN_TAU = {7: 2e-6, 8: 3e-6, 9: 3e-6}
STEPDOWN_RINGING = 9
STEPDOWN_HIGH = 60e-9
STEPDOWN_LOW = 6e-9

# edge bench: steady readings
EDGE_NA = {8: 40.0, 15: 30.0}

# mismatch bench: one row sample
MISMATCH_TAU_US = [20.0, 21.2, 19.1, 20.6, 18.9, 20.3, 21.8, 19.6,
                   20.1, 19.3, 20.9, 18.4, 20.4, 21.0, 19.8, 20.0]
MISMATCH_OUTPUT_NA = [30.0, 30.9, 29.4, 30.3, 31.1, 29.0, 30.2, 29.7,
                      30.6, 29.9, 30.4, 28.8, 30.1, 31.4, 29.5, 30.0]

# power bench: supply currents after the start-up transient
POWER_VDD = 1.2
POWER_IVDD = 5e-6
POWER_IVDDD = 0.5e-6

# main bench: scanned readings, dim half 0 to 7 and bright half 8 to 15
MAIN_NA = [8.0, 8.2, 7.9, 8.1, 8.3, 7.8, 8.6, 9.5,
           42.0, 34.0, 31.5, 30.8, 30.2, 30.5, 30.1, 30.0]
MAIN_SLOT = 1e-6
MAIN_HIGH = 0.95e-6
MAIN_EDGE = 2e-9

# startup bench: settling pole after each ramp and light level, and the slope factor shown by vr
STARTUP_IREF = 1e-6
STARTUP_SLOPE = 1.35
STARTUP_TEMP_C = 27.0
STARTUP_RAMP = {"fast": 1e-6, "slow": 1e-3}
STARTUP_LAG = {"fast": 1.0, "slow": 0.1}
STARTUP_TAU = {"fast_3n": 5e-6, "fast_300n": 6e-6, "slow_3n": 10e-6, "slow_300n": 12e-6}


def write_table(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def step_axis(stop, rows, edge=EDGE, extra=()):
    """Uneven time axis, sparse before the edge and densest just after it."""
    rng = np.random.default_rng(7)
    before = np.linspace(0, edge - RISE, 20)
    spread = np.linspace(0, 1, rows - 20)
    spread[1:-1] += rng.uniform(-0.3, 0.3, rows - 22) / (rows - 20)
    after = edge + RISE + (stop - edge - RISE) * np.sort(spread) ** 2
    return np.unique(np.concatenate((before, after, [edge], list(extra))))


def light_step(time, before, after, edge=EDGE):
    return np.interp(time, [edge - RISE / 2, edge + RISE / 2], [before, after])


def two_pole(time, start, change, tau, edge=EDGE):
    """Single-pole step of slow tau with a fast 2 us pole on top."""
    x = np.clip(time - edge, 0, None)
    return start + change * (1 - (1 - FAST_SHARE) * np.exp(-x / tau) - FAST_SHARE * np.exp(-x / FAST_TAU))


def write_tau(folder, tau_us=TAU_US):
    time = step_axis(EDGE + 180e-6, 400)
    for level, tau in tau_us.items():
        light = LIGHT_A[level]
        columns = {"time": time, "light": light_step(time, light, 1.2 * light)}
        for pixel, scale in TAU_PIXEL_SCALE.items():
            columns[f"ipix{pixel}"] = two_pole(time, 0.8 * light, 0.16 * light, tau * scale * 1e-6)
        write_table(Path(folder) / f"tau_{level}.dat", columns)


def write_tau_code(folder, code, scale, record, tau_us=TAU_US):
    """The tau bench's records at a time-constant code: every time constant times scale."""
    time = step_axis(EDGE + record, 800)
    for level, tau in tau_us.items():
        light = LIGHT_A[level]
        columns = {"time": time, "light": light_step(time, light, 1.2 * light)}
        for pixel, pixel_scale in TAU_PIXEL_SCALE.items():
            columns[f"ipix{pixel}"] = two_pole(time, 0.8 * light, 0.16 * light, tau * pixel_scale * scale * 1e-6)
        write_table(Path(folder) / f"tau_code{code}_{level}.dat", columns)


STRIP_TAU_US = {7: 19.4, 8: 20.0, 9: 21.1}


def write_strip_tau(folder, tau_us=STRIP_TAU_US, name="strip_tau.dat"):
    time = step_axis(EDGE + 180e-6, 400)
    columns = {"time": time, "light": light_step(time, 30e-9, 36e-9)}
    for pixel, tau in tau_us.items():
        columns[f"ipix{pixel}"] = two_pole(time, 24e-9, 4.8e-9, tau * 1e-6)
    write_table(Path(folder) / name, columns)


def onset_wave(time, low, high, ratio, edge=EDGE):
    """Linear rise to ratio times the step in 50 ns, then a 10 us decay to the settled level."""
    x = time - edge
    change = high - low
    decay = low + change * (1 + (ratio - 1) * np.exp(-np.clip(x - ONSET_PEAK_TIME, 0, None) / 10e-6))
    rise = low + ratio * change * np.clip(x, 0, None) / ONSET_PEAK_TIME
    return np.where(x < ONSET_PEAK_TIME, rise, decay)


def spike_corners(width, edge=EDGE):
    """Corners of a trapezoid spike whose width at half height is width."""
    start = edge + SPIKE_START
    return [start, start + SPIKE_EDGE, start + width, start + width + SPIKE_EDGE]


def spike_wave(time, low, high, top, ph2, width, edge=EDGE):
    """Linear rise in 50 ns onto a PH2 decay at ph2 times the step 2 us after the edge, with a
    trapezoid spike on it whose flat top starts at top times the step."""
    x = time - edge
    change = high - low

    def decay(after):
        return 1 + (ph2 - 1) * np.exp(-(after - PH2_PEAK_TIME) / PH2_TAU)

    shape = np.where(x < ONSET_PEAK_TIME, decay(ONSET_PEAK_TIME) * np.clip(x, 0, None) / ONSET_PEAK_TIME, decay(x))
    corners = spike_corners(width, edge)
    height = top - decay(corners[1] - edge)
    spike = np.interp(time, corners, [0, 1, 1, 0])
    return low + change * (shape + height * spike)


def node_step(time, start, change, tau, edge=EDGE):
    return start + change * -np.expm1(-np.clip(time - edge, 0, None) / tau)


def write_onset(folder, widths=SPIKE_WIDTH):
    corners = [corner for width in widths.values() for corner in spike_corners(width)]
    time = step_axis(EDGE + 200e-6, 300, extra=[EDGE + ONSET_PEAK_TIME] + corners)
    columns = {"time": time, "light": light_step(time, 10e-9, 100e-9)}
    for pixel, ratio in ONSET_RATIO.items():
        columns[f"ipix{pixel}"] = spike_wave(time, 10e-9, 60e-9, ratio, PH2_PEAK_RATIO[pixel], widths[pixel])
    write_table(Path(folder) / "onset.dat", columns)

    time = step_axis(EDGE + 20e-6, 200)
    columns = {"time": time, "light": light_step(time, 3e-9, 3.6e-9)}
    for node, tau in HPATH_TAU.items():
        columns[node] = node_step(time, *HPATH_VOLTS[node], tau)
    write_table(Path(folder) / "hpath.dat", columns)


def write_stepdown(folder):
    time = step_axis(EDGE + 100e-6, 300)
    end = time[-1]
    x = np.clip(time - EDGE, 0, None)
    columns = {"time": time, "light": light_step(time, 100e-9, 10e-9)}
    for pixel, tau in STEPDOWN_TAU.items():
        if pixel == STEPDOWN_RINGING:
            settled = STEPDOWN_LOW * (1 + 0.3 * np.cos(2 * np.pi * (time - end) / 20e-6))
        else:
            settled = STEPDOWN_LOW
        columns[f"ipix{pixel}"] = settled + (STEPDOWN_HIGH - STEPDOWN_LOW) * np.exp(-x / tau)
    write_table(Path(folder) / "stepdown.dat", columns)


def write_edge(folder, edge_na=EDGE_NA):
    time = np.linspace(0, 200e-6, 201) + np.r_[0, np.tile([0.2e-6, -0.2e-6], 100)]
    decay = np.exp(-time / 5e-6)
    columns = {"time": time,
               "ipix8": edge_na[8] * 1e-9 * (1 + 0.5 * decay),
               "ipix15": edge_na[15] * 1e-9 * (1 - 0.3 * decay)}
    write_table(Path(folder) / "edge.dat", columns)


def write_mismatch(folder):
    time = step_axis(EDGE + 180e-6, 280)
    columns = {"time": time, "light": light_step(time, 30e-9, 36e-9)}
    for pixel, (tau, output) in enumerate(zip(MISMATCH_TAU_US, MISMATCH_OUTPUT_NA)):
        columns[f"ipix{pixel}"] = two_pole(time, output * 1e-9, 0.2 * output * 1e-9, tau * 1e-6)
    write_table(Path(folder) / "mismatch.dat", columns)


def write_power(folder):
    time = 100e-6 * np.linspace(0, 1, 120) ** 1.5
    columns = {"time": time,
               "vdd": np.full(time.size, POWER_VDD),
               "ivdd": POWER_IVDD * (1 + 2 * np.exp(-time / 2e-6)),
               "vddd": np.full(time.size, POWER_VDD),
               "ivddd": np.full(time.size, POWER_IVDDD)}
    write_table(Path(folder) / "power.dat", columns)


def main_slots():
    """Select windows (start, stop) of the sixteen pixels, edges at half swing."""
    return [(MAIN_SLOT * (pixel + 1), MAIN_SLOT * (pixel + 1) + MAIN_HIGH) for pixel in range(16)]


def write_main(folder, slots=None, readings_na=MAIN_NA):
    slots = main_slots() if slots is None else slots
    marks = [0.0, MAIN_SLOT * 18]
    for start, stop in slots:
        marks += [start - MAIN_EDGE / 2, start + MAIN_EDGE / 2, stop - MAIN_EDGE / 2, stop + MAIN_EDGE / 2]
        marks += list(np.linspace(start + 20e-9, stop - 20e-9, 9))
    time = np.unique(marks)
    vddd = np.full(time.size, POWER_VDD)
    iout = np.full(time.size, 1e-9)
    columns = {"time": time, "iout": iout, "vddd": vddd}
    for pixel, (start, stop) in enumerate(slots):
        columns[f"sel{pixel}"] = POWER_VDD * np.interp(
            time, [start - MAIN_EDGE / 2, start + MAIN_EDGE / 2, stop - MAIN_EDGE / 2, stop + MAIN_EDGE / 2],
            [0, 1, 1, 0])

    # the readout holds each pixel until the next select rises
    order = sorted(range(len(slots)), key=lambda pixel: slots[pixel][0])
    for pixel in order:
        start = slots[pixel][0]
        held = time >= start
        iout[held] = readings_na[pixel] * 1e-9 * (1 + 0.5 * np.exp(-(time[held] - start) / 50e-9))
    write_table(Path(folder) / "main.dat", columns)


def startup_vr_volts(slope=STARTUP_SLOPE, celsius=STARTUP_TEMP_C):
    return slope * 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19 * math.log(8)


def startup_settle_us(record, tau):
    """Time from the end of the ramp into the 2% band, for a record written by write_startup."""
    return tau * 1e6 * math.log(STARTUP_LAG[record.split("_")[0]] / 0.02)


def write_startup(folder, iref=STARTUP_IREF, slope=STARTUP_SLOPE, taus=STARTUP_TAU):
    """After a fast ramp iref rises from zero, and during a slow one it lags the supply by 10%."""
    resistance = startup_vr_volts(slope) / STARTUP_IREF
    for record, tau in taus.items():
        speed = record.split("_")[0]
        ramp, lag = STARTUP_RAMP[speed], STARTUP_LAG[speed]
        ramp_start, ramp_end = 1e-6, 1e-6 + ramp
        reach = ramp_start + 0.99 * ramp
        time = np.unique(np.concatenate((np.linspace(0, reach, 40), [ramp_end],
                                         reach + 200e-6 * np.linspace(0, 1, 160) ** 2)))
        vdd = POWER_VDD * np.clip((time - ramp_start) / ramp, 0, 1)
        climb = (1 - lag) * iref * np.clip((time - ramp_start) / (reach - ramp_start), 0, 1)
        tail = iref * (1 - lag * np.exp(-np.clip(time - reach, 0, None) / tau))
        current = np.where(time < reach, climb, tail)
        write_table(Path(folder) / f"startup_{record}.dat",
                    {"time": time, "vdd": vdd, "iref": current, "vr": current * resistance})


# restart bench: the reference and the outputs recover with a pole each after every event
RESTART_EVENTS = {"enable": 55e-6, "drop": 20e-6, "brownout": 2.26e-3}
RESTART_ENDS = {"enable": 235e-6, "drop": 200e-6, "brownout": 2.45e-3}
RESTART_REFERENCE_TAU = {"3n": 4e-6, "300n": 6e-6}
RESTART_OUTPUT_TAU = {7: 20e-6, 8: 30e-6, 9: 25e-6}
RESTART_OUTPUT_NA = {"3n": {7: 2.5, 8: 2.7, 9: 2.6}, "300n": {7: 62.0, 8: 65.0, 9: 60.0}}
RESTART_DIP = 0.5
RESTART_CODE_TAU = (2e-6, 1.5e-6)


def restart_settle_us(tau):
    """Time from the event into a 10% band for a record written by write_restart."""
    return tau * 1e6 * math.log(RESTART_DIP / 0.1)


def write_restart(folder, iref=STARTUP_IREF, output_taus=RESTART_OUTPUT_TAU, level="3n"):
    """I_ref and each output fall at the event's start and recover from it with a pole of their own."""
    resistance = startup_vr_volts() / STARTUP_IREF
    outputs = RESTART_OUTPUT_NA[level]
    for record, event in RESTART_EVENTS.items():
        start = {"enable": 5e-6, "drop": 10e-6, "brownout": 10e-6}[record]
        time = np.unique(np.concatenate((np.linspace(0, 20e-6, 40), np.linspace(0, event, 30),
                                         event + (RESTART_ENDS[record] - event) * np.linspace(0, 1, 400) ** 2)))
        after = np.clip(time - event, 0, None)
        down = (time >= start) & (time < event)
        current = iref * np.where(down, 0.0, 1 - np.exp(-after / RESTART_REFERENCE_TAU[level]))
        current = np.where(time < start, iref, current)
        columns = {"time": time, "vdd": np.full(time.size, POWER_VDD), "iref": current, "vr": current * resistance}
        for pixel, value in outputs.items():
            dip = np.where(time < event, 1 - RESTART_DIP, 1 - RESTART_DIP * np.exp(-after / output_taus[pixel]))
            columns[f"ipix{pixel}"] = value * 1e-9 * np.where(time < start, 1.0, dip)
        write_table(Path(folder) / f"restart_{record}.dat", columns)

    # an I0 unit drops to a quarter at 5 us and comes back at 35 us, each with a pole of its own
    time = np.unique(np.concatenate((np.linspace(0, 60e-6, 400), [5e-6, 35e-6])))
    down = 0.25 + 0.75 * np.exp(-np.clip(time - 5e-6, 0, None) / RESTART_CODE_TAU[0])
    up = 1 - 0.75 * np.exp(-np.clip(time - 35e-6, 0, None) / RESTART_CODE_TAU[1])
    write_table(Path(folder) / "restart_code.dat", {"time": time, "iunit": 1e-9 * np.where(time < 35e-6, down, up)})


# bias_tau bench: one pixel's decay at each code and light level, with an onset of its own per code
BIAS_TAU_SCALE = {0: 1.0, 1: 0.51, 2: 1.98, 3: 4.05}
BIAS_TAU_LEVEL_US = {"3n": 21.0, "30n": 20.0, "300n": 19.0}
BIAS_TAU_ONSET = {0: 2.4, 1: 2.5, 2: 2.6, 3: 2.7}
BIAS_TAU_RECORD = {0: 220e-6, 1: 120e-6, 2: 430e-6, 3: 850e-6}


def write_bias_tau(folder, scales=BIAS_TAU_SCALE):
    """The output jumps to the code's onset ratio times its step in 50 ns and decays to the step."""
    for code, scale in scales.items():
        for level, tau in BIAS_TAU_LEVEL_US.items():
            light = LIGHT_A[level]
            time = step_axis(BIAS_TAU_RECORD[code], 400, extra=[EDGE + ONSET_PEAK_TIME])
            x = time - EDGE
            decay = 1 + (BIAS_TAU_ONSET[code] - 1) * np.exp(-np.clip(x - ONSET_PEAK_TIME, 0, None) / (tau * scale * 1e-6))
            shape = np.where(x < ONSET_PEAK_TIME, BIAS_TAU_ONSET[code] * np.clip(x, 0, None) / ONSET_PEAK_TIME, decay)
            columns = {"time": time, "light": light_step(time, light, 1.2 * light),
                       "ipix0": 0.2 * light + 0.04 * light * shape}
            write_table(Path(folder) / f"bias_tau_code{code}_{level}.dat", columns)


WRITERS = {"tau": write_tau, "onset": write_onset, "stepdown": write_stepdown, "edge": write_edge,
           "mismatch": write_mismatch, "power": write_power, "main": write_main, "startup": write_startup,
           "strip_tau": write_strip_tau, "restart": write_restart,
           "bias_tau": write_bias_tau}


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    for bench, writer in WRITERS.items():
        folder = root / bench
        folder.mkdir(parents=True, exist_ok=True)
        writer(folder)


if __name__ == "__main__":
    main()
