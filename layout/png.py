# Render build/layout/bdota.gds to a PNG: klayout -zz -r layout/png.py -rd out=doc/bdota_layout.png
import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/layout/bdota.gds")
out = globals().get("out", "doc/bdota_layout.png")
width = int(globals().get("width", "900"))
window = globals().get("window", "")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
layout = view.cellview(0).layout()

# layers worth seeing, bottom up: (layer, datatype, colour)
shown = [(64, 20, "#c0e0ff"), (65, 20, "#40c040"), (66, 20, "#ff4040"), (67, 20, "#9090ff"),
         (68, 20, "#3050ff"), (69, 20, "#ff40ff"), (70, 20, "#40d0d0"), (71, 20, "#d0a040"),
         (89, 44, "#808080"), (66, 13, "#ffa0a0")]
view.clear_layers()
for layer, datatype, colour in shown:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 1 if layer in (64, 70, 71) else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
top = layout.top_cell()
box = top.dbbox()
if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    box = db.DBox(x1, y1, x2, y2)
view.zoom_box(box)
height = max(200, int(width * box.height() / box.width()))
view.max_hier()
view.save_image(out, width, height)
print(f"{out}: {box.width():.1f} x {box.height():.1f} um")
