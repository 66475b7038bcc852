# run as: klayout -b -r layout/plot.py -rd cells="sense_slice gate_driver injector"
import os

import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
properties = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# nwell, diff, tap, poly, li1, met1 to met4 and capm as layer/datatype
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

for cell in cells.split():
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", properties, False)
    view.max_hier()

    # only the drawing layers, so that vias and markers do not hide the devices
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer.next()

    box = view.active_cellview().cell.dbbox()
    width = 800
    height = max(200, min(800, int(width * box.height() / box.width())))
    view.set_config("background-color", "#ffffff")
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(f"doc/layout/{cell}.png", width, height)
