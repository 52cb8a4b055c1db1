import os
import struct
import zlib

import pya

# Run as: klayout -zz -r flow/plot.py [-rd gds=FILE] [-rd picture=doc/flow_layout.png]
# The GDS defaults to the last run of flow/run.py.
run = os.environ.get('SIGNOFF_DIR') or 'build/flow'
gds = globals().get('gds') or os.path.join(run, 'orfs', 'results', 'ihp-sg13g2', 'rx_logic', 'base', '6_final.gds')
picture = globals().get('picture') or 'doc/flow_layout.png'
if not os.path.isfile(gds):
    raise SystemExit(f'plot: no {gds}, run flow/run.py first')

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ['FLOW_HOME'], 'platforms', 'ihp-sg13g2', 'sg13g2.lyp'))
view.max_hier()

# The routing and the power grid only, because the cells' own layers turn to noise at this scale
shown = ('Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2')
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = any(properties.name.startswith(name) and 'drawing' in properties.name
                             for name in shown)
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(picture, 900, 900)

# GENERATOR NOTE
# A tEXt chunk ahead of IEND names the script, so the committed picture says where it came from.
with open(picture, 'rb') as image:
    data = image.read()
text = b'Comment\0Drawn by flow/plot.py from the routed rx_logic (6_final.gds of flow/run.py)'
chunk = struct.pack('>I', len(text)) + b'tEXt' + text + struct.pack('>I', zlib.crc32(b'tEXt' + text))
end = data.rindex(b'IEND') - 4
with open(picture, 'wb') as image:
    image.write(data[:end] + chunk + data[end:])
print(f'plot: {picture} from {gds}')
