"""Picture of rt_stack's layout for the docs (KLayout in batch: run with $PYTHON_EXE, which has
the klayout module). Usage: $PYTHON_EXE layout/rt_stack_png.py GDS PNG [WIDTH]

Colours and patterns are the kit's own layer properties (sky130A.lyp); cuts, implants and markers
are hidden so that wells, diffusion, poly and metals read at docs size."""
import os
import sys

import klayout.lay as lay

SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (72, 20)}


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1400)
