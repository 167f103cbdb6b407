#!/usr/bin/env python3
# ==============================================================================
# ring.py    Layout of the five-stage ring in klayout.db
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44),
    "hvntm": (125, 20), "lvid": (81, 60),
    "met2_label": (69, 5), "met3_label": (70, 5),
}

# cut, lower layer, upper layer, cut size, lower enclosure (x, y), upper enclosure (x, y);
# met1 stubs run along y and met2 tracks along x
VIAS = {
    "via1": ("met1", "met2", 0.15, (0.055, 0.085), (0.085, 0.055)),
    "via2": ("met2", "met3", 0.20, (0.085, 0.040), (0.065, 0.065)),
    "via3": ("met3", "met4", 0.20, (0.090, 0.060), (0.065, 0.065)),
}

SD_EXTENSION  = 0.29     # diffusion past the gate, room for one contact
FINGER_SPACE  = 0.30     # gate to gate on a shared diffusion
GAP           = 0.60     # diffusion to diffusion between devices
TRACK_W       = 0.30
TRACK_PITCH   = 0.44
SPINE_W       = 0.34
SPINE_PITCH   = 0.70
STUB_W        = 0.23
MARGIN        = 0.50
CAP_SPACE     = 1.80     # capm to capm, keeps bottom plates 1.2 um apart
TAP_PITCH     = 12.0     # latch-up: every diffusion within 15 um of a tap
VIA3_PITCH    = 2.0      # top plate contacts; a dense array only slows extraction


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def rect(self, cell, layer, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(self.index[layer]).insert(db.DBox(*box))
        return box

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.index[layer]).insert(db.DText(text, x, y))
        cell.shapes(self.index[layer + "_label"]).insert(db.DText(text, x, y))


def cuts(start, stop, size, pitch, margin):
    """Centres of a row of square cuts that fit between start and stop."""
    room = stop - start - 2 * margin
    count = max(1, int((room - size) // pitch) + 1)
    first = start + (stop - start - size - (count - 1) * pitch) / 2 + size / 2
    return [round(first + index * pitch, 3) for index in range(count)]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Device:
    """One transistor or a series chain on one diffusion, a tap, or a MIM capacitor.

    Transistor nets are a (left end), g and b (right end); a chain of n fingers
    shares its gate net. A tap has one net, a capacitor top and bottom."""

    def __init__(self, kind, nets, w=0.0, l=0.0, fingers=1):
        self.kind, self.nets, self.w, self.l, self.fingers = kind, nets, w, l, fingers

    @property
    def gate_span(self):
        return self.fingers * self.l + (self.fingers - 1) * FINGER_SPACE

    @property
    def half(self):
        if self.kind in ("ptap", "ntap"):
            return 0.3
        return self.gate_span / 2 + SD_EXTENSION


def T(kind, w, l, a, g, b, fingers=1):
    return Device(kind, {"a": a, "g": g, "b": b}, w, l, fingers)


def TAP(kind, net):
    return Device(kind, {"net": net})


def CAP(side, top, bottom):
    return Device("cap", {"top": top, "bottom": bottom}, side, side)


def via(canvas, cell, cut, x, y):
    lower, upper, size, (low_x, low_y), (up_x, up_y) = VIAS[cut]
    half = size / 2
    canvas.rect(cell, cut, x - half, y - half, x + half, y + half)
    canvas.rect(cell, lower, x - half - low_x, y - half - low_y, x + half + low_x, y + half + low_y)
    canvas.rect(cell, upper, x - half - up_x, y - half - up_y, x + half + up_x, y + half + up_y)


def draw_transistor(canvas, cell, device, x, y0):
    """Gate vertical, contact head on top; returns met1 boxes a, b and g."""
    rect = lambda layer, *box: canvas.rect(cell, layer, *box)
    w, l = device.w, device.l
    left, right = x - device.gate_span / 2, x + device.gate_span / 2
    rect("diff", left - SD_EXTENSION, y0, right + SD_EXTENSION, y0 + w)
    reach = SD_EXTENSION + GAP / 2
    rect("psdm" if device.kind == "p" else "nsdm", left - reach, y0 - 0.125, right + reach, y0 + w + 0.125)
    if device.kind == "nvt":
        rect("hvntm", left - reach, y0 - 0.185, right + reach, y0 + w + 0.185)
        rect("lvtn", left - 0.18, y0 - 0.18, right + 0.18, y0 + w + 0.18)
        rect("lvid", left - 0.1, y0 - 0.1, right + 0.1, y0 + w + 0.1)
    for index in range(device.fingers):
        gx = left + index * (l + FINGER_SPACE)
        rect("poly", gx, y0 - 0.13, gx + l, y0 + w + 0.25)

    head = y0 + w + 0.25
    rect("poly", min(left, x - 0.135), head - 0.08, max(right, x + 0.135), head + 0.25)
    rect("licon", x - 0.085, head, x + 0.085, head + 0.17)
    rect("npc", x - 0.185, head - 0.1, x + 0.185, head + 0.27)
    rect("li", x - 0.085, head - 0.08, x + 0.085, head + 0.25)
    rect("mcon", x - 0.085, head, x + 0.085, head + 0.17)
    pads = {"g": rect("met1", x - 0.145, head - 0.06, x + 0.145, head + 0.23)}

    for name, cx in (("a", left - 0.145), ("b", right + 0.145)):
        for cy in cuts(y0, y0 + w, 0.17, 0.34, 0.08):
            rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect("li", cx - 0.085, y0, cx + 0.085, y0 + w)
        for cy in cuts(y0, y0 + w, 0.17, 0.36, 0.06):
            rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        pads[name] = rect("met1", cx - 0.115, y0, cx + 0.115, y0 + w)
    return pads


def draw_tap(canvas, cell, device, x, y0):
    rect = lambda layer, *box: canvas.rect(cell, layer, *box)
    rect("tap", x - 0.3, y0, x + 0.3, y0 + 0.41)
    rect("psdm" if device.kind == "ptap" else "nsdm", x - 0.3 - GAP / 2, y0 - 0.125, x + 0.3 + GAP / 2, y0 + 0.535)
    cy = y0 + 0.205
    rect("licon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
    rect("li", x - 0.165, cy - 0.085, x + 0.165, cy + 0.085)
    rect("mcon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
    return rect("met1", x - 0.145, y0, x + 0.145, y0 + 0.41)


def draw_cap(canvas, cell, side, x, y):
    """cap_mim_m3_1 with its corner at (x, y): bottom plate on met3, top plate on met4."""
    rect = lambda layer, *box: canvas.rect(cell, layer, *box)
    rect("capm", x, y, x + side, y + side)
    rect("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    rect("met4", x + 0.15, y + 0.15, x + side - 0.15, y + side - 0.15)
    for cx in cuts(x, x + side, 0.2, VIA3_PITCH, 0.2):
        for cy in cuts(y, y + side, 0.2, VIA3_PITCH, 0.2):
            rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


# ------------------------------------------------------------------------------
# Blocks: device rows over track channels, joined by spines
# ------------------------------------------------------------------------------
# Each row has a channel of met2 tracks below it for the device ends and one
# above it for the gates, one track a net. Met1 stubs drop from each pad to its
# net's track. Nets that reach more than one channel, and ports, get a met3
# spine in a column right of the rows. Shared nets run as full-width met2 buses
# along the bottom, so blocks placed side by side join them by abutment.

class Block:
    def __init__(self, canvas, name, bus, rows, ports):
        self.canvas = canvas
        self.cell = canvas.layout.create_cell(name)
        self.bus, self.rows, self.ports = bus, rows, set(ports)
        self.channels, self.stubs, self.cap_channels = [], [], set()
        self.build()

    def rect(self, layer, *box):
        return self.canvas.rect(self.cell, layer, *box)

    def channel(self, nets, y):
        order = sorted(set(nets))
        self.channels.append({net: y + MARGIN + TRACK_W / 2 + index * TRACK_PITCH
                              for index, net in enumerate(order)})
        return len(self.channels) - 1, y + 2 * MARGIN + len(order) * TRACK_PITCH

    def build(self):
        self.bus_y = {net: MARGIN + TRACK_W / 2 + index * TRACK_PITCH for index, net in enumerate(self.bus)}
        y = 2 * MARGIN + len(self.bus) * TRACK_PITCH
        right = 0.0
        for kind, devices in self.rows:
            y, end = (self.cap_row if kind == "cap" else self.device_row)(kind, devices, y)
            right = max(right, end)
        self.top = y
        self.route(right + 1.0)

    def device_row(self, kind, devices, y):
        devices = self.with_taps(kind, devices)
        lower, base = self.channel([net for device in devices for key, net in device.nets.items()
                                    if key != "g"], y)
        gates, x = [], 0.5
        for device in devices:
            x += device.half
            if device.kind in ("ptap", "ntap"):
                self.stubs.append((device.nets["net"], draw_tap(self.canvas, self.cell, device, x, base), lower, "down"))
            else:
                pads = draw_transistor(self.canvas, self.cell, device, x, base)
                self.stubs += [(device.nets["a"], pads["a"], lower, "down"),
                               (device.nets["b"], pads["b"], lower, "down")]
                gates.append((device.nets["g"], pads["g"]))
            x += device.half + GAP
        row_top = base + max(device.w or 0.41 for device in devices) + 0.48
        if kind == "p":
            self.rect("nwell", 0.0, base - 0.4, x, row_top + 0.2)
        if kind == "nvt":
            self.rect("hvi", 0.0, base - 0.4, x, row_top + 0.2)
        upper, y = self.channel([net for net, _ in gates], row_top + 0.2)
        self.stubs += [(net, pad, upper, "up") for net, pad in gates]
        return y, x

    @staticmethod
    def with_taps(kind, devices):
        """A tap at each end and at least every TAP_PITCH um, for latch-up."""
        tap = "ntap" if kind == "p" else "ptap"
        net = "vdd" if kind == "p" else "vss"
        placed, run = [TAP(tap, net)], 0.0
        for device in devices:
            if run + 2 * device.half > TAP_PITCH:
                placed.append(TAP(tap, net))
                run = 0.0
            placed.append(device)
            run += 2 * device.half + GAP
        return placed + [TAP(tap, net)]

    def cap_row(self, kind, caps, y):
        lower, y = self.channel([net for cap in caps for net in cap.nets.values()], y)
        self.cap_channels.add(lower)
        base, x = y + 2.0, 0.7
        for cap in caps:
            draw_cap(self.canvas, self.cell, cap.w, x, base + 1.9)
            # bottom plate: a met3 tab down to the channel
            self.rect("met3", x - 0.2, base + 1.7, x + 0.3, base + 1.9)
            self.stubs.append((cap.nets["bottom"], (x - 0.2, base, x + 0.3, base + 1.9), lower, "down3"))
            # top plate: a met4 tab to a met3 island 1.2 um clear of the bottom plate
            tx = x + 1.9
            self.rect("met4", tx - 0.2, base + 0.1, tx + 0.2, base + 2.2)
            via(self.canvas, self.cell, "via3", tx, base + 0.3)
            self.stubs.append((cap.nets["top"], (tx - 0.17, base, tx + 0.17, base + 0.5), lower, "down3"))
            x += cap.w + CAP_SPACE
        return base + 1.9 + max(cap.w for cap in caps) + 1.0, x

    def route(self, rows_right):
        reach = {}
        for net, _, channel, _ in self.stubs:
            reach.setdefault(net, set()).add(channel)
        spined = sorted(net for net, channels in reach.items()
                        if len(channels) > 1 or net in self.ports or net in self.bus_y)
        # A net that stays among the device rows gets its spine beside its own
        # pins, so its tracks stay short: a pA node on a track that runs to the
        # block's edge carries tens of fF from its neighbours. Ports and nets
        # that reach a capacitor row keep a spine right of the rows.
        pins = {}
        for net, pad, _, _ in self.stubs:
            pins.setdefault(net, []).append((pad[0] + pad[2]) / 2)
        edge = [net for net in spined if net in self.ports or reach[net] & self.cap_channels]
        self.spine_x = {net: rows_right + 0.5 + index * SPINE_PITCH for index, net in enumerate(edge)}
        taken = set()
        for net in sorted(set(spined) - set(edge), key=lambda name: (sum(pins[name]) / len(pins[name]), name)):
            slot = round(sum(pins[net]) / len(pins[net]) / SPINE_PITCH)
            for step in range(1000):
                trial = slot + (step + 1) // 2 * (1 if step % 2 else -1)
                if trial >= 1 and trial * SPINE_PITCH < rows_right - 0.5 and trial not in taken:
                    break
            taken.add(trial)
            self.spine_x[net] = trial * SPINE_PITCH
        self.width = rows_right + 1.0 + len(edge) * SPINE_PITCH

        spans = {}
        for net, pad, channel, how in self.stubs:
            track = self.channels[channel][net]
            cx = (pad[0] + pad[2]) / 2
            if how == "down":
                self.rect("met1", cx - STUB_W / 2, track - 0.16, cx + STUB_W / 2, pad[1] + 0.01)
                via(self.canvas, self.cell, "via1", cx, track)
            elif how == "up":
                self.rect("met1", cx - STUB_W / 2, pad[3] - 0.01, cx + STUB_W / 2, track + 0.16)
                via(self.canvas, self.cell, "via1", cx, track)
            else:
                self.rect("met3", pad[0], track - 0.2, pad[2], pad[3])
                via(self.canvas, self.cell, "via2", cx, track)
            spans.setdefault((net, channel), []).append(cx)

        for (net, channel), xs in spans.items():
            track = self.channels[channel][net]
            left, right = min(xs) - 0.2, max(xs) + 0.2
            if net in self.spine_x:
                left = min(left, self.spine_x[net] - 0.2)
                right = max(right, self.spine_x[net] + 0.2)
                via(self.canvas, self.cell, "via2", self.spine_x[net], track)
            self.rect("met2", left, track - TRACK_W / 2, right, track + TRACK_W / 2)

        for net, sx in self.spine_x.items():
            ys = [self.channels[channel][net] for (name, channel) in spans if name == net]
            if net in self.bus_y:
                ys.append(self.bus_y[net])
                via(self.canvas, self.cell, "via2", sx, self.bus_y[net])
            top = self.top if net in self.ports and net not in self.bus_y else max(ys)
            self.rect("met3", sx - SPINE_W / 2, min(ys) - 0.2, sx + SPINE_W / 2, top + 0.2)

    def close(self, width):
        """Run the buses across the block's full width."""
        self.width = max(self.width, width)
        for net, y in self.bus_y.items():
            self.rect("met2", 0.0, y - TRACK_W / 2, self.width, y + TRACK_W / 2)


# ------------------------------------------------------------------------------
# Shared bias and range decoder
# ------------------------------------------------------------------------------

# threshold inverter and reference slices
SLICES = 16

BUS = ["vss", "vdd", "bias"] + [f"tc{bit}" for bit in range(4)] + \
      [f"selb{index}" for index in range(8)] + [f"fc{bit}" for bit in range(7)]


def shared_rows():
    true = {0: "rng0", 1: "rng1", 2: "rng2"}
    false = {0: "r0b", 1: "r1b", 2: "r2b"}
    n_row = [T("n", 0.84, 2, "lift", "lift", "vss") for _ in range(SLICES)]
    p_row = [T("p", 0.84, 2, "bias", "bias", "vdd") for _ in range(SLICES)]
    for bit in range(3):
        n_row.append(T("n", 0.42, 0.5, false[bit], true[bit], "vss"))
        p_row.append(T("p", 0.42, 0.5, false[bit], true[bit], "vdd"))
    for index in range(8):
        a, b, c = [(true if (index >> bit) & 1 else false)[bit] for bit in range(3)]
        y = f"selb{index}"
        n_row += [T("n", 0.42, 0.5, y, a, f"d{index}n1"), T("n", 0.42, 0.5, f"d{index}n1", b, f"d{index}n2"),
                  T("n", 0.42, 0.5, f"d{index}n2", c, "vss")]
        p_row += [T("p", 0.42, 0.5, y, net, "vdd") for net in (a, b, c)]
    native_row = [T("nvt", 0.42, 0.9, "bias", "vss", "lift", fingers=3) for _ in range(SLICES)]
    return [("n", n_row), ("nvt", native_row), ("p", p_row)]


# ------------------------------------------------------------------------------
# One stage
# ------------------------------------------------------------------------------

# (fingers of 0.9 um, width) of the native stack of each range
NATIVES       = [(30, 0.5), (15, 0.59), (5, 0.51), (5, 0.59), (5, 0.72), (5, 1.5), (5, 3.0), (5, 8.0)]
SWITCH_WIDTHS = [0.42, 0.42, 0.42, 0.42, 0.84, 0.84, 1.68]
CAP_SIDES     = [8.59, 12.25, 17.45, 24.81, 35.19, 49.88, 70.66]
CAP_BASE      = 24.81


def stage_rows():
    n_row = [T("n", 0.42, 0.5, "enb", "en", "vss"), T("n", 0.42, 1, "rail", "enb", "vss"),
             T("n", 0.42, 0.5, "clr", "enb", "vss"), T("n", 0.42, 0.5, "dclr", "enb", "vss")]
    n_row += [T("n", width, 0.5, f"b{bit}", f"fc{bit}", "vss") for bit, width in enumerate(SWITCH_WIDTHS)]
    n_row += [T("n", 0.42, 1, "nbias", "nbias", "vss"), T("n", 0.42, 1, "trip_a", "nbias", "vss"),
              T("n", 0.42, 0.5, "trip_a", "o1", "clr"), T("n", 0.42, 1, "trip_b", "trip_a", "vss"),
              T("n", 0.42, 1, "trip", "nbias", "vss"), T("n", 0.42, 0.5, "trip", "trip_b", "dclr"),
              T("n", 0.42, 1, "x", "enb", "vss")]
    n_row += [T("n", 0.42, 1, f"t{bit}", f"tc{bit}", "x") for bit in range(4)]
    p_row = [T("p", 0.42, 0.5, "enb", "en", "vdd"), T("p", 0.42, 1, "rail", "enb", "vdd")]
    p_row += [T("p", 0.42, 1, f"top{index}", f"selb{index}", "rail") for index in range(8)]
    p_row += [T("p", 0.84, 2, "nbias", "bias", "vdd"), T("p", 0.84, 2, "trip_b", "bias", "vdd"),
              T("p", 0.42, 0.5, "rtn", "en", "vdd"), T("p", 0.42, 0.5, "trip_b", "trip_a", "rtn"),
              T("p", 0.84, 0.5, "trip", "trip_b", "vdd"), T("p", 0.84, 2, "trip_a", "o1", "vdd"),
              T("p", 0.42, 0.5, "rst", "en", "vdd"),
              T("p", 0.42, 0.5, "o1", "x", "rst"), T("p", 0.42, 1, "bst", "enb", "vdd"),
              T("p", 0.42, 1, "x", "trip_b", "bst")]
    # threshold inverter slices, input beside its diode
    slice_row = []
    for _ in range(SLICES):
        slice_row += [T("n", 2.2, 1, "deg", "deg", "vss"), T("n", 2.2, 1, "o1", "x", "deg")]
    load_row = [T("p", 0.84, 2, "o1", "bias", "vdd") for _ in range(SLICES)]
    # TC segments, unit copies between dummies
    tc_row = [T("p", 0.84, 0.15, "vdd", "vdd", "vdd")]
    for bit in range(4):
        tc_row += [T("p", 0.84, 0.15, f"t{bit}", "rail", "rail") for _ in range(1 << bit)]
    tc_row += [T("p", 0.84, 0.15, "vdd", "vdd", "vdd")]
    # charging stacks between dummies, top of each stack on the left
    native_row = [T("nvt", 0.5, 0.9, "vss", "vss", "vss")]
    for index, (fingers, width) in enumerate(NATIVES):
        # five-finger segments, so that taps fall between them
        ends = [f"top{index}"] + [f"g{index}m{part}" for part in range(1, fingers // 5)] + ["x"]
        native_row += [T("nvt", width, 0.9, a, "x", b, fingers=5) for a, b in zip(ends, ends[1:])]
    native_row += [T("nvt", 0.5, 0.9, "vss", "vss", "vss")]
    big = [CAP(CAP_SIDES[6], "x", "b6"), CAP(CAP_SIDES[5], "x", "b5")]
    small = [CAP(CAP_SIDES[4], "x", "b4"), CAP(CAP_SIDES[3], "x", "b3"), CAP(CAP_BASE, "x", "vss"),
             CAP(CAP_SIDES[2], "x", "b2"), CAP(CAP_SIDES[1], "x", "b1"), CAP(CAP_SIDES[0], "x", "b0")]
    return [("n", n_row), ("n", slice_row), ("p", load_row), ("p", p_row), ("p", tc_row), ("nvt", native_row),
            ("cap", small), ("cap", big)]


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def ring(canvas):
    shared = Block(canvas, "ring_shared", BUS, shared_rows(), ["rng0", "rng1", "rng2"])
    stage = Block(canvas, "ring_stage", BUS, stage_rows(), ["en", "trip"])
    shared.close(shared.width)
    stage.close(stage.width)
    top = canvas.layout.create_cell("ring")
    top.insert(db.DCellInstArray(shared.cell.cell_index(), db.DTrans(0, 0)))
    for net in ("rng0", "rng1", "rng2"):
        canvas.label(top, "met3", net, shared.spine_x[net], shared.top)
    for index in range(5):
        x0 = shared.width + index * stage.width
        top.insert(db.DCellInstArray(stage.cell.cell_index(), db.DTrans(x0, 0)))
        for net in ("en", "trip"):
            canvas.label(top, "met3", f"{net}{index}", x0 + stage.spine_x[net], stage.top)
    for net in ["vss", "vdd"] + [f"tc{bit}" for bit in range(4)] + [f"fc{bit}" for bit in range(7)]:
        canvas.label(top, "met2", net, 0.3, shared.bus_y[net])
    return top, shared, stage


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas = Canvas()
    top, shared, stage = ring(canvas)
    canvas.layout.write(str(out))
    box = top.dbbox()
    print(f"ring {box.width():.1f} x {box.height():.1f} um, stage {stage.width:.1f} x {stage.top:.1f} um")


if __name__ == "__main__":
    main()
