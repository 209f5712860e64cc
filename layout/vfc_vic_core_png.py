# Layout picture

# Run as: klayout -zz -r layout/vfc_vic_core_png.py -rd source=GDS -rd target=PNG
import pya

view = pya.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Show wells, diffusion, poly, resistors, metals and MIM only
shown = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.save_image(target, 800, 800)
print(f"vfc_vic_core_png: wrote {target}")
