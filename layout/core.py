import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/python')
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, 'pycell4klayout-api/source/python')]

import pya
import sg13g2_pycell_lib  # registers the SG13_dev PCell library

# LAYERS
LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'pSD': (14, 0),
    'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0),
    'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0),
    'TopMetal1': (126, 0), 'NWell': (31, 0), 'ThickGateOx': (44, 0),
    'Metal4.pin': (50, 2), 'Metal4.text': (50, 25),
}

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell('adc_core')
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
origin = [0.0, 0.0]  # of the block being drawn


# SHAPES
def box(name, x0, y0, x1, y1):
    x0, x1 = x0 + origin[0], x1 + origin[0]
    y0, y1 = y0 + origin[1], y1 + origin[1]
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, x, y, rotate=0, **params):
    cell = ly.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(),
                                  pya.DCplxTrans(1, rotate, False, x + origin[0], y + origin[1])))


VIA = {  # cut size, lower metal, upper metal, enclosure below, enclosure above
    'Via1': (0.19, 'Metal1', 'Metal2', 0.06, 0.06),
    'Via2': (0.19, 'Metal2', 'Metal3', 0.06, 0.06),
    'Via3': (0.19, 'Metal3', 'Metal4', 0.06, 0.06),
    'Via4': (0.19, 'Metal4', 'Metal5', 0.06, 0.06),
    'TopVia1': (0.42, 'Metal5', 'TopMetal1', 0.1, 0.61),  # pad at the TopMetal1 minimum width
}
STACK = ['Via1', 'Via2', 'Via3', 'Via4', 'TopVia1']


def via(cut, x, y):
    size, lower, upper, below, above = VIA[cut]
    h = size / 2
    box(cut, x - h, y - h, x + h, y + h)
    box(lower, x - h - below, y - h - below, x + h + below, y + h + below)
    box(upper, x - h - above, y - h - above, x + h + above, y + h + above)


def stack(x, y, first, last):
    for cut in STACK[STACK.index(first):STACK.index(last) + 1]:
        via(cut, x, y)


# CHANNEL
# A block is an NMOS row and a PMOS row with a channel of Metal3 tracks between
# them, one track per net. Every device has its own columns, so a terminal
# reaches its track by a straight Metal2 stub (Metal4 from a capacitor). Nets
# that leave the block run on to the Metal4 bus at the right of the core.
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
STUB_WIDTH = 0.24


class Channel:
    def __init__(self, nets, shielded, y0):
        # shielded nets come in pairs whose tracks are drawn to equal length
        # The held nodes get a grounded track on each side, so no logic net
        # runs next to them, with a free track between to keep their load low.
        tracks = [net for net in nets if net not in shielded]
        for net in shielded:
            tracks += ['VSSA~', '', net, '']
        if shielded:
            tracks.append('VSSA~')
        self.y = {}
        self.shields = []
        for i, name in enumerate(tracks):
            y = y0 + i * TRACK_PITCH
            if name == 'VSSA~':
                self.shields.append(y)
            elif name:
                self.y[name] = y
        self.origin = origin[1]
        self.shielded = list(shielded)
        self.span = {}
        self.top = y0 + len(tracks) * TRACK_PITCH

    def stub(self, net, x, y, layer_name='Metal2'):
        yt = self.y[net] + self.origin - origin[1]
        w = STUB_WIDTH / 2
        box(layer_name, x - w, y, x + w, yt)
        via('Via2' if layer_name == 'Metal2' else 'Via3', x, yt)
        lo, hi = self.span.get(net, (x, x))
        self.span[net] = (min(lo, x), max(hi, x))

    def draw(self, bus, x0):
        origin[1] = self.origin
        for a, b in zip(self.shielded[0::2], self.shielded[1::2]):
            lo = min(self.span[a][0], self.span[b][0])
            hi = max(self.span[a][1], self.span[b][1])
            self.span[a] = self.span[b] = (lo, hi)
        for net, (lo, hi) in self.span.items():
            if net in bus.x:
                hi = max(hi, bus.x[net])
                via('Via3', bus.x[net], self.y[net])
                bus.reach(net, self.y[net] + self.origin)
            box('Metal3', lo - 0.15, self.y[net] - TRACK_WIDTH / 2, hi + 0.15, self.y[net] + TRACK_WIDTH / 2)
        for y in self.shields:
            box('Metal3', x0, y - TRACK_WIDTH / 2, bus.x['VSSA'] + 0.15, y + TRACK_WIDTH / 2)
            via('Via3', bus.x['VSSA'], y)
            bus.reach('VSSA', y + self.origin)
        origin[1] = 0


# DEVICES
def mos(channel, kind, x, y, w, l, ng, d, g, s):
    """One MOS with its fingers combed: sources below, drains above, gates on a poly bar."""
    pcell(kind, x, y, w=f'{w}u', l=f'{l}u', ng=ng)
    finger = round(w / ng, 3)
    pitch = l + 0.38
    stripes = [x + 0.07 + i * pitch for i in range(ng + 1)]
    sources, drains = stripes[0::2], stripes[1::2]
    top_edge = y + finger

    # combs
    box('Metal1', sources[0] - 0.07, y - 0.72, sources[-1] + 0.23, y - 0.42)
    for sx in sources:
        box('Metal1', sx, y - 0.42, sx + 0.16, y)
    box('Metal1', drains[0] - 0.07, top_edge + 0.42, drains[-1] + 0.23, top_edge + 0.72)
    for dx in drains:
        box('Metal1', dx, top_edge, dx + 0.16, top_edge + 0.42)

    # gates
    gates = [x + 0.34 + i * pitch for i in range(ng)]
    for gx in gates:
        box('GatPoly', gx, top_edge + 0.1, gx + l, top_edge + 1.3)
    # gate contact left of the device, so its stub has a column of its own
    gate_x = x - 0.55
    box('GatPoly', gate_x - 0.15, top_edge + 1.0, gates[-1] + l, top_edge + 1.3)
    box('Cont', gate_x - 0.08, top_edge + 1.07, gate_x + 0.08, top_edge + 1.23)
    box('Metal1', gate_x - 0.16, top_edge + 0.99, gate_x + 0.16, top_edge + 1.31)

    for net, vx, vy in ((s, sources[0] + 0.08, y - 0.57), (d, drains[0] + 0.08, top_edge + 0.57),
                        (g, gate_x, top_edge + 1.15)):
        via('Via1', vx, vy)
        channel.stub(net, vx, vy)
    return stripes[-1] + 1.16


def cap(channel, x, y, size, plus, minus):
    """cap_cmim: bottom plate from its Metal5 margin, top plate through a TopMetal1 tab."""
    x += 0.6
    pcell('cmim', x, y, w=f'{size}u', l=f'{size}u')
    island = x + size + 1.45
    yc = y + size / 2
    box('TopMetal1', x + size - 1.0, yc - 0.85, island + 0.85, yc + 0.85)
    stack(island, yc, 'Via4', 'TopVia1')
    channel.stub(plus, island, yc, 'Metal4')
    via('Via4', x - 0.3, y + size + 0.3)
    channel.stub(minus, x - 0.3, y + size + 0.3, 'Metal4')
    return island + 2.6


def rppd(channel, x, y, w, l, a, b):
    """rppd laid along the row, both heads reached from above."""
    head = x + l + 0.45
    pcell('rppd', head, y, rotate=90, w=f'{w}u', l=f'{l}u', b=0)
    yc = y + w / 2
    via('Via1', head + 0.28, yc)
    channel.stub(a, head + 0.28, yc)
    via('Via1', head - l - 0.28, yc)
    channel.stub(b, head - l - 0.28, yc)
    return head + 1.5


def height(device):
    kind = device[0]
    if kind == 'cap':
        return device[1] + 0.5
    if kind == 'rppd':
        return device[1] + 0.2
    if kind == 'rppd2':
        return 2 * device[1] + 1.7
    return device[1] / device[3] + 1.31


def tap(channel, net, x0, x1, y, well):
    """Substrate or well tie strip along a row."""
    box('Activ', x0, y, x1, y + 0.5)
    if not well:
        box('pSD', x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.6)
    box('Metal1', x0 + 0.05, y + 0.05, x1 - 0.05, y + 0.45)
    x = x0 + 0.17
    while x + 0.16 <= x1 - 0.1:
        box('Cont', x, y + 0.17, x + 0.16, y + 0.33)
        x += 0.36
    return x0 + 0.3, y + 0.25


# BLOCKS
BOTTOM = ('nmos', 'nmosHV', 'cap', 'rppd', 'rppd2')


def flat(devices):
    for device in devices:
        yield device
        if device[0] == 'rppd2' and len(device) > 8:
            yield from device[8]


def block(x0, y0, sections, shielded=()):
    """NMOS, passives and thick-oxide devices below the channel, PMOS above it.

    A section is a run of devices with one substrate tie or one NWell, whose
    bulk nets are given; it is drawn left to right, each device in its own
    columns. Returns the block's top, its right end and its channel.
    """
    origin[1] = y0
    nets = []
    for devices, _, _ in sections:
        for device in flat(devices):
            terminals = {'cap': device[-2:], 'rppd': device[-2:], 'rppd2': device[3:5] + device[6:8]}
            for net in reversed(terminals.get(device[0], device[-3:])):
                if net not in nets:
                    nets.append(net)
    for _, nbulk, pbulk in sections:
        for net in (nbulk, pbulk):
            if net and net not in nets:
                nets.append(net)
    low = [d for devices, _, _ in sections for d in flat(devices) if d[0] in BOTTOM]
    high = [d for devices, _, _ in sections for d in flat(devices) if d[0] not in BOTTOM]
    channel = Channel(nets, shielded, max(height(d) for d in low) + 0.6)
    upper = channel.top + 1.0
    upper_height = max((height(d) for d in high), default=0)

    x = x0
    for devices, nbulk, pbulk in sections:
        start = x
        x += 2.4
        for device in devices:
            kind = device[0]
            y = 0 if kind in BOTTOM else upper
            if kind == 'cap':
                x = cap(channel, x, y, *device[1:])
            elif kind == 'rppd':
                x = rppd(channel, x, y, *device[1:])
            elif kind == 'rppd2':
                # Two long resistors stacked, a head of the lower one passing
                # under the upper. PMOS listed with them sit above their bodies.
                w, long_l, long_a, long_b, short_l, short_a, short_b = device[1:8]
                end = max(rppd(channel, x + 5.0, y + w + 1.5, w, short_l, short_a, short_b),
                          rppd(channel, x, y, w, long_l, long_a, long_b))
                inner = x + 6.0
                for item in (device[8] if len(device) > 8 else []):
                    inner = mos(channel, item[0], inner + 0.9, upper, *item[1:])
                assert inner + 0.5 < x + min(long_l, short_l + 5.0), 'PMOS overrun the resistor heads'
                x = end
            else:
                x = mos(channel, kind, x + 0.9, y, *device[1:])
        if any(d[0] in BOTTOM for d in devices):
            vx, vy = tap(channel, nbulk, start, x, -1.75, False)
            via('Via1', vx, vy)
            channel.stub(nbulk, vx, vy)
        if any(d[0] == 'nmosHV' for d in devices):
            box('ThickGateOx', start - 0.5, -2.2, x + 0.5, max(height(d) for d in devices) + 0.5)
        if any(d[0] not in BOTTOM for d in devices):
            tap_y = upper + upper_height + 0.4
            vx, vy = tap(channel, pbulk, start, x, tap_y, True)
            via('Via1', vx + 0.7, vy)
            channel.stub(pbulk, vx + 0.7, vy)
            box('NWell', start - 0.4, upper - 1.1, x + 0.4, tap_y + 0.9)
        x += 2.5
    origin[1] = 0
    return y0 + upper + upper_height + 2.5, x, channel


def inverter(devices, a, y, vh, vl, wn=0.5, wp=1.0):
    devices.append(('nmos', wn, 0.13, 1, y, a, vl))
    devices.append(('pmos', wp, 0.13, 1, y, a, vh))


def nand2(devices, a, b, y, vh, vl, mid, wn=0.8, wp=1.0):
    devices.append(('nmos', wn, 0.13, 1, y, a, mid))
    devices.append(('pmos', wp, 0.13, 1, y, a, vh))
    devices.append(('nmos', wn, 0.13, 1, mid, b, vl))
    devices.append(('pmos', wp, 0.13, 1, y, b, vh))


def nor2(devices, a, b, y, vh, vl, mid, wn=0.5, wp=2.0):
    devices.append(('nmos', wn, 0.13, 1, y, a, vl))
    devices.append(('pmos', wp, 0.13, 1, mid, a, vh))
    devices.append(('nmos', wn, 0.13, 1, y, b, vl))
    devices.append(('pmos', wp, 0.13, 1, y, b, mid))


# CURRENT SWITCH
def cur_switch(x0, y0):
    logic, switches, steering = [], [], []
    V, G = 'VDDA', 'VSSA'

    # reference steering decode
    inverter(logic, 'SEL', 'SELB', V, G)
    inverter(logic, 'SELB', 'SELT', V, G)
    inverter(logic, 'REF_ON', 'REFB', V, G)
    inverter(logic, 'REFB', 'REFT', V, G)
    nand2(logic, 'REFT', 'SELB', 'GC1', V, 'VCASC', 'G1M', wn=1.6)
    nand2(logic, 'REFT', 'SELT', 'GC2', V, 'VCASC', 'G2M', wn=1.6)
    nand2(logic, 'REFB', V, 'GD', V, 'VCASC', 'GDM', wn=1.6)

    # input current switches
    inverter(logic, 'IN_ON', 'INB', V, G)
    nor2(logic, 'INB', 'GIB', 'GI', V, G, 'NIM')
    nor2(logic, 'IN_ON', 'GI', 'GIB', V, G, 'NIDM')
    logic.append(('nmos', 1.0, 0.13, 1, 'C1', 'GI', 'IOUT'))
    logic.append(('nmos', 1.0, 0.13, 1, G, 'GIB', 'IOUT'))

    # reset drive and switches
    for k, sel in (('1', 'SEL'), ('2', 'SELB')):
        nand2(logic, 'CMP', sel, f'X{k}', V, G, f'R{k}AM')
        inverter(logic, f'RST{k}', f'R{k}B', V, G)
        nand2(logic, f'R{k}B', f'X{k}', f'R{k}N', V, G, f'R{k}CM')
        inverter(logic, f'R{k}N', f'R{k}M', V, G, wn=1.0, wp=2.0)
        inverter(logic, f'R{k}M', f'R{k}G', V, G, wn=4.0, wp=8.0)
        inverter(logic, f'R{k}G', f'R{k}D', V, G, wn=2.0, wp=4.0)
        switches.append(('nmosHV', 100.0, 0.45, 10, f'C{k}', f'R{k}G', G))
        switches.append(('nmosHV', 50.0, 0.45, 5, f'C{k}', f'R{k}D', f'C{k}'))

    # reference switches, in an NWell of their own at the switch node
    steering.append(('pmos', 8.0, 0.3, 2, 'C1', 'GC1', 'IREF_SW'))
    steering.append(('pmos', 8.0, 0.3, 2, G, 'GD', 'IREF_SW'))
    steering.append(('pmos', 8.0, 0.3, 2, 'C2', 'GC2', 'IREF_SW'))

    return block(x0, y0, [(logic, G, V), (switches, G, None), (steering, None, 'IREF_SW')],
                 shielded=['C1', 'C2'])


# COMPARATOR
def comparator(x0, y0):
    V, G = 'VDDA', 'VSSA'
    logic = [
        # enable logic
        ('nmos', 0.5, 0.13, 1, 'PDB', 'PD', G), ('pmos', 1.0, 0.13, 1, 'PDB', 'PD', V),
        ('nmos', 1.0, 0.13, 1, 'ENB', 'EN_CMP', 'NAND1'), ('pmos', 1.0, 0.13, 1, 'ENB', 'EN_CMP', V),
        ('nmos', 1.0, 0.13, 1, 'NAND1', 'PDB', G), ('pmos', 1.0, 0.13, 1, 'ENB', 'PDB', V),
        ('nmos', 0.5, 0.13, 1, 'EN', 'ENB', G), ('pmos', 1.0, 0.13, 1, 'EN', 'ENB', V),
        # bias lines
        ('nmos', 2.0, 0.13, 1, 'IB_CMP', 'EN', 'NB'),
        ('nmos', 2.0, 1.0, 1, 'NB', 'NB', G),
        ('nmos', 0.5, 0.13, 1, 'NB', 'ENB', G),
        ('nmos', 3.2, 1.0, 2, 'BX', 'NB', G),
        ('nmos', 2.0, 0.13, 1, 'PBIAS', 'EN', 'BX'),
        ('pmos', 8.0, 0.5, 1, 'PBIAS', 'PBIAS', V),
        ('pmos', 1.0, 0.13, 1, 'PBIAS', 'EN', V),
        ('cap', 12.0, 'PBIAS', V),
        ('nmos', 1.6, 1.0, 1, 'BX2', 'NB', G),
        ('nmos', 1.0, 0.13, 1, 'PBIAS2', 'EN', 'BX2'),
        ('pmos', 4.0, 0.5, 1, 'PBIAS2', 'PBIAS2', V),
        ('pmos', 1.0, 0.13, 1, 'PBIAS2', 'EN', V),
        ('cap', 10.0, 'PBIAS2', V),
        ('nmos', 1.0, 0.13, 1, 'TAIL', 'ENB', G),
        ('nmos', 1.0, 0.13, 1, 'STAIL', 'ENB', G),
        ('nmos', 1.0, 0.13, 1, 'GTAIL', 'ENB', G),
        ('pmos', 1.0, 0.13, 1, 'M13', 'EN', V),
        ('nmos', 0.5, 0.13, 1, 'G1', 'ENB', G),
        ('nmos', 0.5, 0.13, 1, 'G2', 'ENB', G),
    ]
    # preamplifier and second stage: the PMOS stand over the second stage's
    # loads, the input pair in common centroid
    pair = [('pmos', 50.0, 0.5, 5, 'AP', 'C1', 'TAIL') if unit == 'A'
            else ('pmos', 50.0, 0.5, 5, 'AN', 'C2', 'TAIL') for unit in 'ABBAABBA']
    over = ([('pmos', 88.0, 0.5, 11, 'TAIL', 'PBIAS', V)] + pair +
            [('pmos', 32.0, 0.5, 4, 'STAIL', 'PBIAS2', V),
             ('pmos', 20.0, 0.5, 2, 'SA', 'XA', 'STAIL'),
             ('pmos', 20.0, 0.5, 2, 'SB', 'XB', 'STAIL')])
    logic += [
        ('rppd', 1.0, 20.0, 'AP', G),
        ('rppd2', 1.0, 140.0, 'SA', G, 140.0, 'SB', G, over),
        ('rppd', 1.0, 20.0, 'AN', G),
        ('cap', 20.0, 'AP', G),
        ('cap', 20.0, 'AN', G),
        # polarity
        ('nmos', 0.5, 0.13, 1, 'SELB', 'SEL', G), ('pmos', 1.0, 0.13, 1, 'SELB', 'SEL', V),
        ('nmos', 2.0, 0.13, 1, 'XA', 'SELB', 'AP'),
        ('nmos', 2.0, 0.13, 1, 'XB', 'SELB', 'AN'),
        ('nmos', 2.0, 0.13, 1, 'XA', 'SEL', 'AN'),
        ('nmos', 2.0, 0.13, 1, 'XB', 'SEL', 'AP'),
        # gain and latch
        ('pmos', 16.0, 0.5, 2, 'GTAIL', 'PBIAS2', V),
        ('nmos', 2.0, 0.5, 1, 'G1', 'G1', G), ('pmos', 8.0, 0.25, 1, 'G1', 'SA', 'GTAIL'),
        ('pmos', 1.0, 0.5, 1, 'G1', 'PBIAS2', V),
        ('nmos', 2.0, 0.5, 1, 'DOUT', 'G1', G),
        ('nmos', 2.0, 0.5, 1, 'G2', 'G2', G), ('pmos', 8.0, 0.25, 1, 'G2', 'SB', 'GTAIL'),
        ('pmos', 1.0, 0.5, 1, 'G2', 'PBIAS2', V),
        ('nmos', 2.0, 0.5, 1, 'M13', 'G2', G), ('pmos', 4.0, 0.5, 1, 'M13', 'M13', V),
        ('nmos', 0.5, 0.5, 1, 'M13', 'DOUT', 'FB'), ('pmos', 4.0, 0.5, 1, 'DOUT', 'M13', V),
        ('nmos', 0.5, 1.0, 1, 'DOUT', 'NB', G),
        ('nmos', 1.0, 0.13, 1, 'FB', 'RSTB', G),
        ('nmos', 4.0, 0.13, 1, 'SA', 'RST', G),
        ('nmos', 1.0, 0.13, 1, 'DOUT', 'RST', G),
        # latch reset from DIS, last in the row next to the pulse control's DIS
        ('nmos', 0.5, 0.13, 1, 'RSTB', 'DIS', G), ('pmos', 2.0, 0.13, 1, 'NOR1', 'DIS', V),
        ('nmos', 0.5, 0.13, 1, 'RSTB', 'ENB', G), ('pmos', 2.0, 0.13, 1, 'RSTB', 'ENB', 'NOR1'),
        ('nmos', 1.0, 0.13, 1, 'RST', 'RSTB', G), ('pmos', 2.0, 0.13, 1, 'RST', 'RSTB', V),
    ]
    # Every signal node of the three stages is shielded like C1 and C2. Next to
    # each other, the second stage's outputs fed back onto the first's.
    return block(x0, y0, [(logic, G, V)],
                 shielded=['C1', 'C2', 'AP', 'AN', 'XA', 'XB', 'SA', 'SB', 'G1', 'G2'])


# PULSE CONTROL
def pulse_ctl(x0, y0):
    V, G = 'VDDA', 'VSSA'
    logic = []

    def pair(d, g, s_n, s_p, wn=0.5, wp=2.0, l=0.13, dp=None):
        logic.append(('nmos', wn, l, 1, d, g, s_n))
        logic.append(('pmos', wp, l, 1, dp or d, g, s_p))

    # set and reset
    pair('S', 'D1', G, V, dp='S1')
    pair('S', 'ARMB', G, 'S1')
    pair('RN', 'DONE', G, V, wn=1.0, dp='R1')
    pair('RN', 'RST_CMP', G, 'R1')
    pair('R', 'RN', G, V, wp=1.0)
    # pulse latch
    pair('Q', 'R', G, V, wn=2.0, dp='Q1')
    pair('Q', 'QB', G, 'Q1')
    pair('QB', 'S', G, V, dp='Q3')
    pair('QB', 'Q', G, 'Q3')
    # arm latch
    pair('SETA', 'D2', G, V, dp='T1')
    pair('SETA', 'Q', G, 'T1')
    pair('ARM', 'Q', G, V, dp='T3')
    pair('ARM', 'ARMB', G, 'T3')
    pair('ARMB', 'SETA', G, V, dp='T5')
    pair('ARMB', 'ARM', G, 'T5')
    # timer
    logic.append(('nmos', 2.0, 1.0, 1, 'IB_PW', 'IB_PW', G))
    logic.append(('nmos', 8.0, 1.0, 4, 'TI', 'IB_PW', G))
    pair('VT', 'Q', 'TI', V, wn=1.0, wp=1.0)
    logic.append(('cap', 4.3, 'VT', G))
    logic.append(('pmos', 2.0, 0.5, 1, 'X', 'VT', V))
    logic.append(('nmos', 1.0, 0.13, 1, 'X', 'Q', 'XD'))
    logic.append(('nmos', 2.0, 1.0, 1, 'XD', 'IB_PW', G))
    logic.append(('nmos', 0.5, 0.13, 1, 'X', 'QI', G))
    pair('ZR', 'X', G, V, wn=1.0, dp='Z')
    logic.append(('rppd2', 0.5, 125.0, 'Z', 'ZR', 128.0, 'NQR', 'Y'))
    logic.append(('cap', 6.45, 'Z', G))
    pair('DONE', 'Z', G, V)
    # DIS hold
    pair('NQR', 'Q', G, V, dp='N1')
    pair('NQR', 'RST_CMP', G, 'N1')
    logic.append(('cap', 6.3, 'Y', G))
    pair('QD', 'Y', G, V, wp=0.5, l=0.5)
    pair('DISB', 'RST_CMP', G, V, wp=3.0, dp='H1')
    pair('DISB', 'Q', G, 'H1', wp=3.0, dp='H2')
    pair('DISB', 'QD', G, 'H2', wp=3.0)
    pair('DIS', 'DISB', G, V, wn=1.0)
    # output and input, last in the row, so CMP and DOUT stay short
    pair('QI', 'Q', G, V, wn=1.0)
    logic.append(('nmos', 3.0, 0.13, 2, 'CMP', 'QI', G))
    logic.append(('pmos', 6.0, 0.13, 2, 'CMP', 'QI', V))
    pair('D1', 'DOUT', G, V, wp=1.0)
    pair('D2', 'D1', G, V, wp=1.0)
    return block(x0, y0, [(logic, G, V)])


# INTEGRATING CAPACITORS
# C1 (A) and C2 (B) in common centroid, A B B A over B A A B. Top plates are
# joined in TopMetal1 without a crossing: C1 by a lane below the array, the two
# edge columns and side lanes in the row gap, C2 by a lane above the array, a
# lane in the row gap and the centre column gap. Grounded TopMetal1 lines stand
# between facing plates of the two capacitors, and along C2 where it passes
# between two C1 units, to keep the C1 to C2 coupling down. Narrow dummy units
# with both plates grounded close each row, so the end units see a plate
# across the gap like the inner ones.
UNIT = 46.55
GAP = 14.0
PITCH = UNIT + GAP
LANE = 2.0
DUMMY = 10.0
ARRAY_WIDTH = 3 * PITCH + UNIT + 2 * (GAP + DUMMY) + 4.0


def int_caps(bus, x0, y0):
    origin[1] = y0
    for row, units in enumerate(['ABBA', 'BAAB']):
        for col, kind in enumerate(units):
            pcell('cmim', x0 + col * PITCH, row * PITCH, w=f'{UNIT}u', l=f'{UNIT}u')
    right = x0 + 3 * PITCH + UNIT
    gap_lane = UNIT + 2.5
    bottom = -8.0 - LANE
    above = PITCH + UNIT + 8.0

    def tm1(xa, ya, xb, yb):
        box('TopMetal1', xa, ya, xb, yb)

    # C1
    tm1(x0 - 6, bottom, bus.x['C1'] + 1.5, bottom + LANE)
    for col in (0, 3):
        ux = x0 + col * PITCH + UNIT / 2
        tm1(ux - 2, bottom, ux + 2, 0.5)
    tm1(x0 - 6, bottom, x0 - 6 + LANE, gap_lane + LANE)
    tm1(right + 4, bottom, right + 4 + LANE, gap_lane + LANE)
    left_tab = x0 + PITCH + 5
    right_tab = x0 + 2 * PITCH + UNIT - 9
    tm1(x0 - 6, gap_lane, left_tab + 4, gap_lane + LANE)
    tm1(right_tab, gap_lane, right + 4 + LANE, gap_lane + LANE)
    tm1(left_tab, gap_lane, left_tab + 4, PITCH + 0.5)
    tm1(right_tab, gap_lane, right_tab + 4, PITCH + 0.5)
    stack(bus.x['C1'], bottom + LANE / 2, 'Via4', 'TopVia1')
    bus.reach('C1', bottom + LANE / 2 + y0)

    # C2
    tab_a = x0 + PITCH + UNIT - 9
    tab_b = x0 + 2 * PITCH + 5
    tm1(tab_a, UNIT - 0.5, tab_a + 4, gap_lane + LANE)
    tm1(tab_b, UNIT - 0.5, tab_b + 4, gap_lane + LANE)
    tm1(tab_a, gap_lane, tab_b + 4, gap_lane + LANE)
    centre = x0 + PITCH + UNIT + GAP / 2
    tm1(centre - LANE / 2, gap_lane, centre + LANE / 2, above + LANE)
    for col in (0, 3):
        ux = x0 + col * PITCH + UNIT / 2
        tm1(ux - 2, PITCH + UNIT - 0.5, ux + 2, above + LANE)
    tm1(x0 + UNIT / 2 - 2, above, bus.x['C2'] + 1.5, above + LANE)
    stack(bus.x['C2'], above + LANE / 2, 'Via4', 'TopVia1')
    bus.reach('C2', above + LANE / 2 + y0)

    # dummies, bottom plates and shields to VSSA
    for row in range(2):
        yc = row * PITCH + UNIT / 2
        for dx, tab in ((x0 - GAP - DUMMY, x0 - GAP + 3.5), (right + GAP, right + GAP - 3.5)):
            pcell('cmim', dx, row * PITCH, w=f'{DUMMY}u', l=f'{UNIT}u')
            tm1(min(dx + DUMMY / 2, tab), yc - 1, max(dx + DUMMY / 2, tab), yc + 1)
            via('TopVia1', tab, yc)
        box('Metal5', x0 - GAP - DUMMY, yc - 2, bus.x['VSSA'] + 1, yc + 2)
        for k in range(4):
            via('Via4', bus.x['VSSA'], yc - 1.5 + k)
        bus.reach('VSSA', yc + y0 + 1.5)
        shields = [x0 + col * PITCH + UNIT + GAP / 2 for col in (0, 2)]
        if row == 1:
            shields += [centre - 3.64, centre + 3.64]
        for sx in shields:
            tm1(sx - LANE / 2, row * PITCH + 1, sx + LANE / 2, row * PITCH + UNIT - 1)
            via('TopVia1', sx, yc)
    origin[1] = 0
    return above + LANE + y0


# CORE BUS
class Bus:
    """Metal4 lines at the right of the core, one per net that joins blocks or leaves the core."""
    def __init__(self, nets, x0, widths):
        self.x = {}
        self.widths = widths
        self.low = {}
        self.high = {}
        x = x0
        for net in nets:
            width = widths.get(net, 0.5)
            self.x[net] = x + width / 2
            x += width + 1.0
        self.right = x

    def reach(self, net, y):
        self.low[net] = min(self.low.get(net, y), y)
        self.high[net] = max(self.high.get(net, y), y)

    def draw(self, ports):
        for net, x in self.x.items():
            w = self.widths.get(net, 0.5) / 2
            y0 = 0.0 if net in ports else self.low[net] - 0.5
            box('Metal4', x - w, y0, x + w, self.high[net] + 0.5)
            if net in ports:
                box('Metal4.pin', x - w, y0, x + w, y0 + 2)
                for name in ('Metal4.text', 'Metal4.pin'):
                    top.shapes(layer[name]).insert(pya.DText(net, x, y0 + 1))


PORTS = ['IREF_SW', 'IOUT', 'VCASC', 'IB_CMP', 'IB_PW', 'IN_ON', 'REF_ON', 'SEL', 'RST1', 'RST2',
         'RST_CMP', 'EN_CMP', 'PD', 'CMP', 'VDDA', 'VSSA']


def core():
    y = 4.0
    y, pulse_end, pulse_channel = pulse_ctl(2.0, y)
    y, comparator_end, comparator_channel = comparator(2.0, y + 2.0)
    y, switch_end, switch_channel = cur_switch(2.0, y + 2.0)
    bus = Bus(['C1', 'VSSA', 'C2', 'VDDA', 'IREF_SW', 'IOUT', 'VCASC', 'IN_ON', 'REF_ON', 'SEL', 'RST1',
               'RST2', 'CMP', 'DOUT', 'DIS', 'IB_CMP', 'IB_PW', 'RST_CMP', 'EN_CMP', 'PD'],
              max(pulse_end, comparator_end, switch_end, 4.0 + ARRAY_WIDTH) + 2.0,
              {'VDDA': 3.0, 'VSSA': 3.0})
    for channel in (pulse_channel, comparator_channel, switch_channel):
        channel.draw(bus, 2.0)
    int_caps(bus, 4.0 + GAP + DUMMY, y + 8.0)
    bus.draw(PORTS)


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/adc_core.gds'
    core()
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    ly.write(out)
