# writes a picture of one drawn block: GDS and PNG from the environment, the core by default
import os
import sys
import klayout.db as db
import klayout.lay as lay

source = os.environ.get("GDS", "build/layout/core.gds")
target = os.environ.get("PNG", "doc/core-layout.png")
window = os.environ.get("WINDOW")
width = int(os.environ.get("WIDTH", "1400"))
labels = os.environ.get("LABELS")     # a file of "name x y" lines, written over the picture

view = lay.LayoutView(bool(labels))   # editable where texts are rewritten
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.add_missing_layers()
view.max_hier()

COLOURS = {
    (31, 0): "#c8e6c9", (1, 0): "#4caf50", (5, 0): "#e53935", (8, 0): "#1e88e5",
    (10, 0): "#fb8c00", (30, 0): "#8e24aa", (67, 0): "#6d4c41", (126, 0): "#546e7a",
    (36, 0): "#ffd54f", (14, 0): "#fff59d", (128, 0): "#f48fb1",
    (50, 0): "#26a69a", (134, 0): "#cfd8dc",
}
layout = view.cellview(0).layout()
NAMES = (235, 0)
if labels:
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", os.environ.get("LABEL_SIZE", "8"))
    view.set_config("text-color", "#000000")
    # only the block names are written: the cells' own texts (pins, the wells' marks) go
    for cell in layout.each_cell():
        for k in layout.layer_indexes():
            texts = [sh for sh in cell.shapes(k).each() if sh.is_text()]
            for sh in texts:
                cell.shapes(k).erase(sh)
    top = layout.top_cell()
    li = layout.layer(*NAMES)
    with open(labels) as f:
        for line in f:
            name, x, y = line.split()
            top.shapes(li).insert(db.DText(name, db.DTrans(float(x), float(y))))
    view.add_missing_layers()
    COLOURS_EXTRA = {NAMES: "#000000"}
else:
    COLOURS_EXTRA = {}
it = view.begin_layers()
while not it.at_end():
    props = it.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in COLOURS or key in COLOURS_EXTRA
    if key in COLOURS_EXTRA:
        props.fill_color = props.frame_color = int(COLOURS_EXTRA[key][1:], 16)
        view.set_layer_properties(it, props)
        it.next()
        continue
    if key in COLOURS:
        props.fill_color = props.frame_color = int(COLOURS[key][1:], 16)
        props.dither_pattern = 0 if key in ((31, 0), (14, 0)) else 5
        props.transparent = False
    view.set_layer_properties(it, props)
    it.next()

if window:
    box = db.DBox(*(float(v) for v in window.split(",")))
else:
    box = layout.top_cell().dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(target, width, height)
print(target, os.path.getsize(target), "bytes")
