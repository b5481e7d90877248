# Core layout plot: cds_ota and cds_caps side by side, kit colours, into doc/layout.png.
# Run: make layout-png
import os
import pya

GDS = ["build/layout/cds_ota.gds", "build/layout/cds_caps.gds"]
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PNG = globals().get("png", "doc/layout.png")

# both cells in one layout, the caps 10 um right of the OTA
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("core")
x = 0.0
for path in GDS:
    src = pya.Layout()
    src.read(path)
    cell = ly.create_cell(src.top_cell().name)
    cell.copy_tree(src.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

# view: kit layer colours, no fill of the marker layers
view = pya.LayoutView()
idx = view.create_layout(True)
view.cellview(idx).layout().assign(ly)
view.cellview(idx).cell_name = "core"
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(PNG, 1000, 560)
print("wrote", PNG)
