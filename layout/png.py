# Small PNG of the drawn core; klayout -zz -r layout/png.py -rd gds=FILE -rd out=FILE
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
lyp = pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file()
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 900, 700)
