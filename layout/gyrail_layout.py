# gyrail drawn core: kit PCells in one or two rows per block, one Metal3 track per net beside them

import os
import re
import sys

root = os.path.abspath(root)
out = os.path.abspath(out)
kit = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path += [kit, kit + '/pycell4klayout-api/source/python']
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

GATPOLY, CONT, METAL1, VIA1, METAL2 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, NWELL = (29, 0), (30, 0), (31, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL3_TEXT = (30, 25)
TRACK_PITCH = 1.0
GAP = 4.5


def um(value):
    scale = {'f': 1e-9, 'p': 1e-6, 'n': 1e-3, 'u': 1.0, 'm': 1e3}
    match = re.fullmatch(r'([-+0-9.eE]+)([fpnum]?)', value)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckt(name):
    ports, devices, inside = [], {}, False
    with open(f'{root}/cells/{name}.spice') as deck:
        for line in deck:
            words = line.split()
            if not words or words[0].startswith('*'):
                continue
            if words[0].lower() == '.subckt' and words[1] == name:
                ports, inside = words[2:], True
            elif words[0].lower() == '.ends':
                inside = False
            elif inside and words[0][0].lower() == 'x':
                nets = [word for word in words[1:] if '=' not in word]
                params = dict(word.split('=', 1) for word in words[1:] if '=' in word)
                devices[words[0].lower()] = (nets[:-1], nets[-1], params)
    return ports, devices


class Block:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = 'sg13g2'
        self.top = self.layout.create_cell(name)
        self.cell = self.top
        self.upper = None
        self.ports, self.devices = read_subckt(name)
        self.x = 0.0
        self.top_y = 0.0
        self.upper_y = 0.0
        self.stubs = []
        self.drawn = set()
        self.lanes = []
        self.mim_x = 0.0

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(pya.DBox(x1, y1, x2, y2))

    def place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, 'SG13_dev', params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def via(self, spec, x, y):
        self.rect(spec, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # terminal on Metal1 at (x, y), strapped to its net's track on Metal2, or from the upper row on Metal4
    def stub(self, net, x, y):
        self.rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.via(VIA1, x, y)
        upper = self.cell is self.upper
        if upper:
            for via, metal in ((VIA2, METAL2), (VIA3, METAL3)):
                self.via(via, x, y)
                self.rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.stubs.append((net, x, y, upper))

    # terminal on Metal5 at (x, y), stacked down to a Metal2 strap, or in the upper row to a Metal4 one
    def stub5(self, net, x, y):
        upper = self.cell is self.upper
        stack = ((VIA4, METAL4),) if upper else ((VIA2, METAL3), (VIA3, METAL4), (VIA4, None))
        for via, metal in stack:
            self.via(via, x, y)
            if metal:
                self.rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.stubs.append((net, x, y, upper))

    # each row leaves a lane for MIM straps in every gap between devices
    def lane(self):
        self.lanes.append(self.x + 1.5)

    def height(self, y):
        if self.cell is self.top:
            self.top_y = max(self.top_y, y)
        else:
            self.upper_y = max(self.upper_y, y)

    # a second row, mirrored over the tracks so that its terminals face them
    def fold(self):
        self.upper = self.cell = self.layout.create_cell(self.name + '_upper')
        self.x = 0.0
        self.lanes = []
        self.mim_x = 0.0

    def tie(self, net, x0, width, nwell):
        if nwell:
            self.place('ntap1', {'w': f'{width:.3f}u', 'l': '1u'}, x0, -2.9)
            self.stub(net, x0 + width - 0.4, -2.4)
        else:
            self.place('ptap1', {'w': f'{width:.3f}u', 'l': '0.78u'}, x0, -2.68)
            self.stub(net, x0 + width - 0.4, -2.29)

    # one MOS PCell of n fingers of the device's own finger width, with gate strap, combs and tie
    def mos(self, name, fingers=None, dummy=None):
        nets, model, params = self.devices[name]
        drain, gate, source, bulk = nets
        count = int(params.get('ng', '1'))
        finger = um(params['w']) / count
        length = um(params['l'])
        if dummy:
            drain = gate = source = bulk = dummy
            fingers = fingers or 1
        else:
            self.drawn.add(name)
        n = fingers or count
        pmos = model == 'sg13_hv_pmos'
        if not pmos:
            assert bulk == 'VSS', f'{self.name} {name}: NMOS body on {bulk}'

        self.lane()
        x0 = self.x + GAP
        self.place('pmosHV' if pmos else 'nmosHV',
                   {'w': f'{round(finger * n, 4)}u', 'l': f'{length}u', 'ng': str(n)}, x0, 0)
        pitch = length + 0.38
        width = n * pitch + 0.3
        stripes = [x0 + i * pitch + 0.15 for i in range(n + 1)]

        # gate strap below the fingers' end caps
        self.rect(GATPOLY, x0 - 0.95, -0.48, x0 + n * pitch - 0.04, -0.18)
        self.rect(CONT, x0 - 0.88, -0.41, x0 - 0.72, -0.25)
        self.rect(METAL1, x0 - 0.98, -0.51, x0 - 0.62, -0.15)
        self.stub(gate, x0 - 0.8, -0.33)

        # source comb below, drain comb above
        for i, x in enumerate(stripes):
            if i % 2 == 0:
                self.rect(METAL1, x - 0.08, -1.28, x + 0.08, 0)
            else:
                self.rect(METAL1, x - 0.08, finger, x + 0.08, finger + 0.9)
        self.rect(METAL1, stripes[0] - 0.2, -1.28, stripes[n - n % 2] + 0.2, -0.88)
        self.stub(source, stripes[0], -1.08)
        self.rect(METAL1, stripes[1] - 0.2, finger + 0.5, stripes[n - 1 + n % 2] + 0.2, finger + 0.9)
        self.stub(drain, stripes[1], finger + 0.7)

        # substrate or well tie under the whole device
        self.tie(bulk, x0 - 1.0, width + 2.2, pmos)
        if pmos:
            self.rect(NWELL, x0 - 1.5, -3.4, x0 + width + 1.7, finger + 1.0)
        self.x = x0 + width + 1.7
        self.height(finger + 0.9)

    # two matched stacks, A and B, of units named PREFIX + letter, in ABBA order
    # between dummies of the first unit
    def stacks(self, first, second, letters, dummy):
        self.mos(first + letters[0], dummy=dummy)
        for one, two in zip(letters[::2], letters[1::2]):
            for name in (first + one, second + one, second + two, first + two):
                self.mos(name)
        self.mos(first + letters[0], dummy=dummy)

    # rhigh or rppd in upright segments in series, its first pad brought out to the left
    def resistor(self, name, segments=1):
        nets, model, params = self.devices[name]
        first, second, bulk = nets
        assert bulk == 'VSS', f'{self.name} {name}: resistor body on {bulk}'
        length = round(um(params['l']) / segments, 3)
        self.drawn.add(name)
        self.lane()
        x0 = self.x + GAP
        self.place(model, {'w': params['w'], 'l': f'{length}u', 'NumberOfSegments': segments,
                             'SegmentSpacing': '2u'}, x0, 0)
        self.rect(METAL1, x0 - 0.8, -0.41, x0 + 0.48, -0.15)
        self.stub(first, x0 - 0.6, -0.28)
        last = x0 + 2.0 * (segments - 1) + 0.25
        self.stub(second, last, length + 0.28 if segments % 2 else -0.28)
        self.tie('VSS', x0 - 1.0, 2.0 * segments + 0.5, False)
        self.x = x0 + 2.0 * segments - 0.5
        self.height(length + 0.5)

    # MIM units in parallel in a line under the row, strapped up through the gaps between devices;
    # aspect makes them taller than wide where the row is too short for squares
    def mim(self, name, units, aspect=1):
        nets, model, params = self.devices[name]
        top, bottom = nets
        self.drawn.add(name)
        side = round((um(params['w']) * um(params['l']) / units / aspect) ** 0.5, 2)
        tall = round(side * aspect, 2)
        edge = -11.5
        for unit in range(units):
            first = min(lane for lane in self.lanes if lane >= self.mim_x + 1.5)
            second = min(lane for lane in self.lanes if lane >= first + 4.0)
            x = first - 1.5
            self.place('cmim', {'w': f'{side}u', 'l': f'{tall}u'}, x, edge - tall)

            # bottom plate tab on Metal5
            self.rect(METAL5, first - 1.0, edge, first + 1.0, edge + 3.0)
            self.stub5(bottom, first, edge + 2.0)

            # top plate out over the tab onto a Metal5 island
            strap = x + side - 3.0
            self.rect(TOPMETAL1, strap, edge - 3.0, strap + 2.0, edge + 7.0)
            self.rect(TOPMETAL1, min(strap, second - 1.0), edge + 5.0, max(strap + 2.0, second + 1.0), edge + 7.0)
            self.rect(TOPVIA1, second - 0.21, edge + 5.79, second + 0.21, edge + 6.21)
            self.rect(METAL5, second - 0.6, edge + 5.4, second + 0.6, edge + 6.6)
            self.stub5(top, second, edge + 6.0)
            self.mim_x = max(x + side + 3.0, second + 1.5)

    # one Metal3 track per net, in the order given, over the whole row
    def tracks(self, order):
        self.cell = self.top
        nets = {stub[0] for stub in self.stubs}
        assert nets <= set(order), f'{self.name}: no track for {sorted(nets - set(order))}'
        assert self.drawn == set(self.devices), f'{self.name}: not drawn {sorted(set(self.devices) - self.drawn)}'
        assert set(self.ports) <= nets, f'{self.name}: ports not drawn {sorted(set(self.ports) - nets)}'
        base = self.top_y + 1.5
        mirror = base + (len(order) - 1) * TRACK_PITCH + 1.5 + self.upper_y
        if self.upper:
            self.top.insert(pya.DCellInstArray(self.upper.cell_index(), pya.DTrans(pya.DTrans.M0, 0, mirror)))
        for k, net in enumerate(order):
            y = base + k * TRACK_PITCH
            xs = [x for name, x, _, _ in self.stubs if name == net]
            for name, x, y0, upper in self.stubs:
                if name == net and upper:
                    self.rect(METAL4, x - 0.145, y - 0.145, x + 0.145, mirror - y0 + 0.145)
                    self.via(VIA3, x, y)
                elif name == net:
                    self.rect(METAL2, x - 0.145, y0 - 0.145, x + 0.145, y + 0.145)
                    self.via(VIA2, x, y)
            left, right = min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 2.0)
            self.rect(METAL3, left, y - 0.2, right, y + 0.2)
            if net in self.ports:
                self.top.shapes(self.layer(METAL3_TEXT)).insert(pya.DText(net, left + 0.2, y))

    def save(self):
        self.layout.write(f'{out}/{self.name}.gds')


def gyrail_sink():
    block = Block('gyrail_sink')

    # cascodes and bleed
    block.mos('xmcm1c')
    block.mos('xmblc')
    block.mos('xmbl')
    block.mos('xmcm2c')
    block.mos('xsw')

    # MCM1 unit inside its 15-unit leg, dummies at both ends
    block.mos('xmcm2', 1, dummy='VSS')
    block.mos('xmcm2', 8)
    block.mos('xmcm1', 1)
    block.mos('xmcm2', 14)
    block.mos('xmcm1', 1)
    block.mos('xmcm2', 8)
    block.mos('xmcm2', 1, dummy='VSS')
    block.mos('xmbhc')
    block.mos('xmbh')

    block.tracks(['VSS', 'F', 'VBN', 'VBNH', 'VBNC', 'VBNB', 'HI_H', 'S1', 'S2', 'S3', 'S4', 'S6'])
    return block


def gyrail_fvf():
    block = Block('gyrail_fvf')

    # MCG1 unit in the middle of its bank
    block.mos('xmcg1b', 1, dummy='VSNS')
    block.mos('xmcg1b', 7)
    block.mos('xmcg1')
    block.mos('xmcg1b', 8)
    block.mos('xmcg1b', 1, dummy='VSNS')
    block.mos('xswb')

    # MSINK unit in the middle of its bank
    block.mos('xmskb', 1, dummy='VCORE')
    block.mos('xmskb', 7)
    block.mos('xmsk')
    block.mos('xmskb', 8)
    block.mos('xmskb', 1, dummy='VCORE')
    block.mos('xhip')

    block.mos('xhin')
    block.mos('xswk')
    block.mos('xmcg2')

    block.tracks(['VSS', 'VSNS', 'VCORE', 'VAMP', 'F', 'D', 'VBC', 'HI_H', 'HIB', 'B1', 'B2'])
    return block


def gyrail_ea():
    block = Block('gyrail_ea')

    # input pair, common centroid in the TAIL well
    block.mos('xinp', 1, dummy='TAIL')
    for name in ('xinp', 'xinn', 'xinn', 'xinp', 'xinp', 'xinn', 'xinn', 'xinp'):
        block.mos(name, 1)
    block.mos('xinp', 1, dummy='TAIL')

    # folding sink stacks, common centroid
    block.stacks('xs1', 'xs2', 'abcdefgh', 'VSS')
    block.mos('xss1')
    block.mos('xss2')

    # folding boost stacks, common centroid
    block.stacks('xb1', 'xb2', 'abcdefgh', 'VSS')
    block.mos('xbs1')
    block.mos('xbs2')
    block.mos('xfc1')
    block.mos('xfc2')

    block.mim('xc1', 4)
    block.fold()

    # enable and tail
    block.mos('xinvp')
    block.mos('xinvn')
    block.mos('xoff')
    block.mos('xts')
    block.mos('xt1')
    block.mos('xt2')
    block.mos('xtc')
    block.mos('xsinvp')
    block.mos('xsinvn')
    block.mos('xtb1')
    block.mos('xtb2')
    block.mos('xtbc')
    block.mos('xtbs')

    # PMOS load stacks, common centroid
    block.stacks('xm1', 'xm2', 'abcd', 'VIN')

    # load boost stacks, common centroid, and their switches
    block.stacks('xn1', 'xn2', 'abcd', 'VIN')
    block.mos('xn1s')
    block.mos('xn2s')
    block.mos('xq1')
    block.mos('xq2')

    # wind-up clamp
    block.mos('xclb')
    block.mos('xclr')
    block.mos('xclc')
    block.mos('xcld')
    block.mos('xclm1')
    block.mos('xclm2')
    block.mos('xclp')
    block.mos('xclo')
    block.mos('xclm3')
    block.mim('xdbp', 1)
    block.mim('xdbc', 1)

    block.tracks(['VSS', 'VIN', 'EN_H', 'ENB', 'SEGL_H', 'SEGLB', 'VBP', 'VBPC', 'VBNA', 'VBNC',
                  'T0', 'T1', 'T2', 'TB1', 'TB2', 'TB3', 'TAIL', 'VREF', 'VFB', 'FOLD1', 'FOLD2',
                  'S1A', 'S1B', 'S1C', 'S1D', 'S1E', 'S1F', 'S1G', 'SINK1',
                  'S2A', 'S2B', 'S2C', 'S2D', 'S2E', 'S2F', 'S2G', 'SINK2',
                  'BOOST1', 'B1A', 'B1B', 'B1C', 'B1D', 'B1E', 'B1F', 'B1G',
                  'BOOST2', 'B2A', 'B2B', 'B2C', 'B2D', 'B2E', 'B2F', 'B2G',
                  'MIRG', 'M1A', 'M1B', 'M1C', 'P1', 'M2A', 'M2B', 'M2C', 'P2',
                  'N1S', 'N1A', 'N1B', 'N1C', 'N2S', 'N2A', 'N2B', 'N2C',
                  'VAMP', 'VCORE', 'CX', 'CY', 'CG'])
    return block


def gyrail_bias():
    block = Block('gyrail_bias')

    # enable and range inverters, hold-offs
    block.mos('xinvp')
    block.mos('xinvn')
    block.mos('xhinvp')
    block.mos('xhinvn')
    for name in ('xoffn', 'xoffa', 'xoffc', 'xoffh', 'xnbo'):
        block.mos(name)
    block.mos('xoffp')
    block.mos('xpbo')

    # reference diode between the two VBN legs
    block.mos('xref', dummy='VSS')
    block.mos('xn1')
    block.mos('xref')
    block.mos('xn2')
    block.mos('xref', dummy='VSS')
    block.resistor('xgate')

    # NMOS diodes and the rest
    block.mos('xnad', dummy='VSS')
    for name in ('xnad', 'xnhd', 'xnbd', 'xn9'):
        block.mos(name)
    block.mos('xnad', dummy='VSS')
    for name in ('xs5', 'xncd', 'xcd1', 'xcd2', 'xcd1h', 'xcd2h', 'xs6d', 'xs6'):
        block.mos(name)

    block.fold()

    # PMOS legs on VBP around their diode
    block.mos('xpd', dummy='VIN')
    for name in ('xp3', 'xp4', 'xp5', 'xpd', 'xp6', 'xp7', 'xp8'):
        block.mos(name)
    block.mos('xpd', dummy='VIN')
    for name in ('xp4c', 'xp5c', 'xp6c', 'xs8', 'xpcd', 'xpbd', 'xp6h', 'xp6hc'):
        block.mos(name)

    block.tracks(['VSS', 'VIN', 'EN_H', 'ENB', 'HI_H', 'HIB', 'IBIAS', 'VBN', 'VBP', 'VBPC', 'VBNC',
                  'VBNA', 'VBC', 'VBNH', 'VBNB', 'VBPB', 'P4', 'P5', 'P5C', 'P6', 'C1', 'P8',
                  'P6H', 'P6HC', 'C1H', 'SH'])
    return block


def gyrail_gdrv():
    block = Block('gyrail_gdrv')

    # fold load MPI inside its mirror MPM
    block.mos('xmpi', 1, dummy='VIN')
    for name in ('xmpm1', 'xmpm2', 'xmpm3', 'xmpi', 'xmpi', 'xmpm3', 'xmpm2', 'xmpm1'):
        block.mos(name, 1)
    block.mos('xmpi', 1, dummy='VIN')
    block.mos('xbld')
    block.mos('xbhc')
    block.mos('xhc')
    block.resistor('xlr', 8)
    block.mos('xbln')
    block.mos('xbhw')
    block.mos('xbhs')

    # driver input diode MNI among its drivers, all 0.5 um fingers
    block.mos('xmni', 1, dummy='VSS')
    block.mos('xmndl', 54)
    block.mos('xmnib', 7)
    block.mos('xmnds', 1)
    block.mos('xmni')
    block.mos('xmnds', 1)
    block.mos('xmnib', 8)
    block.mos('xmndl', 54)
    block.mos('xmni', 1, dummy='VSS')
    block.mim('xcr', 1)
    # CC in six tall units: the kit allows 5625 um2 in one MIM device
    block.mim('xcc', 6, 3)
    block.fold()

    # cascodes and switches; the hand-over bank beside the small driver's
    # cascode, in the shorter row, so that the tracks keep their length
    block.mos('xmndc')
    block.mos('xmndsc')
    block.mos('xmndb')
    block.mos('xswl')
    block.mos('xswn')
    block.mos('xsws')
    block.mos('xswsl')
    block.mos('xswb1')
    block.mos('xswb2')

    # inverters and the slow gate
    for name in ('xisp', 'xisn', 'xilp', 'xiln', 'xihp', 'xihn', 'xirs', 'xirp', 'xirn'):
        block.mos(name)

    # gate loads, the CC switch to F and the plate hold, D's AC load
    block.mos('xmpds')
    block.mos('xmpdl')
    block.mos('xccs')
    block.mos('xhs')
    block.mos('xhk')
    block.resistor('xrgs', 20)
    block.resistor('xrgl')
    block.resistor('xccr')
    block.mim('xlc', 4)

    # D and NI, the fast loop's slowest nodes, each between quiet tracks: beside
    # each other their 14 fF of coupling cost 4 deg at 100 pF
    block.tracks(['VSS', 'D', 'VIN', 'NI', 'VBN', 'PG_L', 'SEGL_H', 'PG_S', 'SOFF_H', 'VCORE', 'HI_H',
                  'DL', 'SL', 'CCB', 'SEGLB', 'CCR', 'SEGLR', 'F', 'SEGLS', 'HOLD', 'VBP', 'LR',
                  'VBPB', 'VBC', 'VBNB', 'NB', 'SS', 'SOFFB', 'DSC', 'BH', 'BC', 'HIB', 'VBPC', 'SB1', 'SB2'])
    return block


def plot(name, box, folder):
    view = pya.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(f'{out}/{name}.gds', True)
    view.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    view.max_hier()
    view.zoom_fit()
    width = 900
    height = max(200, min(900, int(width * box.height() / box.width())))
    view.save_image(f'{folder}/layout_{name}.png', width, height)


os.makedirs(out, exist_ok=True)
for build in (gyrail_sink, gyrail_fvf, gyrail_ea, gyrail_bias, gyrail_gdrv):
    block = build()
    block.save()
    if 'plots' in globals():
        plot(block.name, block.top.dbbox(), os.path.join(root, plots))
