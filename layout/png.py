import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821, set by klayout -rd
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
extent = view.active_cellview().cell.dbbox()
view.save_image(png, 600, int(600 * extent.height() / extent.width()))  # noqa: F821
