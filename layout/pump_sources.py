# Draws pump_sources (cells/pump_sources.sp) from the kit's PCells and writes its GDS.
import os
import sys

import klayout.db as db

# unit devices, equal to cells/pump_sources.sp
P_UNIT = {'w': '1u', 'l': '4u', 'ng': '1'}
N_UNIT = {'w': '0.25u', 'l': '16u', 'ng': '1'}
NWELL_TIE = {'w': '1u', 'l': '0.78u'}
SUBSTRATE_TIE = {'w': '0.78u', 'l': '0.78u'}

# Legs of each unit from the bottom up: c coarse, f fine, t trim. Every unit is drawn
# source left, drain right, so all legs share one orientation. The two PMOS columns are
# staggered by half a pitch, so the trim unit sits on the centroid of both arrays. The fine
# units hug the trim unit to keep the fine and trim trunks short and clear of the coarse
# stubs, because every fF on a fine or trim node moves the up and down steps apart.
P_COLUMNS = ['c' * 8 + 'ff' + 'c' * 8,
             'c' * 8 + 'ftf' + 'c' * 8]
N_COLUMN = 'c' * 16 + 'fftff' + 'c' * 16

# layout pitches and clearances, um
GRID = 0.005
P_PITCH = 1.25
N_PITCH = 0.6
COLUMN_GAP = 0.6       # between the two PMOS columns
TRUNK_PITCH = 0.5      # vertical Metal3 drain trunks
TRUNK_OFFSET = 0.7     # first trunk right of the drain strips
WIRE = 0.2
PAD = 0.29
TIE_PITCH = 3.0
WELL_GAP = 2.0         # NMOS trunks to the PMOS units, with the VBP spine between

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'pSD': (14, 0),
    'Metal2': (10, 0), 'Via1': (19, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'NWell': (31, 0),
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
top = layout.create_cell('pump_sources')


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


def via(level, x, y):
    cut, below, above = {1: ('Via1', 'Metal1', 'Metal2'), 2: ('Via2', 'Metal2', 'Metal3')}[level]
    square(cut, x, y, 0.19)
    box(below, x - PAD / 2, y - 0.105, x + PAD / 2, y + 0.105)
    box(above, x - PAD / 2, y - 0.105, x + PAD / 2, y + 0.105)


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


def trunks(columns, x_first, order):
    """Metal2 stubs from every drain to its leg's Metal3 trunk; returns {leg: (x, low, high)}."""
    found = {}
    for index, leg in enumerate(order):
        x = x_first + index * TRUNK_PITCH
        points = [point for column in columns for point in column.drains.get(leg, [])]
        for x_drain, y in points:
            hline('Metal2', x_drain, x, y)
            square('Via2', x, y, 0.19)
        low, high = min(y for _, y in points), max(y for _, y in points)
        if high - low < 0.5:
            low, high = low - 0.25, high + 0.25
        vline('Metal3', x, low, high)
        found[leg] = (x, low, high)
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


def draw():
    p_unit = Unit('pmos', P_UNIT)
    n_unit = Unit('nmos', N_UNIT)

    # NMOS column, sources left on VSS, drains right to the trunks
    n_tie_x = -1.2
    n_column = Column(n_unit, N_COLUMN, 0.0, 0.0, N_PITCH, n_unit.height / 2)
    n_column.draw(strip_gap=0.3, dummy_gap=0.8)
    n_column.drain_vias((PAD, 0.32))
    n_drain_x = n_unit.drain_x
    n_trunks = trunks([n_column], n_drain_x + TRUNK_OFFSET, 'tfc')

    # PMOS columns right of the NMOS trunks, the first half a pitch higher
    x_p = n_trunks['c'][0] + WELL_GAP
    columns = []
    for index, legs in enumerate(P_COLUMNS):
        x = x_p + index * (p_unit.width + COLUMN_GAP)
        y = n_column.y + (P_PITCH / 2 if index == 0 else 0.0)
        columns.append(Column(p_unit, legs, x, y, P_PITCH, p_unit.height / 2))
    for column in columns:
        column.draw(strip_gap=0.33, dummy_gap=0.9)
        column.drain_vias((0.21, PAD))
    p_trunks = trunks(columns, columns[-1].x + p_unit.drain_x + TRUNK_OFFSET, 'tfc')

    # rails: one height for the whole block, ties above and below the dummies
    bottom = min(column.dummies[0] for column in columns + [n_column]) - 1.5
    top_edge = max(column.dummies[1] + column.unit.height for column in columns + [n_column]) + 1.5
    for column in columns + [n_column]:
        column.rail_plates(bottom - 0.1, top_edge + 0.1)

    # NMOS rails and the tie column on the left
    n_left = n_tie_x - 0.2
    n_right = n_column.x + n_unit.drain[1]
    rail('ptap1', n_left, n_right, bottom - 0.1, bottom + 1.0)
    rail('ptap1', n_left, n_right, top_edge - 1.0, top_edge + 0.1)
    count = int((top_edge - bottom - 3.0) / TIE_PITCH) + 1
    step = (top_edge - bottom - 3.0 - 0.78) / (count - 1)
    for index in range(count):
        y = bottom + 1.5 + index * step
        instance('ptap1', SUBSTRATE_TIE, n_tie_x, y)
        box('Metal1', n_tie_x + 0.14, y + 0.09, n_column.x + n_unit.source[1], y + 0.69)
    box('Metal1', n_tie_x + 0.14, bottom - 0.1, n_tie_x + 0.64, top_edge + 0.1)

    # PMOS rails with the NWell ties, and the well
    p_left = columns[0].x + p_unit.source[0]
    p_right = columns[-1].x + p_unit.drain[1]
    rail('ntap1', p_left, p_right, bottom - 0.1, bottom + 1.0)
    rail('ntap1', p_left, p_right, top_edge - 1.0, top_edge + 0.1)
    box('NWell', columns[0].x - 0.5, bottom - 0.6, columns[-1].x + p_unit.width + 0.5, top_edge + 0.6)
    box('pSD', columns[0].x - 0.18, min(column.dummies[0] for column in columns) - 0.3,
        columns[-1].x + p_unit.width + 0.18, max(column.dummies[1] for column in columns) + p_unit.height + 0.3)

    # gate lines: the strips on Metal2 to a Metal3 spine beside each array
    for name, group, x_spine in (('vbn', [n_column], n_trunks['c'][0] + TRUNK_PITCH),
                                 ('vbp', columns, x_p - 0.9)):
        ys = []
        for column in group:
            middle = column.x + (column.unit.poly[0] + column.unit.poly[1]) / 2
            for y in column.strips:
                via(1, middle, y)
                hline('Metal2', middle, x_spine, y)
                square('Via2', x_spine, y, 0.19)
                ys.append(y)
        vline('Metal3', x_spine, min(ys), max(ys))
        label('Metal3', name, x_spine, (min(ys) + max(ys)) / 2)

    # ports
    for prefix, found in (('y', n_trunks), ('s', p_trunks)):
        for leg, (x, low, high) in found.items():
            label('Metal3', prefix + leg, x, (low + high) / 2)
    label('Metal1', 'vss', n_tie_x + 0.39, (bottom + top_edge) / 2)
    label('Metal1', 'vdd', (p_left + p_right) / 2, top_edge - 0.45)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join('build', 'gds', 'pump_sources.gds')
    draw()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    extent = top.dbbox()
    print(f'{out}: {extent.width():.2f} x {extent.height():.2f} um, '
          f'{extent.width() * extent.height():.0f} um2')


if __name__ == '__main__':
    main()
