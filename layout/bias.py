# Draws bias (cells/bias.sp) from the kit's PCells and writes its GDS.
import os
import sys

import klayout.db as db

# devices, equal to cells/bias.sp; the PMOS and NMOS lines use the pump's unit devices
P_UNIT = {'w': '1u', 'l': '4u', 'ng': '1'}
N_UNIT = {'w': '0.25u', 'l': '16u', 'ng': '1'}
REFERENCE = {'w': '4u', 'l': '1u', 'ng': '8'}
DIVIDER = {'w': '0.5u', 'l': '2u', 'ng': '1'}
RESISTOR = {'w': '0.5u', 'l': '31u'}
CAPACITOR = {'w': '20u', 'l': '20u'}
NWELL_TIE = {'w': '1u', 'l': '0.78u'}
SUBSTRATE_TIE = {'w': '0.78u', 'l': '0.78u'}

# PMOS units by column from the bottom up: v the VBP diode (64 units), k the copy into the
# NMOS line (32 units), on diagonals with one copy unit in three down each column
P_COLUMN_COUNT = 4
P_ROWS = 24
P_COLUMNS = [''.join('k' if (row + column) % 3 == 0 else 'v' for row in range(P_ROWS))
             for column in range(P_COLUMN_COUNT)]
N_COLUMN = 'n' * 32

# layout pitches and clearances, um
GRID = 0.005
P_PITCH = 1.25
N_PITCH = 0.6
COLUMN_GAP = 2.0       # PMOS column to the next, room for its two trunks
TRUNK_PITCH = 0.5
TRUNK_OFFSET = 0.7
WIRE = 0.2
PAD = 0.29
LONG_PAD = 0.53
TIE_PITCH = 3.0
RESISTOR_PITCH = 1.4
RESISTOR_OFFSET = 1.2   # VBN trunk to the first rppd strip
WELL_GAP = 1.6          # last rppd strip to the PMOS units
PLATE_MARGIN = 0.6     # Metal5 around the MIM
ISLAND = 0.62          # Metal5 island under a top plate's TopVia1

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'pSD': (14, 0),
    'Metal2': (10, 0), 'Via1': (19, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0),
    'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0),
    'TopMetal1': (126, 0), 'NWell': (31, 0),
}
TEXT_LAYERS = {'Metal1': (8, 25), 'Metal2': (10, 25), 'Metal3': (30, 25)}
PIN_LAYERS = {'Metal1': (8, 2), 'Metal2': (10, 2), 'Metal3': (30, 2)}


def load_kit():
    root = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    os.environ.setdefault('KLAYOUT_PATH', root)
    sys.modules.setdefault('pya', db)
    sys.path.insert(0, os.path.join(root, 'python'))
    sys.path.insert(0, os.path.join(root, 'python', 'pycell4klayout-api', 'source', 'python'))
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


load_kit()
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('bias')


def snap(value):
    return int(round(value / GRID)) * int(round(GRID / layout.dbu))


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(name, x1, x2, y, width=WIRE):
    box(name, min(x1, x2) - PAD / 2, y - width / 2, max(x1, x2) + PAD / 2, y + width / 2)


def vline(name, x, y1, y2, width=WIRE):
    box(name, x - width / 2, min(y1, y2) - PAD / 2, x + width / 2, max(y1, y2) + PAD / 2)


VIAS = {1: ('Via1', 'Metal1', 'Metal2'), 2: ('Via2', 'Metal2', 'Metal3'),
        3: ('Via3', 'Metal3', 'Metal4'), 4: ('Via4', 'Metal4', 'Metal5')}


def via(level, x, y, lower=(PAD, 0.21), upper=(PAD, 0.21)):
    cut, below, above = VIAS[level]
    square(cut, x, y, 0.19)
    box(below, x - lower[0] / 2, y - lower[1] / 2, x + lower[0] / 2, y + lower[1] / 2)
    box(above, x - upper[0] / 2, y - upper[1] / 2, x + upper[0] / 2, y + upper[1] / 2)


def stack(x, y, low, high):
    # Pads between two cuts stand alone, so they get the long shape for minimum area.
    for level in range(low, high):
        lower = (PAD, 0.21) if level == low else (LONG_PAD, PAD)
        upper = (PAD, 0.21) if level == high - 1 else (LONG_PAD, PAD)
        via(level, x, y, lower, upper)


def label(metal, text, x, y):
    top.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(
        db.Text(text, db.Trans(db.Point(snap(x), snap(y)))))
    pin = layout.layer(*PIN_LAYERS[metal])
    top.shapes(pin).insert(db.Box(snap(x - 0.07), snap(y - 0.07), snap(x + 0.07), snap(y + 0.07)))


def instance(pcell, params, x, y):
    cell = layout.create_cell(pcell, 'SG13_dev', params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(snap(x), snap(y)))))


def merged_boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda found: found.left)


class Unit:
    """Geometry of one single-finger PCell, relative to its origin."""

    def __init__(self, kind, params):
        self.kind, self.params = kind, params
        cell = layout.create_cell(kind, 'SG13_dev', params)
        activ = merged_boxes(cell, 'Activ')[0]
        poly = merged_boxes(cell, 'GatPoly')[0]
        strips = merged_boxes(cell, 'Metal1')
        self.width, self.height = activ.width(), activ.height()
        self.poly = (poly.left, poly.right)
        self.poly_reach = poly.top - self.height
        self.source = (strips[0].left, strips[0].right)
        self.drain = (strips[-1].left, strips[-1].right)
        self.drain_x = (self.drain[0] + self.drain[1]) / 2


class Column:
    """Units stacked on one gate plate, with a gate contact strip and a tied dummy at each end.

    The dummies get their own poly, tied to the rail with their source and drain, so that LVS
    drops them as shorted. On the plate a dummy would keep two nets and count as a device.
    """

    def __init__(self, unit, legs, x, y, pitch, via_y):
        self.unit, self.legs, self.x, self.y, self.pitch = unit, legs, x, y, pitch
        self.via_y = via_y
        self.drains = {}

    def unit_y(self, index):
        return self.y + index * self.pitch

    def draw(self, strip_gap, dummy_gap):
        unit, x = self.unit, self.x
        first, last = self.unit_y(0), self.unit_y(len(self.legs) - 1) + unit.height
        for index, leg in enumerate(self.legs):
            y = self.unit_y(index)
            instance(unit.kind, unit.params, x, y)
            self.drains.setdefault(leg, []).append((x + unit.drain_x, y + self.via_y))

        # gate plate and its contact strips
        self.strips = (first - strip_gap, last + strip_gap)
        box('GatPoly', x + unit.poly[0], self.strips[0] - 0.15, x + unit.poly[1], self.strips[1] + 0.15)
        for y in self.strips:
            self.contact_row(y)
            box('Metal1', x + unit.poly[0] + 0.1, y - 0.15, x + unit.poly[1] - 0.1, y + 0.15)

        # sources joined along the left strips
        box('Metal1', x + unit.source[0], first, x + unit.source[1], last)

        # dummies, each under a Metal1 plate that reaches the rail
        self.dummies = (first - dummy_gap - unit.height, last + dummy_gap)
        for y, outward in ((self.dummies[0], -1), (self.dummies[1], 1)):
            instance(unit.kind, unit.params, x, y)
            edge = y if outward > 0 else y + unit.height
            row = edge + outward * (unit.height + strip_gap)
            poly_edge = edge + outward * (unit.height + unit.poly_reach)
            box('GatPoly', x + unit.poly[0], poly_edge, x + unit.poly[1], row + outward * 0.15)
            self.contact_row(row)

    def contact_row(self, y):
        left, right = self.x + self.unit.poly[0] + 0.2, self.x + self.unit.poly[1] - 0.2
        count = max(2, int((right - left) / 0.8) + 1)
        for index in range(count):
            square('Cont', left + index * (right - left) / (count - 1), y, 0.16)

    def rail_plates(self, low, high):
        # dummy, its contacts and its share of the rail under one Metal1 plate
        unit, x = self.unit, self.x
        box('Metal1', x + unit.source[0], low, x + unit.drain[1], self.dummies[0] + unit.height)
        box('Metal1', x + unit.source[0], self.dummies[1], x + unit.drain[1], high)
        box('Metal1', x + unit.source[0], low, x + unit.source[1], high)

    def drain_vias(self, landing):
        for points in self.drains.values():
            for x, y in points:
                box('Metal1', x - landing[0] / 2, y - landing[1] / 2, x + landing[0] / 2, y + landing[1] / 2)
                square('Via1', x, y, 0.19)


def column_trunks(column, order):
    """Metal2 stubs from each drain to the column's own Metal3 trunk of its net; returns {leg: x}."""
    found = {}
    for index, leg in enumerate(order):
        x = column.x + column.unit.drain_x + TRUNK_OFFSET + index * TRUNK_PITCH
        for x_drain, y in column.drains.get(leg, []):
            hline('Metal2', x_drain, x, y)
            square('Via2', x, y, 0.19)
        found[leg] = x
    return found


def rail(kind, left, right, y_low, y_high):
    # Metal1 rail with its ties in a row
    box('Metal1', left, y_low, right, y_high)
    params, width = (NWELL_TIE, 1.0) if kind == 'ntap1' else (SUBSTRATE_TIE, 0.78)
    count = max(2, int((right - left - 1.0) / TIE_PITCH) + 1)
    step = (right - left - 0.4 - width) / (count - 1)
    y = (y_low + y_high) / 2 - 0.39
    for index in range(count):
        instance(kind, params, left + 0.2 + index * step, y)


def capacitor(x, y, island_x, island_y):
    # MIM with its Metal5 plate at (x, y), top plate brought down to an island below it
    instance('cmim', CAPACITOR, x + PLATE_MARGIN, y + PLATE_MARGIN)
    stack(island_x, island_y, 3, 5)
    square('Metal5', island_x, island_y, ISLAND)
    square('TopVia1', island_x, island_y, 0.42)
    box('TopMetal1', island_x - 0.82, island_y - 0.82, island_x + 0.82, y + PLATE_MARGIN + 1.0)


def draw():
    p_unit = Unit('pmos', P_UNIT)
    n_unit = Unit('nmos', N_UNIT)

    # NMOS line: diode units, drains and gate strips on one trunk
    n_column = Column(n_unit, N_COLUMN, 0.0, 0.5, N_PITCH, n_unit.height / 2)
    n_column.draw(strip_gap=0.3, dummy_gap=0.8)
    n_column.drain_vias((PAD, 0.32))
    x_vbn = column_trunks(n_column, 'n')['n']
    n_middle = n_column.x + (n_unit.poly[0] + n_unit.poly[1]) / 2
    for y in n_column.strips:
        via(1, n_middle, y)
        hline('Metal2', n_middle, x_vbn, y)
        square('Via2', x_vbn, y, 0.19)

    # PMOS line: four columns, each on its own VBP plate
    x_p = x_vbn + RESISTOR_OFFSET + 4 * RESISTOR_PITCH + WELL_GAP
    columns = [Column(p_unit, legs, x_p + index * (p_unit.width + COLUMN_GAP), 0.03, P_PITCH,
                      p_unit.height / 2) for index, legs in enumerate(P_COLUMNS)]
    p_trunks = []
    for column in columns:
        column.draw(strip_gap=0.33, dummy_gap=0.9)
        column.drain_vias((0.21, PAD))
        p_trunks.append(column_trunks(column, 'vk'))

    # rails
    n_bottom = n_column.dummies[0] - 1.5
    n_top = n_column.dummies[1] + n_unit.height + 1.5
    p_bottom = columns[0].dummies[0] - 1.5
    p_top = columns[0].dummies[1] + p_unit.height + 1.5
    n_column.rail_plates(n_bottom - 0.1, n_top + 0.1)
    for column in columns:
        column.rail_plates(p_bottom - 0.1, p_top + 0.1)
    n_tie_x = -1.2
    n_left, n_right = n_tie_x - 0.2, n_column.x + n_unit.drain[1]
    rail('ptap1', n_left, n_right, n_bottom - 0.1, n_bottom + 1.0)
    rail('ptap1', n_left, n_right, n_top - 1.0, n_top + 0.1)
    count = int((n_top - n_bottom - 3.0) / TIE_PITCH) + 1
    step = (n_top - n_bottom - 3.0 - 0.78) / (count - 1)
    for index in range(count):
        y = n_bottom + 1.5 + index * step
        instance('ptap1', SUBSTRATE_TIE, n_tie_x, y)
        box('Metal1', n_tie_x + 0.14, y + 0.09, n_column.x + n_unit.source[1], y + 0.69)
    box('Metal1', n_tie_x + 0.14, n_bottom - 0.1, n_tie_x + 0.64, n_top + 0.1)
    p_left = columns[0].x + p_unit.source[0]
    p_right = columns[-1].x + p_unit.drain[1]
    rail('ntap1', p_left, p_right, p_bottom - 0.1, p_bottom + 1.0)
    rail('ntap1', p_left, p_right, p_top - 1.0, p_top + 0.1)
    box('NWell', columns[0].x - 0.5, p_bottom - 0.6, columns[-1].x + p_unit.width + 0.5, p_top + 0.6)
    box('pSD', columns[0].x - 0.18, columns[0].dummies[0] - 0.3, columns[-1].x + p_unit.width + 0.18,
        columns[0].dummies[1] + p_unit.height + 0.3)

    # VBP on the bottom strips, VBN on the top strips, each a Metal2 bus over the whole line
    p_middle = (p_unit.poly[0] + p_unit.poly[1]) / 2
    y_vbp, y_vbn = columns[0].strips
    assert abs(y_vbp - n_column.strips[0]) > 0.45, 'VBP bus too close to the NMOS strip line'
    for column, trunk in zip(columns, p_trunks):
        via(1, column.x + p_middle, y_vbp)
        legs = {'v': y_vbp, 'k': y_vbn}
        for leg, x in trunk.items():
            ys = [y for _, y in column.drains[leg]] + [legs[leg]]
            vline('Metal3', x, min(ys), max(ys))
            square('Via2', x, legs[leg], 0.19)
    hline('Metal2', x_vbn, p_trunks[-1]['k'], y_vbn)
    vline('Metal3', x_vbn, n_column.strips[0], y_vbn)
    square('Via2', x_vbn, y_vbn, 0.19)

    # reference and divider under the NMOS line, sources up into its rail, gates on one bar
    x_reference = 1.0
    reference = Unit('nmos', REFERENCE)
    divider = Unit('nmos', DIVIDER)
    y_devices = n_bottom - 0.1 - 0.3 - reference.height
    x_divider = x_reference + reference.width + 0.6
    instance('nmos', REFERENCE, x_reference, y_devices)
    instance('nmos', DIVIDER, x_divider, y_devices)
    cell = layout.create_cell('nmos', 'SG13_dev', REFERENCE)
    strips = [x_reference + (found.left + found.right) / 2 for found in merged_boxes(cell, 'Metal1')]
    y_bar = y_devices - 0.33
    box('GatPoly', x_reference + reference.poly[0], y_bar - 0.15, x_divider + divider.poly[1], y_devices - 0.18)
    for index in range(len(strips) - 1):
        square('Cont', (strips[index] + strips[index + 1]) / 2, y_bar, 0.16)
    square('Cont', x_divider + (divider.poly[0] + divider.poly[1]) / 2, y_bar, 0.16)
    for index, x in enumerate(strips + [x_divider + divider.source[0] + 0.08]):
        if index % 2 == 0 or index == len(strips):
            box('Metal1', x - 0.08, y_devices, x + 0.08, n_bottom)
        else:
            box('Metal1', x - 0.08, y_bar, x + 0.08, y_devices + reference.height)

    # resistor string beside the NMOS line: vdd at the bottom of xr1 (right), nref at the
    # bottom of xr4 (left)
    x_resistors = [x_vbn + RESISTOR_OFFSET + index * RESISTOR_PITCH for index in range(4)]
    y_resistor = p_bottom + 1.6
    length = float(RESISTOR['l'].rstrip('u'))
    for x in x_resistors:
        instance('rppd', RESISTOR, x, y_resistor)
    heads = {'bottom': (y_resistor - 0.43, y_resistor - 0.13),
             'top': (y_resistor + length + 0.13, y_resistor + length + 0.43)}
    for left, right, end in ((0, 1, 'top'), (1, 2, 'bottom'), (2, 3, 'top')):
        box('Metal1', x_resistors[left] + 0.02, heads[end][0], x_resistors[right] + 0.48, heads[end][1])
    nref_x = x_resistors[0] + 0.25
    box('Metal1', x_reference + reference.poly[0], y_bar - 0.15, nref_x + 0.23, y_bar + 0.15)
    box('Metal1', nref_x - 0.23, y_bar - 0.15, nref_x + 0.23, heads['bottom'][1])
    vdd_x = x_resistors[3] + 0.25
    box('Metal1', vdd_x - 0.23, p_bottom - 0.1, vdd_x + 0.23, heads['bottom'][1])
    box('Metal1', vdd_x - 0.23, p_bottom - 0.1, p_left, p_bottom + 1.0)

    # divider drain up to the VBP bus
    x_drain = x_divider + divider.drain_x
    via(1, x_drain, y_devices + divider.height / 2)
    vline('Metal2', x_drain, y_devices + divider.height / 2, y_vbp)
    hline('Metal2', x_drain, p_trunks[-1]['v'], y_vbp)

    # decoupling: VBN to VSS over the NMOS line, VBP to VDD over the PMOS line
    plate = float(CAPACITOR['w'].rstrip('u')) + 2 * PLATE_MARGIN
    cap_y = max(n_top, p_top) + 0.1 - plate
    n_cap_x = n_tie_x
    capacitor(n_cap_x, cap_y, x_vbn, cap_y - 0.6 - ISLAND / 2 - 0.3)
    for x in (n_cap_x + 3.0, n_cap_x + 10.0):
        stack(x, n_top - 0.45, 1, 5)
    p_cap_x = (columns[0].x + columns[-1].x + p_unit.width) / 2 - plate / 2
    island_x = p_trunks[1]['v']
    capacitor(p_cap_x, cap_y, island_x, cap_y - 0.6 - ISLAND / 2 - 0.3)
    for x in (p_cap_x + 3.0, p_cap_x + plate - 3.0):
        stack(x, p_top - 0.45, 1, 5)

    # ports
    label('Metal3', 'vbn', x_vbn, (n_column.strips[0] + n_column.strips[1]) / 2)
    label('Metal3', 'vbp', p_trunks[0]['v'], columns[0].drains['v'][0][1])
    label('Metal1', 'vss', n_tie_x + 0.39, (n_bottom + n_top) / 2)
    label('Metal1', 'vdd', (p_left + p_right) / 2, p_bottom + 0.45)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join('build', 'gds', 'bias.gds')
    draw()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    extent = top.dbbox()
    print(f'{out}: {extent.width():.2f} x {extent.height():.2f} um, '
          f'{extent.width() * extent.height():.0f} um2')


if __name__ == '__main__':
    main()
