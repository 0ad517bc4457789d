"""The routed pll_ctrl as a PNG, drawn from the flow's GDS by KLayout; run with $PYTHON_EXE."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/flow/results/asap7/pll_ctrl/base/6_final.gds")
# routing and the cells' own first metal; wells, diffusion and the boundary would cover them
SHOWN = {(19, 0), (20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0)}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("run", help="the run that made the layout, printed under the drawing")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--size", type=int, default=900)
    options = parser.parse_args(argv[1:])

    gds = Path(options.gds)
    if not gds.is_file():
        print(f"layout plot: no {gds}; run make flow first", file=sys.stderr)
        return 1
    layers = Path(os.environ["FLOW_HOME"]) / "platforms/asap7/KLayout/asap7.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.load_layer_props(str(layers))
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()

    box = view.box()
    caption = lay.Annotation()
    caption.p1 = db.DPoint(box.left, box.bottom - 0.03 * box.height())
    caption.p2 = caption.p1
    caption.fmt = f"pll_ctrl routed, {options.run}"
    caption.style = lay.Annotation.StyleLine
    caption.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(caption)
    view.zoom_box(db.DBox(box.left, box.bottom - 0.06 * box.height(), box.right, box.top))

    view.save_image(options.png, options.size, options.size)
    print(f"layout plot: {options.png} from {gds} (cell {view.cellview(index).cell_name})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
