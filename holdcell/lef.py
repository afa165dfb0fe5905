from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from holdcell.files import write_text
from holdcell.layers import read_layer_map

KIT_LAYERS = read_layer_map()
OUTLINE_LAYER = KIT_LAYERS["prBoundary.drawing"]
VIA1_LAYER = KIT_LAYERS["Via1.drawing"]

# lef name, drawing, pin, text
METAL_LAYERS = tuple(
    (metal, KIT_LAYERS[f"{metal}.drawing"], KIT_LAYERS[f"{metal}.pin"], KIT_LAYERS[f"{metal}.text"])
    for metal in ("Metal1", "Metal2")
)

DBU_UM = 0.001
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
CELL_CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER")
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float


def _um(value: int) -> str:
    sign = "-" if value < 0 else ""
    value = abs(value)
    return f"{sign}{value // 1000}.{value % 1000:03d}"


def _to_dbu(length: float, what: str) -> int:
    dbu = round(length / DBU_UM)
    if dbu <= 0 or abs(dbu * DBU_UM - length) > 1e-9:
        raise LefError(f"{what} {length} um is not a positive multiple of {DBU_UM} um")
    return dbu


def _region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _texts(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> list[db.Text]:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = list(db.Texts(cell.begin_shapes_rec(index)).each())
    return sorted(texts, key=lambda text: (text.string, text.position().x, text.position().y))


def _geometry(region: db.Region) -> list[str]:
    entries = []
    for polygon in region.merged().each():
        # lef polygons cannot have holes, a ring is cut into trapezoids
        pieces = [polygon] if polygon.holes() == 0 else polygon.decompose_trapezoids()
        for piece in pieces:
            box = piece.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if piece.is_box():
                entries.append((key, (), "RECT " + " ".join(_um(v) for v in key)))
            else:
                points = tuple((point.x, point.y) for point in piece.each_point_hull())
                text = " ".join(f"{_um(x)} {_um(y)}" for x, y in points)
                entries.append((key, points, "POLYGON " + text))
    return [line for _, _, line in sorted(entries)]


def _load(name: str, gds: Path) -> tuple[db.Layout, db.Cell]:
    if not Path(gds).is_file():
        raise LefError(f"{name}: GDS {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except (RuntimeError, OSError) as error:
        raise LefError(f"{name}: cannot read GDS {gds}: {error}") from error
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(f"{name}: database unit of {gds} is {layout.dbu} um, expected {DBU_UM} um")

    tops = {top.name: top for top in layout.top_cells()}
    if name not in tops:
        raise LefError(f"{name}: no top cell named {name} in {gds}")
    return layout, tops[name]


def _outline(name: str, layout: db.Layout, cell: db.Cell, site: Site) -> db.Box:
    outline = _region(layout, cell, OUTLINE_LAYER)
    if outline.is_empty():
        raise LefError(f"{name}: no outline on layer {OUTLINE_LAYER[0]}/{OUTLINE_LAYER[1]}")
    if outline.count() != 1 or not outline.is_box():
        raise LefError(f"{name}: outline is not one rectangle")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: outline lower-left corner is at ({_um(box.left)}, {_um(box.bottom)}), not (0, 0)")

    site_width = _to_dbu(site.width, "site width")
    site_height = _to_dbu(site.height, "site height")
    if box.width() % site_width != 0:
        raise LefError(f"{name}: outline width {_um(box.width())} is not a whole number of {site.name} sites ({_um(site_width)})")
    if box.height() != site_height:
        raise LefError(f"{name}: outline height {_um(box.height())} is not the {site.name} height {_um(site_height)}")
    return box


def _pins(name: str, layout: db.Layout, cell: db.Cell, ports: dict[str, str], clip: db.Region) -> dict[str, dict[str, db.Region]]:
    shapes: dict[str, dict[str, db.Region]] = {port: {} for port in ports}

    for layer_name, drawing_layer, pin_layer, text_layer in METAL_LAYERS:
        pin_region = _region(layout, cell, pin_layer)
        pins = list(pin_region.each())
        owners: list[set[str]] = [set() for _ in pins]

        # labels to pin shapes
        for text in _texts(layout, cell, text_layer):
            label = text.string
            if label not in ports:
                raise LefError(f"{name}: label {label!r} on {layer_name} is not a port of the cell")
            hits = [i for i, polygon in enumerate(pins) if polygon.inside(text.position())]
            if not hits:
                raise LefError(f"{name}: label {label} on {layer_name} has no pin shape under it")
            for i in hits:
                owners[i].add(label)

        for polygon, labels in zip(pins, owners):
            box = polygon.bbox()
            where = f"{layer_name} pin shape at ({_um(box.left)}, {_um(box.bottom)})"
            if len(labels) > 1:
                raise LefError(f"{name}: {where} carries different labels {', '.join(sorted(labels))}")
            if not labels:
                raise LefError(f"{name}: {where} has no label")
            port = labels.pop()
            shapes[port].setdefault(layer_name, db.Region()).insert(polygon)

        # a pin must describe metal that is really drawn
        floating = pin_region - _region(layout, cell, drawing_layer)
        if not floating.is_empty():
            box = floating.bbox()
            raise LefError(f"{name}: {layer_name} pin shape at ({_um(box.left)}, {_um(box.bottom)}) is not on drawn metal")

    for port, layers in shapes.items():
        if not layers:
            raise LefError(f"{name}: port {port} has no label")
        for layer_name in layers:
            layers[layer_name] = layers[layer_name].merged()
        if all((region & clip).is_empty() for region in layers.values()):
            raise LefError(f"{name}: port {port} has no pin shape inside the outline")
    return shapes


def _obstructions(layout: db.Layout, cell: db.Cell) -> list[tuple[str, db.Region]]:
    metal1, metal2 = METAL_LAYERS
    layers = [
        (metal1[0], _region(layout, cell, metal1[1]) - _region(layout, cell, metal1[2])),
        ("Via1", _region(layout, cell, VIA1_LAYER)),
        (metal2[0], _region(layout, cell, metal2[1]) - _region(layout, cell, metal2[2])),
    ]
    return [(layer_name, region.merged()) for layer_name, region in layers]


def _macro(name: str, gds: Path, ports: dict[str, str], cell_class: str, site: Site) -> list[str]:
    if cell_class not in CELL_CLASSES:
        raise LefError(f"{name}: cell class {cell_class!r} is not one of {', '.join(CELL_CLASSES)}")
    for port, direction in ports.items():
        if direction not in DIRECTIONS:
            raise LefError(f"{name}: port {port} has direction {direction!r}, expected one of {', '.join(DIRECTIONS)}")

    layout, cell = _load(name, gds)
    box = _outline(name, layout, cell, site)
    clip = db.Region(box)
    pins = _pins(name, layout, cell, ports, clip)
    obstructions = _obstructions(layout, cell)

    lines = [
        f"MACRO {name}",
        f"  CLASS {cell_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site.name} ;",
    ]

    for port, direction in ports.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLY_USE.get(port, 'SIGNAL')} ;"]
        if port in SUPPLY_USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer_name, _, _, _ in METAL_LAYERS:
            region = pins[port].get(layer_name)
            if region is None or region.is_empty():
                continue
            lines.append(f"      LAYER {layer_name} ;")
            lines += [f"        {shape} ;" for shape in _geometry(region)]
        lines += ["    END", f"  END {port}"]

    if any(not region.is_empty() for _, region in obstructions):
        lines.append("  OBS")
        for layer_name, region in obstructions:
            if region.is_empty():
                continue
            lines.append(f"    LAYER {layer_name} ;")
            lines += [f"      {shape} ;" for shape in _geometry(region)]
        lines.append("  END")

    lines += [f"END {name}", ""]
    return lines


def write_lef(path: Path, site: Site, cells: list[tuple[str, Path, dict[str, str]]], cell_class: dict[str, str]) -> None:
    path = Path(path)
    site_width = _to_dbu(site.width, "site width")
    site_height = _to_dbu(site.height, "site height")

    lines = [
        "# generated by holdcell.lef from the drawn GDS",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"SITE {site.name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_um(site_width)} BY {_um(site_height)} ;",
        f"END {site.name}",
        "",
    ]

    seen = set()
    for name, gds, ports in cells:
        if name in seen:
            raise LefError(f"{name}: cell is listed twice")
        seen.add(name)
        if name not in cell_class:
            raise LefError(f"{name}: no cell class given")
        lines += _macro(name, gds, ports, cell_class[name], site)

    lines.append("END LIBRARY")
    write_text(path, "\n".join(lines) + "\n")
