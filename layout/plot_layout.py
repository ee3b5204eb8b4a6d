"""Render build/layout/rq_qvco.gds to a small PNG with KLayout's layout view."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()
# sky130 GDS layer/datatype: what a reader needs to tell the rows apart
colours = {
    (64, 20): ("nwell", "#c8c8ff"), (65, 20): ("diff", "#40a040"), (66, 20): ("poly", "#d04040"),
    (67, 20): ("li", "#a060c0"), (68, 20): ("met1", "#4060e0"), (69, 20): ("met2", "#e09020"),
    (70, 20): ("met3", "#20a0a0"), (71, 20): ("met4", "#8080ff"), (72, 20): ("met5", "#c06060"),
    (89, 44): ("capm", "#f0d000"), (66, 13): ("poly res", "#ff60a0"),
}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    if key in colours:
        lp.fill_color = lp.frame_color = int(colours[key][1][1:], 16)
        lp.visible = True
        lp.dither_pattern = 1 if key[0] >= 70 else 0
    else:
        lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.save_image(png, 900, 680)
