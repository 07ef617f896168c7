"""Renders the drawn slicer bank for the datasheet: $PYTHON_EXE layout/plot_layout.py"""
import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

# wells, diffusion, poly, local interconnect and the four metals the script draws on
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/rx_slicer_bank.gds")
    parser.add_argument("--out", default="doc/plots/rx_slicer_bank_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make layout first")
    layers = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top.name != "rx_slicer_bank":
        raise SystemExit(f"{gds} has top cell {top.name}, not rx_slicer_bank")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), str(layers), True)
    view.max_hier()
    shown = 0
    for properties in view.each_layer():
        visible = (properties.source_layer, properties.source_datatype) in SHOWN
        properties.visible = visible
        shown += visible
    if shown == 0:
        raise SystemExit(f"{layers} names none of the drawn layers")
    view.zoom_fit()

    box = top.dbbox()
    height = round(args.width * box.height() / box.width())
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
