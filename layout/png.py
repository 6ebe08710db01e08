# layout/png.py: a small picture of the drawn bridge for docs/
#   klayout -zz -r layout/png.py -rd gds=build/layout/bridge.gds -rd png=docs/bridge_layout.png
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()
# kit layers worth seeing: Activ, GatPoly, Metal2, Metal3, TopMetal1, TopMetal2, NWell, nBuLay
show = {(1, 0): "#00cc00", (5, 0): "#d00000", (31, 0): "#c0c0ff", (32, 0): "#ffd0a0",
        (10, 0): "#5070ff", (30, 0): "#ff40ff", (126, 0): "#ffa000", (134, 0): "#806040"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    if key in show:
        lp.visible = True
        lp.fill_color = lp.frame_color = int(show[key][1:], 16)
        lp.dither_pattern = 5 if key in ((126, 0), (134, 0)) else 1
        view.set_layer_properties(it, lp)
    else:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.save_image(png, 900, 420)
