"""Layout plot of a drawn cell."""

import argparse
import os
import sys
from pathlib import Path

# Drawn layers shown in the plot, bottom to top, as GDS layer/datatype
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (89, 44): "capm",
    (71, 20): "met4",
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/plot.py", description=__doc__)
    parser.add_argument("--gds", default="build/layout/pga_core.gds")
    parser.add_argument("--out", default="doc/plots/pga_core_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args(argv)

    try:
        import klayout.lay as lay
    except ImportError as error:
        print(f"plot: the klayout module is missing ({error}); run it with $PYTHON_EXE", file=sys.stderr)
        return 1
    gds = Path(arguments.gds)
    if not gds.is_file():
        print(f"plot: {gds} does not exist; run make layout first", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()

    # Hide implants, markers and text so that the devices and wiring stay readable
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    # Frame the cell with a margin of 2 um, at the cell's own aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(arguments.width * box.height() / box.width())
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.resize(arguments.width, height)
    view.zoom_box(box)
    view.save_image(str(out), arguments.width, height)
    print(f"plot: wrote {out} ({arguments.width} x {height} px, {out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
