# ---------------------------------------------------------------------------
# layout_png.py: picture of the drawn core for the docs
# ---------------------------------------------------------------------------
# klayout -zz -r tools/layout_png.py -rd gds=build/core.gds -rd png=docs/img/core_layout.png
# (make layout-png); it generated docs/img/core_layout.png.
import pya

GDS = globals().get('gds', 'build/core.gds')
PNG = globals().get('png', 'docs/img/core_layout.png')
SIZE = 640                                  # pixels, square
# layer, datatype, colour, dither pattern (0 solid, 1 hollow, 5 sparse)
STYLE = [(1, 0, 0x00a000, 5), (5, 0, 0xd00000, 5), (8, 0, 0x2060ff, 5),
         (10, 0, 0x8040c0, 5), (30, 0, 0xc08000, 5), (50, 0, 0x00a0a0, 5),
         (36, 0, 0xff40a0, 1), (126, 0, 0x806040, 5)]

view = pya.LayoutView()
cv = view.load_layout(GDS, True)
view.clear_layers()
for layer, dt, colour, dither in STYLE:
    lp = pya.LayerPropertiesNode()
    lp.source = '%d/%d@%d' % (layer, dt, cv + 1)
    lp.fill_color = lp.frame_color = colour
    lp.dither_pattern = dither
    view.insert_layer(view.end_layers(), lp)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, SIZE, SIZE, 0, 0, 0, pya.DBox(), True)
print('layout_png: wrote %s' % PNG)
