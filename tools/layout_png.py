import pya

WIDTH = 1000

# markers and implants that only cover what is drawn below them
HIDDEN = {(189, 4), (44, 0), (14, 0), (28, 0), (52, 0), (128, 0), (111, 0), (6, 0), (19, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
for entry in view.each_layer():
    if (entry.source_layer, entry.source_datatype) in HIDDEN:
        entry.visible = False

view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"wrote {png}, {WIDTH} x {height}")
