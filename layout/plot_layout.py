# Generates doc/plots/dac_array_layout.png from the drawn array (make layout-png)

# The colours go on spare layers (900/cell) of a copy of the layout, never into build/layout/dac_array.gds.
# The unit-to-cell table is read from layout/dac_array.py itself, so the picture shows the table that the
# array was drawn from.
import os
import tempfile
import pya

GDS, PNG = gds, png  # noqa: F821 (given by -rd)
HERE = os.path.dirname(os.path.abspath(__file__))
LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

src = open(os.path.join(HERE, "dac_array.py")).read()
ns = {}
exec(src[src.index("SETS ="):src.index("# unit and dummy unit")], ns)   # cell_of, GRID, WEIGHT

ly = pya.Layout()
ly.read(GDS)
top = ly.top_cell()
unit = ly.cell("dac_unit")
dummy = ly.cell("dac_dummy")
# cell -> colour: the 15 MSB cells in blues and greens, b3 orange, b2 yellow, b1 red, b0 purple, the
# spare unit dark grey (0), the dummies light grey (99)
MSB = [0x1f3f8f, 0x2f5fbf, 0x4f7fdf, 0x7f9fef, 0x1f6f6f, 0x2f8f8f, 0x4fafaf, 0x7fcfcf,
       0x1f7f3f, 0x3f9f5f, 0x6fbf7f, 0x9fdf9f, 0x5f3f9f, 0x7f5fbf, 0xaf8fdf]
COLOURS = {k: MSB[k - 1] for k in range(1, 16)}
COLOURS.update({16: 0xe8a33c, 17: 0xf0d040, 18: 0xd04a4a, 19: 0x9a2ad0, 0: 0x606060, 99: 0xd8d8d8})
layer = {k: ly.layer(900, k) for k in COLOURS}
places = [(i.dcplx_trans.disp, i.cell_index) for i in top.each_inst()
          if i.cell_index in (unit.cell_index(), dummy.cell_index())]
xs = sorted({round(p.x, 3) for p, _ in places})
ys = sorted({round(p.y, 3) for p, _ in places})
for p, ci in places:
    c, r = xs.index(round(p.x, 3)), ys.index(round(p.y, 3))
    k = 99 if ci == dummy.cell_index() else ns["GRID"][r - 1][c - 1]
    top.shapes(layer[k]).insert(pya.DBox(p.x + 0.34, p.y - 0.18, p.x + 10.34, p.y + 9.53))
tmp = os.path.join(tempfile.mkdtemp(), "dac_array_weights.gds")
ly.write(tmp)

view = pya.LayoutView()
view.load_layout(tmp, True)
view.load_layer_props(LYP)
for k, colour in COLOURS.items():
    lp = pya.LayerPropertiesNode()
    lp.source = "900/%d@1" % k
    lp.fill_color = lp.frame_color = colour
    lp.dither_pattern = 0          # solid
    lp.transparent = False
    view.insert_layer(view.end_layers(), lp)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(PNG)), exist_ok=True)
view.save_image(PNG, 800, 800)
print("plot_layout: %s (MSB cells in blues and greens, b3 orange, b2 yellow, b1 red, b0 purple)" % PNG)
