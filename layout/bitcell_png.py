# Bitcell picture for the documentation

import os

import pya

source = os.environ.get("GDS", "build/layout/bitcell.gds")
target = os.environ.get("PNG", "doc/bitcell.png")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width = int(os.environ.get("WIDTH", "640"))

# Show the devices and their first wiring: well, Activ, pSD, GatPoly, Cont, Metal1
SHOWN = {(31, 0), (1, 0), (14, 0), (5, 0), (6, 0), (8, 0)}
FILLED = {(1, 0), (5, 0)}

# Refuse a missing or empty layout. KLayout exits with 0 on sys.exit, so raise instead.
if not os.path.isfile(source):
    raise RuntimeError(f"no layout at {source}; run make layout first")
print(f"reading {source}")
view = pya.LayoutView()
view.load_layout(source, True)
cell = view.active_cellview().cell
if cell is None or cell.bbox().empty():
    raise RuntimeError(f"{source} holds no drawn cell")

# Draw the shown layers in the kit's colours, Activ and GatPoly filled
view.load_layer_props(colours, True)
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in SHOWN
    props.dither_pattern = 2 if key in FILLED else 1
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()

# Frame the cell's pitch, 3.27 by 1.16 um, with a margin for the shared
# shapes; the tie rows above and below stay out of the picture
view.zoom_box(pya.DBox(-0.3, -0.3, 3.57, 1.46))
height = round(width * 1.76 / 3.87)
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
view.save_image(target, width, height)
print(f"wrote {target}, {width} x {height} pixels, {os.path.getsize(target)} bytes")
