# Comparator layout from the kit's PCells: $PYTHON_EXE layout/comparator.py [OUT.gds]
import itertools
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
for folder in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
    if os.path.join(KIT, folder) not in sys.path:
        sys.path.append(os.path.join(KIT, folder))

import pya  # noqa: E402

if pya.Library.library_by_name("SG13_dev") is None:
    import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes: type, drain, gate, source, total width um, length um, fingers
DEVICES = {
    # clock buffers
    "xm_ck1n": ("nmos", "clkb", "clkc", "vss", 2.0, 0.13, 1),
    "xm_ck1p": ("pmos", "clkb", "clkc", "vdd", 1.5, 0.13, 1),
    "xm_ck2n": ("nmos", "clkd", "clkb", "vss", 0.5, 0.13, 1),
    "xm_ck2p": ("pmos", "clkd", "clkb", "vdd", 2.0, 0.13, 1),

    # first stage
    "xm_tail1": ("pmos", "tail", "clkb", "vdd", 5.0, 0.13, 3),
    "xm_inp": ("pmos", "dip", "gp", "tail", 5.0, 0.3, 5),
    "xm_inn": ("pmos", "din", "gn", "tail", 5.0, 0.3, 5),
    "xm_cmpp": ("pmos", "dip", "vc", "tail", 3.0, 0.5, 1),
    "xm_cmpn": ("pmos", "din", "vref", "tail", 3.0, 0.5, 1),
    "xm_rstp": ("nmos", "dip", "clkb", "vss", 0.5, 0.13, 1),
    "xm_rstn": ("nmos", "din", "clkb", "vss", 0.5, 0.13, 1),
    "xm_rstt": ("nmos", "tail", "clkb", "vss", 0.5, 0.13, 1),

    # gate charge balance
    "xm_ck3n": ("nmos", "clkn", "clkc", "vss", 0.5, 0.13, 1),
    "xm_ck3p": ("pmos", "clkn", "clkc", "vdd", 2.0, 0.13, 1),
    "xm_balp": ("pmos", "clkn", "gp", "clkn", 4.5, 0.3, 5),
    "xm_baln": ("pmos", "clkn", "gn", "clkn", 4.5, 0.3, 5),

    # compensation reference hold
    "xm_swref": ("nmos", "vref", "sample", "vbias", 0.7, 0.3, 1),

    # second stage
    "xm_tail2": ("nmos", "tail2", "clkd", "vss", 4.0, 0.13, 1),
    "xm_ins": ("nmos", "sets", "din", "tail2", 4.0, 0.3, 1),
    "xm_inr": ("nmos", "rsts", "dip", "tail2", 4.0, 0.3, 1),
    "xm_lns": ("nmos", "setb", "rstb", "sets", 2.0, 0.2, 1),
    "xm_lnr": ("nmos", "rstb", "setb", "rsts", 2.0, 0.2, 1),
    "xm_lps": ("pmos", "setb", "rstb", "vdd", 2.0, 0.13, 1),
    "xm_lpr": ("pmos", "rstb", "setb", "vdd", 2.0, 0.13, 1),
    "xm_pres": ("pmos", "sets", "clkd", "vdd", 0.3, 0.13, 1),
    "xm_prer": ("pmos", "rsts", "clkd", "vdd", 0.3, 0.13, 1),
    "xm_sws": ("pmos", "setb", "din", "vdd", 1.0, 0.2, 1),
    "xm_swr": ("pmos", "rstb", "dip", "vdd", 1.0, 0.2, 1),

    # second-stage buffers
    "xm_bsn": ("nmos", "set", "setb", "vss", 0.5, 0.13, 1),
    "xm_bsp": ("pmos", "set", "setb", "vdd", 2.0, 0.13, 2),
    "xm_brn": ("nmos", "rst", "rstb", "vss", 0.5, 0.13, 1),
    "xm_brp": ("pmos", "rst", "rstb", "vdd", 2.0, 0.13, 2),

    # decision latch
    "xm_qbn1": ("nmos", "qb", "set", "vss", 1.2, 0.13, 2),
    "xm_qbn2": ("nmos", "qb", "q", "vss", 0.3, 0.13, 1),
    "xm_qbp1": ("pmos", "qbx", "set", "vdd", 3.0, 0.13, 2),
    "xm_qbp2": ("pmos", "qb", "q", "qbx", 3.0, 0.13, 2),
    "xm_qn1": ("nmos", "q", "rst", "vss", 2.0, 0.13, 2),
    "xm_qn2": ("nmos", "q", "clr", "vss", 0.3, 0.13, 1),
    "xm_qn3": ("nmos", "q", "qb", "vss", 0.3, 0.13, 1),
    "xm_qp1": ("pmos", "qx", "rst", "vdd", 1.2, 0.13, 1),
    "xm_qp2": ("pmos", "qy", "clr", "qx", 1.2, 0.13, 1),
    "xm_qp3": ("pmos", "q", "qb", "qy", 1.2, 0.13, 1),

    # output driver
    "xm_decn1": ("nmos", "dec", "qb", "vss", 2.0, 0.13, 2),
    "xm_decn2": ("nmos", "dec", "clr", "vss", 0.3, 0.13, 1),
    "xm_decp1": ("pmos", "decx", "clr", "vdd", 3.0, 0.13, 1),
    "xm_decp2": ("pmos", "dec", "qb", "decx", 3.0, 0.13, 1),
}

# Fingers drawn where they differ from the schematic's: the latch row's NWell then stays too narrow for the
# generated buried layer, which would otherwise meet the ntaps' own in slivers (NBL.a).
DRAWN_FINGERS = {"xm_decp1": 2, "xm_decp2": 2}

# reference hold capacitor, plus plate vref, minus plate vss
CREF_SIDE = 14.14

# Each matched device is drawn as this many single-finger units, in a pattern that is both common-centroid
# and its own mirror image with the two devices swapped. No such pattern exists for 5 units, so the input
# pair is drawn as 4 fingers rather than the schematic's 5, with the same total width.
SPLIT = {"xm_inp": 4, "xm_inn": 4, "xm_cmpp": 4, "xm_cmpn": 4, "xm_ins": 4, "xm_inr": 4, "xm_lns": 4, "xm_lnr": 4}

# Mirror pairs: the first of each sits left of the axis, the second is its mirror image.
PAIRS = [("xm_inp", "xm_inn"), ("xm_cmpp", "xm_cmpn"), ("xm_ins", "xm_inr"), ("xm_lns", "xm_lnr"),
         ("xm_lps", "xm_lpr"), ("xm_pres", "xm_prer"), ("xm_sws", "xm_swr"), ("xm_bsp", "xm_brp"),
         ("xm_bsn", "xm_brn"), ("xm_rstp", "xm_rstn"), ("xm_balp", "xm_baln")]

PORTS = ["gp", "gn", "vc", "vbias", "sample", "clkc", "clr", "dec", "vdd", "vss"]
RAIL = {"nmos": "vss", "pmos": "vdd"}

# The core is drawn as a left half and its mirror image, so that each pair of nets (dip and din, setb and rstb)
# carries the same wiring. The first stage is that sensitive: 0.17 fF more on dip alone moved the extracted
# trip by 2.6 mV at the column.
# Rows from the bottom up. A core row lists its left half from the outer edge to the axis, and the right half is
# its mirror image: a name is the left device of a pair, ("half", name) a device split into two mirrored halves,
# ("dummy", name) a dummy of one of its matched units, and (first, second) a common-centroid pair across the axis.
# A latch row is drawn whole. The ntap1 carries its own buried layer, which must lie well inside the NWell, away
# from the one that the deck generates under it (NBL.a), so the core's NWell ties sit in its middle row.
ROWS = [
    ("latch_p", "pmos", "whole", ["tap", "xm_qbp1", "xm_qbp2", "xm_qp3", "xm_qp2", "xm_qp1", "xm_decp2",
                                  "xm_decp1", "tap"]),
    ("latch_n", "nmos", "whole", ["tap", "xm_qbn1", "xm_qbn2", "xm_qn3", "xm_qn1", "xm_qn2", "xm_decn2",
                                  "xm_decn1", "xm_swref", "tap"]),
    ("second", "nmos", "core", ["tap", ("xm_ins", "xm_inr")]),
    ("regenerate", "nmos", "core", ["tap", ("xm_lns", "xm_lnr")]),
    ("clock_n", "nmos", "core", ["tap", ("half", "xm_ck1n"), ("half", "xm_ck3n"), ("half", "xm_ck2n"),
                                 "xm_bsn", ("half", "xm_rstt"), "xm_rstp", ("half", "xm_tail2")]),
    ("clock_p", "pmos", "core", [("half", "xm_ck1p"), ("half", "xm_ck3p"), ("half", "xm_ck2p"),
                                 "xm_pres", "xm_bsp", "xm_lps", "xm_sws", ("half", "xm_tail1")]),
    ("compensation", "pmos", "core", [("dummy", "xm_cmpp"), "tap", ("xm_cmpp", "xm_cmpn")]),
    ("input", "pmos", "core", ["xm_balp", ("xm_inp", "xm_inn")]),
]

# Each pair of nets that lies on both sides of the axis crosses over once, at the axis of one channel.
CROSSOVERS = {("dip", "din"): ("input", "sd"), ("gp", "gn"): ("input", "gate"),
              ("vc", "vref"): ("compensation", "gate"), ("sets", "rsts"): ("second", "sd"),
              ("setb", "rstb"): ("clock_p", "gate")}

# drawing rules in um
GRID = 0.005
GAP = 0.3             # between units in a row
TAP = 1.0             # tap side; 1 um keeps the ntap's buried layer legal
PITCH = 0.42          # Metal2 track pitch
TRUNK_PITCH = 0.45    # Metal3 trunk pitch
VIA = 0.19
PAD_LONG = 0.29       # via pad with 0.05 end caps
PAD_SHORT = 0.21      # via pad with 0.01 sides
WIRE = 0.2            # Metal2 and Metal3 width
STRIP = 0.16
GATE_Y = -0.33        # gate contact centre below the active
ROW_SPACE = 0.35      # between the wiring of two rows
WELL_SPACE = 1.0      # NMOS active to the NWell, and NWell to NMOS active
SEGMENT_MIN = 0.75    # Metal2 and Metal3 minimum area at 0.2 um width
M1_AREA = 0.095
PAD_STACK = 0.4       # lone Metal3 and Metal4 pads of a via stack
CROSS_NEAR = 0.4      # crossover jogs either side of the axis
CROSS_FAR = 1.0       # apart by a Metal3 pad and a space
AXIS_CLEAR = 2.0      # no trunk this close to the axis in the core, clear of the crossovers
PLATE_MARGIN = 0.6    # Metal5 around the MIM
TOP_VIA = 0.42
TOP_WIDTH = 1.64      # TopMetal1 minimum width
NWELL_MARGIN = 0.31   # NWell around P+ active

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m2.pin": (10, 2), "m2.label": (10, 25),
}


def nm(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


def snap(value):
    return round(value / GRID) * GRID


def mirror_pattern(count):
    """Units of two devices, 'a' and 'b' (and 'd' for a middle dummy), common-centroid and antisymmetric."""
    odd = count % 2
    slots = 2 * count + odd
    centre = (slots - 1) / 2
    best = None
    for flips in itertools.product((0, 1), repeat=count):
        chosen = {(index, slots - 1 - index)[flip] for index, flip in enumerate(flips)}
        if abs(sum(chosen) - count * centre) > 1e-9:
            continue
        letters = "".join("a" if slot in chosen else "d" if odd and slot == centre else "b" for slot in range(slots))
        runs = sum(1 for left, right in zip(letters, letters[1:]) if left == right)
        best = min(best or (runs, letters), (runs, letters))
    if best is None:
        raise SystemExit(f"no common-centroid mirror pattern for {count} units a device")
    return best[1]


def net_mirror():
    """{net: its mirror image}, from the pairs; the nets of split devices map to themselves."""
    found = {}
    for first, second in PAIRS:
        for left, right in zip(DEVICES[first][1:4], DEVICES[second][1:4]):
            for one, other in ((left, right), (right, left)):
                if found.setdefault(one, other) != other:
                    raise SystemExit(f"{first} and {second} map {one} two ways")
    return found


MIRROR = net_mirror()


def mirrored(net):
    return MIRROR.get(net, net)


class Builder:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("comparator")
        self.half = self.layout.create_cell("comparator_half")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layers[layer]).insert(pya.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def centred(self, cell, layer, x, y, width, height):
        self.box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise SystemExit(f"the kit's PCell library has no {name}")
            self.variants[key] = cell
        return self.variants[key]

    def shapes(self, cell, layer):
        """Distinct boxes of one layer of a PCell variant, in um, left to right."""
        found = {(box.left, box.bottom, box.right, box.top)
                 for box in (shape.bbox() for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each())}
        return sorted(tuple(value / 1000 for value in box) for box in found)

    def place(self, cell, child, x, y):
        cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Point(nm(x), nm(y)))))

    def label(self, net, layer, x, y):
        self.top.shapes(self.layers[layer]).insert(pya.Text(net, pya.Trans(pya.Point(nm(x), nm(y)))))


class Unit:
    """One PCell in a row: a transistor with its gate contact, or a tap."""

    def __init__(self, kind, nets, width=0.0, length=0.0, fingers=1, device="tap"):
        self.kind, self.nets, self.device = kind, nets, device
        self.width, self.length, self.fingers = width, length, fingers

    def draw_cell(self, builder):
        if self.device == "tap":
            name = "ptap1" if self.kind == "nmos" else "ntap1"
            self.cell = builder.pcell(name, w=f"{TAP:g}u", l=f"{TAP:g}u")
            pad = builder.shapes(self.cell, "m1")[0]
            self.strips = [(pad[0] + pad[2]) / 2]
            self.strip_bottom, self.strip_top = pad[1], pad[3]
            self.gates = []
        else:
            self.cell = builder.pcell(self.kind, w=f"{snap(self.width):g}u", l=f"{self.length:g}u",
                                      ng=str(self.fingers))
            strips = builder.shapes(self.cell, "m1")
            self.strips = sorted({(left + right) / 2 for left, _, right, _ in strips})
            self.strip_bottom = min(bottom for _, bottom, _, _ in strips)
            self.strip_top = max(top for _, _, _, top in strips)
            polys = builder.shapes(self.cell, "poly")
            self.gates = sorted({(left, right) for left, bottom, right, top in polys})
            self.gate_bottom = min(bottom for _, bottom, _, _ in polys)
        active = builder.shapes(self.cell, "activ")
        self.left = min(box[0] for box in active)
        self.right = max(box[2] for box in active)
        self.height = max(box[3] for box in active)

    def pins(self):
        """(net, x, place) relative to the unit's origin; place is 'sd' or 'gate'."""
        if self.device == "tap":
            return [(self.nets[0], self.strips[0], "sd")]
        drain, gate, source = self.nets
        found = [(source if index % 2 == 0 else drain, x, "sd") for index, x in enumerate(self.strips)]
        centres = [(left + right) / 2 for left, right in self.gates]
        found.append((gate, centres[len(centres) // 2], "gate"))
        return found


def device_unit(kind, name, share=1, nets=None):
    _, drain, gate, source, width, length, fingers = DEVICES[name]
    fingers = DRAWN_FINGERS.get(name, fingers)
    if share > 1:
        fingers = 1
    return Unit(kind, nets or (drain, gate, source), width / share, length, fingers, name)


def units_of(kind, entry, core):
    """The units that a row entry stands for, for the left half of a core row or for a whole row."""
    rail = RAIL[kind]
    if entry == "tap":
        return [Unit(kind, (rail,))]
    if isinstance(entry, str):
        if core and entry not in dict(PAIRS):
            raise SystemExit(f"{entry} in a core row needs a mirror pair")
        return [device_unit(kind, entry)]
    if entry[0] == "dummy":
        return [device_unit(kind, entry[1], SPLIT[entry[1]], (rail, rail, rail))]
    if entry[0] == "half":
        name = entry[1]
        if any(mirrored(net) != net for net in DEVICES[name][1:4]):
            raise SystemExit(f"{name} is split across the axis but its nets have mirror images")
        return [device_unit(kind, name, share=2)]
    first, second = entry
    count = SPLIT[first]
    if DEVICES[first][4:6] != DEVICES[second][4:6] or SPLIT[second] != count:
        raise SystemExit(f"{first} and {second} must have the same size to be matched")
    pattern = "d" + mirror_pattern(count) + "d"
    if core:
        pattern = pattern[:len(pattern) // 2]
    return [device_unit(kind, first, count, (rail, rail, rail)) if letter == "d" else
            device_unit(kind, {"a": first, "b": second}[letter], count) for letter in pattern]


class Row:
    def __init__(self, name, kind, style, entries, builder):
        self.name, self.kind, self.core = name, kind, style == "core"
        self.units = [unit for entry in entries for unit in units_of(kind, entry, self.core)]
        for unit in self.units:
            unit.draw_cell(builder)
        self.width = sum(unit.right - unit.left for unit in self.units) + GAP * (len(self.units) - 1)
        self.height = max(unit.height for unit in self.units)

    def place(self, axis):
        """Left half ends GAP / 2 from the axis; a whole row is centred on it."""
        x = axis - GAP / 2 - self.width if self.core else axis - self.width / 2
        for unit in self.units:
            unit.x = x - unit.left
            x = unit.x + unit.right + GAP


def assign_tracks(segments, taken=None):
    """Left-edge track assignment: {net: track} for {net: (left, right)}, after the fixed {net: track} in taken."""
    taken = dict(taken or {})
    placed = {}
    for net, track in taken.items():
        placed.setdefault(track, []).append(segments[net])
    for net, (left, right) in sorted(segments.items(), key=lambda item: (item[1][0], item[0])):
        if net in taken:
            continue
        track = 0
        while any(not (right + 0.25 <= other_left or other_right + 0.25 <= left)
                  for other_left, other_right in placed.get(track, [])):
            track += 1
        taken[net] = track
        placed.setdefault(track, []).append((left, right))
    return taken


class Plan:
    """Placement and wiring, in um."""

    def __init__(self, builder):
        self.builder = builder
        self.rows = [Row(name, kind, style, entries, builder) for name, kind, style, entries in ROWS]
        self.axis = snap(max(row.width + GAP / 2 if row.core else row.width / 2 for row in self.rows))
        for row in self.rows:
            row.place(self.axis)
        self.index = {row.name: index for index, row in enumerate(self.rows)}
        self.check_devices()

    def check_devices(self):
        partner = dict(PAIRS + [(second, first) for first, second in PAIRS])
        drawn = set()
        for row in self.rows:
            for unit in row.units:
                if unit.device != "tap" and unit.nets != (RAIL[row.kind],) * 3:
                    drawn |= {unit.device, partner.get(unit.device, unit.device) if row.core else unit.device}
        if set(DEVICES) - drawn:
            raise SystemExit(f"devices not placed: {sorted(set(DEVICES) - drawn)}")

    def channel(self, row, place):
        return 2 * self.index[row] + (place == "sd")

    def route(self):
        rows, axis = self.rows, self.axis
        core = {2 * index + side for index, row in enumerate(rows) if row.core for side in (0, 1)}

        # pins: the left half of each core row, and whole latch rows
        self.pins = {}
        for index, row in enumerate(rows):
            for unit in row.units:
                for net, x, place in unit.pins():
                    self.pins.setdefault(net, {}).setdefault(2 * index + (place == "sd"), []).append(unit.x + x)
        missing = set(PORTS) - set(self.pins) - {mirrored(net) for net in self.pins}
        if missing:
            raise SystemExit(f"ports with no device: {sorted(missing)}")

        # crossovers
        self.cross = {}
        for (first, second), (row, place) in CROSSOVERS.items():
            channel = self.channel(row, place)
            for net in (first, second):
                if channel not in self.pins.get(net, {}):
                    raise SystemExit(f"{net} has no pin in the crossover channel {row} {place}")
            self.cross[channel] = (first, second)
        crossing = {net for pair in self.cross.values() for net in pair}
        for net, found in self.pins.items():
            both = any(channel in core for channel in found) and any(
                channel in core for channel in self.pins.get(mirrored(net), {}))
            if both and mirrored(net) != net and net not in crossing:
                raise SystemExit(f"{net} lies on both sides of the axis and needs a crossover")

        # trunks: a core net's left trunk reaches the latch channels of the net and of its mirror image
        latch = {channel for channel in range(2 * len(rows)) if channel not in core}
        self.trunks, self.reach = {}, {}
        spans = {}
        for net, found in self.pins.items():
            own = {channel for channel in found if channel in core}
            if own:
                far = {channel for channel in latch
                       if channel in self.pins.get(net, {}) or channel in self.pins.get(mirrored(net), {})}
                channels = own | far
                if len(channels) > 1:
                    spans[("left", net)] = channels
            rest = {channel for channel in found if channel in latch}
            mirror_core = any(channel in core for channel in self.pins.get(mirrored(net), {}))
            if len(rest) > 1 and not (own or mirror_core):
                spans[("latch", net)] = rest
        edge = {kind: min(row.units[0].x + row.units[0].strips[0] for row in rows if row.core and row.kind == kind)
                for kind in RAIL}
        forced = {("left", RAIL[kind]): x for kind, x in edge.items()}
        self.island_channel = next(channel for channel in sorted(latch) if channel in self.pins.get("vref", {}))
        placed = [(axis, self.island_channel, self.island_channel)]

        def free(x, channels):
            low, high = min(channels), max(channels)
            return not any(abs(x - other) < TRUNK_PITCH and low <= other_high and other_low <= high
                           for other, other_low, other_high in placed)

        order = sorted(spans, key=lambda key: (key not in forced, key[0] != "left", -len(spans[key]), key[1]))
        for key in order:
            side, net = key
            channels = spans[key]
            xs = sorted(x for channel, found in self.pins[net].items() if channel in channels for x in found)
            if key in forced:
                candidates = [forced[key]]
            else:
                wanted = xs[len(xs) // 2]
                candidates = [snap(wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)) for step in range(1200)]
            for x in candidates:
                if side == "left" and x > axis - AXIS_CLEAR:
                    continue
                if free(x, channels) and (side != "left" or free(2 * axis - x, channels)):
                    break
            else:
                raise SystemExit(f"no room for the trunk of {net}")
            placed.append((x, min(channels), max(channels)))
            if side == "left":
                placed.append((2 * axis - x, min(channels), max(channels)))
            self.trunks[key] = x
            self.reach[key] = channels

        # Metal2 segments: core channels hold the left half, latch channels the whole row
        self.segments = {}
        for net, found in self.pins.items():
            for channel, xs in found.items():
                xs = list(xs)
                if ("left", net) in self.trunks and channel in self.reach[("left", net)]:
                    xs.append(self.trunks[("left", net)])
                if ("latch", net) in self.trunks and channel in self.reach[("latch", net)]:
                    xs.append(self.trunks[("latch", net)])
                if channel in latch:
                    partner = ("left", mirrored(net))
                    if partner in self.trunks and channel in self.reach[partner]:
                        xs.append(2 * axis - self.trunks[partner])
                self.segments.setdefault(channel, {})[net] = xs
        self.axis_channel = {}
        for net in {net for net in self.pins if mirrored(net) == net}:
            found = [channel for channel in self.pins[net] if channel in core]
            if found:
                self.axis_channel[net] = max(found, key=lambda channel: (len(self.pins[net][channel]), -channel))
        self.extent = {}
        for channel, found in self.segments.items():
            for net, xs in found.items():
                left, right = min(xs) - PAD_LONG / 2, max(xs) + PAD_LONG / 2
                if channel in core:
                    if self.axis_channel.get(net) == channel:
                        right = axis
                    elif channel in self.cross and net in self.cross[channel]:
                        offset = CROSS_NEAR if net == self.cross[channel][0] else CROSS_FAR
                        right = max(right, axis - offset + PAD_LONG / 2)
                        if right > axis - 0.15:
                            raise SystemExit(f"{net} reaches the axis in channel {channel}")
                    elif right > axis - 0.15:
                        raise SystemExit(f"{net} reaches the axis in channel {channel}")
                if right - left < SEGMENT_MIN:
                    if channel in core and right >= axis - 0.15:
                        left = right - SEGMENT_MIN
                    else:
                        left, right = (left + right - SEGMENT_MIN) / 2, (left + right + SEGMENT_MIN) / 2
                self.extent[(channel, net)] = (left, right)

        # vref island on the latch row's vref segment, under the axis
        left, right = self.extent[(self.island_channel, "vref")]
        self.extent[(self.island_channel, "vref")] = (min(left, axis - 0.5), max(right, axis + 0.5))

        self.tracks = {}
        for channel, found in self.segments.items():
            spans_here = {net: self.extent[(channel, net)] for net in found}
            fixed = {}
            if channel in self.cross:
                # Two tracks apart, so that the jogs' pads clear; a gate channel keeps its first track for the bars.
                first, second = self.cross[channel]
                fixed = {first: 1, second: 3} if channel % 2 else {first: 2, second: 4}
            self.tracks[channel] = assign_tracks(spans_here, fixed)
        self.count = {channel: max(found.values()) + 1 for channel, found in self.tracks.items()}

    def stack_rows(self):
        rows = self.rows
        self.base, ceiling = [], None
        for index, row in enumerate(rows):
            below = GATE_Y - PITCH * (self.count.get(2 * index, 1) - 1) - PAD_LONG / 2
            y = -below if ceiling is None else ceiling + ROW_SPACE - below
            if index and row.kind != rows[index - 1].kind:
                lower = rows[index - 1]
                y = max(y, self.base[-1] + lower.height + NWELL_MARGIN + WELL_SPACE)
            y = snap(y)
            self.base.append(y)
            sd_top = PAD_LONG / 2 + PITCH * (self.count.get(2 * index + 1, 1) - 1) + PAD_LONG / 2
            ceiling = y + max(row.height + (NWELL_MARGIN if row.kind == "pmos" else 0.0), sd_top)
        self.core_bottom = min(self.track_y(2 * index, self.count.get(2 * index, 1) - 1)
                               for index, row in enumerate(rows) if row.core) - 0.4

    def track_y(self, channel, track):
        base = self.base[channel // 2]
        if channel % 2:
            return base + PAD_LONG / 2 + PITCH * track
        return base + GATE_Y - PITCH * track

    def y(self, channel, net):
        return self.track_y(channel, self.tracks[channel][net])


def draw_gate(builder, cell, unit, y0):
    """Poly bar under the fingers, one contact under each finger, and a Metal1 bar over the contacts."""
    centres = [(left + right) / 2 for left, right in unit.gates]
    left = min(min(gate[0] for gate in unit.gates), centres[0] - 0.15)
    right = max(max(gate[1] for gate in unit.gates), centres[-1] + 0.15)
    x = unit.x
    builder.box(cell, "poly", x + left, y0 + GATE_Y - 0.15, x + right, y0 + unit.gate_bottom)
    for centre in centres:
        builder.centred(cell, "cont", x + centre, y0 + GATE_Y, 0.16, 0.16)
    reach = max(PAD_LONG, M1_AREA / PAD_SHORT - (centres[-1] - centres[0])) / 2
    builder.box(cell, "m1", x + centres[0] - reach, y0 + GATE_Y - PAD_SHORT / 2,
                x + centres[-1] + reach, y0 + GATE_Y + PAD_SHORT / 2)


def draw_stub(builder, cell, unit, x, y0, place, y):
    """Metal1 from a strip or a gate bar to the track, and the via onto it."""
    if place == "gate":
        start = y0 + GATE_Y
        if y < start - 1e-6:
            builder.box(cell, "m1", x - PAD_SHORT / 2, y, x + PAD_SHORT / 2, start)
    else:
        top = y0 + unit.strip_top
        end = max(y + PAD_LONG / 2, y0 + unit.strip_bottom + M1_AREA / STRIP)
        if end > top:
            builder.box(cell, "m1", x - STRIP / 2, top - 0.1, x + STRIP / 2, end)
    builder.centred(cell, "m1", x, y, PAD_SHORT, PAD_LONG)
    builder.centred(cell, "via1", x, y, VIA, VIA)


def via_pad(builder, cell, layers, x, y):
    """Vias and pads between the named metals at one point."""
    for layer in layers:
        size = VIA if layer.startswith("via") else PAD_STACK
        builder.centred(cell, layer, x, y, size, size)


def build(path):
    builder = Builder()
    plan = Plan(builder)
    plan.route()
    plan.stack_rows()
    rows, axis = plan.rows, plan.axis
    core = {2 * index + side for index, row in enumerate(rows) if row.core for side in (0, 1)}

    # devices, gate contacts and pin stubs; core rows go into the half cell
    for index, row in enumerate(rows):
        cell = builder.half if row.core else builder.top
        y0 = plan.base[index]
        for unit in row.units:
            builder.place(cell, unit.cell, unit.x, y0)
            if unit.gates:
                draw_gate(builder, cell, unit, y0)
            for net, x, place in unit.pins():
                draw_stub(builder, cell, unit, unit.x + x, y0, place, plan.y(2 * index + (place == "sd"), net))
        if row.kind == "pmos":
            for unit in row.units:
                if unit.device != "tap":
                    builder.box(cell, "psd", unit.x + unit.left - 0.18, y0 + GATE_Y - 0.25,
                                unit.x + unit.right + 0.18, y0)

    # NWells, one over each run of PMOS rows
    runs = []
    for index, row in enumerate(rows):
        if row.kind == "pmos":
            if runs and runs[-1][-1] == index - 1:
                runs[-1].append(index)
            else:
                runs.append([index])
    for run in runs:
        low = plan.base[run[0]] - NWELL_MARGIN
        high = max(plan.base[index] + rows[index].height for index in run) + NWELL_MARGIN
        left = min(unit.x + unit.left for index in run for unit in rows[index].units)
        right = max(2 * axis - left if rows[index].core else unit.x + unit.right
                    for index in run for unit in rows[index].units)
        builder.box(builder.top, "nwell", left - NWELL_MARGIN, low, right + NWELL_MARGIN, high)

    # Metal2 segments
    for (channel, net), (left, right) in plan.extent.items():
        cell = builder.half if channel in core else builder.top
        y = plan.y(channel, net)
        builder.box(cell, "m2", left, y - WIRE / 2, right, y + WIRE / 2)

    # Metal3 trunks; a core trunk's part in the core rows is mirrored, its part in the latch rows is drawn per side
    for (side, net), x in plan.trunks.items():
        channels = plan.reach[(side, net)]
        inner = [channel for channel in channels if channel in core]
        outer = [channel for channel in channels if channel not in core]
        if side == "left":
            ys = [plan.y(channel, net) for channel in inner]
            for y in ys:
                builder.centred(builder.half, "via2", x, y, VIA, VIA)
            low = plan.core_bottom if outer else min(ys) - PAD_LONG / 2
            builder.box(builder.half, "m3", x - WIRE / 2, low, x + WIRE / 2, max(ys) + PAD_LONG / 2)
            for where, name in ((x, net), (2 * axis - x, mirrored(net))):
                ys = [plan.y(channel, name) for channel in outer if name in plan.tracks[channel]]
                for y in ys:
                    builder.centred(builder.top, "via2", where, y, VIA, VIA)
                if outer:
                    bottom = min(ys) - PAD_LONG / 2 if ys else plan.core_bottom - 1.0
                    other = [plan.y(channel, mirrored(name)) for channel in outer
                             if mirrored(name) in plan.tracks[channel]]
                    if other:
                        bottom = min(bottom, min(other) - PAD_LONG / 2)
                    builder.box(builder.top, "m3", where - WIRE / 2, bottom, where + WIRE / 2, plan.core_bottom + 0.1)
        else:
            ys = [plan.y(channel, net) for channel in channels]
            for y in ys:
                builder.centred(builder.top, "via2", x, y, VIA, VIA)
            builder.box(builder.top, "m3", x - WIRE / 2, min(ys) - PAD_LONG / 2, x + WIRE / 2, max(ys) + PAD_LONG / 2)

    # both halves
    builder.top.insert(pya.CellInstArray(builder.half.cell_index(), pya.Trans()))
    builder.top.insert(pya.CellInstArray(builder.half.cell_index(), pya.Trans(pya.Trans.M90, nm(2 * axis), 0)))

    # crossovers at the axis: each net rises on Metal3 left of the axis and crosses it on Metal4, so both
    # nets of a pair carry the same wire on the same layers
    for channel, (first, second) in plan.cross.items():
        near, far = plan.y(channel, first), plan.y(channel, second)
        for start, end, low, high in ((axis - CROSS_NEAR, axis + CROSS_FAR, near, far),
                                      (axis - CROSS_FAR, axis + CROSS_NEAR, far, near)):
            builder.centred(builder.top, "via2", start, low, VIA, VIA)
            builder.box(builder.top, "m3", start - PAD_LONG / 2, min(low, high) - PAD_LONG / 2,
                        start + PAD_LONG / 2, max(low, high) + PAD_LONG / 2)
            builder.centred(builder.top, "via3", start, high, VIA, VIA)
            builder.box(builder.top, "m4", start - PAD_LONG / 2, high - PAD_LONG / 2,
                        end + PAD_LONG / 2, high + PAD_LONG / 2)
            via_pad(builder, builder.top, ["via2", "m3", "via3"], end, high)

    # capacitor over the core, centred on the axis, bottom plate to a vss track, top plate down to the vref island
    island_y = plan.y(plan.island_channel, "vref")
    via_pad(builder, builder.top, ["via2", "m3", "via3", "m4", "via4"], axis, island_y)
    builder.centred(builder.top, "m5", axis, island_y, 0.8, 0.8)
    builder.centred(builder.top, "topvia1", axis, island_y, TOP_VIA, TOP_VIA)
    plate_bottom = island_y + 0.4 + 0.45
    cap_x, cap_y = axis - CREF_SIDE / 2, plate_bottom + PLATE_MARGIN
    builder.place(builder.top, builder.pcell("cmim", w=f"{CREF_SIDE:g}u", l=f"{CREF_SIDE:g}u"), cap_x, cap_y)
    builder.box(builder.top, "tm1", axis - TOP_WIDTH / 2, island_y - TOP_WIDTH / 2, axis + TOP_WIDTH / 2, cap_y + 2.0)
    vss = [channel for channel in sorted(core) if "vss" in plan.tracks[channel] and channel not in plan.cross
           and plan.extent[(channel, "vss")][1] >= axis - 1e-6]
    vss = [channel for channel in vss if cap_y + 0.5 < plan.y(channel, "vss") < cap_y + CREF_SIDE - 0.5]
    if not vss:
        raise SystemExit("no vss track crosses the axis under the capacitor")
    via_pad(builder, builder.top, ["via2", "m3", "via3", "m4", "via4"], axis, plan.y(vss[0], "vss"))

    # port labels on Metal2
    for net in PORTS:
        found = [(channel, name) for (channel, name) in plan.extent if name == net]
        if not found:
            found = [(channel, name) for (channel, name) in plan.extent if name == mirrored(net)]
        channel, name = min(found)
        left, right = plan.extent[(channel, name)]
        if name != net:
            left, right = 2 * axis - right, 2 * axis - left
        y = plan.y(channel, name)
        builder.box(builder.top, "m2.pin", left, y - WIRE / 2, right, y + WIRE / 2)
        builder.label(net, "m2.label", (left + right) / 2, y)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    builder.layout.write(path, options)
    box = builder.top.dbbox()
    print(f"comparator {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.1f} um2, {path}")


if __name__ == "__main__":
    # klayout -zz -r passes the output as -rd out=PATH
    default = os.path.join("build", "gds", "comparator.gds")
    build(globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else default))
