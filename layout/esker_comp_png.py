import pya

view = pya.LayoutView()
view.load_layout("build/layout/esker_comp.gds", "sg13g2", True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/esker_comp_layout.png", 640, 400)
