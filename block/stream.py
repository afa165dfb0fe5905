import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# the holdcell package of this checkout, before any installed one
sys.path.insert(0, str(ROOT))
from holdcell.files import replacing  # noqa: E402
from holdcell.layers import LayerError, kit_file  # noqa: E402

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"


class StreamError(Exception):
    pass


def top_module(root):
    """The block's top module, as block/design.txt names it."""
    path = Path(root) / "block" / "design.txt"
    if not path.is_file():
        raise StreamError(f"{path} is missing")
    name = path.read_text().strip()
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise StreamError(f"{path} names no module")
    return name


def masters(def_text):
    """Cell names of the DEF's COMPONENTS."""
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not body:
        raise StreamError("the DEF has no COMPONENTS")
    return sorted({match[1] for match in re.finditer(r"^\s*-\s+\S+\s+(\S+)", body[1], re.M)})


def inputs(root, design):
    build = root / "build"
    files = {
        "DEF": build / "block" / f"{design}.def",
        "technology LEF": kit_file(TECH_LEF),
        "cell LEF": build / "views" / "lef" / "holdcell.lef",
        "layer map": kit_file(LAYER_MAP),
    }
    for what, path in files.items():
        if not path.is_file():
            raise StreamError(f"{what} {path} is missing")
    used = masters(files["DEF"].read_text())
    gds = {name: build / "gds" / f"{name}.gds" for name in used}
    missing = [str(path) for path in gds.values() if not path.is_file()]
    if missing:
        raise StreamError(f"no GDS of a cell that the block places: {', '.join(missing)}")
    return files, gds


def stream(root, design):
    path = root / "build" / "block" / f"{design}.gds"
    path.unlink(missing_ok=True)
    files, gds = inputs(root, design)

    # every placed cell comes from its own GDS, never from its LEF abstract
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = 0.001
    config.read_lef_with_def = False
    config.lef_files = [str(files["technology LEF"]), str(files["cell LEF"])]
    config.macro_layout_files = [str(cell_gds) for cell_gds in gds.values()]
    config.macro_resolution_mode = 2
    config.map_file = str(files["layer map"])
    config.produce_pins = True
    config.produce_labels = True

    layout = db.Layout()
    layout.read(str(files["DEF"]), options)
    top = layout.cell(design)
    if top is None:
        raise StreamError(f"the DEF holds no cell {design}")
    held = {layout.cell(index).name for index in top.called_cells()}
    lost = sorted(name for name in gds if name not in held or layout.cell(name).is_empty())
    if lost:
        raise StreamError(f"the streamed block holds no layout of {', '.join(lost)}")

    # nothing but the block and what it calls
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    with replacing(path) as temporary:
        layout.write(str(temporary), save)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="the routed block's GDS with every cell's own layout")
    parser.add_argument("--design", help="the top module; block/design.txt names it by default")
    parser.add_argument("--root", type=Path, default=ROOT)
    args = parser.parse_args(argv)
    try:
        design = args.design or top_module(args.root)
        path = stream(args.root, design)
    except (StreamError, LayerError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
