import pya

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('core')

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
THICK_OXIDE = layout.layer(44, 0)
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0), 4: layout.layer(50, 0)}
TEXT = {1: layout.layer(8, 25), 3: layout.layer(30, 25)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0)}

# metal2 and up by net, for the vias at the end
wires = {2: [], 3: [], 4: []}


def draw(layer, box):
    top.shapes(layer).insert(box)


def rect(layer, x1, y1, x2, y2):
    draw(layer, pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(level, net, box):
    wires[level].append((net, box))
    draw(METAL[level], box)


def line(level, net, x1, y1, x2, y2):
    wire(level, net, pya.DBox(min(x1, x2) - 0.2, min(y1, y2) - 0.2, max(x1, x2) + 0.2, max(y1, y2) + 0.2))


def label(level, net, x, y):
    top.shapes(TEXT[level]).insert(pya.DText(net, pya.DTrans(x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, 'SG13_dev', {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f'no PCell {name} in SG13_dev, KLAYOUT_PATH must point to the kit')
    return cell


# a stack of devices with a tie strip between every two, each drawn source left, drain right and
# gate strip on top, with one straight metal2 track per net across the stack
# a turned stack is mirrored about 45 degrees, so its tracks run horizontally on metal3
class Column:
    def __init__(self, device, length, x, y, tracks, base=True, turned=False):
        self.device = device
        self.tie_kind = 'ptap1' if device == 'nmosHV' else 'ntap1'

        # pSD of a substrate tie keeps 0.4 um from an nmos gate, nBuLay of a well tie 0.5 um from P+
        self.below = 0.45 if device == 'nmosHV' else 0.8
        self.right = length + 1.18
        self.trans = pya.DTrans(pya.DTrans.M45 if turned else pya.DTrans.R0, x, y)
        self.level = 3 if turned else 2
        self.tracks = {net: (offset, []) for net, offset in tracks.items()}
        self.ties = []
        self.y = 0.0
        if base:
            self.tie()
        else:
            self.ties.append(0.5)
            self.y = 1.0

    def box(self, x1, y1, x2, y2):
        return self.trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def local(self, layer, x1, y1, x2, y2):
        draw(layer, self.box(x1, y1, x2, y2))

    def place(self, cell, x, y):
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DTrans(x, y)))

    def tie(self):
        self.place(pcell(self.tie_kind, w=f'{self.right + 1.5:.2f}u', l='1u'), -1.5, self.y)
        self.ties.append(self.y + 0.5)
        self.y += 1.0

    def via(self, net, y):
        x = self.tracks[net][0]
        self.local(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.local(METAL[1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        wire(2, net, self.box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        self.tracks[net][1].append(y)

    def terminal(self, net, left, right, y, tie_top, bottom):
        if net == 'tie':
            self.local(METAL[1], left, tie_top - 0.3, right, bottom + 0.3)
            return
        x = self.tracks[net][0]
        self.local(METAL[1], min(left, x - 0.2), y - 0.2, max(right, x + 0.2), y + 0.2)
        self.via(net, y)

    def add(self, w, l, drain, gate, source, x=0.0):
        tie_top = self.y
        y = self.y + self.below
        self.place(pcell(self.device, w=f'{w}u', l=f'{l}u', ng=1), x, y)

        # gate contacts on a poly strip above the channel
        self.local(POLY, x + 0.34, y + w, x + l + 0.34, y + w + 0.55)
        contacts = [x + 0.6 + step for step in range(int(l - 0.67) + 1)]
        for contact in contacts:
            self.local(CONT, contact, y + w + 0.32, contact + 0.16, y + w + 0.48)
        self.local(METAL[1], x + 0.55, y + w + 0.25, max(x + l + 0.13, contacts[-1] + 0.21), y + w + 0.65)

        self.terminal(source, x + 0.07, x + 0.23, y + 0.3, tie_top, y)
        self.terminal(drain, x + l + 0.45, x + l + 0.61, y + w - 0.3, tie_top, y)
        if gate == 'tie':
            self.local(METAL[1], x + 0.07, y + w - 0.2, x + 0.6, y + w + 0.65)
        else:
            self.via(gate, y + w + 0.45)

        # the gate strip keeps 0.28 um from the next tie's metal, against 0.22 um for M1.e
        self.y = y + w + 0.9
        self.tie()

    def dummy(self, w, l):
        self.add(w, l, 'tie', 'tie', 'tie')

    def finish(self):
        self.local(METAL[1], -1.5, 0.03, -0.8, self.y - 0.03)
        for net, (x, points) in self.tracks.items():
            if points:
                wire(self.level, net, self.box(x - 0.2, min(points) - 0.2, x + 0.2, max(points) + 0.2))

    def point(self, x, y):
        return self.trans * pya.DPoint(x, y)

    def span(self, net):
        x, points = self.tracks[net]
        return self.point(x, min(points)), self.point(x, max(points))

    def tie_y(self, index):
        return self.point(0, self.ties[index]).y

    def end(self):
        return self.point(0, self.y)


# row 1: dummy xmka xmn xmkb dummy
sink = Column('nmosHV', 519, 0.0, 0.0, {'secout': 404, 'fold': 406, 'nsink': 424})
sink.dummy(9, 519)
sink.add(9, 519, 'secout', 'nsink', 'tie')

# xmn is shorter than xmka and xmkb, so it is centred on them along its length too
sink.add(6.2, 368.6, 'fold', 'nsink', 'tie', x=75.2)
sink.add(9, 519, 'secout', 'nsink', 'tie')
sink.dummy(9, 519)
sink.finish()

# row 2 on the sink's top tie: dummy xmba xmsa xmbb xmbc xmsb xmbd dummy, then xm10 xnr xmc
row2 = sink.end().y - 1.0
bridge = Column('nmosHV', 250, 0.0, row2, {'secout': 2, 'vctrl': 4, 'vdd': 247, 'out': 248}, base=False)
bridge.dummy(2.5, 250)
for drain in ('out', 'vdd', 'out', 'out', 'vdd', 'out'):
    bridge.add(2.5, 250, drain, 'vctrl', 'secout')
bridge.dummy(2.5, 250)
bridge.finish()

reference = Column('nmosHV', 188, 356.0, row2, {'nbias': 8, 'pref': 65, 'tail': 66, 'nsink': 68}, base=False)
reference.add(26, 70, 'tail', 'nsink', 'tie')
reference.add(8, 188, 'nsink', 'nsink', 'tie')
reference.add(4, 20, 'pref', 'nbias', 'tie')
reference.finish()

# row 3 in one well: dummy xmaa xdaa xdab xmab dummy, dummy xdpa xdpb xmt xdpc xdpd dummy, then xpr xpc
row3 = max(bridge.end().y, reference.end().y) + 1.5
fold = Column('pmosHV', 250, 0.0, row3, {'fold': 246, 'out': 248}, base=False)
fold.dummy(6, 250)
fold.add(6, 250, 'out', 'fold', 'tie')
fold.add(6, 250, 'fold', 'fold', 'tie')
fold.add(6, 250, 'fold', 'fold', 'tie')
fold.add(6, 250, 'out', 'fold', 'tie')
fold.dummy(6, 250)
fold.finish()

firstout = Column('pmosHV', 150, 256.0, row3, {'firstout': 146, 'secout': 148}, base=False)
firstout.dummy(4, 150)
for drain in ('firstout', 'firstout', 'secout', 'firstout', 'firstout'):
    firstout.add(4, 150, drain, 'firstout', 'tie')
firstout.dummy(4, 150)
firstout.finish()

mirror_x = 411.0
mirror = Column('pmosHV', 20, mirror_x, row3, {'pref': 10, 'nsink': 13}, base=False)
mirror.add(4, 20, 'pref', 'pref', 'tie')
mirror.add(4, 20, 'nsink', 'pref', 'tie')
mirror.finish()

row3_right = mirror_x + mirror.right
row3_top = max(fold.end().y, firstout.end().y, mirror.end().y)
row3_tie = pcell('ntap1', w=f'{row3_right + 1.5:.2f}u', l='1u')
top.insert(pya.DCellInstArray(row3_tie.cell_index(), pya.DTrans(-1.5, row3)))
rect(NWELL, -2.2, row3 - 0.7, row3_right + 0.7, row3_top + 0.7)

# row 4, turned: dummy xm7a xm8a xm9 xm8b xm7b dummy, then dummy xp1a xp2 xp1b dummy
row4 = row3_top + 3.5
pair_tracks = {'tail': 4, 'in': 20, 'copy': 22, 'vctrl': 30, 'firstout': 44}
pair = Column('nmosHV', 48, 0.0, row4, pair_tracks, turned=True)
pair.dummy(24, 48)
terminals = [('in', 'tail'), ('copy', 'tail'), ('firstout', 'copy'), ('copy', 'tail'), ('in', 'tail')]
for drain, source in terminals:
    pair.add(24, 48, drain, 'vctrl', source)
pair.dummy(24, 48)
pair.finish()

diode_x = pair.end().x + 1.55
diode = Column('pmosHV', 30, diode_x, row4, {'in': 20, 'copy': 22}, turned=True)
diode.dummy(24, 30)
diode.add(24, 30, 'in', 'in', 'tie')
diode.add(24, 30, 'copy', 'in', 'tie')
diode.add(24, 30, 'in', 'in', 'tie')
diode.dummy(24, 30)
diode.finish()
rect(NWELL, diode_x - 0.7, row3_top, diode.end().x + 0.7, row4 + diode.right + 0.7)

# metal2 risers between the rows
line(2, 'out', 248, bridge.span('out')[1].y, 248, fold.span('out')[0].y)
line(2, 'vdd', 247, bridge.span('vdd')[1].y, 247, row3 + 0.5)
rect(VIA[1], 246.905, row3 + 0.405, 247.095, row3 + 0.595)
line(2, 'secout', 404, sink.span('secout')[1].y, 404, firstout.span('secout')[0].y)
line(2, 'fold', 406, sink.span('fold')[1].y, 406, row3 + 0.5)
line(2, 'fold', 246, row3 + 0.5, 246, fold.span('fold')[0].y)
line(2, 'nsink', 424, sink.span('nsink')[1].y, 424, mirror.span('nsink')[0].y)
line(2, 'pref', 421, reference.span('pref')[1].y, 421, mirror.span('pref')[0].y)
line(2, 'tail', 422, reference.span('tail')[1].y, 422, row4 + pair_tracks['tail'])
line(2, 'firstout', 402, firstout.span('firstout')[1].y, 402, row4 + pair_tracks['firstout'])

# metal3 across, kept over ties where it crosses a matched group, and metal4 up the left side
line(3, 'secout', 2, bridge.tie_y(4), 404, bridge.tie_y(4))
line(3, 'fold', 246, row3 + 0.5, 406, row3 + 0.5)
line(3, 'vctrl', -2, bridge.tie_y(2), 4, bridge.tie_y(2))
line(4, 'vctrl', -2, bridge.tie_y(2), -2, row4 + pair_tracks['vctrl'])
line(3, 'tail', pair.span('tail')[0].x, row4 + pair_tracks['tail'], 422, row4 + pair_tracks['tail'])
line(3, 'firstout', pair.span('firstout')[0].x, row4 + pair_tracks['firstout'], 402, row4 + pair_tracks['firstout'])
line(3, 'copy', pair.span('copy')[0].x, row4 + pair_tracks['copy'], diode.span('copy')[1].x, row4 + pair_tracks['copy'])

# ports
left, right = -3.5, 452.5
line(3, 'in', left, row4 + pair_tracks['in'], diode.span('in')[1].x, row4 + pair_tracks['in'])
line(3, 'vctrl', left, row4 + pair_tracks['vctrl'], pair.span('vctrl')[1].x, row4 + pair_tracks['vctrl'])
nbias = reference.span('nbias')[0]
line(3, 'nbias', nbias.x, nbias.y, right, nbias.y)
out_y = (bridge.end().y + row3) / 2
line(3, 'out', 248, out_y, right, out_y)
label(3, 'in', left, row4 + pair_tracks['in'])
label(3, 'vctrl', left, row4 + pair_tracks['vctrl'])
label(3, 'nbias', right, nbias.y)
label(3, 'out', right, out_y)

# vss rail up the left side to the pair, vdd from the fold row to the input row
rect(METAL[1], left, 0.1, -1.0, 0.9)
rect(METAL[1], left, 0.1, left + 1.0, row4 - 0.8)
rect(METAL[1], left, row4 - 1.5, 0.5, row4 - 0.8)
rect(METAL[1], 200.0, fold.end().y - 0.5, 201.0, row4 - 1.0)
label(1, 'vss', left + 0.5, 0.5)
label(1, 'vdd', -1.15, row3 + 0.5)

# vias wherever a net crosses itself between adjacent metals
for level in (2, 3):
    centres = set()
    for net, lower in wires[level]:
        for other, upper in wires[level + 1]:
            if net == other and lower.overlaps(upper):
                common = lower & upper
                if common.width() > 0.39 and common.height() > 0.39:
                    centres.add((round(common.center().x, 3), round(common.center().y, 3)))
    for x, y in centres:
        rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# one thick oxide region over every device and tie
bbox = top.dbbox()
rect(THICK_OXIDE, bbox.left - 0.5, bbox.bottom - 0.5, bbox.right + 0.5, bbox.top + 0.5)

bbox = top.dbbox()
print(f'core: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2')
layout.write(output)
