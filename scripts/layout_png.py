# ==============================================================================
# layout_png.py -- picture of a drawn cell for the documents
# ==============================================================================
# Run by KLayout: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 700, 800)
