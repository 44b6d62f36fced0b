import os

import pya

# klayout -zz -rd output=build/gds/divimo.gds [-rd lef=build/lef/divimo.lef] -r layout/divimo.py
gds_folder = os.path.dirname(output)
lef_path = globals().get('lef') or os.path.join(os.path.dirname(gds_folder), 'lef', 'divimo.lef')

METAL_LAYERS = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIA_LAYERS = {1: 19, 2: 29, 3: 49, 4: 66}
LEF_NAMES = {level: f'Metal{level}' for level in METAL_LAYERS}
TEXT = 25

# least space to the next metal of another net, kept by every top-level wire, and the kit's spacing per metal
CLEARANCE = 0.3
LEF_SPACING = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21}

RING = 2.0
MARGIN = 2.0
WIDTH = 0.4
PAD = 0.4
VIA = 0.19
STRAP = 1.0
GRID = 0.01

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell('divimo')


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def metal(level):
    return layout.layer(METAL_LAYERS[level], 0)


# children, each read into a layout of its own so that the kit's sub-cells of equal names stay apart
class Child:
    def __init__(self, name):
        path = os.path.join(gds_folder, f'{name}.gds')
        if not os.path.isfile(path):
            raise RuntimeError(f'{path} is missing, build it first')
        self.source = pya.Layout()
        self.source.read(path)
        cell = self.source.cell(name)
        if cell is None:
            raise RuntimeError(f'{path} holds no cell {name}')
        if abs(self.source.dbu - layout.dbu) > 1e-9:
            raise RuntimeError(f'{path} has a database unit of {self.source.dbu} um')
        self.name = name
        self.box = cell.dbbox()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(cell)

        self.labels = {}
        for level, number in METAL_LAYERS.items():
            index = self.source.find_layer(number, TEXT)
            if index is None:
                continue
            for text in cell.shapes(index).each(pya.Shapes.STexts):
                self.labels[text.text_string] = (level, text.dtext.trans.disp.to_p())
        self.metal = {}
        for level, number in METAL_LAYERS.items():
            index = self.source.find_layer(number, 0)
            region = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
            region.merge()
            self.metal[level] = region
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = snap(x - self.box.left), snap(y - self.box.bottom)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(self.x, self.y)))

    @property
    def left(self):
        return self.x + self.box.left

    @property
    def right(self):
        return self.x + self.box.right

    @property
    def bottom(self):
        return self.y + self.box.bottom

    @property
    def top(self):
        return self.y + self.box.top

    def port(self, net):
        """(highest metal under the label, label position in the macro)."""
        if net not in self.labels:
            raise RuntimeError(f'cell {self.name} has no label {net}')
        _, point = self.labels[net]
        spot = pya.Point(round(point.x / layout.dbu), round(point.y / layout.dbu))
        probe = pya.Region(pya.Box(spot, spot).enlarged(1, 1))
        levels = [level for level, region in self.metal.items() if not region.interacting(probe).is_empty()]
        if not levels:
            raise RuntimeError(f'the label {net} of {self.name} lies on no metal')
        return max(levels), pya.DPoint(self.x + point.x, self.y + point.y)

    def shapes(self, level):
        return self.metal[level].moved(pya.Vector(round(self.x / layout.dbu), round(self.y / layout.dbu)))


dac, core, bias = Child('trim_dac'), Child('core'), Child('bias')

# one row, dac, core and bias, bottoms aligned; the dac-core gap holds three risers, the core-bias gap one
base = RING + MARGIN
dac.place(RING + 3.0, base)
core.place(dac.right + 8.0, base)
bias.place(core.right + 4.0, base)
width = snap(bias.right + MARGIN + RING + GRID / 2)
height = snap(max(dac.top, core.top, bias.top) + MARGIN + RING + GRID / 2)
macro = pya.DBox(0, 0, width, height)

# drawn wires by net, for the short check and the abstract
wires = []
pins = []


def draw(level, net, box):
    top.shapes(metal(level)).insert(box)
    wires.append((level, net, box))


def line(level, net, x1, y1, x2, y2, wide=WIDTH):
    half = wide / 2
    draw(level, net, pya.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))


def stack(net, x, y, low, high):
    for level in range(low, high + 1):
        draw(level, net, pya.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
    for level in range(low, high):
        top.shapes(layout.layer(VIA_LAYERS[level], 0)).insert(pya.DBox(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))


def pin(level, net, box, direction, use, text_at):
    draw(level, net, box)
    top.shapes(layout.layer(METAL_LAYERS[level], TEXT)).insert(pya.DText(net, pya.DTrans(text_at.x, text_at.y)))
    pins.append((net, level, box, direction, use))


# supply rings, vss on metal1 and vdd on metal2 over it, so that every strap reaches its ring without a crossing
inner = macro.enlarged(-RING, -RING)
sides = [pya.DBox(0, 0, width, RING), pya.DBox(0, inner.top, width, height),
         pya.DBox(0, 0, RING, height), pya.DBox(inner.right, 0, width, height)]
for side in sides:
    pins.append(('vss', 1, side, 'INOUT', 'GROUND'))
    pins.append(('vdd', 2, side, 'INOUT', 'POWER'))
    draw(1, 'vss', side)
    draw(2, 'vdd', side)
top.shapes(layout.layer(METAL_LAYERS[1], TEXT)).insert(pya.DText('vss', pya.DTrans(width / 2, RING / 2)))
top.shapes(layout.layer(METAL_LAYERS[2], TEXT)).insert(pya.DText('vdd', pya.DTrans(width / 2, height - RING / 2)))

# vss straps down to the ring on metal1, vdd straps up to it on metal2
for child in (dac, core, bias):
    level, point = child.port('vss')
    if level != 1:
        raise RuntimeError(f'vss of {child.name} is not on metal1')
    draw(1, 'vss', pya.DBox(point.x - STRAP / 2, RING / 2, point.x + STRAP / 2, point.y + PAD / 2))

    level, point = child.port('vdd')
    stack('vdd', point.x, point.y, level, 2)
    draw(2, 'vdd', pya.DBox(point.x - STRAP / 2, point.y - PAD / 2, point.x + STRAP / 2, height - RING / 2))

# trim pins on metal3 at the left edge
for bit in range(6):
    net = f'trim{bit}'
    level, point = dac.port(net)
    turn = dac.left - 1.0
    line(level, net, turn, point.y, point.x, point.y)
    stack(net, turn, point.y, level, 3)
    line(3, net, RING, point.y, turn, point.y)
    pin(3, net, pya.DBox(0, point.y - WIDTH / 2, RING, point.y + WIDTH / 2), 'INPUT', 'SIGNAL', pya.DPoint(RING / 2, point.y))


def top_pin(net, x, direction):
    pin(4, net, pya.DBox(x - WIDTH, inner.top, x + WIDTH, height), direction, 'ANALOG', pya.DPoint(x, height - RING / 2))


# risers in the dac-core gap, from left to right dacref, in and vctrl
dacref_x = dac.right + 2.0
in_x = dac.right + 4.0
vctrl_x = dac.right + 6.0

level, dac_in = dac.port('in')
line(level, 'in', dac_in.x, dac_in.y, in_x, dac_in.y)
stack('in', in_x, dac_in.y, level, 4)
level, core_in = core.port('in')
line(level, 'in', in_x, core_in.y, core_in.x, core_in.y)
stack('in', in_x, core_in.y, level, 4)
line(4, 'in', in_x, dac_in.y, in_x, inner.top)
top_pin('in', in_x, 'INPUT')

level, core_vctrl = core.port('vctrl')
line(level, 'vctrl', vctrl_x, core_vctrl.y, core_vctrl.x, core_vctrl.y)
stack('vctrl', vctrl_x, core_vctrl.y, level, 4)
line(4, 'vctrl', vctrl_x, core_vctrl.y, vctrl_x, inner.top)
top_pin('vctrl', vctrl_x, 'INPUT')

level, core_out = core.port('out')
stack('out', core_out.x, core_out.y, level, 4)
line(4, 'out', core_out.x, core_out.y, core_out.x, inner.top)
top_pin('out', core_out.x, 'OUTPUT')

# nbias on metal3 around the core's upper right corner, through the core-bias gap
level, core_nbias = core.port('nbias')
if level != 3:
    raise RuntimeError('nbias of core is not on metal3')
level, bias_nbias = bias.port('nbias')
nbias_x = core.right + 2.0
nbias_y = bias_nbias.y + 3.0
stack('nbias', bias_nbias.x, bias_nbias.y, level, 3)
line(3, 'nbias', core_nbias.x, core_nbias.y, nbias_x, core_nbias.y)
line(3, 'nbias', nbias_x, core_nbias.y, nbias_x, nbias_y)
line(3, 'nbias', nbias_x, nbias_y, bias_nbias.x, nbias_y)
line(3, 'nbias', bias_nbias.x, nbias_y, bias_nbias.x, bias_nbias.y)

# dacref on metal5 over the core, down the leftmost riser to the dac
level, bias_dacref = bias.port('dacref')
dacref_y = bias_dacref.y + 6.0
stack('dacref', bias_dacref.x, bias_dacref.y, level, 3)
line(3, 'dacref', bias_dacref.x, bias_dacref.y, bias_dacref.x, dacref_y)
stack('dacref', bias_dacref.x, dacref_y, 3, 5)
line(5, 'dacref', dacref_x, dacref_y, bias_dacref.x, dacref_y)
stack('dacref', dacref_x, dacref_y, 4, 5)
level, dac_dacref = dac.port('dacref')
line(4, 'dacref', dacref_x, dac_dacref.y, dacref_x, dacref_y)
stack('dacref', dacref_x, dac_dacref.y, level, 4)
line(level, 'dacref', dac_dacref.x, dac_dacref.y, dacref_x, dac_dacref.y)

# short check: every top-level wire keeps its clearance from the children's metal of other nets and from
# the other top-level nets; a child's metal is of a net where it holds that net's label
scale = 1 / layout.dbu
clearance = round(CLEARANCE * scale)
faults = []
for level in METAL_LAYERS:
    ours = {}
    for wire_level, net, box in wires:
        if wire_level == level:
            ours.setdefault(net, pya.Region()).insert(pya.Box.from_dbox(box * scale))
    for child in (dac, core, bias):
        shapes = child.shapes(level)
        for net, region in ours.items():
            own = pya.Region()
            for name, (_, point) in child.labels.items():
                if name == net:
                    spot = pya.Point(round((child.x + point.x) * scale), round((child.y + point.y) * scale))
                    own += shapes.interacting(pya.Region(pya.Box(spot, spot).enlarged(1, 1)))
            near = (shapes - own).interacting(region.sized(clearance))
            if not near.is_empty():
                faults.append(f'{net} on metal{level} comes near {child.name} at {near.bbox().to_dtype(layout.dbu)}')
    names = sorted(ours)
    for index, net in enumerate(names):
        for other in names[index + 1:]:
            near = ours[net].sized(clearance).interacting(ours[other])
            if not near.is_empty():
                faults.append(f'{net} and {other} on metal{level} come near at {near.bbox().to_dtype(layout.dbu)}')
outside = [net for _, net, box in wires if not macro.contains(box.p1) or not macro.contains(box.p2)]
if outside:
    faults.append(f'wires outside the macro: {", ".join(sorted(set(outside)))}')
if faults:
    raise RuntimeError('\n'.join(faults))


# abstract: every pin's shape, and the rest of each used metal as obstruction
def number(value):
    return f'{value:.3f}'.rstrip('0').rstrip('.')


def rectangle(box):
    return f'RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;'


lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
         'MACRO divimo', '  CLASS BLOCK ;', '  FOREIGN divimo 0 0 ;', '  ORIGIN 0 0 ;',
         f'  SIZE {number(width)} BY {number(height)} ;', '  SYMMETRY X Y ;']
for net in dict.fromkeys(net for net, *_ in pins):
    shapes = [(level, box, direction, use) for name, level, box, direction, use in pins if name == net]
    lines += [f'  PIN {net}', f'    DIRECTION {shapes[0][2]} ;', f'    USE {shapes[0][3]} ;', '    PORT']
    for level, box, _, _ in shapes:
        lines += [f'      LAYER {LEF_NAMES[level]} ;', f'        {rectangle(box)}']
    lines += ['    END', f'  END {net}']
lines.append('  OBS')
for level in METAL_LAYERS:
    free = pya.Region(pya.Box.from_dbox(macro * scale))
    for _, pin_level, box, _, _ in pins:
        if pin_level == level:
            free -= pya.Region(pya.Box.from_dbox(box * scale)).sized(round(LEF_SPACING[level] * scale))
    lines.append(f'    LAYER {LEF_NAMES[level]} ;')
    for piece in free.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise RuntimeError(f'the obstruction on metal{level} has a piece that is no rectangle')
        lines.append(f'      {rectangle(piece.bbox().to_dtype(layout.dbu))}')
lines += ['  END', 'END divimo', '', 'END LIBRARY', '']

os.makedirs(os.path.dirname(lef_path), exist_ok=True)
with open(lef_path, 'w') as handle:
    handle.write('\n'.join(lines))
layout.write(output)

for child in (dac, core, bias):
    print(f'{child.name}: at ({child.x:.2f}, {child.y:.2f}), {child.box.width():.2f} x {child.box.height():.2f} um')
print(f'divimo: {width:.2f} x {height:.2f} um, {width * height:.0f} um2')
