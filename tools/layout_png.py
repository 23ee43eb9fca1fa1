import os
import sys

import pya

gds_path = globals().get('gds')
png_path = globals().get('png')
if not gds_path or not png_path:
    sys.stderr.write('usage: klayout -zz -r tools/layout_png.py -rd gds=FILE -rd png=FILE [-rd width=PIXELS]\n')
    sys.exit(2)
if not os.path.isfile(gds_path):
    sys.stderr.write(f'layout_png.py: no such GDS: {gds_path}\n')
    sys.exit(1)
pixels = int(globals().get('width', 1200))

view = pya.LayoutView()
view.load_layout(gds_path, True)
layer_file = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), os.environ.get('PDK', 'sky130A'),
                          'libs.tech', 'klayout', 'tech', 'sky130A.lyp')
if not os.path.isfile(layer_file):
    sys.stderr.write(f'layout_png.py: no layer properties at {layer_file}\n')
    sys.exit(1)
view.load_layer_props(layer_file)

view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.max_hier()
view.zoom_fit()

box = view.cellview(0).cell.dbbox()
height = max(1, int(round(pixels * box.height() / max(box.width(), 1e-9))))
height = min(max(height, 100), 2000)
view.save_image_with_options(png_path, pixels, height, 0, 0, 0, box.enlarged(0.5, 0.5), False)
if not os.path.isfile(png_path):
    sys.stderr.write(f'layout_png.py: KLayout wrote no {png_path}\n')
    sys.exit(1)
