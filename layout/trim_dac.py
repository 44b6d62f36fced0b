import pya

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('trim_dac')

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
THICK_OXIDE = layout.layer(44, 0)
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0)}
TEXT = {1: layout.layer(8, 25), 2: layout.layer(10, 25)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0)}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def line(level, x1, y1, x2, y2):
    rect(METAL[level], min(x1, x2) - 0.2, min(y1, y2) - 0.2, max(x1, x2) + 0.2, max(y1, y2) + 0.2)


def via(level, x, y):
    rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (level, level + 1):
        rect(METAL[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(level, net, x, y):
    top.shapes(TEXT[level]).insert(pya.DText(net, pya.DTrans(x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, 'SG13_dev', {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f'no PCell {name} in SG13_dev, KLAYOUT_PATH must point to the kit')
    return cell


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# common centroid about the centre unit of an odd grid; each entry pairs a cell in the lower
# half (row-major) with its mirror through the centre, and the groups are interleaved in
# proportion to their size so that every group spans the array
def arrangement(rows, columns, centre, pairs):
    half = rows * columns // 2
    if sum(count for _, count in pairs) != half:
        raise RuntimeError(f'{rows} x {columns} grid needs {half} pairs')
    grid = [[None] * columns for _ in range(rows)]
    grid[rows // 2][columns // 2] = centre
    placed = [0] * len(pairs)
    for index in range(half):
        choice = max(range(len(pairs)), key=lambda k: pairs[k][1] * (index + 1) / half - placed[k])
        placed[choice] += 1
        first, second = pairs[choice][0]
        row, column = divmod(index, columns)
        grid[row][column] = first
        grid[rows - 1 - row][columns - 1 - column] = second
    return grid


# metal2 routing channel between the steering rows, one horizontal slot per net or group of
# nets whose spans never meet
class Channel:
    def __init__(self, bottom, pitch, slots):
        self.y = {slot: bottom + index * pitch for index, slot in enumerate(slots)}
        self.points = {}

    def slot(self, net):
        if net in ('trim5', 'sign_n'):
            return 'enable'
        if net[:3] in ('src', 'snk'):
            return 'node' + net[3:]
        for local in ('select', 'stack', 'deselect'):
            if net.startswith(local):
                return local
        return net

    def connect(self, net, x):
        self.points.setdefault(net, []).append(x)
        return self.y[self.slot(net)]

    def finish(self):
        spans = {}
        for net, points in self.points.items():
            spans.setdefault(self.slot(net), []).append((min(points) - 0.2, max(points) + 0.2, net))
        for slot, segments in spans.items():
            segments.sort()
            for (_, right, net), (left, _, other) in zip(segments, segments[1:]):
                if left - right < 0.25:
                    raise RuntimeError(f'{net} and {other} meet on channel slot {slot}')
            for left, right, _ in segments:
                rect(METAL[2], left, self.y[slot] - 0.2, right, self.y[slot] + 0.2)


# a stack of equal devices with a tie strip between every two, each drawn source left, drain
# right and gate strip on top, with one metal2 track per net over the channels
class Column:
    def __init__(self, device, width, length, x, y, tracks, base=True, span=None):
        self.device, self.width, self.length = device, width, length
        self.tie_kind = 'ptap1' if device == 'nmosHV' else 'ntap1'

        # pSD of a substrate tie keeps 0.4 um from an nmos gate, nBuLay of a well tie 0.5 um from P+
        self.below = 0.45 if device == 'nmosHV' else 0.8
        self.right = length + 1.18 if span is None else span - 1.5
        self.x, self.bottom = x, y
        self.tracks = {net: (x + offset, []) for net, offset in tracks.items()}
        self.y = y
        if base:
            self.tie()
        else:
            self.y += 1.0

    def tie(self):
        place(pcell(self.tie_kind, w=f'{self.right + 1.5:.2f}u', l='1u'), pya.DTrans(self.x - 1.5, self.y))
        self.y += 1.0

    def via(self, net, y):
        x, points = self.tracks[net]
        rect(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(METAL[1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        rect(METAL[2], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        points.append(y)

    def terminal(self, net, left, right, y, tie_top, bottom):
        if net == 'tie':
            rect(METAL[1], left, tie_top - 0.3, right, bottom + 0.3)
            return
        x = self.tracks[net][0]
        rect(METAL[1], min(left, x - 0.2), y - 0.2, max(right, x + 0.2), y + 0.2)
        self.via(net, y)

    def add(self, drain, gate, source):
        w, l, x = self.width, self.length, self.x
        tie_top = self.y
        y = self.y + self.below
        place(pcell(self.device, w=f'{w}u', l=f'{l}u', ng=1), pya.DTrans(x, y))

        # gate contacts on a poly strip above the channel
        rect(POLY, x + 0.34, y + w, x + l + 0.34, y + w + 0.55)
        contacts = [x + 0.6 + step for step in range(int(l - 0.67) + 1)]
        for contact in contacts:
            rect(CONT, contact, y + w + 0.32, contact + 0.16, y + w + 0.48)
        rect(METAL[1], x + 0.55, y + w + 0.25, max(x + l + 0.13, contacts[-1] + 0.21), y + w + 0.65)

        self.terminal(source, x + 0.07, x + 0.23, y + 0.3, tie_top, y)
        self.terminal(drain, x + l + 0.45, x + l + 0.61, y + w - 0.3, tie_top, y)
        if gate == 'tie':
            rect(METAL[1], x + 0.07, y + w - 0.2, x + 0.6, y + w + 0.65)
        else:
            self.via(gate, y + w + 0.45)
        self.y = y + w + 0.9
        self.tie()

    def finish(self):
        rect(METAL[1], self.x - 1.5, self.bottom + 0.03, self.x - 0.8, self.y - 0.03)

        # every track runs down to the base tie and drops to the channel on metal3
        base = self.bottom + 0.5
        for net, (x, points) in self.tracks.items():
            if points:
                rect(METAL[2], x - 0.2, base - 0.2, x + 0.2, max(points) + 0.2)
                via(2, x, base)
                y = channel.connect(net, x)
                line(3, x, base, x, y)
                via(2, x, y)


# a row of small devices beside the channel; local y runs from the tie side into the channel,
# so the row above the channel is mirrored, and every terminal but the supply drops straight
# into its channel slot on metal1
class Row:
    def __init__(self, device, y, mirrored, supply):
        self.device, self.y, self.mirrored, self.supply = device, y, mirrored, supply
        self.gap = 0.45 if device == 'nmosHV' else 0.8

    def trans(self, x):
        return pya.DTrans(pya.DTrans.M0 if self.mirrored else pya.DTrans.R0, x, self.y)

    def local(self, layer, x, x1, y1, x2, y2):
        top.shapes(layer).insert(self.trans(x) * pya.DBox(x1, y1, x2, y2))

    def depth(self, y):
        return self.y - y if self.mirrored else y - self.y

    def stub(self, x, net, left, right, start):
        if net == self.supply:
            self.local(METAL[1], x, left, -self.gap - 0.3, right, 0.3)
            return
        y = channel.connect(net, x + (left + right) / 2)
        self.local(METAL[1], x, left, start, right, self.depth(y))
        via(1, x + (left + right) / 2, y)

    def add(self, x, w, l, drain, gate, source):
        place(pcell(self.device, w=f'{w}u', l=f'{l}u', ng=1), self.trans(x))
        self.local(POLY, x, 0.34, w, l + 0.34, w + 0.55)
        contacts = [0.6 + step for step in range(int(l - 0.67) + 1)]
        for contact in contacts:
            self.local(CONT, x, contact, w + 0.32, contact + 0.16, w + 0.48)
        self.local(METAL[1], x, 0.55, w + 0.25, max(l + 0.13, contacts[-1] + 0.21), w + 0.65)
        middle = l / 2 + 0.34
        self.stub(x, source, 0.07, 0.23, w - 0.3)
        self.stub(x, drain, l + 0.45, l + 0.61, w - 0.3)
        self.stub(x, gate, middle - 0.1, middle + 0.1, w + 0.5)
        return x + l + 1.2


# vertical plan
rail_bottom = 0.0
tie_row = 0.5
nmos_row_y = tie_row + 1.45
slots = ['stack', 'trim0', 'trim1', 'trim2', 'trim3', 'trim4', 'enable', 'select', 'deselect',
         'in', 'dump', 'node0', 'node1', 'node2', 'node3', 'node4', 'ngate', 'dacref']
channel = Channel(nmos_row_y + 1.95, 0.8, slots)
channel_top = max(channel.y.values())

# the pmos row is aligned at its tie side, so the dump diode's gate strip sets the clearance
pmos_row_y = channel_top + 0.6 + 1.5 + 0.65
well_tie = pmos_row_y + 0.8
well_top = well_tie + 1.0 + 0.8
nmos_base = well_top + 1.0

# pmos array: 77 reference, 8 fold and 31 source units with 9 inner dummies in 25 x 5, the
# lsb unit at the centre, one reference unit paired with a dummy because 77 is odd
unit_p = {'xref': ('dacref', 'dacref', 'tie'), 'xfold': ('ngate', 'dacref', 'tie'), 'dummy': ('tie', 'tie', 'tie')}
unit_n = {'xndio': ('ngate', 'ngate', 'tie'), 'dummy': ('tie', 'tie', 'tie')}
for bit in range(5):
    unit_p[f'src{bit}'] = (f'src{bit}', 'dacref', 'tie')
    unit_n[f'snk{bit}'] = (f'snk{bit}', 'ngate', 'tie')

pmos_grid = arrangement(25, 5, 'src0', [
    (('src4', 'src4'), 8), (('src3', 'src3'), 4), (('src2', 'src2'), 2), (('src1', 'src1'), 1),
    (('xfold', 'xfold'), 4), (('xref', 'xref'), 38), (('xref', 'dummy'), 1), (('dummy', 'dummy'), 4)])
nmos_grid = arrangement(13, 3, 'snk0', [
    (('snk4', 'snk4'), 8), (('snk3', 'snk3'), 4), (('snk2', 'snk2'), 2), (('snk1', 'snk1'), 1),
    (('xndio', 'xndio'), 4)])

# the well ties of neighbouring pmos columns abut, because nBuLay pieces of one net must
# otherwise keep 1.5 um apart (NBL.b)
pitch = 21.0
pmos_x = 3.0
pmos_tracks = {'dacref': 2, 'ngate': 4, 'src0': 6, 'src1': 8, 'src2': 10, 'src3': 12, 'src4': 14}
pmos_columns = []
for index in range(7):
    column = Column('pmosHV', 2.83, 17, pmos_x + index * pitch, well_tie, pmos_tracks, base=False, span=pitch)
    names = ['dummy'] * 25 if index in (0, 6) else [pmos_grid[row][index - 1] for row in range(25)]
    for name in ['dummy'] + names + ['dummy']:
        column.add(*unit_p[name])
    column.finish()
    pmos_columns.append(column)
pmos_right = pmos_columns[-1].x + pmos_columns[-1].right
pmos_top = pmos_columns[-1].y

nmos_x = pmos_right + 0.8 + 2.0 + 1.5
nmos_tracks = {'ngate': 2, 'snk0': 4, 'snk1': 6, 'snk2': 8, 'snk3': 10, 'snk4': 12}
nmos_columns = []
for index in range(5):
    column = Column('nmosHV', 8.5, 17, nmos_x + index * pitch, nmos_base, nmos_tracks)
    names = ['dummy'] * 13 if index in (0, 4) else [nmos_grid[row][index - 1] for row in range(13)]
    for name in ['dummy'] + names + ['dummy']:
        column.add(*unit_n[name])
    column.finish()
    nmos_columns.append(column)
nmos_right = nmos_columns[-1].x + nmos_columns[-1].right
nmos_top = nmos_columns[-1].y

# steering cells, each a nand of enable and bit, its inverter and the two switches, with the
# nmos devices beside the pmos ones so that no two stubs share an x
pmos_row = Row('pmosHV', pmos_row_y, True, 'vdd')
nmos_row = Row('nmosHV', nmos_row_y, False, 'vss')
step = 2.4


def steer(x, node, enable, bit, index):
    select, stack, deselect = f'select{index}', f'stack{index}', f'deselect{index}'
    pmos_row.add(x, 0.5, 1, select, enable, 'vdd')
    pmos_row.add(x + step, 0.5, 1, select, bit, 'vdd')
    pmos_row.add(x + 2 * step, 0.5, 1, deselect, select, 'vdd')
    pmos_row.add(x + 3 * step, 0.5, 1, 'in', select, node)
    pmos_row.add(x + 4 * step, 0.5, 1, 'dump', deselect, node)
    nmos_row.add(x + 5 * step, 0.5, 1, select, enable, stack)
    nmos_row.add(x + 6 * step, 0.5, 1, stack, bit, 'vss')
    nmos_row.add(x + 7 * step, 0.5, 1, deselect, select, 'vss')


steer_pitch = 20.0
for bit in range(5):
    steer(4.0 + bit * steer_pitch, f'src{bit}', 'trim5', f'trim{bit}', bit)

# sign inverter, both devices at one x because their stubs meet on the same slots
sign_x = pmos_right - 1.0
pmos_row.add(sign_x, 0.5, 1, 'sign_n', 'trim5', 'vdd')
nmos_row.add(sign_x, 0.5, 1, 'sign_n', 'trim5', 'vss')

for bit in range(5):
    steer(nmos_x + bit * steer_pitch, f'snk{bit}', 'sign_n', f'trim{bit}', 5 + bit)

# dump diode at the end of the pmos row
dump_x = nmos_x + 5 * steer_pitch
row_right = pmos_row.add(dump_x, 1.5, 12, 'dump', 'dump', 'vdd')

# standing sink beside the nmos array, ten fingers on a ptap base
stand_x = nmos_right + 2.0 + 1.5
stand_y = nmos_base + 1.45
stand_right = stand_x + 24.1
place(pcell('nmosHV', w='150u', l='2u', ng=10), pya.DTrans(stand_x, stand_y))
place(pcell('ptap1', w=f'{24.1 + 3.0:.2f}u', l='1u'), pya.DTrans(stand_x - 1.5, nmos_base))
rect(POLY, stand_x + 0.34, stand_y + 15.1, stand_x + 23.76, stand_y + 15.7)
for finger in range(10):
    centre = stand_x + 1.34 + 2.38 * finger
    rect(CONT, centre - 0.08, stand_y + 15.34, centre + 0.08, stand_y + 15.5)
rect(METAL[1], stand_x + 0.55, stand_y + 15.22, stand_x + 23.55, stand_y + 15.62)
for strip in range(11):
    left = stand_x + 0.07 + 2.38 * strip
    if strip % 2 == 0:
        rect(METAL[1], left, nmos_base + 0.7, left + 0.16, stand_y + 0.3)
    else:
        via(1, left + 0.08, stand_y + 7.5)
rect(METAL[2], stand_x + 2.33, stand_y + 7.3, stand_x + 21.77, stand_y + 7.7)
for net, x, y in (('dump', stand_x + 21.57, stand_y + 7.5), ('ngate', stand_x + 1.34, stand_y + 15.42)):
    if net == 'ngate':
        via(1, x, y)
    via(2, x, y)
    slot_y = channel.connect(net, x)
    line(3, x, y, x, slot_y)
    via(2, x, slot_y)
stand_top = stand_y + 15.7

# outline, rails and ports
width = max(stand_right + 1.5, row_right) + 2.0
height = max(nmos_top, pmos_top, stand_top) + 2.0
vdd_rail = height - 1.2

# nmos array and standing sink reach the vss rail on metal3
vss_drops = [column.x - 1.15 for column in nmos_columns] + [stand_x - 1.0]
for x in vss_drops:
    for level in (1, 2):
        via(level, x, nmos_base + 0.5)
        via(level, x, tie_row + 0.5)
    line(3, x, tie_row + 0.5, x, nmos_base + 0.5)

# pmos spines up to the vdd rail
for column in pmos_columns:
    rect(METAL[1], column.x - 1.5, column.y - 0.5, column.x - 0.8, vdd_rail + 0.5)

# trim pins at the left edge, in and dacref at the right
for net in ('trim0', 'trim1', 'trim2', 'trim3', 'trim4', 'trim5'):
    y = channel.connect(net, 0.2)
    label(2, net, 0.2, y)
for net in ('in', 'dacref'):
    y = channel.connect(net, width - 0.2)
    label(2, net, width - 0.2, y)
channel.finish()

# supply rails, the vss rail over the tie of the nmos row and the well tie below the pmos array
place(pcell('ptap1', w=f'{width - 1.0:.2f}u', l='1u'), pya.DTrans(0.5, tie_row))
rect(METAL[1], 0.0, rail_bottom, width, tie_row + 0.97)
place(pcell('ntap1', w=f'{row_right - 1.5:.2f}u', l='1u'), pya.DTrans(1.5, well_tie))
rect(METAL[1], 0.0, vdd_rail, width, height)
label(1, 'vss', 0.5, rail_bottom + 0.5)
label(1, 'vdd', 0.5, height - 0.6)

# one well over the pmos array and the pmos steering row
well_bottom = pmos_row_y - 1.5 - 0.7
rect(NWELL, pmos_x - 2.3, well_bottom, pmos_right + 0.8, pmos_top + 0.8)
rect(NWELL, pmos_x - 2.3, well_bottom, row_right + 0.8, well_top)

# one thick oxide region, because the PCells' own borders end closer than TGO.e allows
rect(THICK_OXIDE, 0.0, 0.0, width, height)

bbox = top.dbbox()
print(f'trim_dac: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2')
layout.write(output)
