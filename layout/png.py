import pya

# cell is given on the command line (-rd cell=NAME)
view = pya.LayoutView()
view.load_layout(f"build/layout/{cell}.gds", "sg13g2", True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(f"doc/{cell}_layout.png", 640, 400)
