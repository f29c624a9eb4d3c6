"""Writes a small PNG of the core layout from its GDS (make layout-png).

    $PYTHON_EXE layout/png.py build/layout/core.gds doc/core_layout.png

Active, poly, Metal1 to Metal5, TopMetal1 and MIM, over the whole cell, 800
pixels high. The file is generated: make layout-png writes it again.
"""
import sys
import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: png.py FILE.gds OUT.png")
gds, png = sys.argv[1:]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
# IHP SG13G2 layers shown: Activ, GatPoly, Metal1 to Metal5, TopMetal1, MIM
shown = {(1, 0): "#2e8b57", (5, 0): "#b22222", (8, 0): "#1e3f8f", (10, 0): "#8a2be2",
         (30, 0): "#d2691e", (50, 0): "#008b8b", (67, 0): "#9acd32", (126, 0): "#cd853f",
         (36, 0): "#ff1493"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    lp.visible = key in shown
    if key in shown:
        lp.fill_color = lp.frame_color = int(shown[key][1:], 16)
        lp.dither_pattern = 5
    view.set_layer_properties(it, lp)
    it.next()
cv = view.cellview(0)
box = cv.layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = 800
width = max(100, int(height * box.width() / box.height()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"png.py: wrote {png} ({width} x {height})")
