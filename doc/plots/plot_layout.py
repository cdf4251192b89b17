"""Generated plots: doc/plots/core_layout.png, the drawn core, and doc/plots/leaves_layout.png, the ten other
drawn leaves side by side at one scale, from the GDS that `make` builds.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plots/plot_layout.py
"""
import os
import pya

LEAVES = ["ladder", "follower_n", "follower_p", "ota_miller", "comp_n", "comp_p", "trim_dec", "latch",
          "ls_up", "ls_down"]
GAP = 20.0
ROW = 380.0                                  # wrap the sheet at this width (um)
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def save(gds, png, width, height):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


# the leaves in rows, each copied from its own GDS
sheet = pya.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("leaves")
x = y = row_h = 0.0
for cell in LEAVES:
    one = pya.Layout()
    one.read(f"build/gds/{cell}.gds")
    if one.cell(cell) is None:
        raise RuntimeError(f"build/gds/{cell}.gds has no cell {cell}")
    dst = sheet.create_cell(cell)
    dst.copy_tree(one.cell(cell))
    bb = dst.dbbox()
    if x > 0 and x + bb.width() > ROW:
        x, y, row_h = 0.0, y - row_h - GAP, 0.0
    top.insert(pya.DCellInstArray(dst.cell_index(), pya.DTrans(x - bb.left, y - bb.top)))
    x += bb.width() + GAP
    row_h = max(row_h, bb.height())
os.makedirs("build/plots", exist_ok=True)
sheet.write("build/plots/leaves.gds")

save("build/gds/core.gds", "doc/plots/core_layout.png", 1600, 700)
save("build/plots/leaves.gds", "doc/plots/leaves_layout.png", 1400, 800)
