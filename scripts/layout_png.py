# Renders one GDS to a PNG for the documents:
# klayout -zz -r layout_png.py -rd gds=IN -rd png=OUT -rd lyp=LAYER_PROPERTIES
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 800, 600)
