import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# the picture keeps the layout's aspect ratio, 700 pixels wide
extent = view.cellview(0).cell.dbbox()
height = int(700 * extent.height() / extent.width())
view.save_image_with_options(png, 700, height, 0, 0, 0, extent, False)
