# Layout picture
import pya

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.add_missing_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# Write the image, its width given and its height from the cell's aspect
box = view.active_cellview().cell.dbbox()
size = int(width)
height = max(200, int(size * box.height() / box.width()))
view.save_image(png, size, height)
print(f"layout_png.py: wrote {png}")
