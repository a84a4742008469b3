# Renders a drawn block's GDS to a PNG for the documentation
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) == 5 else (2400, 520)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()

# Metal above metal2 hides the devices, so only the lower layers and the MIM are shown
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (31, 0), (128, 0), (19, 0), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    layer.next()
view.zoom_fit()
view.save_image(png, width, height)
