import os

import pya

# klayout -zz -rd gds=build/gds/bias.gds -rd png=doc/bias_layout.png -r tools/layout_png.py
source = globals().get('gds')
target = globals().get('png')
if not source or not target:
    raise RuntimeError('usage: klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd width=PIXELS] -r tools/layout_png.py')
width = int(globals().get('width', 500))

view = pya.LayoutView()
view.load_layout(source, True)
properties = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
view.load_layer_props(properties)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')

# fit the image to the cell, with a small margin
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
