import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# the holdcell package of this checkout, before any installed one
sys.path.insert(0, str(ROOT))
from holdcell.layers import LAYER_PROPERTIES, LayerError, kit_file, read_layer_map  # noqa: E402
from stream import StreamError, top_module  # noqa: E402

# NWell stays in view to show the fill keeping it whole; implants and markers would hide the routing
SHOWN = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "NWell.drawing", "Metal1.drawing", "Via1.drawing",
         "Metal2.drawing", "Via2.drawing", "Metal3.drawing", "Via3.drawing", "Metal4.drawing", "Metal2.text",
         "Metal4.text", "prBoundary.boundary")


def picture(gds, png, properties, width=1600):
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing; run make block first")
    if not properties.is_file():
        raise FileNotFoundError(f"layer properties {properties} are missing")
    layout = db.Layout()
    layout.read(str(gds))
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{gds} has {len(layout.top_cells())} top cells, not one")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.show_layout(layout, False)
    view.load_layer_props(str(properties))
    layer_map = read_layer_map(properties)
    shown = {layer_map[name] for name in SHOWN}
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in shown
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="a PNG of the routed block")
    parser.add_argument("--design", help="the top module; block/design.txt names it by default")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    folder = args.root / "build" / "block"
    try:
        design = args.design or top_module(args.root)
        path = picture(folder / f"{design}.gds", folder / f"{design}.png", kit_file(LAYER_PROPERTIES),
                       args.width)
    except (OSError, ValueError, RuntimeError, LayerError, StreamError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
