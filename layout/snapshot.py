import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# longer side 1600 pixels, the other to scale
box = view.active_cellview().cell.dbbox()
scale = 1600 / max(box.width(), box.height())
view.save_image(png, max(320, round(box.width() * scale)), max(320, round(box.height() * scale)))
