# vr_core layout picture
# Run by klayout -zz with gds, png and props (the kit's layer properties) given by -rd.
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 1200)
print(f"wrote {png}")
