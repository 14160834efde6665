# Charge pump layout

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "cpump.gds")

# unit counts, unit sizes (w, l) and other sizes (w, l, fingers)
# Every unit and switch keeps the schematic's finger width, because the kit's
# models give two 3 um fingers 17% more current than one 6 um device.
SOURCE_UNITS = 6
SHIFT_UNITS = 7
CASCODE_UNITS = 1
SINK_UNITS = 16
SOURCE_UNIT = (6.0, 0.5)
SINK_UNIT = (3.0, 1.0)
NATIVE = (60.0, 0.9, 6)
CASCODE_RESISTOR = (0.69, 24.0)
SWITCH_P = (4.0, 0.2, 1)
SWITCH_N = (2.52, 0.15, 1)
PRESET_P = (8.0, 0.2, 1)
PRESET_N = (8.0, 0.15, 1)
BIAS_CAP = 22.0
DUMP_CAP = 15.0

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvi": (75, 20),
    "lvid": (81, 60), "polyres": (66, 13), "rpm": (86, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "boundary": (235, 4),
}

SD = 0.5            # source and drain diffusion length
STUB = 0.3          # met2 stub width
TRACK = 0.4         # met3 track width
TRACK_PITCH = 0.8
RISER = 0.4         # met4 riser width
SPACE = "-"         # empty track
DEVICE_GAP = 1.2
ROW_GAP = 0.6


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cpump")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.top.shapes(self.index["met3_label"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.square("met3_pin", x, y, 0.3)

    def merge(self):
        for layer in ("nwell", "nsdm", "psdm", "lvtn", "hvi", "lvid", "npc"):
            region = db.Region(self.top.shapes(self.index[layer])).merged()
            self.top.shapes(self.index[layer]).clear()
            self.top.shapes(self.index[layer]).insert(region)


def cut_positions(low, high, size, space, margin):
    """Centres of a row of cuts between low and high."""
    room = high - low - 2 * margin
    count = max(1, int((room + space) // (size + space)))
    span = count * size + (count - 1) * space
    start = low + (high - low - span) / 2 + size / 2
    return [start + i * (size + space) for i in range(count)]


class Device:
    """One transistor, gates joined by a poly bar above the diffusion."""

    def __init__(self, name, kind, size, drain, gate, source):
        self.name = name
        self.kind = kind
        self.width, self.length, self.fingers = size
        self.nets = {"d": drain, "g": gate, "s": source}
        self.finger_width = self.width / self.fingers
        self.diff_length = self.fingers * self.length + (self.fingers + 1) * SD

    def top(self):
        return self.finger_width + 1.15

    def draw(self, chip, x0, y0):
        """Draw with the diffusion corner at (x0, y0), return the stub feet as (net, x, y)."""
        w = self.finger_width
        l = self.length
        length = self.diff_length
        chip.box("diff", x0, y0, x0 + length, y0 + w)

        # implants and markers
        implant = "psdm" if self.kind == "pfet" else "nsdm"
        chip.box(implant, x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + w + 0.125)
        if self.kind in ("nlvt", "nvt"):
            chip.box("lvtn", x0 - 0.2, y0 - 0.35, x0 + length + 0.2, y0 + w + 0.2)
        if self.kind == "nvt":
            chip.box("lvid", x0 - 0.1, y0 - 0.25, x0 + length + 0.1, y0 + w + 0.1)

        # gate fingers and bar
        bar_low = y0 + w + 0.25
        bar_high = bar_low + 0.35
        gates = [x0 + SD + i * (l + SD) for i in range(self.fingers)]
        for gx in gates:
            chip.box("poly", gx, y0 - 0.13, gx + l, bar_high)
        chip.box("poly", x0 - 0.7, bar_low, gates[-1] + l, bar_high)

        # gate contact
        gx = x0 - 0.475
        gy = (bar_low + bar_high) / 2
        chip.square("licon", gx, gy, 0.17)
        chip.box("npc", x0 - 0.8, bar_low - 0.1, x0 - 0.15, bar_high + 0.1)
        chip.square("li", gx, gy, 0.33)
        chip.square("mcon", gx, gy, 0.17)
        chip.square("met1", gx, gy, 0.32)
        feet = {"g": (gx, gy)}

        # source and drain strips
        sources, drains = [], []
        for j in range(self.fingers + 1):
            cx = x0 + j * (l + SD) + SD / 2
            licons = cut_positions(y0, y0 + w, 0.17, 0.17, 0.06)
            for cy in licons:
                chip.square("licon", cx, cy, 0.17)
            chip.box("li", cx - 0.085, licons[0] - 0.175, cx + 0.085, licons[-1] + 0.175)
            low = max(licons[0] - 0.175, y0 + 0.03)
            high = min(licons[-1] + 0.175, y0 + w - 0.03)
            for cy in cut_positions(low, high, 0.17, 0.19, 0.0):
                chip.square("mcon", cx, cy, 0.17)
            if j % 2 == 0:
                chip.box("met1", cx - 0.16, y0 - 0.56, cx + 0.16, y0 + w)
                sources.append(cx)
            else:
                chip.box("met1", cx - 0.16, y0, cx + 0.16, bar_high + 0.56)
                drains.append(cx)
        chip.box("met1", sources[0] - 0.16, y0 - 0.56, sources[-1] + 0.16, y0 - 0.24)
        chip.box("met1", drains[0] - 0.16, bar_high + 0.24, drains[-1] + 0.16, bar_high + 0.56)
        feet["s"] = (sources[0], y0 + w - 0.2)
        feet["d"] = (drains[0], bar_high + 0.4)
        return [(self.nets[key], fx, fy) for key, (fx, fy) in feet.items()]


class Resistor:
    """res_high_po lying along x, one contact slot in each head."""

    HEAD = 2.08

    def __init__(self, name, size, left, right):
        self.name = name
        self.width, self.length = size
        self.nets = (left, right)
        self.diff_length = self.length + 2 * self.HEAD

    def top(self):
        return self.width + 1.15

    def draw(self, chip, x0, y0):
        x1 = x0 + self.diff_length
        chip.box("poly", x0, y0, x1, y0 + self.width)
        chip.box("polyres", x0 + self.HEAD, y0, x1 - self.HEAD, y0 + self.width)
        chip.box("rpm", x0 - 0.3, y0 - 0.3, x1 + 0.3, y0 + self.width + 0.3)
        chip.box("psdm", x0 - 0.3, y0 - 0.3, x1 + 0.3, y0 + self.width + 0.3)
        chip.box("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + self.width + 0.1)
        cy = y0 + self.width / 2
        feet = []
        for net, start in zip(self.nets, (x0 + 0.08, x1 - self.HEAD)):
            chip.box("licon", start, cy - 0.095, start + 2.0, cy + 0.095)
            chip.box("li", start - 0.08, cy - 0.17, start + 2.08, cy + 0.17)
            for cx in cut_positions(start, start + 2.0, 0.17, 0.19, 0.05):
                chip.square("mcon", cx, cy, 0.17)
            chip.box("met1", start, cy - 0.16, start + 2.0, cy + 0.16)
            feet.append((net, start + 1.0, cy))
        return feet


def draw_tap(chip, kind, x0, x1, y0):
    """Tap strip from x0 to x1 with its bottom at y0, return the stub foot."""
    chip.box("tap", x0, y0, x1, y0 + 0.41)
    implant = "nsdm" if kind == "pfet" else "psdm"
    chip.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.535)
    cy = y0 + 0.205
    for cx in cut_positions(x0, x1, 0.17, 0.17, 0.12):
        chip.square("licon", cx, cy, 0.17)
    chip.box("li", x0 + 0.04, cy - 0.165, x1 - 0.04, cy + 0.165)
    for cx in cut_positions(x0, x1, 0.17, 0.19, 0.1):
        chip.square("mcon", cx, cy, 0.17)
    chip.box("met1", x0, cy - 0.16, x1, cy + 0.16)
    return x0 + 0.3, cy


class Row:
    """Devices side by side on one tap strip, stubs up or down to one channel."""

    def __init__(self, name, kind, devices, direction, gaps=None):
        self.name = name
        self.kind = kind
        self.devices = devices
        self.direction = direction
        self.gaps = gaps or {}

    def height(self):
        return 1.35 + max(device.top() for device in self.devices)

    def draw(self, chip, x_left, y_base):
        """y_base is the bottom of the tap strip. Return (feet, x_right, y_top)."""
        y0 = y_base + 1.35
        x = x_left + 1.5
        feet = []
        for device in self.devices:
            x += self.gaps.get(device.name, 0.0)
            feet += device.draw(chip, x, y0)
            x += device.diff_length + DEVICE_GAP + 0.8
        x_right = x - DEVICE_GAP - 0.8 + 0.4
        tap_net = "vdd" if self.kind == "pfet" else "vss"
        fx, fy = draw_tap(chip, self.kind, x_left, x_right, y_base)
        feet.append((tap_net, fx, fy))
        y_top = y_base + self.height()
        if self.kind == "pfet":
            chip.box("nwell", x_left - 0.2, y_base - 0.2, x_right + 0.2, y_top + 0.2)
        if self.kind == "nvt":
            chip.box("hvi", x_left - 0.3, y_base - 0.3, x_right + 0.3, y_top + 0.3)
        return feet, x_right, y_top


class Channel:
    """Horizontal met3 tracks, one a net, in the order given from the bottom."""

    def __init__(self, name, tracks, shields=()):
        self.name = name
        self.tracks = tracks
        self.shields = dict(shields)
        self.stubs = []

    def height(self):
        return len(self.tracks) * TRACK_PITCH + 0.4

    def track_y(self, net):
        return self.y0 + 0.2 + TRACK_PITCH / 2 + self.tracks.index(net) * TRACK_PITCH

    def place(self, y0):
        self.y0 = y0

    def add(self, feet):
        for net, x, y in feet:
            if net not in self.tracks:
                sys.exit(f"cpump.py: channel {self.name} has no track for {net}")
            self.stubs.append((net, x, y))

    def draw(self, chip, risers):
        spans = {}
        for net, x, y in self.stubs:
            ty = self.track_y(net)
            chip.square("via1", x, y, 0.15)
            low, high = sorted((y, ty))
            chip.box("met2", x - STUB / 2, low - 0.185, x + STUB / 2, high + 0.185)

            # share the via of a stub that lands next to this one
            near = [other for other in spans.get(net, []) if abs(other - x) < 0.5]
            if near:
                left, right = sorted((x, near[0]))
                chip.box("met2", left - STUB / 2, ty - 0.185, right + STUB / 2, ty + 0.185)
            else:
                chip.square("via2", x, ty, 0.2)
            spans.setdefault(net, []).append(x)
        for net, xs in risers.items():
            for x in xs:
                if net in self.tracks:
                    spans.setdefault(net, []).append(x)
        for shield, guarded in self.shields.items():
            spans[shield] = spans[guarded] + risers["vss"]
        for net in self.tracks:
            if net == SPACE:
                continue
            if net not in spans:
                sys.exit(f"cpump.py: track {net} of channel {self.name} is unused")
            ty = self.track_y(net)
            chip.box("met3", min(spans[net]) - 0.3, ty - TRACK / 2, max(spans[net]) + 0.3, ty + TRACK / 2)
            owner = "vss" if net in self.shields else net
            for x in risers.get(owner, []):
                chip.square("via3", x, ty, 0.2)
        self.check()
        return {net: (min(xs), self.track_y(net)) for net, xs in spans.items()}

    def check(self):
        """Refuse two stubs of different nets that would touch."""
        extents = []
        for net, x, y in self.stubs:
            low, high = sorted((y, self.track_y(net)))
            extents.append((net, x, low - 0.185, high + 0.185))
        for i, (net_a, xa, la, ha) in enumerate(extents):
            for net_b, xb, lb, hb in extents[i + 1:]:
                if net_a != net_b and abs(xa - xb) < STUB + 0.14 and la < hb + 0.14 and lb < ha + 0.14:
                    sys.exit(f"cpump.py: stubs of {net_a} and {net_b} touch at x {xa:.2f}"
                             f" in channel {self.name}")


def draw_mim(chip, x0, y0, side):
    """MIM with its capm corner at (x0, y0) and the bottom plate tab on the left."""
    chip.box("capm", x0, y0, x0 + side, y0 + side)
    chip.box("met3", x0 - 1.74, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    chip.box("met4", x0 + 0.3, y0 + 0.3, x0 + side - 0.3, y0 + side - 0.3)
    steps = int((side - 1.0) // 1.0)
    for i in range(steps + 1):
        for j in range(steps + 1):
            chip.square("via3", x0 + 0.5 + i * (side - 1.0) / steps, y0 + 0.5 + j * (side - 1.0) / steps, 0.2)
    tab_x = x0 - 1.0
    for y in cut_positions(y0, y0 + side, 0.2, 0.4, 0.3):
        chip.square("via3", tab_x, y, 0.2)
    chip.box("met4", tab_x - 0.25, y0, tab_x + 0.25, y0 + side)
    return tab_x, x0 + side / 2


# logic: name, drain, gate, source, width
# The DN drivers stand at the left above MN2 and MN6 and the UP drivers in the
# middle above MP2 and MP6. Each n device stands below the p device of the
# same place, with its stubs on lower tracks, so that the two never meet.
LOGIC_P = [
    ("gn2p", "gn2", "dgb", "vdd", 5.04),
    ("gn6p", "gn6", "dg", "vdd", 5.04),
    ("dgbpa", "dgb", "dn", "vdd", 5.04),
    ("dgbpb", "dgb", "pump_en", "vdd", 2.52),
    ("dgpa", "dg", "dnb", "dg_m", 5.04),
    ("dgpb_1", "dg_m", "penb", "vdd", 5.04),
    ("dgpb_2", "dg_m", "penb", "vdd", 5.04),
    ("gp2pa", "gp2", "ua", "vdd", 2.52),
    ("gp2pb", "gp2", "pump_en", "vdd", 2.52),
    ("gp6pa", "gp6", "ub", "gp6_m", 5.04),
    ("gp6pb_1", "gp6_m", "penb", "vdd", 5.04),
    ("gp6pb_2", "gp6_m", "penb", "vdd", 5.04),
    ("uap", "ua", "upb", "vdd", 5.04),
    ("ubp", "ub", "up", "vdd", 5.04),
    ("enp", "penb", "pump_en", "vdd", 2.52),
]
LOGIC_N = [
    ("gn2n", "gn2", "dgb", "vss", 2.52),
    ("gn6n", "gn6", "dg", "vss", 2.52),
    ("dgbna", "dgb", "dn", "dgb_m", 2.52),
    ("dgbnb", "dgb_m", "pump_en", "vss", 5.04),
    ("dgna", "dg", "dnb", "vss", 2.52),
    ("dgnb", "dg", "penb", "vss", 1.26),
    ("enn", "penb", "pump_en", "vss", 1.26),
    ("gp2na", "gp2", "ua", "gp2_m", 5.04),
    ("gp2nb_1", "gp2_m", "pump_en", "vss", 5.04),
    ("gp6na", "gp6", "ub", "vss", 2.52),
    ("gp6nb", "gp6", "penb", "vss", 2.52),
    ("gp2nb_2", "gp2_m", "pump_en", "vss", 5.04),
    ("uan", "ua", "upb", "vss", 2.52),
    ("ubn", "ub", "up", "vss", 2.52),
]


def logic(kind, table):
    return [Device(name, kind, (width, 0.15, 1), drain, gate, source)
            for name, drain, gate, source, width in table]


def units(prefix, count, kind, size, drain, gate, source):
    """Units in pairs that share their drain, and a single one for an odd count."""
    width, length = size
    devices = [Device(f"{prefix}_{i + 1}", kind, (2 * width, length, 2), drain, gate, source)
               for i in range(count // 2)]
    if count % 2:
        devices.append(Device(f"{prefix}_{count // 2 + 1}", kind, (width, length, 1), drain, gate, source))
    return devices


def build_rows():
    sinks = units("ms", SINK_UNITS, "nfet", SINK_UNIT, "fsrc", "biasn", "vss")
    natives = [Device("mc", "nvt", NATIVE, "vdd", "cgate", "fdrn"),
               Device("mf", "nvt", NATIVE, "fdrn", "vctrl", "fsrc"),
               Device("mb", "nvt", NATIVE, "vdump", "vdump", "fsrc")]
    shift = (units("mr", CASCODE_UNITS, "pfet", SOURCE_UNIT, "cgate", "biasp", "vdd")
             + units("mi", SHIFT_UNITS, "pfet", SOURCE_UNIT, "vdump", "biasp", "vdd"))
    analog_n = ([Device("tn", "nlvt", PRESET_N, "vctrl", "preset", "vmid"),
                 Device("mn2", "nfet", SWITCH_N, "vctrl", "gn2", "nc"),
                 Device("mn6", "nfet", SWITCH_N, "vdump", "gn6", "nc")]
                + units("mn1", SOURCE_UNITS, "nfet", SINK_UNIT, "nc", "biasn", "vss")
                + [Resistor("rc", CASCODE_RESISTOR, "cgate", "vdump")])
    # MP2 and MP6 at the right end, below the UP drivers
    analog_p = ([Device("tp", "pfet", PRESET_P, "vctrl", "presetb", "vmid")]
                + units("mp1", SOURCE_UNITS, "pfet", SOURCE_UNIT, "pc", "biasp", "vdd")
                + [Device("mp2", "pfet", SWITCH_P, "vctrl", "gp2", "pc"),
                   Device("mp6", "pfet", SWITCH_P, "vdump", "gp6", "pc")])
    return [
        (Row("sinks", "nfet", sinks, "up"), "sink"),
        (Row("natives", "nvt", natives, "up"), "follower"),
        # shifted 1 um so that its stubs clear those of the natives
        (Row("shift", "pfet", shift, "down", gaps={"mr_1": 1.0}), "follower"),
        (Row("analog_n", "nfet", analog_n, "up"), "switch"),
        (Row("analog_p", "pfet", analog_p, "down"), "switch"),
        (Row("logic_n", "nfet", logic("nfet", LOGIC_N), "up"), "logic"),
        (Row("logic_p", "pfet", logic("pfet", LOGIC_P), "down"), "logic"),
    ]


CHANNELS = {
    "sink": Channel("sink", ["vss", "biasn", "fsrc"]),
    "follower": Channel("follower", ["vss", "fsrc", "fdrn", "vctrl", "vdd", "cgate", "vdump", "biasp"]),
    # pc and nc lie next to their own rows between empty tracks, with a grounded
    # shield track between them and the switch gate wires. Complementary nets
    # never take neighbouring tracks, because their coupling counts twice.
    "switch": Channel("switch", ["vss", SPACE, "nc", SPACE, "shield_nc", "gn2", "preset", "gn6", "vmid",
                                 "vctrl", "cgate", "vdump", "presetb", "biasn", "gp6", "biasp", "gp2",
                                 "shield_pc", SPACE, "pc", SPACE, "vdd"],
                      shields={"shield_nc": "nc", "shield_pc": "pc"}),
    # The UP and DN nets keep to their own groups, apart from each other and
    # from their complements, with a static net between groups. Side by side,
    # an UP edge slowed a DN edge only when the two came apart, which cut the
    # detector's gain near zero error by 12%.
    "logic": Channel("logic", ["vss", "up", "ua", "gp6", "gp2_m", "upb", "ub", "gp2", "pump_en", "dgb_m",
                               "dn", "dg", "gn2", "penb", "dnb", "dgb", "gn6", "dg_m", "gp6_m", "vdd"]),
}

PORTS = ["up", "upb", "dn", "dnb", "pump_en", "preset", "presetb", "biasp", "biasn", "vmid",
         "vctrl", "vdd", "vss"]

# met4 risers between channels, x of each
RISERS = {
    "vdd": [2.0], "gn2": [3.0], "vctrl": [4.0], "cgate": [5.0], "gn6": [6.0], "fsrc": [8.0], "biasp": [14.0],
    "gp2": [23.5], "gp6": [26.0], "vss": [28.0, 54.0], "biasn": [40.0], "vdump": [62.5],
}

# MIM corners: top net, bottom net, side, x
MIMS = [
    ("biasp", "vdd", BIAS_CAP, 3.0),
    ("biasn", "vss", BIAS_CAP, 29.0),
    ("vdump", "vss", DUMP_CAP, 55.0),
]


def main():
    chip = Layout()
    y = 0.0
    placed = {}
    width = 0.0

    # stack rows and channels from the bottom
    for row, name in build_rows():
        channel = CHANNELS[name]
        if row.direction == "down" and name not in placed:
            channel.place(y)
            placed[name] = channel
            y += channel.height() + ROW_GAP
        found, x_right, y_top = row.draw(chip, 0.0, y)
        channel.add(found)
        width = max(width, x_right)
        print(f"cpump.py: row {row.name}, {len(row.devices)} devices, {x_right:.2f} um wide")
        if row.direction == "up":
            channel.place(y_top + ROW_GAP)
            placed[name] = channel
            y = channel.y0 + channel.height() + ROW_GAP
        else:
            y = y_top + 1.0

    # channels and risers
    ends = {}
    for channel in placed.values():
        for net, (x, ty) in channel.draw(chip, RISERS).items():
            if not net.startswith("shield"):
                ends.setdefault(net, []).append(ty)

    # MIMs above the logic, each on its two risers
    mim_y = y + 1.0
    for top, bottom, side, x in MIMS:
        tab_x, centre = draw_mim(chip, x, mim_y, side)
        for net, rx in ((top, centre), (bottom, tab_x)):
            if rx not in RISERS[net]:
                sys.exit(f"cpump.py: no {net} riser at x {rx:.2f} for the MIM at x {x:.2f}")
            ends.setdefault(net, []).append(mim_y + side / 2)

    # risers
    reach = []
    for net, xs in RISERS.items():
        if len(ends.get(net, [])) < 2:
            sys.exit(f"cpump.py: riser {net} joins fewer than two channels")
        low, high = min(ends[net]) - 0.2, max(ends[net]) + 0.2
        for x in xs:
            chip.box("met4", x - RISER / 2, low, x + RISER / 2, high)
            reach.append((net, x, low, high))

    # refuse risers of different nets that would touch
    for i, (net_a, xa, la, ha) in enumerate(reach):
        for net_b, xb, lb, hb in reach[i + 1:]:
            if net_a != net_b and abs(xa - xb) < RISER + 0.3 and la < hb + 0.3 and lb < ha + 0.3:
                sys.exit(f"cpump.py: risers of {net_a} and {net_b} touch at x {xa:.2f}")

    # port labels on the lowest track of each port
    for port in PORTS:
        for channel in placed.values():
            if port in channel.tracks:
                chip.label(port, min(x for net, x, _ in channel.stubs if net == port), channel.track_y(port))
                break
        else:
            sys.exit(f"cpump.py: port {port} has no track")

    # merge implants and wells, then write
    chip.merge()
    chip.box("boundary", -1.0, -1.0, max(width, MIMS[-1][3] + MIMS[-1][2]) + 1.0, mim_y + BIAS_CAP + 1.0)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    chip.layout.write(OUTPUT)
    print(f"cpump.py: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
