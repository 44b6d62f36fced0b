import pya

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('bias')


def layer(number, datatype=0):
    return layout.layer(number, datatype)


POLY = layer(5)
CONT = layer(6)
METAL1 = layer(8)
METAL1_TEXT = layer(8, 25)
VIA1 = layer(19)
METAL2 = layer(10)
VIA2 = layer(29)
METAL3 = layer(30)
NWELL = layer(31)
THICK_OXIDE = layer(44)


def rect(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    cell = layout.create_cell(name, 'SG13_dev', {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f'no PCell {name} in SG13_dev, KLAYOUT_PATH must point to the kit')
    return cell


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(x, y):
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(text, x, y):
    top.shapes(METAL1_TEXT).insert(pya.DText(text, pya.DTrans(x, y)))


# metal2 tracks of the device column
tracks = {'stk2': 2.0, 'rtop': 3.0, 'ctr': 4.0, 'nbias': 5.0, 'pbias': 6.0,
          'skick': 7.0, 'dsum': 8.0, 'dacref': 9.0, 'ctop': 10.0}
track_points = {net: [] for net in tracks}


def to_track(net, x, y):
    via1(x, y)
    track_points[net].append(y)


def across(net, x, y):
    via1(x, y)
    via2(x, y)
    via2(column_x + tracks[net], y)
    rect(METAL3, x, y - 0.2, column_x + tracks[net], y + 0.2)
    track_points[net].append(y)


class Mos:
    def __init__(self, kind, w, l, trans):
        self.w, self.l, self.trans = w, l, trans
        place(pcell(kind, w=f'{w}u', l=f'{l}u', ng=1), trans)

        # gate contacts on a poly strip above the channel
        contacts = []
        x = 0.6
        while x + 0.16 <= l + 0.08:
            contacts.append(x)
            x += 1.0
        self.local(POLY, 0.34, w, l + 0.34, w + 0.55)
        for x in contacts:
            self.local(CONT, x, w + 0.32, x + 0.16, w + 0.48)
        self.gate = self.local(METAL1, 0.55, w + 0.25, max(l + 0.13, contacts[-1] + 0.21), w + 0.65)
        self.source = self.box(0.07, 0, 0.23, w)
        self.drain = self.box(l + 0.45, 0, l + 0.61, w)

    def box(self, x1, y1, x2, y2):
        return self.trans * pya.DBox(x1, y1, x2, y2)

    def local(self, target, x1, y1, x2, y2):
        shape = self.box(x1, y1, x2, y2)
        top.shapes(target).insert(shape)
        return shape

    def tie_gate(self, side):
        if side == 'source':
            self.local(METAL1, 0.07, self.w - 0.2, 0.6, self.w + 0.65)
        else:
            self.local(METAL1, self.l + 0.08, self.w - 0.2, self.l + 0.61, self.w + 0.65)


class Column:
    def __init__(self, x, y, tap_left, tap_right):
        self.x, self.y = x, y
        self.tap_left, self.tap_right = tap_left, tap_right

    def add(self, kind, w, l, drain, gate, source):
        device = Mos(kind, w, l, pya.DTrans(self.x, self.y))
        bottom, top_ = self.y, self.y + w
        if source == 'tap':
            rect(METAL1, self.tap_left, bottom + 0.1, device.source.right, bottom + 0.5)
        else:
            self.strap(device.source, source, bottom + 0.3)
        if drain == 'tap':
            rect(METAL1, device.drain.left, top_ - 0.5, self.tap_right, top_ - 0.1)
        else:
            self.strap(device.drain, drain, top_ - 0.3)
        if gate == 'tap':
            device.tie_gate('source')
        else:
            self.strap(device.gate, gate, device.gate.center().y)
        self.y += w + 1.2
        return device

    def strap(self, terminal, net, y):
        x = self.x + tracks[net]
        rect(METAL1, min(x - 0.2, terminal.left), y - 0.2, max(x + 0.2, terminal.right), y + 0.2)
        to_track(net, x, y)


# resistor array, branch (t) and core (c) strips interleaved between dummies
# the core strips end beside branch bodies, and Sal.d keeps their heads off the next
# salicide block, so the blocks are drawn apart and Sal.b sets the pitch
pattern = 'd' + 'tctct' * 5 + 'd'
pitch = 1.85
array_x = 2.5
core_bottom = 33.0
long_strip = pcell('rppd', w='1u', l='200u', b=0)
short_strip = pcell('rppd', w='1u', l='134u', b=0)
strips = []
for index, kind in enumerate(pattern):
    x = array_x + index * pitch
    bottom = core_bottom if kind == 'c' else 0.0
    length = 134.0 if kind == 'c' else 200.0
    place(short_strip if kind == 'c' else long_strip, pya.DTrans(x, bottom))
    strips.append((kind, x, bottom, bottom + length))


def pad(strip, end):
    _, x, bottom, top_ = strip
    y = top_ + 0.13 if end == 'top' else bottom - 0.43
    return pya.DBox(x + 0.02, y, x + 0.98, y + 0.3)


# serpentine from the bottom pad of the rightmost strip
def chain(kind):
    members = [strip for strip in reversed(strips) if strip[0] == kind]
    for number, (first, second) in enumerate(zip(members, members[1:])):
        end = 'top' if number % 2 == 0 else 'bottom'
        a, b = pad(first, end), pad(second, end)
        rect(METAL1, b.left, a.bottom, a.right, a.top)
    last_end = 'top' if len(members) % 2 == 1 else 'bottom'
    return pad(members[0], 'bottom'), pad(members[-1], last_end)


array_left_tap = array_x - 2.5
array_right_tap = array_x + len(pattern) * pitch + 1.2
place(pcell('ptap1', w='1u', l='203u'), pya.DTrans(array_left_tap, -2.5))
place(pcell('ptap1', w='1u', l='203u'), pya.DTrans(array_right_tap, -2.5))

ctr_pad, branch_end = chain('t')
rtop_pad, core_end = chain('c')
rect(METAL1, array_left_tap + 0.1, branch_end.bottom, branch_end.right, branch_end.top)
rect(METAL1, array_left_tap + 0.1, core_end.bottom, core_end.right, core_end.top)
for kind, x, bottom, top_ in strips:
    if kind == 'd':
        tap = array_left_tap + 0.1 if x < array_x + 1 else array_right_tap + 0.9
        for end in ('top', 'bottom'):
            end_pad = pad((kind, x, bottom, top_), end)
            rect(METAL1, tap, end_pad.bottom, end_pad.center().x, end_pad.top)

# device column
column_x = array_right_tap + 5.0
tap_left = column_x - 2.0
tap_right = column_x + 22.68
nmos = Column(column_x, 0.0, tap_left + 0.1, tap_right + 0.9)

# k:1 group in common centroid, start-up copy split to both ends
nmos.add('nmosHV', 4, 20, 'tap', 'tap', 'tap')
nmos.add('nmosHV', 2, 20, 'skick', 'nbias', 'tap')
nmos.add('nmosHV', 4, 20, 'pbias', 'nbias', 'rtop')
nmos.add('nmosHV', 4, 20, 'pbias', 'nbias', 'rtop')
nmos.add('nmosHV', 4, 20, 'nbias', 'nbias', 'tap')
nmos.add('nmosHV', 4, 20, 'pbias', 'nbias', 'rtop')
nmos.add('nmosHV', 4, 20, 'pbias', 'nbias', 'rtop')
nmos.add('nmosHV', 2, 20, 'skick', 'nbias', 'tap')
nmos.add('nmosHV', 4, 20, 'tap', 'tap', 'tap')

# reference sink mirror, each side split in two
nmos.add('nmosHV', 2, 20, 'dsum', 'dsum', 'tap')
nmos.add('nmosHV', 2, 20, 'dacref', 'dsum', 'tap')
nmos.add('nmosHV', 2, 20, 'dacref', 'dsum', 'tap')
nmos.add('nmosHV', 2, 20, 'dsum', 'dsum', 'tap')
nmos.add('nmosHV', 2, 20, 'tap', 'tap', 'tap')

# kick and follower
nmos.add('nmosHV', 4, 2, 'pbias', 'skick', 'tap')
nmos.add('nmosHV', 4, 20, 'ctop', 'stk2', 'ctr')

# gate stack, both drawn mirrored so that their shared node is one short strap
stack_y = nmos.y
upper = Mos('nmosHV', 20, 4, pya.DTrans(pya.DTrans.M90, column_x + 4.68, stack_y))
lower = Mos('nmosHV', 20, 4, pya.DTrans(pya.DTrans.M90, column_x + 10.68, stack_y))
upper.tie_gate('drain')
lower.tie_gate('drain')
x = column_x + tracks['stk2']
rect(METAL1, upper.drain.left, stack_y + 19.0, x + 0.2, stack_y + 19.4)
to_track('stk2', x, stack_y + 19.2)
rect(METAL1, upper.source.left, stack_y + 10.0, lower.drain.right, stack_y + 10.4)
rect(METAL1, lower.source.left, stack_y + 0.1, tap_right + 0.9, stack_y + 0.5)
nmos_top = stack_y + 20.65

place(pcell('ptap1', w='1u', l=f'{nmos_top + 3.5:.2f}u'), pya.DTrans(tap_left, -2.5))
place(pcell('ptap1', w='1u', l=f'{nmos_top + 3.5:.2f}u'), pya.DTrans(tap_right, -2.5))

# pbias copies in common centroid about the constant-gm copy
pmos_bottom = nmos_top + 4.5
pmos = Column(column_x, pmos_bottom, tap_left + 0.1, tap_right + 0.9)
pmos.add('pmosHV', 2, 20, 'tap', 'tap', 'tap')
pmos.add('pmosHV', 2, 20, 'stk2', 'pbias', 'tap')
pmos.add('pmosHV', 2, 20, 'nbias', 'pbias', 'tap')
pmos.add('pmosHV', 2, 20, 'pbias', 'pbias', 'tap')
pmos.add('pmosHV', 1, 21, 'dsum', 'pbias', 'tap')
pmos.add('pmosHV', 2, 20, 'pbias', 'pbias', 'tap')
pmos.add('pmosHV', 2, 20, 'nbias', 'pbias', 'tap')
pmos.add('pmosHV', 2, 20, 'stk2', 'pbias', 'tap')
pmos.add('pmosHV', 2, 20, 'tap', 'tap', 'tap')
pmos.add('pmosHV', 1.6, 20, 'dsum', 'ctop', 'tap')
pmos.add('pmosHV', 20, 20, 'ctop', 'ctop', 'tap')
pmos_top = pmos.y - 0.55
well_bottom = pmos_bottom - 1.5
well_top = pmos_top + 1.5
place(pcell('ntap1', w='1u', l=f'{well_top - well_bottom - 1.6:.2f}u'), pya.DTrans(tap_left, well_bottom + 0.8))
place(pcell('ntap1', w='1u', l=f'{well_top - well_bottom - 1.6:.2f}u'), pya.DTrans(tap_right, well_bottom + 0.8))
rect(NWELL, tap_left - 0.8, well_bottom, tap_right + 1.8, well_top)

# start-up pair, upright beside the pmos column
startup_tap = tap_right + 3.0
startup_top = pmos_top
startup_bottom = startup_top - 101.5
diode_x = startup_tap + 3.2
switch_x = diode_x + 2.0
diode = Mos('pmosHV', 0.5, 100, pya.DTrans(pya.DTrans.R90, diode_x, startup_bottom))
switch = Mos('pmosHV', 0.5, 100, pya.DTrans(pya.DTrans.M135, switch_x, startup_bottom + 100.68))
place(pcell('ntap1', w='1u', l=f'{startup_top - startup_bottom:.2f}u'), pya.DTrans(startup_tap, startup_bottom))
rect(NWELL, startup_tap - 0.8, startup_bottom - 0.8, switch_x + 1.0, well_top)
rect(NWELL, tap_right, well_bottom, startup_tap, well_top)

# sup above both gate strips
sup_y = startup_bottom + 100.45
rect(METAL1, diode.gate.left, diode.gate.top - 0.2, diode.gate.right, sup_y + 0.4)
rect(METAL1, diode.gate.left, sup_y, switch.source.right, sup_y + 0.4)
rect(METAL1, startup_tap + 0.1, startup_bottom - 0.2, diode.source.right, startup_bottom + 0.23)
rect(METAL1, switch.drain.left, startup_bottom - 0.6, switch.drain.right, startup_bottom + 0.23)
across('skick', switch.drain.center().x, startup_bottom - 0.35)
across('stk2', switch.gate.center().x, nmos_top - 3.0)

# resistor ends
rect(METAL1, ctr_pad.left, ctr_pad.bottom - 0.4, ctr_pad.right, ctr_pad.top)
across('ctr', ctr_pad.center().x, ctr_pad.bottom - 0.15)
rect(METAL1, rtop_pad.left, rtop_pad.bottom - 0.4, rtop_pad.right, rtop_pad.top)
across('rtop', rtop_pad.center().x, rtop_pad.bottom - 0.15)

# ports at the top edge
port_y = well_top + 3.0
for net in ('nbias', 'pbias', 'dacref'):
    x = column_x + tracks[net]
    to_track(net, x, port_y)
    label(net, x, port_y)

for net, points in track_points.items():
    x = column_x + tracks[net]
    rect(METAL2, x - 0.2, min(points) - 0.2, x + 0.2, max(points) + 0.2)

# supply rails, labelled
rect(METAL1, array_left_tap, -4.5, tap_right + 1.0, -2.0)
rect(METAL1, tap_left, well_top + 0.5, startup_tap + 1.0, well_top + 1.5)
rect(METAL1, tap_left + 0.1, well_bottom + 0.8, tap_left + 0.9, well_top + 1.0)
rect(METAL1, tap_right + 0.1, well_bottom + 0.8, tap_right + 0.9, well_top + 1.0)
rect(METAL1, startup_tap + 0.1, startup_bottom, startup_tap + 0.9, well_top + 1.0)
label('vss', array_left_tap + 2.0, -3.25)
label('vdd', tap_left + 2.0, well_top + 1.0)

# one thick oxide region, because the PCells' own borders end closer than TGO.e allows
rect(THICK_OXIDE, tap_left - 0.7, -3.5, switch_x + 1.0, well_top + 0.5)

bbox = top.dbbox()
print(f'bias: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2')
layout.write(output)
