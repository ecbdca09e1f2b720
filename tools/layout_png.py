# ---------------------------------------------------------------------------
# layout_png.py: picture of the drawn core for the docs
# ---------------------------------------------------------------------------
# Usage: klayout -zz -r tools/layout_png.py -rd gds=build/core.gds
#        -rd png=doc/img/core_layout.png (make layout-png)
import pya

GDS = globals().get('gds', 'build/core.gds')
PNG = globals().get('png', 'doc/img/core_layout.png')
SIZE = 800                                  # pixels, square
# layer, datatype, colour, dither pattern (0 solid, 1 hollow, 2-3 dense dots,
# 5 sparse hatch), lowest first: Activ, GatPoly, Metal1, Metal2, Metal3,
# Metal4, Metal5, MIM, TopMetal1
STYLE = [(1, 0, 0x00b000, 2), (5, 0, 0xd00000, 2), (8, 0, 0x2060ff, 5),
         (10, 0, 0x8040c0, 5), (30, 0, 0xc08000, 5), (50, 0, 0x00a0a0, 5),
         (67, 0, 0xa0a000, 1), (36, 0, 0xff40a0, 1), (126, 0, 0x806040, 1)]

view = pya.LayoutView()
cv = view.load_layout(GDS, True)
view.clear_layers()
for layer, dt, colour, dither in STYLE:
    lp = pya.LayerPropertiesNode()
    lp.source = '%d/%d@%d' % (layer, dt, cv + 1)
    lp.fill_color = lp.frame_color = colour
    lp.dither_pattern = dither
    lp.width = 1
    view.insert_layer(view.end_layers(), lp)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, SIZE, SIZE, 0, 0, 0, pya.DBox(), False)  # in colour
print('layout_png: wrote %s' % PNG)
