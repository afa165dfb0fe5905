import heapq
import math
from dataclasses import dataclass

import klayout.db as db

from holdcell.template import around, centred, snap_down, snap_out, snap_up

SUPPLIES = ("VDD", "VSS")
ROWS = ("n", "p")

# routing costs in nm of Metal1, so that Metal2 is taken only where Metal1 cannot close
VIA_COST = 1680
METAL2_FACTOR = 3
METAL2_ACROSS_FACTOR = 4
GATE_CONTACT_COST = 300
STRAP_FACTOR = 2
PIN_COST = 100
PIN_TRACK_COST = 30
BEND_COST = 50

# negotiated congestion
ROUNDS = 40
FIRST_PRESENT = 0.5
PRESENT_GROWTH = 1.3
HISTORY_STEP = 1.0
CONGESTION_COST = 1000
TIDY_PASSES = 3

# layers whose shapes keep a space from each other, and the layers measured as one of them
CONDUCTORS = ("metal1", "metal2", "via1", "poly", "cont")
SAME_LAYER = {"strip": "metal1", "keepout2": "metal2"}


class RouteMiss(Exception):
    """Overflow holds the x of every element that still clashes after the last round, and is
    empty for a miss of any other kind."""

    def __init__(self, cell, reason, overflow=()):
        super().__init__(f"{cell}: {reason}")
        self.cell = cell
        self.reason = reason
        self.overflow = tuple(overflow)


@dataclass(frozen=True)
class Shape:
    layer: str
    box: tuple
    net: str | None


def positive(cost):
    """True for a finite cost above zero. The search settles each node when it is first popped,
    which a negative step would make wrong, and a free step would let a net take metal it has no use for."""
    return math.isfinite(cost) and cost > 0


def on_path(previous, state, edges):
    """True where the search's path into state takes one of the edges."""
    while state in previous:
        state, index = previous[state]
        if index in edges:
            return True
    return False


def box_distance(a, b):
    """Euclidean distance between two boxes, -1 where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    if dx == 0 and dy == 0:
        return -1
    return (dx * dx + dy * dy) ** 0.5


def joined(a, b):
    """True where two boxes overlap or share a stretch of edge, so that they merge into one polygon."""
    overlap_x = min(a[2], b[2]) - max(a[0], b[0])
    overlap_y = min(a[3], b[3]) - max(a[1], b[1])
    return overlap_x >= 0 and overlap_y >= 0 and overlap_x + overlap_y > 0


@dataclass(frozen=True)
class Rules:
    grid: int
    wire: int
    metal1_space: int
    metal1_area: int
    metal1_wide_width: int
    metal1_wide_space: int
    metal1_wide_run: int
    cont: int
    cont_space: int
    cont_endcap: int
    poly_width: int
    poly_enclosure: int
    poly_space: int
    via: int
    via_space: int
    via_landing: tuple
    via_enclosure: tuple
    metal2_width: int
    metal2_space: int
    metal2_area: int
    metal2_enclosure: tuple
    metal2_wide_width: int
    metal2_wide_space: int
    metal2_wide_run: int
    edge_keepout: int
    gate_activ_space: int
    activ_extension: int

    @classmethod
    def from_table(cls, table, template):
        def rule(name):
            return int(round(table.relation(name) * 1000))

        def area(name):
            return int(round(table.relation(name) * 1e6))

        via = rule("via1_size")
        grid = template.grid
        metal1_via = (rule("metal1_endcap_via1"), rule("metal1_enclosure_via1"))
        metal2_via = (rule("metal2_endcap_via1"), rule("metal2_enclosure_via1"))
        return cls(
            grid=grid,
            wire=template.wire_width,
            metal1_space=rule("metal1_space"),
            metal1_area=area("metal1_area"),
            metal1_wide_width=rule("metal1_wide_width"),
            metal1_wide_space=rule("metal1_wide_space"),
            metal1_wide_run=rule("metal1_wide_run"),
            cont=template.cont,
            cont_space=rule("cont_space"),
            cont_endcap=rule("metal1_endcap_cont"),
            poly_width=rule("gatpoly_width"),
            poly_enclosure=rule("gatpoly_enclosure_cont"),
            poly_space=rule("gatpoly_space"),
            via=via,
            via_space=rule("via1_space"),
            via_landing=(via + 2 * metal1_via[0], via + 2 * metal1_via[1]),
            via_enclosure=metal1_via,
            metal2_width=max(rule("metal2_width"), via + 2 * metal2_via[1]),
            metal2_space=rule("metal2_space"),
            metal2_area=area("metal2_area"),
            metal2_enclosure=metal2_via,
            metal2_wide_width=rule("metal2_wide_width"),
            metal2_wide_space=rule("metal2_wide_space"),
            metal2_wide_run=rule("metal2_wide_run"),
            edge_keepout=-(-rule("metal1_space") // (2 * grid)) * grid,
            gate_activ_space=rule("gatpoly_activ_space"),
            activ_extension=rule("activ_sd_extension"),
        )

    def space(self, layer):
        return {"metal1": self.metal1_space, "metal2": self.metal2_space, "via1": self.via_space,
                "poly": self.poly_space, "cont": self.cont_space}[layer]

    def metal2_edge_keepout(self):
        """Metal2 stays half of M2.b inside the side edges, so that abutted cells keep M2.b."""
        return -(-self.metal2_space // (2 * self.grid)) * self.grid

    def metal2_extension(self, pitch):
        """Length added at each end of a Metal2 landing so that a one-pitch hop meets M2.d."""
        landing = self.via + 2 * self.metal2_enclosure[0]
        least = -(-self.metal2_area // self.metal2_width)
        return max(0, snap_up(-(-(least - pitch - landing) // 2), self.grid))


# fingers and their source and drain contacts

def finger_span(row, finger, template):
    width = int(round(finger.width * 1000))
    if row == "n":
        return template.n_bottom, template.n_bottom + width
    return template.p_top - width, template.p_top


def stem(slot, template):
    return centred(slot.x, template.gate_length, template.grid)


def diffusion(placement, template, row, rules=None):
    """Activ boxes and source/drain terminals (net, x, low, high) of one row. A terminal
    is placed at the centre of its contact column, whose left edge is on the grid."""
    slots = placement.slots
    shared = placement.shared_p if row == "p" else placement.shared_n
    contacted = placement.contacted_p if row == "p" else placement.contacted_n
    grid, cont = template.grid, template.cont
    reach = template.end_extension
    space = (template.pitches.contacted - template.gate_length - cont) // 2 // grid * grid
    fingers = [slot.column.p if row == "p" else slot.column.n for slot in slots]
    spans = [finger_span(row, finger, template) if finger else None for finger in fingers]
    boxes, terminals = [], []
    for index, slot in enumerate(slots):
        finger = fingers[index]
        if finger is None:
            continue
        low, high = spans[index]
        left_net = slot.p_left if row == "p" else slot.n_left
        right_net = slot.p_right if row == "p" else slot.n_right
        left_shared = index > 0 and shared[index - 1]
        right_shared = index + 1 < len(slots) and shared[index]
        gate_low, gate_high = stem(slot, template)
        left = stem(slots[index - 1], template)[1] if left_shared else gate_low - reach
        right = stem(slots[index + 1], template)[0] if right_shared else gate_high + reach

        # Where the neighbour is narrower, its gate runs on past its diffusion, so this
        # finger's extra width stops Gat.d short of that gate and still keeps Act.c.
        if left_shared and not covers(spans[index - 1], spans[index]):
            left = stepped(placement, row, index - 1, left, gate_low, rules, 1)
        if right_shared and not covers(spans[index + 1], spans[index]):
            right = stepped(placement, row, index, right, gate_high, rules, -1)
        boxes.append((left, low, right, high))

        if not left_shared:
            terminals.append((left_net, gate_low - space - cont + cont // 2, low, high))
        if right_shared and contacted[index]:
            other_low, other_high = spans[index + 1]
            edge = gate_high + (stem(slots[index + 1], template)[0] - gate_high - cont) // 2 // grid * grid
            terminals.append((right_net, edge + cont // 2, max(low, other_low), min(high, other_high)))
        elif not right_shared:
            terminals.append((right_net, gate_high + space + cont // 2, low, high))
    return boxes, terminals


def covers(outer, inner):
    return outer[0] <= inner[0] and outer[1] >= inner[1]


def stepped(placement, row, index, gate_edge, own_edge, rules, sign):
    """Edge of the wider finger's Activ beside a narrower neighbour's gate edge."""
    if rules is None:
        raise ValueError("fingers of unequal width share a diffusion, and no rules were given for its step")
    edge = gate_edge + sign * rules.gate_activ_space
    if sign * (own_edge - edge) < rules.activ_extension:
        raise RouteMiss(placement.cell, f"{row.upper()} fingers of columns {index} and {index + 1} differ in width "
                                        f"and share {abs(own_edge - gate_edge)} nm of diffusion, less than Gat.d and "
                                        f"Act.c ({rules.gate_activ_space} + {rules.activ_extension} nm)")
    return edge


def contact_column(low, high, template):
    """Contacts spread evenly over a span of diffusion, as many as fit."""
    cont, space = template.cont, template.cont_space
    usable = high - low - 2 * template.activ_enclosure_cont
    count = max(1, (usable + space) // (cont + space))
    if usable < cont:
        return []
    used = count * cont + (count - 1) * space
    start = low + template.activ_enclosure_cont + (usable - used) // 2
    start -= start % template.grid
    return [(start + i * (cont + space), start + i * (cont + space) + cont) for i in range(count)]


def packed_contacts(low, high, template, from_top):
    """As many contacts as fit between low and high (their own edges), packed against one end."""
    cont, space = template.cont, template.cont_space
    count = (high - low + space) // (cont + space)
    if from_top:
        top = snap_down(high, template.grid)
        return [(top - cont - i * (cont + space), top - i * (cont + space)) for i in range(count)][::-1]
    bottom = snap_up(low, template.grid)
    return [(bottom + i * (cont + space), bottom + cont + i * (cont + space)) for i in range(count)]


@dataclass(frozen=True)
class Strip:
    net: str
    row: str
    x: int
    metal: tuple
    contacts: tuple
    to_rail: bool


def strips(placement, template, rules, full=frozenset()):
    """Activ boxes and the source and drain strips of both rows. A strip of a supply on its own
    row runs from the rail over the whole finger. Every other strip covers the finger from the
    gap side, its contacts packed against that edge and clear, by Metal1 space to a minimum
    wire, of every track over the far half of the finger, so that those tracks stay free for
    other nets. It keeps one contact at the gap edge where none fits that way. Nets in full
    take contacts over the whole finger."""
    grid = template.grid
    pitch = template.metal1_pitch
    tracks = range(1, template.pitches_in_row)
    endcap, enclosure = rules.cont_endcap, template.activ_enclosure_cont

    # a signal contact keeps its Metal1 clear of the rails, and of a free track
    rail_clear = -(-template.rail_width // 2) + rules.metal1_space + endcap
    track_clear = -(-rules.wire // 2) + rules.metal1_space + endcap
    activ, found = [], []
    for row in ROWS:
        boxes, terminals = diffusion(placement, template, row, rules)
        activ += boxes
        for net, x, low, high in terminals:
            to_rail = (net, row) in (("VSS", "n"), ("VDD", "p"))
            lowest = max(low + enclosure, rail_clear)
            highest = min(high - enclosure, template.height - rail_clear)
            middle = (low + high) // 2
            if to_rail:
                contacts = contact_column(low, high, template)
            elif net in full:
                contacts = contact_column(lowest - enclosure, highest + enclosure, template)
            elif row == "n":
                far = [t * pitch + track_clear for t in tracks if low < t * pitch < middle]
                contacts = packed_contacts(max([lowest] + far), highest, template, True)
                contacts = contacts or packed_contacts(lowest, highest, template, True)[-1:]
            else:
                far = [t * pitch - track_clear for t in tracks if middle < t * pitch < high]
                contacts = packed_contacts(lowest, min([highest] + far), template, False)
                contacts = contacts or packed_contacts(lowest, highest, template, False)[:1]
            if not contacts:
                raise RouteMiss(placement.cell, f"diffusion of {net} too narrow for a contact")
            bottom = 0 if to_rail and row == "n" else contacts[0][0] - endcap
            top = template.height if to_rail and row == "p" else contacts[-1][1] + endcap
            left, right = around(x, rules.wire, grid)
            cont_left, cont_right = centred(x, template.cont, grid)
            found.append(Strip(net, row, x, snap_out((left, bottom, right, top), grid),
                               tuple((cont_left, c_low, cont_right, c_high) for c_low, c_high in contacts), to_rail))
    return activ, found


def gate_contact(x, y, template, rules):
    left, right = centred(x, rules.cont, template.grid)
    bottom, top = centred(y, rules.cont, template.grid)
    return (left, bottom, right, top)


def gate_pad(gate_x, x, y, template, rules):
    """GatPoly from the gate stem out to its contact at x, y."""
    left, bottom, right, top = gate_contact(x, y, template, rules)
    enclosure = rules.poly_enclosure
    low, high = centred(gate_x, template.gate_length, template.grid)
    return snap_out((min(left - enclosure, low), bottom - enclosure, max(right + enclosure, high), top + enclosure),
                    template.grid)


# track graph

@dataclass(frozen=True)
class Edge:
    kind: str
    a: tuple
    b: tuple
    shapes: tuple
    base: float
    owner: str | None = None
    slots: tuple = ()


def conflict_pairs(items, rules):
    """Pairs (i, j, joined) of items (index, layer, box) on one layer closer than its space."""
    reach = max(rules.space(layer) for layer in CONDUCTORS)
    bins = {}
    size = 500
    for item in items:
        index, layer, box = item
        for column in range((box[0] - reach) // size, (box[2] + reach) // size + 1):
            for row in range((box[1] - reach) // size, (box[3] + reach) // size + 1):
                bins.setdefault((SAME_LAYER.get(layer, layer), column, row), []).append(item)
    seen = set()
    for (layer, _, _), members in sorted(bins.items()):
        space = rules.space(layer)
        for position, (i, layer_a, a) in enumerate(members):
            for j, layer_b, b in members[position + 1:]:
                if i == j or (min(i, j), max(i, j), a, b) in seen:
                    continue
                distance = box_distance(a, b)
                if distance < space:
                    seen.add((min(i, j), max(i, j), a, b))
                    yield i, j, distance < 0 and joined(a, b)


class TrackGraph:
    """Metal1 on every track between the rails and on vertical columns, Metal2 on the site
    centres, Via1 where they cross, gate contacts and GatPoly joins in the gap between the rows."""

    def __init__(self, cell, placement, template, rules, strip_list, across=False):
        self.cell = cell
        self.placement = placement
        self.template = template
        self.rules = rules
        self.strips = strip_list
        if not template.gap_tracks:
            raise RouteMiss(cell, "no Metal1 track between the diffusion rows for a gate contact")
        grid = template.grid
        pitch = template.metal1_pitch
        self.top = template.pitches_in_row
        self.ys = [t * pitch for t in range(self.top + 1)]
        width = placement.width
        site = template.site_width
        self.sites = [index * site + site // 2 for index in range(width // site)]
        gates = [slot.x for slot in placement.slots]
        strip_xs = {strip.x for strip in strip_list}

        # columns: site centres, strips, gates, and halfway from a gate to a neighbouring strip
        xs = set(self.sites) | strip_xs | set(gates)
        for gate in gates:
            for x in strip_xs:
                if abs(x - gate) <= template.pitches.contacted:
                    middle = (gate + x) // 2
                    xs.add(middle - middle % grid)
        low = rules.edge_keepout + -(-rules.wire // 2)
        self.xs = sorted(x for x in xs if low <= x <= width - low)
        self.gate_reach = template.pitches.contacted // 2
        self.fixed = self.fixed_shapes()
        self.edges = []
        self.build()
        if across:
            self.build_across()
        self.link()

    # fixed shapes

    def fixed_shapes(self):
        template = self.template
        width = self.placement.width
        half = template.rail_width // 2
        shapes = [Shape("metal1", (0, -half, width, half), "VSS"),
                  Shape("metal1", (0, template.height - half, width, template.height + half), "VDD")]
        for strip in self.strips:
            shapes.append(Shape("strip", strip.metal, strip.net))
            shapes += [Shape("cont", box, strip.net) for box in strip.contacts]

        # a stem is taken to run the full row height
        for slot in self.placement.slots:
            low, high = stem(slot, template)
            shapes.append(Shape("poly", (low, 0, high, template.height), slot.column.gate))
        return shapes

    # elements

    def wire_box(self, x1, t1, x2, t2):
        grid, wire = self.template.grid, self.rules.wire
        return (around(x1, wire, grid)[0], around(self.ys[t1], wire, grid)[0],
                around(x2, wire, grid)[1], around(self.ys[t2], wire, grid)[1])

    def landing(self, x, y, layer):
        grid, rules = self.template.grid, self.rules
        if layer == "metal1":
            long, short = rules.via_landing
            left, right = around(x, long, grid)
            bottom, top = around(y, short, grid)
            return (left, bottom, right, top)
        extension = rules.metal2_extension(self.template.metal1_pitch)
        length = rules.via + 2 * rules.metal2_enclosure[0] + 2 * extension
        if layer == "metal2_across":
            left, right = around(x, length, grid)
            bottom, top = around(y, rules.metal2_width, grid)
            return (left, bottom, right, top)
        left, right = around(x, rules.metal2_width, grid)
        bottom, top = around(y, length, grid)
        return (left, bottom, right, top)

    def via_box(self, x, y):
        grid = self.template.grid
        left, right = centred(x, self.rules.via, grid)
        bottom, top = centred(y, self.rules.via, grid)
        return (left, bottom, right, top)

    def add(self, kind, a, b, shapes, base, owner=None, slots=()):
        base = float(base)
        if not positive(base):
            raise RouteMiss(self.cell, f"{kind} edge from {a} to {b} costs {base}, and every edge must cost "
                                       f"more than zero")
        self.edges.append(Edge(kind, a, b, tuple(shapes), base, owner, slots))

    def build(self):
        xs, ys, top = self.xs, self.ys, self.top
        template, rules = self.template, self.rules
        grid = template.grid
        sites = set(self.sites)
        routing = range(1, top)

        # metal1 along the tracks, and across them on every column (into the rails for the supplies)
        for t in routing:
            for x1, x2 in zip(xs, xs[1:]):
                self.add("metal1", ("m1", x1, t), ("m1", x2, t), [("metal1", self.wire_box(x1, t, x2, t))], x2 - x1)
        for x in xs:
            for t in range(top):
                self.add("metal1", ("m1", x, t), ("m1", x, t + 1), [("metal1", self.wire_box(x, t, x, t + 1))],
                         ys[t + 1] - ys[t])

        # via1, metal2 on the site centres
        for x in sorted(sites):
            if x not in xs:
                continue
            for t in routing:
                y = ys[t]
                self.add("via1", ("m1", x, t), ("m2", x, t),
                         [("via1", self.via_box(x, y)), ("metal1", self.landing(x, y, "metal1")),
                          ("metal2", self.landing(x, y, "metal2"))], VIA_COST)
            half = -(-rules.metal2_width // 2)
            for t in routing[:-1]:
                box = (snap_down(x - half, grid), ys[t], snap_up(x + half, grid), ys[t + 1])
                self.add("metal2", ("m2", x, t), ("m2", x, t + 1), [("metal2", box)],
                         METAL2_FACTOR * (ys[t + 1] - ys[t]))

        # gate contacts in the gap, and GatPoly between neighbouring gates of one net
        slots = self.placement.slots
        for index, slot in enumerate(slots):
            net = slot.column.gate
            for t in template.gap_tracks:
                y = ys[t]
                for x in xs:
                    if abs(x - slot.x) > self.gate_reach:
                        continue
                    cont = gate_contact(x, y, template, rules)
                    endcap = rules.cont_endcap
                    metal = snap_out((cont[0] - endcap, cont[1], cont[2] + endcap, cont[3]), grid)
                    pad = gate_pad(slot.x, x, y, template, rules)
                    self.add("gate", ("stem", index), ("m1", x, t),
                             [("cont", cont), ("metal1", metal), ("poly", pad)],
                             GATE_CONTACT_COST + abs(x - slot.x), net, (index,))
        for index, (left, right) in enumerate(zip(slots, slots[1:])):
            if left.column.gate != right.column.gate:
                continue
            for t in template.gap_tracks:
                low, high = centred(ys[t], rules.poly_width, grid)
                box = (stem(left, template)[0], low, stem(right, template)[1], high)
                self.add("strap", ("stem", index), ("stem", index + 1), [("poly", box)],
                         GATE_CONTACT_COST + STRAP_FACTOR * (right.x - left.x), left.column.gate, (index, index + 1))

        # signal pins: a Via1 landing on a site centre, with no Metal2 over it
        middle = template.gap_tracks[len(template.gap_tracks) // 2]
        for x in sorted(sites):
            if x not in xs:
                continue
            for t in routing:
                y = ys[t]
                self.add("pin", ("m1", x, t), ("pin",),
                         [("metal1", self.landing(x, y, "metal1")), ("keepout2", self.landing(x, y, "metal2"))],
                         PIN_COST + PIN_TRACK_COST * abs(t - middle))

    def build_across(self):
        """Metal2 along the Metal1 tracks between the rails, from site centre to site centre.
        A Via1 that ends it takes its Metal2 landing long in x, because a landing long in y
        would come closer than M2.b to Metal2 on the next track."""
        xs, ys = self.xs, self.ys
        grid, rules = self.template.grid, self.rules
        sites = [x for x in self.sites if x in xs]
        for x in sites:
            for t in range(1, self.top):
                y = ys[t]
                self.add("via1", ("m1", x, t), ("m2x", x, t),
                         [("via1", self.via_box(x, y)), ("metal1", self.landing(x, y, "metal1")),
                          ("metal2", self.landing(x, y, "metal2_across"))], VIA_COST)
                left, right = around(x, rules.metal2_width, grid)
                bottom, top = around(y, rules.metal2_width, grid)
                self.add("metal2", ("m2", x, t), ("m2x", x, t), [("metal2", (left, bottom, right, top))], BEND_COST)
        for t in range(1, self.top):
            y = ys[t]
            for x1, x2 in zip(sites, sites[1:]):
                box = (around(x1, rules.metal2_width, grid)[0], around(y, rules.metal2_width, grid)[0],
                       around(x2, rules.metal2_width, grid)[1], around(y, rules.metal2_width, grid)[1])
                self.add("metal2", ("m2x", x1, t), ("m2x", x2, t), [("metal2", box)],
                         METAL2_ACROSS_FACTOR * (x2 - x1))

    def link(self):
        rules = self.rules
        count = len(self.edges)
        self.adjacent = {}
        for index, edge in enumerate(self.edges):
            self.adjacent.setdefault(edge.a, []).append((index, edge.b))
            self.adjacent.setdefault(edge.b, []).append((index, edge.a))
        for node in self.adjacent:
            self.adjacent[node].sort(key=lambda item: (item[1], item[0]))

        self.heading = [("along" if edge.a[2] == edge.b[2] else "across") if edge.kind == "metal1" else ""
                        for edge in self.edges]

        # cell side edges
        width = self.placement.width
        keepout = rules.edge_keepout
        self.dropped = set()
        keepout2 = rules.metal2_edge_keepout()
        for index, edge in enumerate(self.edges):
            for layer, box in edge.shapes:
                if layer == "metal1" and (box[0] < keepout or box[2] > width - keepout):
                    self.dropped.add(index)
                if layer == "metal2" and (box[0] < keepout2 or box[2] > width - keepout2):
                    self.dropped.add(index)

        # fixed shapes: other nets block, a near miss of the own net would leave a notch
        items = [(index, layer, box) for index, edge in enumerate(self.edges) for layer, box in edge.shapes]
        fixed = [(count + k, shape.layer, shape.box) for k, shape in enumerate(self.fixed)]
        self.fixed_near = [set() for _ in range(count)]
        self.conflicts = [set() for _ in range(count)]
        self.near = [set() for _ in range(count)]
        for i, j, touching in conflict_pairs(items + fixed, rules):
            if i >= count and j >= count:
                continue
            if i >= count or j >= count:
                edge, shape = (i, self.fixed[j - count]) if j >= count else (j, self.fixed[i - count])
                self.fixed_near[edge].add((shape.net, touching or not self.beside(edge, shape)))
                continue
            self.conflicts[i].add(j)
            self.conflicts[j].add(i)
            if not touching and self.notch(i, j):
                self.near[i].add(j)
                self.near[j].add(i)

        # two gate contacts of one net that neither coincide nor keep Cnt.b
        contacts = {}
        for index, edge in enumerate(self.edges):
            if edge.kind == "gate":
                contacts.setdefault(edge.owner, []).append((index, dict(edge.shapes)["cont"]))
        self.apart = [set() for _ in range(count)]
        for members in contacts.values():
            for position, (i, a) in enumerate(members):
                for j, b in members[position + 1:]:
                    if a != b and box_distance(a, b) < rules.cont_space:
                        self.apart[i].add(j)
                        self.apart[j].add(i)

        # a pin's keep-out stays clear of Metal2, whatever the net
        self.keepout = {}
        for index, edge in enumerate(self.edges):
            if edge.kind == "pin":
                self.keepout[index] = {other for other in self.conflicts[index]
                                       if self.edges[other].kind in ("via1", "metal2")}

    def notch(self, i, j):
        """Edges of one net that would leave a notch: Metal1 runs side by side on two columns,
        or GatPoly pads and joins too close. Other near misses are filled once routed."""
        a, b = self.edges[i], self.edges[j]
        if a.kind in ("gate", "strap") and b.kind in ("gate", "strap"):
            return True
        vertical = [edge.kind == "metal1" and edge.a[1] == edge.b[1] for edge in (a, b)]
        return all(vertical) and a.a[1] != b.a[1]

    def beside(self, index, shape):
        """A near miss of an edge and a fixed shape of its own net that would leave a notch:
        GatPoly beside a stem, or Metal1 running beside a strip on another column."""
        edge = self.edges[index]
        if shape.layer == "poly":
            return True
        if shape.layer != "strip" or edge.kind != "metal1" or edge.a[1] != edge.b[1]:
            return False
        return edge.a[1] != (shape.box[0] + shape.box[2]) // 2

    def middle(self, index):
        """x halfway across the shapes of an edge."""
        boxes = [box for _, box in self.edges[index].shapes]
        return (min(box[0] for box in boxes) + max(box[2] for box in boxes)) // 2

    def allowed(self, index, net):
        edge = self.edges[index]
        if index in self.dropped or (edge.owner is not None and edge.owner != net):
            return False
        # own metal may merge with a fixed shape, never come near it
        return all(other == net and harmless for other, harmless in self.fixed_near[index])


@dataclass(frozen=True)
class Wires:
    shapes: tuple
    activ: tuple
    gate_poly: tuple
    contacted: tuple
    joins: tuple
    labels: dict
    rounds: int
    straps: tuple = ()
    least_sites: int | None = None
    extra_sites: int = 0
    across_nm: int = 0

    def metal2_wires(self):
        region = db.Region()
        for shape in self.shapes:
            if shape.layer == "metal2":
                region.insert(db.Box(*shape.box))
        return region.merged().count()


class Router:
    def __init__(self, graph, nets):
        self.graph = graph
        self.nets = nets
        count = len(graph.edges)
        self.history = [0.0] * count
        self.present = [dict() for _ in range(count)]
        self.used = {}
        self.allow = {net: [graph.allowed(i, net) for i in range(count)] for net in nets}
        self.strict = False

    def occupy(self, net, edges, sign):
        graph = self.graph
        for index in edges:
            for other in graph.conflicts[index] | {index}:
                counts = self.present[other]
                counts[net] = counts.get(net, 0) + sign
                if not counts[net]:
                    del counts[net]

    def cost(self, index, net, factor):
        """Cost of an edge to a net; with no factor, other nets bar it and history is left out."""
        counts = self.present[index]
        others = len(counts) - (net in counts)
        if factor is None:
            return None if others else self.graph.edges[index].base
        history = CONGESTION_COST * self.history[index]
        return self.graph.edges[index].base + history + (CONGESTION_COST + history) * factor * others

    def search(self, net, sources, targets, tree, factor):
        """Cheapest path from any source to any target; a state is a node and the direction
        it was entered in, so that a change between running along and across the tracks pays
        for its bend."""
        graph = self.graph
        allow = self.allow[net]
        start = [(node, "") for node in sorted(sources)]
        best = {state: 0.0 for state in start}
        previous = {}
        frontier = [(0.0, state) for state in start]
        done = set()
        while frontier:
            cost, state = heapq.heappop(frontier)
            if state in done:
                continue
            done.add(state)
            node, heading = state
            if node in targets:
                path = []
                while state in previous:
                    state, index = previous[state]
                    path.append(index)
                return path[::-1]
            for index, other in graph.adjacent.get(node, ()):
                if not allow[index] or graph.near[index] & tree:
                    continue
                if index in graph.keepout and graph.keepout[index] & tree:
                    continue
                if self.strict and graph.apart[index] and (graph.apart[index] & tree
                                                           or on_path(previous, state, graph.apart[index])):
                    continue
                if other[0] == "pin" and ("pin",) not in targets:
                    continue
                price = self.cost(index, net, factor)
                if price is None:
                    continue
                turn = graph.heading[index]
                if heading and turn and turn != heading:
                    price += BEND_COST
                if not positive(price):
                    raise RouteMiss(graph.cell, f"step over {graph.edges[index].kind} edge {index} costs {price} "
                                                f"for {net}, and every step must cost more than zero")
                following = (other, turn)
                step = cost + price
                if following not in done and step < best.get(following, float("inf")):
                    best[following] = step
                    previous[following] = (state, index)
                    heapq.heappush(frontier, (step, following))
        return None

    def route_net(self, net, groups, pin, factor):
        """A tree over the net's groups of nodes, grown by the cheapest path to the nearest
        group, then to a pin landing."""
        groups = sorted(groups, key=sorted)
        tree_nodes = set(groups[0])
        tree = set()
        waiting = [set(group) for group in groups[1:]]
        while waiting:
            targets = set().union(*waiting)
            path = self.search(net, tree_nodes, targets, tree, factor)
            if path is None:
                return None
            for index in path:
                edge = self.graph.edges[index]
                tree.add(index)
                tree_nodes.update((edge.a, edge.b))
            reached = [group for group in waiting if group & tree_nodes]
            for group in reached:
                tree_nodes |= group
            waiting = [group for group in waiting if not group & tree_nodes]
        if pin:
            path = self.search(net, tree_nodes, {("pin",)}, tree, factor)
            if path is None:
                return None
            tree.update(path)
        if net not in SUPPLIES:
            tree = self.add_area(net, tree, factor)
        return tree

    def metal1_pieces(self, net, tree):
        """Merged Metal1 of a net, each piece with the track nodes it covers."""
        graph = self.graph
        region = db.Region()
        for strip in graph.strips:
            if strip.net == net:
                region.insert(db.Box(*strip.metal))
        nodes = set()
        for index in tree:
            edge = graph.edges[index]
            for layer, box in edge.shapes:
                if layer == "metal1":
                    region.insert(db.Box(*box))
            nodes.update(node for node in (edge.a, edge.b) if node[0] == "m1")
        pieces = []
        for polygon in region.merged().each():
            inside = db.Region(polygon)
            covered = {node for node in nodes
                       if not inside.interacting(db.Region(db.Box(node[1] - 1, graph.ys[node[2]] - 1,
                                                                  node[1] + 1, graph.ys[node[2]] + 1))).is_empty()}
            pieces.append((polygon, covered))
        return pieces

    def add_area(self, net, tree, factor):
        """Metal1 edges added next to a piece under the least area, the cheapest that closes it."""
        graph = self.graph
        least = graph.rules.metal1_area
        allow = self.allow[net]
        for _ in range(4):
            small = [(polygon, nodes) for polygon, nodes in self.metal1_pieces(net, tree)
                     if polygon.area() < least and nodes]
            if not small:
                return tree
            polygon, nodes = small[0]
            best = None
            for node in sorted(nodes):
                for index, other in graph.adjacent.get(node, ()):
                    edge = graph.edges[index]
                    if edge.kind != "metal1" or index in tree or not allow[index] or graph.near[index] & tree:
                        continue
                    grown = (db.Region(polygon) + db.Region(db.Box(*edge.shapes[0][1]))).merged()
                    gain = grown.area() - polygon.area()
                    if gain <= 0:
                        continue
                    price = self.cost(index, net, factor)
                    if price is None:
                        continue
                    key = (grown.area() < least, price / gain, index)
                    if best is None or key < best:
                        best = key
            if best is None:
                return tree
            tree = tree | {best[2]}
        return tree

    def tidy(self, order, wanted, ports):
        """Once no net clashes, each net in turn is rerouted at base cost around the others and
        keeps the new tree where it is cheaper, which sheds detours taken while congested."""
        for _ in range(TIDY_PASSES):
            changed = False
            for net in order:
                old = self.used.pop(net)
                self.occupy(net, old, -1)
                new = self.route_net(net, wanted[net], net in ports, None)
                if new is not None and self.price(new) < self.price(old):
                    old, changed = new, True
                self.used[net] = old
                self.occupy(net, old, 1)
            if not changed:
                return

    def separate(self, order, wanted, ports):
        """Two gate contacts of one net that overlap in part draw one oblong contact, which the
        deck takes for a ContBar. A net with such a pair is rerouted at base cost around the others,
        with every pair that neither coincides nor keeps Cnt.b barred within the path and the tree.
        The bar stays out of the negotiation, so that nets that never meet it keep their trees."""
        graph = self.graph
        self.strict = True
        for net in order:
            old = self.used[net]
            pair = next(((index, other) for index in sorted(old) for other in sorted(graph.apart[index] & old)), None)
            if pair is None:
                continue
            self.occupy(net, self.used.pop(net), -1)
            new = self.route_net(net, wanted[net], net in ports, None)
            if new is None:
                boxes = " and ".join(str(graph.edges[index].shapes[0][1]) for index in pair)
                raise RouteMiss(graph.cell, f"gate contacts of {net} at {boxes} overlap in part, and no route "
                                            f"keeps them apart")
            self.used[net] = new
            self.occupy(net, new, 1)

    def price(self, tree):
        return (sum(self.graph.edges[index].base for index in tree), sorted(tree))

    def overflow(self):
        clashes = []
        for net in self.nets:
            for index in sorted(self.used.get(net, ())):
                others = sorted(other for other in self.present[index] if other != net)
                if others:
                    clashes.append((net, others, index))
        return clashes


def net_groups(graph, placement, template):
    """Per net, the groups of nodes that are already joined: each strip, each gate, each rail."""
    groups = {}
    ys = graph.ys
    rail_nodes = {"VSS": {("m1", x, 0) for x in graph.xs}, "VDD": {("m1", x, graph.top) for x in graph.xs}}
    for strip in graph.strips:
        grid, wire = template.grid, graph.rules.wire
        attached = {("m1", strip.x, t) for t in range(1, graph.top)
                    if around(ys[t], wire, grid)[0] <= strip.metal[3] and around(ys[t], wire, grid)[1] >= strip.metal[1]}
        if strip.x not in graph.xs:
            raise RouteMiss(graph.cell, f"strip of {strip.net} at x {strip.x} lies in the Metal1 edge keep-out")
        if not attached:
            raise RouteMiss(graph.cell, f"strip of {strip.net} at x {strip.x} reaches no Metal1 track")
        if strip.to_rail:
            rail_nodes[strip.net] |= attached
        else:
            groups.setdefault(strip.net, []).append(frozenset(attached))
    for index, slot in enumerate(placement.slots):
        groups.setdefault(slot.column.gate, []).append(frozenset({("stem", index)}))
    for net in SUPPLIES:
        if net in groups:
            groups[net].append(frozenset(rail_nodes[net]))
    return groups


def route_cell(cell, placement, template, rules, ports, rounds=None, full_strips=(), across=False):
    """Wires of one placed cell: strips, contacts, Metal1, Via1, Metal2 and GatPoly joins.
    Across lets Metal2 run along the Metal1 tracks as well."""
    rounds = ROUNDS if rounds is None else rounds
    if rounds < 1:
        raise RouteMiss(cell, "no routing round allowed")
    ports = frozenset(p for p in ports if p not in SUPPLIES)
    activ, strip_list = strips(placement, template, rules, frozenset(full_strips))
    graph = TrackGraph(cell, placement, template, rules, strip_list, across)
    groups = net_groups(graph, placement, template)
    wanted = {net: items for net, items in groups.items() if len(items) >= 2 or (net in ports and items)}
    order = sorted(wanted, key=lambda net: (-len(wanted[net]) - (net in ports), net))
    router = Router(graph, order)

    factor = FIRST_PRESENT
    for round_number in range(1, rounds + 1):
        for net in order:
            if net in router.used:
                router.occupy(net, router.used.pop(net), -1)
            tree = router.route_net(net, wanted[net], net in ports, factor)
            if tree is None:
                raise RouteMiss(cell, f"net {net} has no path on the track graph")
            router.used[net] = tree
            router.occupy(net, tree, 1)
        clashes = router.overflow()
        if not clashes:
            router.tidy(order, wanted, ports)
            router.separate(order, wanted, ports)
            return wires_of(graph, router, strip_list, activ, round_number, placement.sites)
        for _, _, index in clashes:
            router.history[index] += HISTORY_STEP
        factor *= PRESENT_GROWTH
    net, others, index = clashes[0]
    edge = graph.edges[index]
    raise RouteMiss(cell, f"overflow after {rounds} rounds: {net} and {', '.join(others)} both need "
                          f"{edge.kind} at {edge.shapes[0][1]} ({len(clashes)} clashes)",
                    [graph.middle(index) for _, _, index in clashes])


def wires_of(graph, router, strip_list, activ, round_number, sites=None):
    template, rules = graph.template, graph.rules
    shapes = []
    gate_poly = []
    contacted = set()
    joins = set()
    straps = set()
    labels = {}
    for strip in strip_list:
        shapes.append(Shape("strip", strip.metal, strip.net))
        shapes += [Shape("cont", box, strip.net) for box in strip.contacts]
    for net in router.nets:
        for index in sorted(router.used[net]):
            edge = graph.edges[index]
            for layer, box in edge.shapes:
                if layer == "keepout2":
                    continue
                shapes.append(Shape(layer, box, net))
                if layer == "poly":
                    gate_poly += [(slot, box) for slot in edge.slots]
            if edge.kind == "pin":
                _, x, t = edge.a
                labels[net] = (x, graph.ys[t])
            elif edge.kind == "gate":
                contacted.add(edge.slots[0])
            elif edge.kind == "strap":
                joins.add(edge.slots)
                straps.update(box for layer, box in edge.shapes if layer == "poly")
    shapes = fill_notches(shapes, rules)

    # no Metal2 over a pin's Via1 landing, whatever its net
    for net, (x, y) in sorted(labels.items()):
        keepout = graph.landing(x, y, "metal2")
        for shape in shapes:
            if shape.layer == "metal2" and box_distance(shape.box, keepout) < rules.metal2_space:
                raise RouteMiss(graph.cell, f"Metal2 of {shape.net} over the pin landing of {net} at ({x}, {y})")
    across = sum(abs(edge.b[1] - edge.a[1]) for edge in (graph.edges[index] for net in router.nets
                                                          for index in router.used[net])
                 if edge.a[0] == edge.b[0] == "m2x")
    return Wires(tuple(shapes), tuple(activ), tuple(gate_poly), tuple(sorted(contacted)), tuple(sorted(joins)),
                 labels, round_number, tuple(sorted(straps)), sites, 0, across)


def routing_figures(wires):
    """GatPoly join length, Metal2 length and the part of it along the tracks in nm, the Via1
    count, and the least and extra sites of one routed cell. Each merged Metal2 piece counts half
    its perimeter less the width of its wire, the widest short side of its shapes: the longer side
    of a box, and the centre line of an L."""
    boxes = []
    vias = set()
    for shape in wires.shapes:
        if shape.layer == "metal2":
            boxes.append(db.Box(*shape.box))
        elif shape.layer == "via1":
            vias.add(shape.box)
    region = db.Region()
    for box in boxes:
        region.insert(box)
    metal2 = 0
    for piece in region.merged().each():
        inside = db.Region(piece)
        width = max(min(box.width(), box.height()) for box in boxes if not inside.interacting(db.Region(box)).is_empty())
        metal2 += piece.perimeter() // 2 - width
    for box in wires.straps:
        if box[2] <= box[0]:
            raise ValueError(f"strap {box} has no length")
    strap = sum(box[2] - box[0] for box in wires.straps)
    return {"strap_nm": strap, "metal2_nm": metal2, "metal2_across_nm": wires.across_nm, "vias": len(vias),
            "least_sites": wires.least_sites, "extra_sites": wires.extra_sites}


def fill_notches(shapes, rules):
    """Metal of one net closer to itself than the layer's space is filled in, as the deck
    measures notches as well as spaces."""
    filled = list(shapes)
    for layer, key in (("metal1", ("metal1", "strip")), ("metal2", ("metal2",)), ("poly", ("poly",))):
        half = rules.space(layer) // 2
        by_net = {}
        for shape in shapes:
            if shape.layer in key:
                by_net.setdefault(shape.net, db.Region()).insert(db.Box(*shape.box))
        for net in sorted(by_net):
            region = by_net[net].merged()
            extra = region.sized(half).sized(-half) - region
            for box in boxes_of(extra):
                filled.append(Shape(layer, box, net))
    return filled


def boxes_of(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)
