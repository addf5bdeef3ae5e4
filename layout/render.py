# klayout -zz -rd gds=GDS -rd png=PNG -rd width=PIXELS -r layout/render.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# drawing layers of the kit, from the bottom up
# layer, datatype, colour and stipple (0 solid, 2 to 9 sparser patterns)
layers = [(64, 20, "#dcedc8", 0), (65, 20, "#43a047", 0), (66, 20, "#e53935", 0),
          (67, 20, "#7e57c2", 5), (68, 20, "#1e88e5", 5), (69, 20, "#d81b60", 5),
          (70, 20, "#fb8c00", 9), (89, 44, "#6d4c41", 9), (71, 20, "#00acc1", 9)]
view.clear_layers()
for layer, datatype, colour, stipple in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
# the picture takes the cell's own proportions
box = view.cellview(0).layout().top_cell().dbbox()
size = int(width)
height = max(1, int(size * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, size, height)
