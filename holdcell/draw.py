import klayout.db as db

from holdcell.files import replacing
from holdcell.layers import read_layer_map
from holdcell.route import SUPPLIES, Rules, Shape, box_distance, contact_column, finger_span, joined, route_cell, stem
from holdcell.template import around, centred, snap_out

LAYERS = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "tgo": "ThickGateOx.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "outline": "prBoundary.drawing",
    "digibnd": "DigiBnd.drawing",
}

# names in messages, and the layers that each takes
CHECKED = (("Metal1", ("metal1", "strip")), ("Metal2", ("metal2",)), ("Via1", ("via1",)), ("GatPoly", ("poly",)))


class DrawMiss(Exception):
    def __init__(self, cell, reason):
        super().__init__(f"{cell}: {reason}")
        self.cell = cell
        self.reason = reason


def rail_labels(width, template):
    grid = template.grid
    inside = template.rail_width // 4 // grid * grid
    return {"VSS": (width // 2 // grid * grid, inside), "VDD": (width // 2 // grid * grid, template.height - inside)}


def rails(width, template):
    half = template.rail_width // 2
    return [
        Shape("metal1", (0, -half, width, half), "VSS"),
        Shape("metal1", (0, template.height - half, width, template.height + half), "VDD"),
    ]


def wells(width, template, psd=True):
    """Wells, implant and thick oxide past the outline, DigiBnd on it."""
    height = template.height
    tgo = template.tgo_past
    nwell = template.nwell_past
    shapes = [
        Shape("tgo", (-tgo, -tgo, width + tgo, height + tgo), None),
        Shape("nwell", (-nwell, template.nwell_y, width + nwell, height + nwell), None),
        Shape("outline", (0, 0, width, height), None),
        Shape("digibnd", (0, 0, width, height), None),
    ]
    if psd:
        past = template.psd_past
        shapes.append(Shape("psd", (-past, template.psd_y, width + past, height + past), None))
    return shapes


def gates(placement, template, gate_poly):
    """Gate stems from end cap to end cap, each reaching its pads and joins."""
    shapes = []
    endcap = template.gate_endcap
    for index, slot in enumerate(placement.slots):
        column = slot.column
        spans = []
        if column.n is not None:
            low, high = finger_span("n", column.n, template)
            spans += [low - endcap, high]
        if column.p is not None:
            low, high = finger_span("p", column.p, template)
            spans += [low, high + endcap]
        spans += [y for slot_index, box in gate_poly if slot_index == index for y in (box[1], box[3])]
        left, right = stem(slot, template)
        shapes.append(Shape("poly", (left, min(spans), right, max(spans)), column.gate))
    return shapes


def logic_cell(cell, circuit, placement, template, table, full_strips=()):
    """Routes a placed cell and draws it. The two stages meet only here."""
    rules = Rules.from_table(table, template)
    ports = sorted(p for p in circuit.ports if p not in SUPPLIES)
    wires = route_cell(cell, placement, template, rules, ports, full_strips=full_strips)
    return draw_cell(cell, placement, wires, template)


def draw_cell(cell, placement, wires, template):
    """Shapes and labels of a placed and routed cell."""
    width = placement.width
    slots = placement.slots

    # every gate reaches a contact, through its own pad or GatPoly joins
    group = list(range(len(slots)))

    def find(index):
        while group[index] != index:
            index = group[index]
        return index

    for left, right in wires.joins:
        group[find(right)] = find(left)
    contacted = {find(index) for index in wires.contacted}
    missing = [index for index in range(len(slots)) if find(index) not in contacted]
    if missing:
        raise DrawMiss(cell, f"gate of column {missing[0]} has no contact")

    shapes = wells(width, template) + rails(width, template)
    shapes += [Shape("activ", box, None) for box in wires.activ]
    shapes += list(wires.shapes)
    shapes += gates(placement, template, wires.gate_poly)
    labels = rail_labels(width, template)
    labels.update(wires.labels)
    on_grid(cell, shapes, template.grid)
    return shapes, labels


def tap_cell(cell, template, table):
    rules = Rules.from_table(table, template)
    width = template.tap_width
    shapes = wells(width, template, psd=False) + rails(width, template)

    def rule(name):
        return int(round(table.relation(name) * 1000))

    tie = template.cont + 2 * template.activ_enclosure_cont
    left = (width - tie) // 2
    left -= left % template.grid
    right = left + tie
    if left < max(template.tap_ntie_margin, template.tap_ptie_margin) or width - right < left:
        raise DrawMiss(cell, "tap too narrow for its ties")

    # The substrate tie's pSD keeps clear of the neighbours' pSD above and, by half of
    # pSD.b, of the rail edge, so that taps of flipped rows may stand back to back.
    psd = rule("psd_enclosure_pactiv")
    low = max(template.n_bottom, -(-rule("psd_space") // 2 // template.grid) * template.grid + psd)
    high = min(template.nwell_y - rule("nwell_space_ptie_tgo_digibnd"),
               template.psd_y - rule("psd_space") - psd)
    shapes.append(Shape("activ", (left, low, right, high), None))
    shapes.append(Shape("psd", (left - psd, low - psd, right + psd, high + psd), None))
    # NWell tie inside the well, clear of the pSD that cells of the flipped row above bring down
    n_low = template.nwell_y + rule("nwell_enclosure_ntie_tgo_digibnd")
    n_high = min(template.p_top, template.height - template.tap_ntie_margin)
    shapes.append(Shape("activ", (left, n_low, right, n_high), None))
    x = (left + right) // 2
    cont_left, cont_right = centred(x, template.cont, template.grid)
    wire_left, wire_right = around(x, rules.wire, template.grid)
    for net, span, down in (("VSS", (low, high), True), ("VDD", (n_low, n_high), False)):
        contacts = contact_column(span[0], span[1], template)
        if not contacts:
            raise DrawMiss(cell, f"{net} tie too short for a contact")
        for c_low, c_high in contacts:
            shapes.append(Shape("cont", (cont_left, c_low, cont_right, c_high), net))
        bottom = 0 if down else contacts[0][0] - rules.cont_endcap
        top = contacts[-1][1] + rules.cont_endcap if down else template.height
        shapes.append(Shape("metal1", snap_out((wire_left, bottom, wire_right, top), template.grid), net))
    on_grid(cell, shapes, template.grid)
    return shapes, rail_labels(width, template)


def fill_cell(cell, template, sites):
    """Rails, wells, implant and thick oxide of a cell with no devices, so that a gap in a row
    keeps its NWell, pSD and ThickGateOx whole."""
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise DrawMiss(cell, f"sites = {sites!r}: a fill cell is a whole number of sites, at least 1")
    width = sites * template.site_width
    shapes = wells(width, template) + rails(width, template)
    on_grid(cell, shapes, template.grid)
    return shapes, rail_labels(width, template)


def on_grid(cell, shapes, grid):
    for shape in shapes:
        if any(value % grid for value in shape.box):
            raise DrawMiss(cell, f"{shape.layer} of {shape.net} at {shape.box} is off the {grid} nm grid")


def region_of(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region.merged()


def where(edge_pair):
    box = edge_pair.bbox()
    return f"({box.left}, {box.bottom})"


def check_metal(cell, shapes, rules):
    """Shorts, opens, spacing, wide-metal spacing, Via1 enclosure and least area of the
    routed metal, before anything is written."""
    problems = []
    layers = {name: [s for s in shapes if s.layer in keys] for name, keys in CHECKED}
    if not layers["Metal1"]:
        problems.append("no Metal1 at all")
    problems += [f"{s.layer} at {s.box} has no net" for name in ("Metal1", "Metal2", "Via1")
                 for s in layers[name] if not s.net]
    space = {"Metal1": rules.metal1_space, "Metal2": rules.metal2_space, "Via1": rules.via_space,
             "GatPoly": rules.poly_space}

    # shorts and spaces between nets
    for name, members in layers.items():
        for i, a in enumerate(members):
            for b in members[i + 1:]:
                if a.net == b.net or not a.net or not b.net:
                    continue
                distance = box_distance(a.box, b.box)
                if distance < 0:
                    problems.append(f"{name} short {a.net}/{b.net} at {a.box}")
                elif distance < space[name]:
                    problems.append(f"{name} space {distance:.0f} nm < {space[name]} between {a.net} and {b.net} "
                                    f"at {a.box}")
    for via in layers["Via1"]:
        for name in ("Metal1", "Metal2"):
            for metal in layers[name]:
                if metal.net != via.net and box_distance(via.box, metal.box) < 0:
                    problems.append(f"Via1 of {via.net} at {via.box} on {name} of {metal.net}")

    # spaces and notches within a net, which the deck measures as well
    for name in ("Metal1", "Metal2", "GatPoly"):
        nets = sorted({s.net for s in layers[name] if s.net})
        for net in nets:
            region = region_of(s.box for s in layers[name] if s.net == net)
            for pair in region.space_check(space[name]).each():
                problems.append(f"{name} space {pair.distance()} nm < {space[name]} within net {net} at {where(pair)}")
    for pair in region_of(s.box for s in layers["Via1"]).space_check(rules.via_space).each():
        problems.append(f"Via1 space {pair.distance()} nm < {rules.via_space} at {where(pair)}")

    # Two contacts drawn into one make a bar that the deck judges by the ContBar rules, so contacts
    # keep the contact space whatever their nets. A region would merge them, hence the pairs.
    contacts = sorted({s.box for s in shapes if s.layer == "cont"})
    for i, a in enumerate(contacts):
        for b in contacts[i + 1:]:
            distance = box_distance(a, b)
            if distance < 0:
                problems.append(f"Cont at {a} touches or overlaps Cont at {b}")
            elif distance < rules.cont_space:
                problems.append(f"Cont space {distance:.0f} nm < {rules.cont_space} between {a} and {b}")

    # wide metal, measured as the deck does it: parts wider than the limit against all metal
    for name, wide, run, needed in (("Metal1", rules.metal1_wide_width, rules.metal1_wide_run, rules.metal1_wide_space),
                                    ("Metal2", rules.metal2_wide_width, rules.metal2_wide_run, rules.metal2_wide_space)):
        region = region_of(s.box for s in layers[name])
        thick = region.sized(-wide // 2).sized(wide // 2)
        if thick.is_empty():
            continue
        for pair in region.separation_check(thick, needed, False, db.Metrics.Euclidian, None, run + 1, None).each():
            problems.append(f"{name} wide-metal space {pair.distance()} nm < {needed} at {where(pair)}")

    # Via1 enclosure: the side rule all round and the endcap on two opposite sides
    for via in layers["Via1"]:
        box = via.box
        for name, (endcap, side) in (("Metal1", rules.via_enclosure), ("Metal2", rules.metal2_enclosure)):
            metal = region_of(s.box for s in layers[name] if s.net == via.net)
            inside = [(region_of([grown]) - metal).is_empty() for grown in (
                (box[0] - endcap, box[1] - side, box[2] + endcap, box[3] + side),
                (box[0] - side, box[1] - endcap, box[2] + side, box[3] + endcap))]
            if not any(inside):
                problems.append(f"{name} encloses Via1 of {via.net} at {box} by less than {endcap} and {side} nm")

    # least area
    for name, least in (("Metal1", rules.metal1_area), ("Metal2", rules.metal2_area)):
        for net in sorted({s.net for s in layers[name] if s.net}):
            for polygon in region_of(s.box for s in layers[name] if s.net == net).each():
                if polygon.area() < least:
                    problems.append(f"{name} area of {net} {polygon.area()} nm2 < {least}")

    problems += opens(shapes, layers)
    if problems:
        raise DrawMiss(cell, "; ".join(problems[:5]))


def opens(shapes, layers):
    """Nets whose Metal1, Metal2 and GatPoly do not form one piece through Via1 and gate contacts."""
    pieces = []
    for name in ("Metal1", "Metal2", "GatPoly"):
        for shape in layers[name]:
            if shape.net:
                pieces.append((name, shape))
    group = list(range(len(pieces)))

    def find(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    def join(a, b):
        group[find(a)] = find(b)

    by_layer = {}
    for index, (name, shape) in enumerate(pieces):
        by_layer.setdefault(name, []).append(index)
    for name, members in by_layer.items():
        for position, i in enumerate(members):
            for j in members[position + 1:]:
                a, b = pieces[i][1], pieces[j][1]
                if a.net == b.net and joined(a.box, b.box):
                    join(i, j)

    # Via1 joins Metal1 to Metal2, a contact on GatPoly joins it to Metal1
    connectors = [(s, ("Metal1", "Metal2")) for s in layers["Via1"]]
    connectors += [(s, ("Metal1", "GatPoly")) for s in shapes if s.layer == "cont" and s.net]
    for connector, (lower, upper) in connectors:
        below = [i for i in by_layer.get(lower, ()) if pieces[i][1].net == connector.net
                 and box_distance(pieces[i][1].box, connector.box) < 0]
        above = [i for i in by_layer.get(upper, ()) if pieces[i][1].net == connector.net
                 and box_distance(pieces[i][1].box, connector.box) < 0]
        members = below + above
        for i in members[1:]:
            join(members[0], i)
    problems = []
    for net in sorted({shape.net for _, shape in pieces}):
        roots = {find(i) for i, (_, shape) in enumerate(pieces) if shape.net == net}
        metal = [i for i, (name, shape) in enumerate(pieces) if shape.net == net and name != "GatPoly"]
        if len(roots) > 1 and metal:
            problems.append(f"open: net {net} is in {len(roots)} pieces")
    return problems


def write_gds(path, cell, shapes, labels, ports, layer_map=None):
    layer_map = layer_map or read_layer_map()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    index = {}

    def layer(key):
        if key not in index:
            number, datatype = layer_map[LAYERS[key]]
            index[key] = layout.layer(number, datatype)
        return index[key]

    regions = {}
    pins = {}
    for shape in shapes:
        key = "metal1" if shape.layer == "strip" else shape.layer
        if key not in LAYERS:
            raise DrawMiss(cell, f"{shape.layer} shape at {shape.box} has no GDS layer")
        regions.setdefault(key, db.Region()).insert(db.Box(*shape.box))
        if key == "metal1" and shape.net in ports:
            pins.setdefault(shape.net, db.Region()).insert(db.Box(*shape.box))
    for key in sorted(regions):
        top.shapes(layer(key)).insert(regions[key].merged())
    # a net joined through Metal2 has its pin on the Metal1 piece under its label, the rest is obstruction
    for net in sorted(pins):
        region = pins[net].merged()
        if net in labels:
            x, y = labels[net]
            marker = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            region = region.interacting(marker)
            if region.is_empty():
                raise DrawMiss(cell, f"label of {net} at ({x}, {y}) is not on its Metal1")
        else:
            box = next(region.each()).bbox()
            x, y = box.center().x, box.center().y
        top.shapes(layer("metal1_pin")).insert(region)
        top.shapes(layer("metal1_text")).insert(db.Text(net, db.Trans(db.Point(x, y))))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    with replacing(path) as temporary:
        layout.write(str(temporary), options)
