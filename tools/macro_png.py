import os
import sys

import klayout.db as db

METALS = {8: 'Metal1', 10: 'Metal2', 30: 'Metal3', 50: 'Metal4', 67: 'Metal5'}
TEXT = 25
GDS_HEADER = b'\x00\x06\x00\x02'


def macro_of(layout, name):
    """Outline, placed cells and pins of the top cell name, in um."""
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f'no cell {name}')
    outline = cell.dbbox()
    cells = sorted((layout.cell(instance.cell_index).name, instance.dbbox())
                   for instance in cell.each_inst())
    pins = []
    for number, metal in METALS.items():
        index = layout.find_layer(number, TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            position = shape.dtext.trans.disp
            pins.append((shape.text_string, metal, position.x, position.y))
    if not pins:
        raise ValueError(f'cell {name} has no pin labels')
    return outline, cells, sorted(pins)


def read_macro(path, name):
    if not os.path.isfile(path):
        raise ValueError(f'{path}: no such file')
    with open(path, 'rb') as handle:
        if handle.read(4) != GDS_HEADER:
            raise ValueError(f'{path}: not a GDS file')
    layout = db.Layout()
    layout.read(path)
    return macro_of(layout, name)


def edge_of(outline, x, y):
    distances = {'left': x - outline.left, 'right': outline.right - x,
                 'bottom': y - outline.bottom, 'top': outline.top - y}
    return min(distances, key=distances.get)


def spread(positions, gap):
    """Positions moved apart to at least gap, in their order, each crowded group centred where it was."""
    order = sorted(range(len(positions)), key=lambda index: positions[index])

    def first(group):
        return sum(group) / len(group) - gap * (len(group) - 1) / 2

    groups = []
    for index in order:
        groups.append([positions[index]])
        while len(groups) > 1 and first(groups[-1]) < first(groups[-2]) + gap * len(groups[-2]) - 1e-9:
            last = groups.pop()
            groups[-1] += last
    placed = [first(group) + step * gap for group in groups for step in range(len(group))]
    result = [0.0] * len(positions)
    for rank, index in enumerate(order):
        result[index] = placed[rank]
    return result


def draw(outline, cells, pins, target):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    width, height = outline.width(), outline.height()
    figure, axes = plt.subplots(figsize=(10, 10 * (height + 300) / (width + 260)))
    axes.add_patch(Rectangle((outline.left, outline.bottom), width, height, fill=False, linewidth=1.5))
    for name, box in cells:
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(),
                                 facecolor='#dde6f0', edgecolor='#35608f', linewidth=1))
        axes.text(box.center().x, box.center().y, f'{name}\n{box.width():.1f} x\n{box.height():.1f} um',
                  ha='center', va='center', fontsize=7)

    # pin names outside their edge, moved apart where pins crowd
    gap = {'left': 18.0, 'right': 18.0, 'top': 18.0, 'bottom': 18.0}
    by_edge = {}
    for name, metal, x, y in pins:
        by_edge.setdefault(edge_of(outline, x, y), []).append((name, metal, x, y))
    for edge, members in by_edge.items():
        along = [y if edge in ('left', 'right') else x for _, _, x, y in members]
        for (name, metal, x, y), place in zip(members, spread(along, gap[edge])):
            text = f'{name} ({metal} ring)' if name in ('vdd', 'vss') else f'{name} ({metal})'
            if edge == 'left':
                spot, style = (outline.left - 40, place), dict(ha='right', va='center')
            elif edge == 'right':
                spot, style = (outline.right + 40, place), dict(ha='left', va='center')
            elif edge == 'top':
                spot, style = (place, outline.top + 25), dict(ha='center', va='bottom', rotation=90)
            else:
                spot, style = (place, outline.bottom - 25), dict(ha='center', va='top', rotation=90)
            axes.annotate(text, (x, y), spot, fontsize=7, arrowprops=dict(arrowstyle='-', linewidth=0.5), **style)
            axes.plot([x], [y], marker='s', markersize=2.5, color='#b03030')

    axes.set_xlim(outline.left - 200, outline.right + 60)
    axes.set_ylim(outline.bottom - 150, outline.top + 150)
    axes.set_aspect('equal')
    axes.set_xlabel('um')
    axes.set_title(f'divimo, {width:.2f} x {height:.2f} um, drawn layout (make build/gds/divimo.gds)', fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print('usage: python3 tools/macro_png.py MACRO.gds OUT.png', file=sys.stderr)
        return 2
    try:
        outline, cells, pins = read_macro(arguments[0], 'divimo')
    except (ValueError, RuntimeError) as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    draw(outline, cells, pins, arguments[1])
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
