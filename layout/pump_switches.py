# Draws pump_switches (cells/pump_switches.sp) from the kit's PCells and writes its GDS.
import os
import sys

import klayout.db as db

# device sizes, equal to cells/pump_switches.sp
DRIVER_PMOS = {'w': '0.6u', 'l': '0.13u', 'ng': '1'}
DRIVER_NMOS = {'w': '0.3u', 'l': '0.13u', 'ng': '1'}
COARSE_UP = {'w': '2.4u', 'l': '0.13u', 'ng': '2'}
COARSE_DOWN = {'w': '4.8u', 'l': '0.5u', 'ng': '4'}
FINE_UP = {'w': '1.2u', 'l': '0.5u', 'ng': '1'}
FINE_DOWN = {'w': '0.6u', 'l': '0.5u', 'ng': '1'}
TRIM_UP = {'w': '0.3u', 'l': '0.5u', 'ng': '1'}
TRIM_DOWN = {'w': '0.15u', 'l': '0.5u', 'ng': '1'}
PRESET_INVERTER_PMOS = {'w': '0.6u', 'l': '0.13u', 'ng': '1'}
PRESET_INVERTER_NMOS = {'w': '0.3u', 'l': '0.13u', 'ng': '1'}
PRESET_SWITCH_NMOS = {'w': '1u', 'l': '0.13u', 'ng': '1'}
PRESET_SWITCH_PMOS = {'w': '0.3u', 'l': '0.13u', 'ng': '1'}
HOLD_CAPACITOR = {'w': '25.82u', 'l': '25.82u'}
NWELL_TIE = {'w': '1u', 'l': '0.78u'}
SUBSTRATE_TIE = {'w': '0.78u', 'l': '0.78u'}

LEGS = [('c', COARSE_UP, COARSE_DOWN), ('f', FINE_UP, FINE_DOWN), ('t', TRIM_UP, TRIM_DOWN)]

# layout pitches and clearances, um
GRID = 0.005
PITCH = 1.2            # driver columns
PAIR_GAP = 0.5         # between a cascode and its idle twin
TRACK = 0.55           # horizontal Metal2 tracks
PAD = 0.29             # via landing width
LONG_PAD = 0.53        # via landing length where a pad stands alone (Metal2 to 4 minimum area)
RAIL = 0.62            # Metal1 supply rails
SPINE = 0.36           # vertical Metal3 supplies
IDLE_SPINE = PAD       # VIDLE carries tens of nA
SPINE_PITCH = 0.8
TIE_PITCH = 4.0
CAP_GAP = 0.6          # Metal5 island for VC to the bottom plate
ISOLATION = 1.0        # from the mirror-node bars to the VIDLE tracks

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
top = layout.create_cell('pump_switches')


def snap(value):
    return int(round(value / GRID)) * int(round(GRID / layout.dbu))


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)),
                                          snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(name, x1, x2, y, width=PAD):
    box(name, min(x1, x2) - PAD / 2, y - width / 2, max(x1, x2) + PAD / 2, y + width / 2)


def vline(name, x, y1, y2, width=PAD):
    box(name, x - width / 2, min(y1, y2) - PAD / 2, x + width / 2, max(y1, y2) + PAD / 2)


def label(metal, text, x, y):
    text_layer = layout.layer(*TEXT_LAYERS[metal])
    top.shapes(text_layer).insert(db.Text(text, db.Trans(db.Point(snap(x), snap(y)))))
    pin = layout.layer(*PIN_LAYERS[metal])
    top.shapes(pin).insert(db.Box(snap(x - 0.07), snap(y - 0.07), snap(x + 0.07), snap(y + 0.07)))


# vias

VIAS = {1: ('Via1', 'Metal1', 'Metal2', 0.19), 2: ('Via2', 'Metal2', 'Metal3', 0.19),
        3: ('Via3', 'Metal3', 'Metal4', 0.19), 4: ('Via4', 'Metal4', 'Metal5', 0.19)}


def via(level, x, y, lower=(PAD, PAD), upper=(PAD, PAD)):
    cut, below, above, size = VIAS[level]
    square(cut, x, y, size)
    box(below, x - lower[0] / 2, y - lower[1] / 2, x + lower[0] / 2, y + lower[1] / 2)
    box(above, x - upper[0] / 2, y - upper[1] / 2, x + upper[0] / 2, y + upper[1] / 2)


def stack(x, y, low, high):
    # Pads between two cuts stand alone, so they get the long shape for minimum area.
    for level in range(low, high):
        lower = (PAD, PAD) if level == low else (LONG_PAD, PAD)
        upper = (PAD, PAD) if level == high - 1 else (LONG_PAD, PAD)
        via(level, x, y, lower, upper)


def poly_contact(x, y, poly_box):
    box('GatPoly', *poly_box)
    square('Cont', x, y, 0.16)
    box('Metal1', x - PAD / 2, y - 0.17, x + PAD / 2, y + 0.17)


# kit cells

def instance(pcell, params, x, y):
    cell = layout.create_cell(pcell, 'SG13_dev', params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(snap(x), snap(y)))))


def merged_boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda found: found.left)


class Model:
    def __init__(self, kind, params):
        self.kind, self.params = kind, params
        cell = layout.create_cell(kind, 'SG13_dev', params)
        activ = db.Region(cell.begin_shapes_rec(layer('Activ'))).bbox().to_dtype(layout.dbu)
        self.width, self.height = activ.width(), activ.height()
        self.strips = [(found.left, found.right) for found in merged_boxes(cell, 'Metal1')]
        self.fingers = [(found.left, found.right) for found in merged_boxes(cell, 'GatPoly')]

    def gate_x(self):
        return self.fingers[0][0] - 0.15

    def drain_x(self):
        left, right = self.strips[1]
        return (left + right) / 2


class Device:
    def __init__(self, model, x, y):
        instance(model.kind, model.params, x, y)
        self.x, self.y = x, y
        self.width, self.height = model.width, model.height
        self.strips = [(left + x, right + x) for left, right in model.strips]
        self.fingers = [(left + x, right + x) for left, right in model.fingers]

    @property
    def top(self):
        return self.y + self.height

    @property
    def right(self):
        return self.x + self.width

    def strip_x(self, index):
        left, right = self.strips[index]
        return (left + right) / 2

    def sources(self):
        return [self.strip_x(index) for index in range(0, len(self.strips), 2)]

    def drains(self):
        return [self.strip_x(index) for index in range(1, len(self.strips), 2)]

    def gate_range(self):
        return gate_range(self.fingers)

    def gate_bar(self, side, x):
        # One poly bar joins the fingers 0.18 um off the channel and carries the contact.
        left = min(self.fingers[0][0], x - 0.15)
        right = max(self.fingers[-1][1], x + 0.15)
        if side == 'top':
            bar = (self.top + 0.18, self.top + 0.48)
            y = self.top + 0.33
            pad = (y - PAD / 2, y + 0.195)
            for finger in self.fingers:
                box('GatPoly', finger[0], self.top, finger[1], bar[0])
        else:
            bar = (self.y - 0.48, self.y - 0.18)
            y = self.y - 0.33
            pad = (y - 0.195, y + PAD / 2)
            for finger in self.fingers:
                box('GatPoly', finger[0], bar[1], finger[1], self.y)
        box('GatPoly', left, bar[0], right, bar[1])
        square('Cont', x, y, 0.16)
        box('Metal1', x - PAD / 2, pad[0], x + PAD / 2, pad[1])
        return y

    def strip_to(self, x, y_end, landing=True):
        # the strip carried on from the channel's middle, with a via at its end
        box('Metal1', x - 0.08, self.y + self.height / 2, x + 0.08, y_end)
        if landing:
            via(1, x, y_end)


def gate_range(fingers, offset=0.0):
    # where a contact fits on a bar over all fingers; one point for a short finger
    low, high = fingers[0][0] + 0.15 + offset, fingers[-1][1] - 0.15 + offset
    if low > high:
        middle = (fingers[0][0] + fingers[-1][1]) / 2 + offset
        return middle, middle
    return low, high


def clamp(value, low, high):
    return max(low, min(high, value))


def land(device, side, x_line, y_line):
    # Metal3 from y_line down or up to a gate bar, with a Metal2 jog where the bar is off the line.
    low, high = device.gate_range()
    x_contact = clamp(x_line, low, high)
    y = device.gate_bar(side, x_contact)
    via(1, x_contact, y)
    if abs(x_contact - x_line) < 1e-6:
        outward = LONG_PAD - PAD / 2 if side == 'top' else PAD / 2 - LONG_PAD
        box('Metal2', x_line - PAD / 2, y - PAD / 2 * (1 if side == 'top' else -1), x_line + PAD / 2,
            y + outward)
    else:
        hline('Metal2', x_contact, x_line, y)
    via(2, x_line, y)
    vline('Metal3', x_line, y_line, y)


def tie(kind, params, x, y, width, height):
    instance(kind, params, x - width / 2, y - height / 2)


def draw():
    driver_p = Model('pmos', DRIVER_PMOS)
    driver_n = Model('nmos', DRIVER_NMOS)
    preset_p = Model('pmos', PRESET_INVERTER_PMOS)
    preset_n = Model('nmos', PRESET_INVERTER_NMOS)
    switch_p = Model('pmos', PRESET_SWITCH_PMOS)
    switch_n = Model('nmos', PRESET_SWITCH_NMOS)
    cascodes = [(tag, Model('pmos', up), Model('nmos', down)) for tag, up, down in LEGS]
    gate_x = driver_n.gate_x()
    drain_x = driver_n.drain_x()
    for model in (driver_p, preset_p, preset_n):
        assert model.fingers == driver_n.fingers and model.drain_x() == drain_x, \
            'driver columns need one gate and drain position'

    # vertical plan, top to bottom
    y = {}
    y['vdd_top'] = 0.0
    y['p_drive'] = y['vdd_top'] - 0.75 - driver_p.height
    y['a_top'] = y['p_drive'] - 0.5
    y['b_top'] = y['a_top'] - TRACK
    y['c_top'] = y['b_top'] - TRACK
    y['n_drive'] = y['c_top'] - 0.5 - driver_n.height
    y['vcas_top'] = y['n_drive'] - 0.5
    y['vss_top'] = y['vcas_top'] - 0.7
    y['p_cascode_top'] = y['vss_top'] - 1.1
    y['p_cascode'] = y['p_cascode_top'] - max([up.height for _, up, _ in cascodes] +
                                              [switch_p.height])
    y['p_drain'] = y['p_cascode'] + 0.15
    y['source_bar'] = y['p_cascode'] - 0.45
    y['vidle_top'] = y['source_bar'] - ISOLATION
    y['vc'] = y['vidle_top'] - TRACK
    y['vidle_bottom'] = y['vc'] - TRACK
    y['sink_bar'] = y['vidle_bottom'] - ISOLATION
    y['n_cascode_top'] = y['sink_bar'] - 0.45
    y['n_drain'] = y['n_cascode_top'] - 0.15
    y['n_cascode'] = y['n_cascode_top'] - max([down.height for _, _, down in cascodes] +
                                              [switch_n.height])
    y['vss_bottom'] = y['n_cascode'] - 1.05
    y['vcas_bottom'] = y['vss_bottom'] - 0.7
    y['n_sink'] = y['vcas_bottom'] - 0.5 - driver_n.height
    y['c_bottom'] = y['n_sink'] - 0.5
    y['a_bottom'] = y['c_bottom'] - TRACK
    y['b_bottom'] = y['a_bottom'] - TRACK
    y['p_sink'] = y['b_bottom'] - 0.5 - driver_p.height
    y['vdd_bottom'] = y['p_sink'] - 0.75

    def driver_column(x, p_model, n_model, gate_track, drain_track, n_source):
        # PMOS over NMOS on one gate, drains joined through the track channel
        p = Device(p_model, x, y['p_drive'])
        n = Device(n_model, x, y['n_drive'])
        finger = p.fingers[0]
        box('GatPoly', finger[0], n.top, finger[1], p.y)
        gx = x + gate_x
        poly_contact(gx, gate_track, (gx - 0.15, gate_track - 0.15, finger[1], gate_track + 0.15))
        via(1, gx, gate_track)
        dx = p.strip_x(1)
        box('Metal1', dx - 0.08, n.y, dx + 0.08, p.top)
        via(1, dx, drain_track)
        sx = p.strip_x(0)
        box('Metal1', sx - 0.08, p.top, sx + 0.08, y['vdd_top'])
        sx = n.strip_x(0)
        if n_source == 'vss':
            box('Metal1', sx - 0.08, y['vss_top'], sx + 0.08, n.y)
        else:
            n.strip_to(sx, y['vcas_top'])
        return gx, dx, sx

    def sink_column(x, gate_track, drain_track, n_source, with_p=False):
        # NMOS over the bottom channel, optionally over a PMOS on the same gate
        n = Device(driver_n, x, y['n_sink'])
        finger = n.fingers[0]
        gx = x + gate_x
        dx = n.strip_x(1)
        if with_p:
            p = Device(driver_p, x, y['p_sink'])
            box('GatPoly', finger[0], p.top, finger[1], n.y)
            box('Metal1', dx - 0.08, p.y, dx + 0.08, n.top)
            box('Metal1', p.strip_x(0) - 0.08, y['vdd_bottom'], p.strip_x(0) + 0.08, p.y)
        else:
            box('GatPoly', finger[0], gate_track, finger[1], n.y)
            box('Metal1', dx - 0.08, drain_track, dx + 0.08, n.top)
        poly_contact(gx, gate_track, (gx - 0.15, gate_track - 0.15, finger[1], gate_track + 0.15))
        via(1, gx, gate_track)
        via(1, dx, drain_track)
        sx = n.strip_x(0)
        if n_source == 'vss':
            box('Metal1', sx - 0.08, n.top, sx + 0.08, y['vss_bottom'])
        else:
            n.strip_to(sx, y['vcas_bottom'])
        return gx, dx, sx

    rows = ('drive', 'p_cascode', 'n_cascode', 'sink')
    row_gap = {'drive': PITCH - driver_n.width, 'p_cascode': PAIR_GAP,
               'n_cascode': PAIR_GAP, 'sink': PITCH - driver_n.width}

    # preset: inverter in the drive rows, transmission gate beside the VC track
    x_vbias = PAD / 2 + 0.01
    x_preset = x_vbias + 0.6
    x_inverter = x_preset + 0.3 - gate_x + 0.5
    gx, dx, _ = driver_column(x_inverter, preset_p, preset_n, y['a_top'], y['c_top'], 'vss')
    hline('Metal2', x_preset, gx, y['a_top'])
    via(2, x_preset, y['a_top'])
    switch_p_x = dx - (switch_p.fingers[0][0] + switch_p.fingers[0][1]) / 2
    switch_n_x = x_preset - (switch_n.fingers[0][0] + switch_n.fingers[0][1]) / 2
    preset_switch_p = Device(switch_p, switch_p_x, y['p_cascode'])
    preset_switch_n = Device(switch_n, switch_n_x, y['n_cascode_top'] - switch_n.height)
    via(2, dx, y['c_top'], lower=(LONG_PAD, PAD))
    land(preset_switch_p, 'top', dx, y['c_top'])
    land(preset_switch_n, 'bottom', x_preset, y['a_top'])
    preset_switch_p.strip_to(preset_switch_p.sources()[0], y['source_bar'])
    preset_switch_p.strip_to(preset_switch_p.drains()[0], y['vc'])
    preset_switch_n.strip_to(preset_switch_n.sources()[0], y['sink_bar'])
    preset_switch_n.strip_to(preset_switch_n.drains()[0], y['vc'])
    hline('Metal2', x_vbias, preset_switch_p.sources()[0], y['source_bar'])
    hline('Metal2', x_vbias, preset_switch_n.sources()[0], y['sink_bar'])
    via(2, x_vbias, y['source_bar'])
    via(2, x_vbias, y['sink_bar'])
    right = {'drive': x_inverter + driver_n.width, 'p_cascode': preset_switch_p.right,
             'n_cascode': preset_switch_n.right, 'sink': x_inverter}
    left_edge = x_vbias - PAD / 2
    vc_drains = []
    top_vcas_sources = []
    bottom_vcas_sources = []
    idle_drains = {'vidle_top': [], 'vidle_bottom': []}
    inputs = [('preset', x_preset, y['a_top'], 'top')]
    first_sink = None

    for tag, up, down in cascodes:
        # leg plan relative to its cascodes, then shifted right of the last leg row by row
        plan = {'p_vc': 0.0, 'p_idle': up.width + PAIR_GAP, 'n_vc': 0.0}
        low, high = gate_range(down.fingers)
        c_down = max(low, high - 0.1)
        n_idle_x = down.width + PAIR_GAP
        idle_low, idle_high = gate_range(down.fingers, n_idle_x)
        if idle_high < c_down + PITCH:
            n_idle_x += c_down + PITCH - idle_high
            idle_low, idle_high = idle_low + c_down + PITCH - idle_high, c_down + PITCH
        plan['n_idle'] = n_idle_x
        c_idle_down = clamp(c_down + PITCH, idle_low, idle_high)
        plan['vc_on'] = c_down - drain_x - PITCH
        plan['idle_on'] = max(c_idle_down - drain_x - PITCH, plan['vc_on'] + 2 * PITCH)
        plan['sink_inverter'] = plan['vc_on'] - PITCH

        c_up = sum(gate_range(up.fingers)) / 2
        c_idle_up = sum(gate_range(up.fingers, plan['p_idle'])) / 2
        plan['vc_drive'] = c_up - drain_x
        plan['idle_drive'] = max(c_idle_up - drain_x, plan['vc_drive'] + PITCH)
        plan['up_inverter'] = plan['vc_drive'] - PITCH

        extent = {'drive': (plan['up_inverter'], plan['idle_drive'] + driver_n.width),
                  'p_cascode': (0.0, plan['p_idle'] + up.width),
                  'n_cascode': (0.0, plan['n_idle'] + down.width),
                  'sink': (plan['sink_inverter'], plan['idle_on'] + PITCH + driver_n.width)}
        shift = max(right[row] + row_gap[row] - extent[row][0] for row in rows)
        for row in rows:
            right[row] = shift + extent[row][1]
        at = {key: value + shift for key, value in plan.items()}

        # cascodes, each beside its idle twin in the same orientation
        p_cascode = Device(up, at['p_vc'], y['p_cascode'])
        p_idle = Device(up, at['p_idle'], y['p_cascode'])
        n_cascode = Device(down, at['n_vc'], y['n_cascode_top'] - down.height)
        n_idle = Device(down, at['n_idle'], y['n_cascode_top'] - down.height)
        # Each mirror node is a short Metal1 bar beside its pair, away from other wires: its
        # potential shifts a little between the two drain voltages, and every fF it carries
        # costs the down step at low VC more charge than the up step. The bar runs along both
        # twins alike, so that their opposite gate swings couple equal and opposite charge.
        for pair, bar, drain_y, track, port in (((p_cascode, p_idle), 'source_bar', 'p_drain',
                                                'vidle_top', 's' + tag),
                                                ((n_cascode, n_idle), 'sink_bar', 'n_drain',
                                                'vidle_bottom', 'y' + tag)):
            cascode, idle = pair
            for device in pair:
                for x in device.sources():
                    device.strip_to(x, y[bar], landing=False)
                for x in device.drains():
                    via(1, x, y[drain_y], lower=(0.32, PAD))
            end = idle.strip_x(len(idle.strips) - 1)
            box('Metal1', cascode.strip_x(0) - 0.08, y[bar] - 0.08, end + 0.08, y[bar] + 0.08)
            label('Metal1', port, cascode.strip_x(0), y[bar])
            beyond = y[bar] + (0.4 if y[bar] < y['vc'] else -0.4)
            for x in cascode.drains():
                vline('Metal2', x, y[drain_y], beyond)
                via(2, x, beyond)
                vline('Metal3', x, beyond, y['vc'])
                vc_drains.append(x)
            for x in idle.drains():
                vline('Metal2', x, y[drain_y], y[track])
            idle_drains[track].extend(idle.drains())

        # up drivers: inverter, VC gate, idle gate
        inv_g, inv_d, _ = driver_column(at['up_inverter'], driver_p, driver_n,
                                        y['a_top'], y['b_top'], 'vss')
        vc_g, vc_d, vc_s = driver_column(at['vc_drive'], driver_p, driver_n,
                                         y['a_top'], y['c_top'], 'vcas')
        idle_g, idle_d, idle_s = driver_column(at['idle_drive'], driver_p, driver_n,
                                               y['b_top'], y['c_top'], 'vcas')
        top_vcas_sources += [vc_s, idle_s]
        hline('Metal2', inv_g, vc_g, y['a_top'])
        hline('Metal2', inv_d, idle_g, y['b_top'])
        inputs.append(('up' + tag, inv_g, y['a_top'], 'top'))
        via(2, vc_d, y['c_top'], lower=(LONG_PAD, PAD))
        land(p_cascode, 'top', vc_d, y['c_top'])
        via(2, idle_d, y['c_top'], lower=(LONG_PAD, PAD))
        land(p_idle, 'top', idle_d, y['c_top'])

        # down drivers: inverter over its PMOS, then VC gate on and off, idle gate on and off
        inv_g, inv_d, _ = sink_column(at['sink_inverter'], y['a_bottom'], y['b_bottom'], 'vss', True)
        on_g, on_d, on_s = sink_column(at['vc_on'], y['a_bottom'], y['c_bottom'], 'vcas')
        off_g, off_d, _ = sink_column(at['vc_on'] + PITCH, y['b_bottom'], y['c_bottom'], 'vss')
        idle_on_g, idle_on_d, idle_on_s = sink_column(at['idle_on'], y['b_bottom'],
                                                      y['c_bottom'], 'vcas')
        idle_off_g, idle_off_d, _ = sink_column(at['idle_on'] + PITCH, y['a_bottom'],
                                                y['c_bottom'], 'vss')
        bottom_vcas_sources += [on_s, idle_on_s]
        hline('Metal2', inv_g, idle_off_g, y['a_bottom'])
        hline('Metal2', inv_d, idle_on_g, y['b_bottom'])
        hline('Metal2', on_d, off_d, y['c_bottom'])
        hline('Metal2', idle_on_d, idle_off_d, y['c_bottom'])
        inputs.append(('dn' + tag, inv_g, y['a_bottom'], 'bottom'))
        x_line = clamp(c_down + shift, on_d, off_d)
        via(2, x_line, y['c_bottom'])
        land(n_cascode, 'bottom', x_line, y['c_bottom'])
        x_line = clamp(c_idle_down + shift, idle_on_d, idle_off_d)
        via(2, x_line, y['c_bottom'])
        land(n_idle, 'bottom', x_line, y['c_bottom'])
        if first_sink is None:
            first_sink = at['sink_inverter']

    # supplies and VIDLE: Metal3 spines right of the legs
    x_vcas = max(right.values()) + 0.8
    x_vdd = x_vcas + SPINE_PITCH
    x_vss = x_vdd + SPINE_PITCH
    x_vidle = x_vss + SPINE_PITCH

    # VC drains reach the track from above and below, so close ones share one via
    hline('Metal2', preset_switch_n.drains()[0], max(vc_drains), y['vc'])
    groups = []
    for x in sorted(vc_drains):
        if groups and x - groups[-1][-1] < 0.6:
            groups[-1].append(x)
        else:
            groups.append([x])
    for group in groups:
        hline('Metal3', group[0], group[-1], y['vc'])
        via(2, (group[0] + group[-1]) / 2, y['vc'])
    for track, drains in idle_drains.items():
        hline('Metal2', min(drains), x_vidle, y[track])
        via(2, x_vidle, y[track])
    for track, sources in (('vcas_top', top_vcas_sources), ('vcas_bottom', bottom_vcas_sources)):
        hline('Metal2', min(sources), x_vcas, y[track])
        via(2, x_vcas, y[track])

    # rails with their ties
    rail_left = x_inverter - 0.4
    sink_left = first_sink - 0.4
    for rail, left in (('vdd_top', rail_left), ('vss_top', rail_left),
                       ('vss_bottom', sink_left), ('vdd_bottom', sink_left)):
        x_spine = x_vdd if rail.startswith('vdd') else x_vss
        box('Metal1', left, y[rail] - RAIL / 2, x_spine + PAD / 2, y[rail] + RAIL / 2)
        stack(x_spine, y[rail], 1, 3)
        count = max(2, int((x_spine - left) / TIE_PITCH) + 1)
        step = (x_spine - 1.2 - left - 0.6) / (count - 1)
        for index in range(count):
            x = left + 0.6 + index * step
            if rail.startswith('vdd'):
                tie('ntap1', NWELL_TIE, x, y[rail], 1.0, 0.78)
            else:
                tie('ptap1', SUBSTRATE_TIE, x, y[rail], 0.78, 0.78)

    # wells and implants of the PMOS rows
    box('NWell', rail_left, y['p_drive'] - 0.31, x_vdd + 0.8, y['vdd_top'] + 0.63)
    box('pSD', x_inverter - 0.18, y['p_drive'] - 0.3, right['drive'] + 0.18,
        y['p_drive'] + driver_p.height + 0.3)
    box('NWell', sink_left, y['vdd_bottom'] - 0.63, x_vdd + 0.8, y['p_sink'] + driver_p.height + 0.31)
    box('pSD', first_sink - 0.18, y['p_sink'] - 0.3, right['sink'] + 0.18,
        y['p_sink'] + driver_p.height + 0.3)
    y_tie = (y['p_cascode_top'] + y['p_cascode']) / 2
    tie('ntap1', NWELL_TIE, x_vdd, y_tie, 1.0, 0.78)
    stack(x_vdd, y_tie, 1, 3)

    # The cascode row is longer than the latch-up reach of one tie, so its left end
    # gets a second tie, fed by Metal3 from the top rail.
    tie('ntap1', NWELL_TIE, x_vbias, y_tie, 1.0, 0.78)
    stack(x_vbias, y_tie, 1, 3)
    vline('Metal3', x_vbias, y_tie, y['vdd_top'])
    box('Metal1', x_vbias - PAD / 2, y['vdd_top'] - RAIL / 2, rail_left, y['vdd_top'] + RAIL / 2)
    stack(x_vbias, y['vdd_top'], 1, 3)
    box('NWell', x_vbias - 0.74, y['p_cascode'] - 0.31, x_vdd + 0.74, y['p_cascode_top'] + 0.31)
    box('pSD', preset_switch_p.x - 0.18, y['p_cascode'] - 0.3, right['p_cascode'] + 0.18,
        y['p_cascode_top'] + 0.3)

    # hold capacitor over the block, its top plate brought out left to the VC track
    bottom_edge = y['vdd_bottom'] - 0.63
    top_edge = y['vdd_top'] + 0.63
    side = float(HOLD_CAPACITOR['w'].rstrip('u'))
    height = float(HOLD_CAPACITOR['l'].rstrip('u'))
    cap_x = left_edge + 0.6
    cap_y = (top_edge + bottom_edge) / 2 - height / 2
    instance('cmim', HOLD_CAPACITOR, cap_x, cap_y)
    assert cap_x + side + 0.6 >= x_vss + 0.5, 'bottom plate short of the VSS spine'
    x_stack = cap_x - 0.6 - CAP_GAP - 0.31
    hline('Metal2', x_stack, preset_switch_n.drains()[0], y['vc'])
    stack(x_stack, y['vc'], 2, 5)
    square('Metal5', x_stack, y['vc'], 0.62)
    square('TopVia1', x_stack, y['vc'], 0.42)
    box('TopMetal1', x_stack - 0.82, y['vc'] - 0.82, cap_x + 1.0, y['vc'] + 0.82)
    label('Metal2', 'vc', x_stack + 0.8, y['vc'])
    for offset in (-0.5, 0.5):
        via(3, x_vss, y['vc'] + offset, upper=(PAD, LONG_PAD))
        via(4, x_vss, y['vc'] + offset, lower=(PAD, LONG_PAD))

    # ports at the block's top and bottom edges
    edge_top = cap_y + height + 0.6
    edge_bottom = cap_y - 0.6
    for name, x, y_track, side_name in inputs:
        if name == 'preset':
            vline('Metal3', x, edge_top - PAD / 2, preset_switch_n.y - 0.33)
        elif side_name == 'top':
            vline('Metal3', x, edge_top - PAD / 2, y_track)
            via(2, x, y_track)
        else:
            vline('Metal3', x, edge_bottom + PAD / 2, y_track)
            via(2, x, y_track)
        label('Metal3', name, x, edge_top - 0.2 if side_name == 'top' else edge_bottom + 0.2)
    vline('Metal3', x_vbias, y['source_bar'], edge_bottom + PAD / 2)
    label('Metal3', 'vbias', x_vbias, edge_bottom + 0.2)
    for name, x, low, high, width in (
            ('vcas', x_vcas, y['vcas_bottom'], y['vcas_top'], SPINE),
            ('vdd', x_vdd, edge_bottom + PAD / 2, edge_top - PAD / 2, SPINE),
            ('vss', x_vss, edge_bottom + PAD / 2, edge_top - PAD / 2, SPINE),
            ('vidle', x_vidle, edge_bottom + PAD / 2, edge_top - PAD / 2, IDLE_SPINE)):
        vline('Metal3', x, low, high, width)
        label('Metal3', name, x, (low + high) / 2 if name == 'vcas' else edge_top - 0.2)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join('build', 'gds', 'pump_switches.gds')
    draw()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    extent = top.dbbox()
    print(f'{out}: {extent.width():.2f} x {extent.height():.2f} um, '
          f'{extent.width() * extent.height():.0f} um2')


if __name__ == '__main__':
    main()
