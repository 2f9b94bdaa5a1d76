# Layout picture for the documentation

import os

import pya

source = os.environ.get("GDS", "build/layout/wl_driver_column.gds")
target = os.environ.get("PNG", "doc/wl_driver_column.png")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width = int(os.environ.get("WIDTH", "600"))
crop_top = os.environ.get("CROP_TOP")

# Refuse a missing or empty layout. KLayout exits with 0 on sys.exit, so raise instead.
if not os.path.isfile(source):
    raise RuntimeError(f"no layout at {source}; run make layout first")
print(f"reading {source}")
view = pya.LayoutView()
view.load_layout(source, True)
cell = view.active_cellview().cell
if cell is None or cell.bbox().empty():
    raise RuntimeError(f"{source} holds no drawn cell")

# Outline every layer in the kit's colours. Filled stipples triple the file's size.
view.load_layer_props(colours, True)
layer = view.begin_layers()
while not layer.at_end():
    layer.current().dither_pattern = 1
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()

# Show the whole cell, or its bottom up to CROP_TOP um, at the cell's aspect ratio
box = cell.dbbox()
if crop_top is not None:
    box = pya.DBox(box.left, box.bottom, box.right, min(box.top, float(crop_top)))
view.zoom_box(box)
height = round(width * box.height() / box.width())
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
view.save_image(target, width, height)
print(f"wrote {target}, {width} x {height} pixels, {os.path.getsize(target)} bytes")
