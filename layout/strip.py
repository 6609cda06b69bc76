"""Drawn strip of rosedge pixels 7 to 9: kit PCells, hand-drawn NMOS stacks and the wiring of three pixels."""

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# sizes, um
UNIT_STACK_W, UNIT_STACK_L, UNIT_SEGMENTS = 0.6, 0.13, 16
LONG_STACK = (1.2, 32)               # flip, shift and k*L units: twice the width and the segments
H_STACK = (0.6, 32)                  # H group: the a*H sink chains 32 segments, each diode is an upper half
UNIT_TOP_W, UNIT_TOP_L = 1.2, 1.0
PHOTO_W, PHOTO_L = 3.0, 1.5          # two fingers of each 6u/1.5u photo-input device
PHOTO_ROW = 4.6                      # row pitch of the photo-input mirror
INPUT_W, STATE_W, LOOP_L = 0.32, 0.3, 8.0
SHIFT_W, SHIFT_L = 1.0, 4.0          # shift and charge transistors
UNIT_I_W, UNIT_I_L = 1.0, 4.0        # I0 and I_s units
CG_W, CG_L = 4.0, 1.0
LINK_W, LINK_L = 1.8, 0.8                # the network carries two copies of the input
VERT_W, VERT_L = 2.0, 1.0
CLAMP_W, SWITCH_W, INVN_W, INVP_W, SHORT_L = 0.3, 0.5, 0.3, 0.6, 0.13
CAP_SIDE = 18.26
LOOP_LEFT = 3.4                      # left dummy of the PH2 row, clear of the vertical transistor

PITCH = 40.0
PHOTO_LEFT = 22.2                    # photo-input mirror, right of the k*L group
PD_X = 31.2                          # the photo gate straps reach the pd track here, clear of the drain stubs
PHOTO_VDD = 39.3                     # the photo rows' source rails reach the vdd track here
SMALL_LEFT = 25.0                    # clamp, select switches, inverter and common gate, right of the units
LOWER_VSS_X, VSS_RISER_X = 13.95, 13.0   # the lower vss rail reaches C1 between the readout and k*L groups
PIXELS = (7, 8, 9)

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "psd": (14, 0),
          "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
          "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

GATE_GAP = 0.18     # Gat.b, between the segments of a stack
MID_GAP = 1.2       # after the eighth segment, where a split column is cut and contacted on both sides
CONT_END = 0.34     # an active end that holds a contact row (Cnt.c + Cnt.a + Cnt.f)
GATE_PAD = 0.36     # gate contact centre beyond the active, so its Metal1 clears the source and drain strips
TRACK = 0.42        # Metal2 and Metal3 pitch
WIRE = 0.2


def nm(value):
    return int(round(value * 1000))


def unit_levels(segments=UNIT_SEGMENTS):
    """Offsets along a unit column from its source end: gate lines, the gap, the top device, the drain end."""
    step = UNIT_STACK_L + GATE_GAP
    half = segments // 2
    lower_end = CONT_END + half * UNIT_STACK_L + (half - 1) * GATE_GAP
    upper_start = lower_end + MID_GAP
    lines = [(CONT_END + k * step, CONT_END + k * step + UNIT_STACK_L) for k in range(half)]
    lines += [(upper_start + k * step, upper_start + k * step + UNIT_STACK_L) for k in range(segments - half)]
    stack_end = lines[-1][1]
    # the active widens 0.07 past the last segment, which leaves 0.23 of drain on each wing of the top gate
    top_low = stack_end + 0.30
    return {"lines": lines, "lower_end": lower_end, "upper_start": upper_start, "widen": stack_end + 0.07,
            "top_low": top_low, "top_high": top_low + UNIT_TOP_L, "end": top_low + UNIT_TOP_L + CONT_END}


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))

    def place(self, cell, x, y, rotate=0):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotate, False, nm(x), nm(y))))

    def cont(self, x, y):
        self.square("cont", x, y, 0.16)

    def via(self, number, x, y):
        below, above = ("m1", "m2", "m3", "m4", "m5")[number - 1:number + 1]
        self.square(f"via{number}", x, y, 0.19)
        self.square(below, x, y, 0.31 if below == "m1" else 0.29)
        self.square(above, x, y, 0.29)

    def gate_pad(self, x, y, via=True):
        self.square("poly", x, y, 0.30)
        self.cont(x, y)
        self.square("m1", x, y, 0.32)
        if via:
            self.via(1, x, y)


class Pixel(Canvas):
    """Device groups that record each net's terminals, and the Metal2 and Metal3 wires between them.

    Wiring plan: device terminals on Metal1 with one Via1 each, and a vertical Metal2 stub from there to
    the net's horizontal Metal3 track in the nearest channel, one track a net. Metal4 risers join a net's
    tracks in two channels. Supplies and gate lines are Metal3 tracks from edge to edge. h_gate has no
    track: its group is tied on Metal1, and one Metal2 strap reaches the vertical transistor.
    """

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.terminals = {}
        self.pcells = {}
        self.spines = {}
        self.marks = {}
        self.stubs = []
        self.tracks = []

    def terminal(self, net, x, y, via=True):
        if via:
            self.via(1, x, y)
            self.stubs.append((net, x, y - 0.145, y + 0.145, 0.145))
        self.terminals.setdefault(net, []).append((x, y))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.pcells[key]

    # one finger of the kit's PCell
    def device(self, kind, x, y, width, length, nets, rotate=0, pad=1, gate_offset=0.0, vias="dgs"):
        """A finger with the lower left of its active at (x, y). nets is (drain, gate, source), or a rail
        name for a dummy. rotate 3 turns the finger with its source up and its drain down. pad +1 puts the
        gate contact past the far side of the active (above it, or right of a turned finger), -1 past the
        near side. vias names the terminals that get a Via1. Returns the terminal points."""
        across = length + 0.68
        origin = (x, y + across) if rotate else (x, y)
        self.place(self.pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=1), *origin, rotate)

        def at(u, v):
            return (x + v, y + across - u) if rotate else (x + u, y + v)

        def box(layer, u1, v1, u2, v2):
            self.rect(layer, *at(u1, v1), *at(u2, v2))

        middle = 0.34 + length / 2
        pad_v = width + GATE_PAD if pad > 0 else -GATE_PAD
        box("poly", 0.34, width if pad > 0 else 0, 0.34 + length, pad_v + 0.15 * pad)
        points = {"source": at(0.15, width / 2), "drain": at(across - 0.15, width / 2), "gate": at(middle, pad_v)}
        if isinstance(nets, str):
            # dummy tied to its rail
            self.gate_pad(*points["gate"], via=False)
            box("m1", 0.07, width / 2, 0.23, pad_v)
            box("m1", 0.07, pad_v - 0.16 * pad, middle, pad_v + 0.16 * pad)
            far, bar = (0, -0.3) if pad > 0 else (width, width + 0.3)
            box("m1", 0.07, far, 0.23, bar - 0.2 * pad)
            box("m1", across - 0.23, far, across - 0.07, bar - 0.2 * pad)
            box("m1", 0.07, bar, across - 0.07, bar - 0.2 * pad)
            if "s" in vias:
                self.terminal(nets, *points["source"])
            return points
        self.gate_pad(*points["gate"], via="g" in vias and not gate_offset)
        if gate_offset:
            # A short gate's contact sits between its source and drain stubs, so its Via1 moves aside on Metal1.
            gate = points["gate"]
            moved = (gate[0], gate[1] + gate_offset) if rotate else (gate[0] + gate_offset, gate[1])
            self.rect("m1", *(min(a, b) - 0.16 for a, b in zip(gate, moved)), *(max(a, b) + 0.16 for a, b in zip(gate, moved)))
            self.terminal(nets[1], *moved)
            points["gate"] = moved
        elif "g" in vias:
            self.terminal(nets[1], *points["gate"], via=False)
        for key, net in (("d", nets[0]), ("s", nets[2])):
            if key in vias:
                self.terminal(net, *points["drain" if key == "d" else "source"])
        return points

    # NMOS self-cascode units, a column each under gate lines shared by the group
    def unit_group(self, x, y, columns, gate, up=1, tied=False, stack=(UNIT_STACK_W, UNIT_SEGMENTS)):
        """Columns from x (left edge of the first stack); y is the source end and the columns grow up (1) or
        down (-1). A column is the drain net of a whole unit, or a pair (upper, lower) of half units cut in
        the gap after the middle segment: upper is (drain, middle) for the half under the top device, lower
        the middle net of the half on the source strap, and either may be None. An upper half whose middle is
        vss and has no lower half is a unit of half the group's segments, sourced on Metal1. In a tied group the diode
        columns reach the nearest gate spine on Metal1, and the spine pads get no Via1 and no terminal; their
        centres are kept in spines. stack is the width and segment count of the group's stacks. Returns the
        group's extent.
        """
        def at(offset):
            return y + up * offset

        stack_w, segments = stack
        level = unit_levels(segments)
        wing = (UNIT_TOP_W - stack_w) / 2
        pitch = UNIT_TOP_W + 0.3
        columns = [(x + k * pitch, spec) for k, spec in enumerate(columns)]
        left = columns[0][0] - wing - 0.07 - 0.30
        right = columns[-1][0] + stack_w + wing + 0.07 + 0.30
        middle = level["lower_end"] + MID_GAP / 2
        spines = [left + 0.15, right - 0.15]
        middles = {}

        for column, spec in columns:
            centre = column + stack_w / 2
            upper, lower = ((spec, None), "vss") if isinstance(spec, str) else spec
            if lower:
                top = level["widen"] if isinstance(spec, str) else level["lower_end"] + CONT_END
                self.rect("activ", column, at(0), column + stack_w, at(top))
                self.cont(centre, at(0.15))
            if upper:
                bottom = 0 if isinstance(spec, str) else level["upper_start"] - CONT_END
                self.rect("activ", column, at(bottom), column + stack_w, at(level["widen"]))
                self.rect("activ", column - wing, at(level["widen"]), column + stack_w + wing, at(level["end"]))
                for k in (-1, 0, 1):
                    self.cont(centre + k * 0.34, at(level["end"] - 0.15))
                self.rect("m1", centre - 0.47, at(level["end"] - 0.28), centre + 0.47, at(level["end"] - 0.02))
                if tied and upper[0] == gate:
                    spine = min(spines, key=lambda point: abs(point - centre))
                    self.rect("m1", spine - 0.08, at(level["end"] - 0.28), centre, at(level["end"] - 0.02))
                    self.rect("m1", spine - 0.08, at(middle), spine + 0.08, at(level["end"] - 0.02))
                else:
                    self.terminal(upper[0], centre, at(level["end"] - 0.15))
            for net, offset in ((lower, level["lower_end"] + 0.19), (upper and upper[1], level["upper_start"] - 0.19)):
                if net and not isinstance(spec, str):
                    self.cont(centre, at(offset))
                    if net == "vss":
                        # an upper half with no lower half: its middle end runs on Metal1 to the source strap
                        self.rect("m1", centre - 0.13, at(0.02), centre + 0.13, at(offset - up * 0.13))
                    else:
                        middles.setdefault(net, []).append((centre, at(offset)))

        for low, high in level["lines"]:
            self.rect("poly", left, at(low), right, at(high))
        self.rect("poly", left, at(level["top_low"]), right, at(level["top_high"]))
        for spine in spines:
            self.rect("poly", spine - 0.15, at(CONT_END), spine + 0.15, at(level["top_high"]))
            self.gate_pad(spine, at(middle), via=not tied)
            if tied:
                self.spines.setdefault(gate, []).append((spine, at(middle)))
            else:
                self.terminal(gate, spine, at(middle), via=False)
        for net, points in middles.items():
            self.join(net, *sorted(points, key=lambda point: up * point[1], reverse=True))

        dummies = [left - 0.36 - stack_w, right + 0.36]
        for dummy, outward in zip(dummies, (-1, 1)):
            self.rect("activ", dummy, at(0), dummy + stack_w, at(level["end"]))
            self.rect("poly", dummy - 0.18, at(CONT_END), dummy + stack_w + 0.18, at(level["end"] - CONT_END))
            centre = dummy + stack_w / 2
            self.cont(centre, at(0.15))
            self.cont(centre, at(level["end"] - 0.15))
            self.rect("m1", centre - 0.13, at(level["end"] - 0.28), centre + 0.13, at(level["end"] - 0.02))
            self.rect("m1", centre - 0.1, at(0.02), centre + 0.1, at(level["end"] - 0.02))
            tab = centre + outward * (stack_w / 2 + 0.22)
            self.rect("poly", tab, at(middle - 0.15), centre, at(middle + 0.15))
            self.square("poly", tab, at(middle), 0.30)
            self.cont(tab, at(middle))
            self.rect("m1", tab, at(middle - 0.13), centre, at(middle + 0.13))
            self.square("m1", tab, at(middle), 0.30)
        self.rect("m1", dummies[0], at(0.02), dummies[1] + stack_w, at(0.28))
        return {"left": dummies[0] - 0.37, "right": dummies[1] + stack_w + 0.37}

    def unit_row(self, left, y, groups, up=1, tied=()):
        """Unit groups side by side from left, 0.3 apart, the groups whose gate is in tied drawn tied. A group
        is (columns, gate) or (columns, gate, stack). Returns the right edge of the row."""
        for columns, gate, *stack in groups:
            stack = stack[0] if stack else (UNIT_STACK_W, UNIT_SEGMENTS)
            margin = (UNIT_TOP_W - stack[0]) / 2 + 0.07 + 0.30 + 0.36 + stack[0] + 0.37
            left = self.unit_group(left + margin, y, columns, gate, up, gate in tied, stack)["right"] + 0.3
        return left - 0.3

    def join(self, net, upper, lower):
        """The middle contacts of a split unit, by a Z through the gap: Metal1 when the upper half lies left
        of the lower one, Metal2 otherwise, so that the two units of a crossed pair never meet."""
        (x1, y1), (x2, y2) = upper, lower
        xm = (x1 + x2) / 2
        if x1 < x2:
            for a, b, c, d in ((x1, y1, xm, y1), (xm, y1, xm, y2), (xm, y2, x2, y2)):
                self.rect("m1", min(a, c) - 0.13, min(b, d) - 0.13, max(a, c) + 0.13, max(b, d) + 0.13)
            return
        self.via(1, x1, y1)
        self.via(1, x2, y2)
        for a, b, c, d in ((x1, y1, xm, y1), (xm, y1, xm, y2), (xm, y2, x2, y2)):
            self.rect("m2", min(a, c) - 0.1, min(b, d) - 0.1, max(a, c) + 0.1, max(b, d) + 0.1)
        self.stubs.append((net, xm, min(y1, y2) - 0.1, max(y1, y2) + 0.1, WIRE / 2))

    def ptap(self, x, y, length):
        cell = self.pcell("ptap1", w=f"{length:g}u", l="0.78u")
        self.place(cell, x, y)

    def ntap(self, x, y, length):
        """Well tie drawn by hand, because the ntap1 PCell adds nBuLay, which must keep 1 um from any NMOS."""
        self.rect("activ", x, y, x + length, y + 0.78)
        count = int((length - 0.14 + 0.18) / 0.36)
        start = x + round((length - (count * 0.36 - 0.2)) / 2 + 0.08, 2)
        for k in range(count):
            self.cont(start + k * 0.36, y + 0.39)
        self.rect("m1", x + 0.05, y + 0.25, x + length - 0.05, y + 0.53)
        self.rect("nwell", x - 0.24, y - 0.24, x + length + 0.24, y + 1.02)

    # wiring
    def strap(self, net, x, y1, y2):
        """A Metal2 wire between two Via1s on one x, with no track."""
        low, high = sorted((y1, y2))
        self.rect("m2", x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145)
        self.stubs.append((net, x, low - 0.145, high + 0.145, WIRE / 2))
        self.marks[net] = ("m2", x, (low + high) / 2)

    def stub(self, net, x, y, track_y):
        low, high = sorted((y, track_y))
        if high - low < 0.5:
            low, high = (low - 0.5, high) if track_y > y else (low, high + 0.5)
        self.rect("m2", x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145)
        self.square("via2", x, track_y, 0.19)
        self.stubs.append((net, x, low - 0.145, high + 0.145, WIRE / 2))

    def riser(self, x, y1, y2):
        self.square("via3", x, y1, 0.19)
        self.square("via3", x, y2, 0.19)
        self.rect("m4", x - WIRE / 2, min(y1, y2) - 0.145, x + WIRE / 2, max(y1, y2) + 0.145)

    def track(self, net, y, x1, x2, width=WIRE):
        if x2 - x1 < 0.8:
            x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
        self.rect("m3", x1, y - width / 2, x2, y + width / 2)
        self.tracks.append((net, y - width / 2, y + width / 2, x1, x2))

    def spot(self, net):
        """Layer and point for a label: the middle of the net's first Metal3 track, or of its strap."""
        track = next((track for track in self.tracks if track[0] == net), None)
        if track is None:
            return self.marks[net]
        _, low, high, x1, x2 = track
        return "m3", (x1 + x2) / 2, (low + high) / 2

    def check(self):
        """Stubs and tracks of different nets must keep the Metal2 and Metal3 spacing."""
        trouble = []
        for k, (net, x, low, high, half) in enumerate(self.stubs):
            for other, x2, low2, high2, half2 in self.stubs[k + 1:]:
                if net != other and abs(x - x2) < half + half2 + 0.21 and low < high2 + 0.21 and low2 < high + 0.21:
                    trouble.append(f"Metal2 {net} at x {x:.3f} meets {other} at x {x2:.3f}")
        for k, (net, low, high, x1, x2) in enumerate(self.tracks):
            for other, low2, high2, x3, x4 in self.tracks[k + 1:]:
                if net != other and low < high2 + 0.21 and low2 < high + 0.21 and x1 < x4 + 0.21 and x3 < x2 + 0.21:
                    trouble.append(f"Metal3 {net} at y {low:.3f} meets {other} at y {low2:.3f}")
        return trouble


# Rows of the pixel from the bottom: vss rail, units facing up (the readout and the k*L pair) with the
# photo-input mirror beside them, channel C1, units facing down (under the capacitor on the left; switches
# and small wells on the right), channel C2, the row of 8u PMOS fingers with the vdd rail above it,
# channel C3, and the wells of the loop's shift and charge transistors. Each row of units reaches C1 from
# its own side, so their stubs never cross. Both rows are as tall as a unit of thirty-two segments.
UNIT_HEIGHT = unit_levels(32)["end"]
LOWER_SOURCE = 1.3
LOWER_NETS = ["steer", "pgate", "lgate", "ph1", None, "ph2", "loop", "nshift", "shift"]
C1 = LOWER_SOURCE + UNIT_HEIGHT + 0.54
LOWER_TRACKS = {net: C1 + k * TRACK for k, net in enumerate(LOWER_NETS) if net}
# pd runs a track lower, so the photo stubs that end on it keep clear of the switches' stubs above
LOWER_TRACKS |= {"pd": C1 - 2 * TRACK, "dnode": C1 + len(LOWER_NETS) * TRACK}   # right half only
UPPER_DRAIN = LOWER_TRACKS["shift"] + 0.54
UPPER_SOURCE = UPPER_DRAIN + UNIT_HEIGHT
C2 = UPPER_SOURCE + 1.74
# The state node's track keeps a free track on each side, and in C3 and among the risers it lies next to
# vss only, because its wiring adds to the 500 fF that sets the time constant.
UPPER_NETS = ["sel", "selb", "idump", "vcg", "iout", "vddd", "vss", "vdd", "ph1", None, "lgate", "loop", "shift",
              "nshift", None, "state", None, "vtau", "vstd", "vsm", "vh", "link_left", "link_right"]
UPPER_TRACKS = {net: C2 + k * TRACK for k, net in enumerate(UPPER_NETS) if net}
LONG_ROW = UPPER_TRACKS["link_right"] + 0.9
VDD_RAIL = LONG_ROW + LOOP_L + 0.9
C3 = VDD_RAIL + 2.4
WELL_TRACKS = {net: C3 + k * TRACK for k, net in enumerate(["shift", "loop", "vss", "state"])}
WELL_ROW = max(WELL_TRACKS.values()) + 0.74
GLOBAL = ["vcg", "iout", "vddd", "vss", "vdd", "vtau", "vstd", "vsm", "vh"]

# Metal4 risers between channels, each at its x and onto its C2 track, clear of the capacitor's own
# Metal4 at x 8.82 and 15
LOWER_RISERS = {"lgate": (4.0, "lgate"), "ph1": (5.0, "ph1"), "loop": (6.0, "loop"),
                "shift": (7.0, "shift"), "nshift": (11.0, "nshift"), "dnode": (29.3, "link_right")}
# The shift and loop risers continue their lower risers, so neither net runs along C2 or C3 to the right.
# The shift node is biased by I0 alone, and every femtofarad on it slows the loop.
UPPER_RISERS = {"shift": 7.0, "loop": 6.0, "vss": 21.0, "state": 21.6}


def draw_pixel(layout):
    pixel = Pixel(layout, "pixel")

    # Self-cascode units under the capacitor. The readout group puts the PH1 diode's two halves either
    # side of the middle copy; each pair crosses its two units' halves, so both sit at one centroid.
    def pair(a, b, name):
        return [((a, name + "_a"), name + "_b"), ((b, name + "_b"), name + "_a")]

    readout = ["steer", "steer", (("pgate", "ph1_mid"), None), "steer", (None, "ph1_mid"), "steer", "steer"]
    lower_right = pixel.unit_row(0.2, LOWER_SOURCE, [(readout, "pgate"),
                                                     (pair("lgate", "ph1", "lpath"), "lgate", LONG_STACK)])
    # Half a column to the right of the lower row, so the two rows' drain stubs interleave. The H group puts
    # the a*H sink, a whole column of thirty-two segments, between its two diodes, each the upper half of a
    # column, so all three share one centroid.
    diode = (("hgate", "vss"), None)
    upper_right = pixel.unit_row(1.1, UPPER_SOURCE, [([diode, "ph1", diode], "hgate", H_STACK),
                                                     (pair("ph2", "loop", "flip"), "ph2", LONG_STACK),
                                                     (pair("nshift", "shift", "shift"), "nshift", LONG_STACK)],
                                 up=-1, tied={"hgate"})

    # substrate ties and vss rails of the unit rows
    pixel.ptap(0.3, 0.25, 39.4)
    pixel.rect("m1", 0.0, 0.1, PITCH, 1.1)
    pixel.rect("m1", 0.2, 1.1, lower_right - 0.15, LOWER_SOURCE + 0.28)
    pixel.ptap(1.0, UPPER_SOURCE + 0.25, upper_right - 1.35)
    pixel.rect("m1", 0.95, UPPER_SOURCE - 0.28, upper_right - 0.15, UPPER_SOURCE + 1.18)
    # The upper rail goes up to the vss track. The lower one reaches a piece of track in C1 between the
    # readout and k*L groups, and a riser takes it to the vss track.
    pixel.terminal("vss", 1.5, UPPER_SOURCE + 0.6)
    lower_vss = C1 - 3 * TRACK
    pixel.via(1, LOWER_VSS_X, 0.6)
    pixel.stub("vss", LOWER_VSS_X, 0.6, lower_vss)
    pixel.track("vss", lower_vss, VSS_RISER_X - 0.145, LOWER_VSS_X + 0.145)
    pixel.riser(VSS_RISER_X, lower_vss, UPPER_TRACKS["vss"])

    # Photo-input mirror in three rows of four fingers between dummies, common centroid: the diode a, the
    # PH1 copy b, the two diffusor copies c and e, and the PH2 copy d, whose two fingers sit in the middle
    # of the middle row between two more dummies. Sources on a Metal1 rail under each row. Each row sits 0.625 right of the
    # one below, so the drain stubs of the three rows interleave.
    photo = {"a": ("pd", "pd", "vdd"), "b": ("ph1", "pd", "vdd"), "c": ("dnode", "pd", "vdd"),
             "e": ("dnode", "pd", "vdd"), "d": ("ph2", "pd", "vdd")}
    rows = ((3.6, PHOTO_LEFT, "abce"), (3.6 + PHOTO_ROW, PHOTO_LEFT + 0.625, ".dd."),
            (3.6 + 2 * PHOTO_ROW, PHOTO_LEFT + 1.25, "ecba"))
    for row, (y, left, order) in enumerate(rows):
        pads = []
        for k, finger in enumerate(["vdd", *order, "vdd"]):
            x = left + k * 2.5
            pixel.device("pmos", x, y, PHOTO_W, PHOTO_L, photo.get(finger, "vdd"), vias="d")
            pixel.rect("m1", x + 0.07, y - 0.8, x + 0.23, y)
            if finger in photo:
                pads.append(x + 0.34 + PHOTO_L / 2)
        pad_y = y + PHOTO_W + GATE_PAD
        # one Via1 a row on the gate strap, at an x that no drain stub of any row uses
        pixel.rect("m1", min(pads[0], PD_X), pad_y - 0.16, max(pads[-1], PD_X), pad_y + 0.16)
        pixel.terminal("pd", PD_X, pad_y)
        right = left + (len(order) + 1) * 2.5 + PHOTO_L + 0.68
        pixel.rect("m1", left + 0.07, y - 0.8, right, y - 0.5)
        if row == 0:
            # one well tie under the first row serves the photo well
            pixel.ntap(left, y - 1.9, right - left)
            pixel.rect("m1", left + 0.3, y - 1.6, left + 0.6, y - 0.5)
        pixel.rect("psd", left - 0.18, y - 0.3, right + 0.18, y + PHOTO_W + 0.3)
        pixel.terminal("vdd", PHOTO_VDD, y - 0.65)
        pixel.rect("m1", right, y - 0.8, PHOTO_VDD + 0.2, y - 0.5)
    photo_top = rows[-1][0] + PHOTO_W + 0.31
    pixel.rect("nwell", PHOTO_LEFT - 0.31, 1.46, PHOTO_VDD + 0.4, photo_top)

    # select switches, inverter and clamp
    small = UPPER_DRAIN + 1.1
    sx = SMALL_LEFT
    for x, width, nets in ((sx, CLAMP_W, ("vdd", "vcg", "ph1")), (sx + 1.8, SWITCH_W, ("iout", "sel", "steer")),
                           (sx + 3.6, SWITCH_W, ("idump", "selb", "steer")), (sx + 5.4, INVN_W, ("selb", "sel", "vss"))):
        pixel.device("nmos", x, small, width, SHORT_L, nets, gate_offset=-0.9)
    px = sx + 7.1
    pixel.device("pmos", px, small + 3.4, INVP_W, SHORT_L, ("selb", "sel", "vddd"), gate_offset=-0.9)
    pixel.ntap(px + 1.3, small + 3.3, 0.8)
    pixel.terminal("vddd", px + 1.7, small + 3.69)
    pixel.rect("nwell", px - 0.31, small + 3.06, px + 2.34, small + 4.31)

    # common gate in a well of its own, on the summing node
    cg_x, cg_y = sx + 10.4, small + 1.2
    pixel.device("pmos", cg_x, cg_y, CG_W, CG_L, ("pgate", "vcg", "ph1"), pad=-1)
    pixel.ntap(cg_x + 2.1, cg_y + 0.4, 0.8)
    pixel.terminal("ph1", cg_x + 2.5, cg_y + 0.79)
    pixel.rect("nwell", cg_x - 0.31, cg_y - 0.31, cg_x + 3.14, cg_y + CG_W + 0.31)

    # PH2 input diode and state transistor share one row of 8u fingers, dummies at both ends
    pattern = "IISIIISIIISII"
    fingers = [("vdd", LOOP_LEFT, INPUT_W, 1)]
    fingers += [(("loop", "loop", "vdd") if kind == "I" else ("lgate", "state", "vdd"), LOOP_LEFT + 1.2 * (k + 1),
                 INPUT_W if kind == "I" else STATE_W, 1) for k, kind in enumerate(pattern)]
    fingers.append(("vdd", LOOP_LEFT + 1.2 * len(pattern) + 1.6, INPUT_W, -1))
    for nets, x, width, side in fingers:
        pixel.device("pmos", x, LONG_ROW, width, LOOP_L, nets, rotate=3, pad=side, vias="dg")
        pixel.rect("m1", x + 0.07, LONG_ROW + LOOP_L + 0.45, x + width - 0.07, VDD_RAIL + 0.3)

    # I0 and I_s units, sources on the vdd rail
    units = [("vdd", 22.2, 1), (("state", "vtau", "vdd"), 24.1, 1), (("nshift", "vtau", "vdd"), 26.0, 1),
             (("loop", "vtau", "vdd"), 27.9, 1), (("ph1", "vstd", "vdd"), 29.8, 1), ("vdd", 32.2, -1)]
    unit_y = LONG_ROW + LOOP_L + 0.68 - UNIT_I_L - 0.68
    for nets, x, side in units:
        pixel.device("pmos", x, unit_y, UNIT_I_W, UNIT_I_L, nets, rotate=3, pad=side, vias="dg")
        pixel.rect("m1", x + 0.07, unit_y + UNIT_I_L + 0.45, x + UNIT_I_W - 0.07, VDD_RAIL + 0.3)

    # diffusor links, dleft and dright on their outer sides
    pixel.device("pmos", 34.0, LONG_ROW, LINK_W, LINK_L, ("dnode", "vsm", "dleft"), pad=-1)
    pixel.device("pmos", 37.9, LONG_ROW, LINK_W, LINK_L, ("dright", "vsm", "dnode"), pad=-1)
    pixel.rect("psd", 0.62, LONG_ROW - 0.3, 39.56, LONG_ROW + LOOP_L + 0.98)

    # The vertical transistor sits at the left end of the 8u row with its drain straight above the H
    # group's left gate spine. One Metal2 strap across C2 is then all of h_gate's wiring, which keeps the
    # H path's settling short. Its source takes the dnode track that runs the whole pixel.
    spine_x, spine_y = pixel.spines["hgate"][0]
    # It sits 0.2 left of the spine, so its drain's Via1 keeps clear of the PH2 row's dummy tie, and a
    # Metal2 jog joins the Via1 to the strap.
    vert = pixel.device("pmos", spine_x - VERT_L - 0.73, LONG_ROW, VERT_W, VERT_L, ("hgate", "vh", "dnode"),
                        pad=-1, vias="g")
    pixel.via(1, spine_x, spine_y)
    pixel.via(1, *vert["drain"])
    pixel.strap("hgate", spine_x, spine_y, vert["drain"][1])
    drain_x, drain_y = vert["drain"]
    pixel.rect("m2", drain_x - 0.145, drain_y - 0.1, spine_x, drain_y + 0.1)
    pixel.via(1, *vert["source"])
    pixel.stub("dnode", *vert["source"], UPPER_TRACKS["link_right"])

    # vdd rail and well tie along the top of the 8u row
    pixel.rect("m1", 0.3, VDD_RAIL - 0.1, 39.7, VDD_RAIL + 0.6)
    pixel.ntap(0.6, VDD_RAIL + 0.7, 38.8)
    pixel.rect("m1", 0.6, VDD_RAIL + 0.6, 39.4, VDD_RAIL + 1.0)
    pixel.rect("nwell", 0.49, LONG_ROW - 0.31, 39.69, VDD_RAIL + 1.72)
    # The rail drops to its C2 track at the left edge, because the gap right of the PH2 row lies next to
    # the state riser.
    pixel.terminal("vdd", 0.5, VDD_RAIL + 0.25)

    # shift and charge transistors in wells of their own, each tied to the transistor's source
    for x, nets in ((1.0, ("shift", "shift", "loop")), (12.5, ("vss", "shift", "state"))):
        pixel.device("pmos", x, WELL_ROW, SHIFT_W, SHIFT_L, nets, pad=-1)
        pixel.ntap(x, WELL_ROW + SHIFT_W + 0.5, SHIFT_L + 0.68)
        pixel.rect("m1", x + 0.07, WELL_ROW + SHIFT_W, x + 0.23, WELL_ROW + SHIFT_W + 0.8)
        pixel.rect("nwell", x - 0.31, WELL_ROW - 0.31, x + SHIFT_L + 0.99, WELL_ROW + SHIFT_W + 1.52)

    # State capacitor over the units with its bottom plate on vdd. The top plate leaves on TopMetal1 for a
    # Metal5 island outside the plate, and Metal4 takes it down to the state track.
    plate = (LOWER_SOURCE + UPPER_SOURCE) / 2 - CAP_SIDE / 2 - 0.6
    pixel.place(pixel.pcell("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u"), 1.1, plate + 0.6)
    island = plate + CAP_SIDE + 1.2 + 1.2
    pixel.rect("tm1", 8.0, island - 5.0, 9.64, island + 0.7)
    pixel.square("topvia1", 8.82, island, 0.42)
    pixel.square("m5", 8.82, island, 0.62)
    pixel.via(4, 8.82, island)
    pixel.rect("m4", 8.67, island - 0.145, 8.97, UPPER_TRACKS["state"] + 0.145)
    pixel.square("via3", 8.82, UPPER_TRACKS["state"], 0.19)
    tie = plate + CAP_SIDE + 1.2 - 0.3
    pixel.via(4, 15.0, tie)
    pixel.rect("m4", 14.85, tie - 0.145, 15.15, UPPER_TRACKS["vdd"] + 0.145)
    pixel.square("via3", 15.0, UPPER_TRACKS["vdd"], 0.19)

    wire(pixel)
    return pixel


def wire(pixel):
    """Each terminal to its net's track in the nearest channel, the risers between channels, and the globals."""
    reach = {net: [] for net in UPPER_TRACKS}
    reach["state"].append(8.82)
    reach["vdd"].append(15.0)
    lower, upper, well = {}, {}, {}
    for net, points in pixel.terminals.items():
        for x, y in points:
            if y > WELL_ROW - 0.5 and net in WELL_TRACKS:
                well.setdefault(net, []).append((x, y))
            elif y < C2 - 0.4 and net in LOWER_TRACKS:
                lower.setdefault(net, []).append((x, y))
            elif net not in ("dleft", "dright", "dnode"):
                upper.setdefault(net, []).append((x, y))
    for net, (x, target) in LOWER_RISERS.items():
        pixel.riser(x, LOWER_TRACKS[net], UPPER_TRACKS[target])
        lower.setdefault(net, []).append((x, LOWER_TRACKS[net]))
        if net in reach:
            reach[net].append(x)
    for net, x in UPPER_RISERS.items():
        pixel.riser(x, UPPER_TRACKS[net], WELL_TRACKS[net])
        reach[net].append(x)
        well.setdefault(net, []).append((x, WELL_TRACKS[net]))

    for channel, tracks in ((lower, LOWER_TRACKS), (well, WELL_TRACKS)):
        for net, points in channel.items():
            for x, y in points:
                if y != tracks[net]:
                    pixel.stub(net, x, y, tracks[net])
            xs = [x for x, _ in points]
            pixel.track(net, tracks[net], min(xs) - 0.145, max(xs) + 0.145)
    for net, y in UPPER_TRACKS.items():
        points = upper.get(net, [])
        for x, py in points:
            pixel.stub(net, x, py, y)
        xs = [x for x, _ in points] + reach.get(net, [])
        if net in GLOBAL:
            pixel.track(net, y, 0.0, PITCH)
        elif xs:
            pixel.track(net, y, min(xs) - 0.145, max(xs) + 0.145)

    # Diffusor links. Each pixel's own node reaches both edges, on the track its neighbour's link arrives on.
    left_link, right_link = UPPER_TRACKS["link_left"], UPPER_TRACKS["link_right"]
    (dleft_x, dleft_y), = pixel.terminals["dleft"]
    (dright_x, dright_y), = pixel.terminals["dright"]
    pixel.stub("dleft", dleft_x, dleft_y, left_link)
    pixel.stub("dright", dright_x, dright_y, right_link)
    pixel.track("dleft", left_link, 0.0, dleft_x + 0.145)
    pixel.track("dright", right_link, dright_x - 0.145, PITCH)
    nodes = [p for p in pixel.terminals["dnode"] if p[1] > C2]
    for x, y in nodes:
        pixel.stub("dnode", x, y, left_link)
    first = min(x for x, _ in nodes)
    pixel.square("via2", first, right_link, 0.19)
    pixel.track("dnode", left_link, first - 0.145, PITCH)
    pixel.track("dnode", right_link, 0.0, dright_x - 0.145 - 0.3)


def draw_strip(layout, pixel):
    """Three pixels side by side, with the strip's ports and the diode gates labelled in the top cell."""
    strip = Canvas(layout, "strip")
    for k in range(len(PIXELS)):
        strip.place(pixel.cell, k * PITCH, 0)

    def mark(text, net, k=0):
        layer, x, y = pixel.spot(net)
        strip.label(layer, text, x + k * PITCH, y)

    for net in GLOBAL:
        mark(net, net)
    mark("d6", "dleft")
    mark("d7", "dnode")
    mark(f"d{PIXELS[-1]}", "dnode", len(PIXELS) - 1)
    mark(f"d{PIXELS[-1] + 1}", "dright", len(PIXELS) - 1)
    for k, number in enumerate(PIXELS):
        for net in ("pd", "sel", "idump"):
            mark(f"{net}{number}", net, k)
        # NMOS diode gates, for benches that probe the extracted strip
        for net in ("pgate", "hgate", "lgate", "ph2", "xph2.nshift"):
            mark(f"xp{number}.{net}", net.rpartition(".")[2], k)
    return strip


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    pixel = draw_pixel(layout)
    trouble = pixel.check()
    if trouble:
        sys.exit("strip.py: wires too close:\n" + "\n".join(trouble))
    draw_strip(layout, pixel)
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "layout", "strip.gds")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)


if __name__ == "__main__":
    main()
