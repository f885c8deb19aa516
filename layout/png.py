# Picture of a drawn cell: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
print(f"{gds}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
view.save_image(png, 900, 675)
