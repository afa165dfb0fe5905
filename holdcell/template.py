import math
import re
from dataclasses import dataclass, asdict, field

from holdcell.layers import kit_file
from holdcell.place import Pitches

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DBU = 1000
MOST_PITCHES = 100


class TemplateError(Exception):
    pass


def to_dbu(value):
    return int(round(value * DBU))


def snap_up(value, grid):
    return -(-value // grid) * grid


def snap_down(value, grid):
    return (value // grid) * grid


def snap_out(box, grid):
    x1, y1, x2, y2 = box
    return (snap_down(x1, grid), snap_down(y1, grid), snap_up(x2, grid), snap_up(y2, grid))


def around(centre, width, grid):
    """Edges of a wire at least this wide about a centre, rounded out to the grid."""
    half = -(-width // 2)
    return snap_down(centre - half, grid), snap_up(centre + half, grid)


def centred(centre, size, grid):
    """Edges of a cut or gate of exactly this size about a centre, with the low edge on the grid."""
    low = snap_down(centre - size // 2, grid)
    return low, low + size


def whole_dbu(name, value):
    """A length in micrometres as a whole number of dbu, refusing anything finer."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{name} = {value!r} is not a length")
    dbu = to_dbu(value)
    if abs(value * DBU - dbu) > 1e-6:
        raise TemplateError(f"{name} = {value} um is off the manufacturing grid (finer than 1 nm)")
    return dbu


@dataclass(frozen=True)
class Template:
    grid: int
    site_name: str
    metal1_pitch: int
    metal2_pitch: int
    site_width: int
    height: int
    pitches_in_row: int
    gate_length: int
    max_finger: dict
    rail_width: int
    rail_margin: int
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    nwell_y: int
    psd_y: int
    gap_tracks: tuple
    pin_tracks_metal1: tuple
    wire_width: int
    pin_width: int
    cont: int
    cont_space: int
    activ_enclosure_cont: int
    end_extension: int
    gate_endcap: int
    edge_clearance: int
    nwell_past: int
    psd_past: int
    tgo_past: int
    pitches: Pitches
    tap_width: int
    tap_ntie_margin: int
    tap_ptie_margin: int
    tap_distance: int
    sources: dict = field(default_factory=dict)

    def summary(self):
        out = asdict(self)
        out["pitches"] = asdict(self.pitches)
        return out


def kit_pitch(layer, lef_path=None):
    path = lef_path or kit_file(TECH_LEF)
    if not path.is_file():
        raise TemplateError(f"technology LEF not found: {path}")
    text = path.read_text()
    block = re.search(rf"LAYER\s+{layer}\b(.*?)END\s+{layer}\b", text, re.S)
    pitch = block and re.search(r"PITCH\s+([\d.]+)", block.group(1))
    if not pitch:
        raise TemplateError(f"{path}: no PITCH for {layer}")
    return to_dbu(float(pitch.group(1)))


def derive(table, config, lef_path=None):
    """Row template from the rule table and the [template] part of cells/library.toml."""
    grid = whole_dbu("manufacturing_grid", table.relation("manufacturing_grid"))
    if grid <= 0:
        raise TemplateError(f"manufacturing grid of {grid} dbu")

    def rule(name):
        value = whole_dbu(name, table.relation(name))
        if value % grid:
            raise TemplateError(f"{name} = {value} dbu is off the {grid} dbu manufacturing grid")
        return value

    sources = {}

    def note(key, *relations):
        sources[key] = sorted({r for relation in relations for r in table.relation_rules(relation)})

    for key in ("wn", "wp", "gap_tracks"):
        if key not in config:
            raise TemplateError(f"[template] has no {key}")
    wanted = config["gap_tracks"]
    if isinstance(wanted, bool) or not isinstance(wanted, int) or wanted < 1:
        raise TemplateError(f"[template] gap_tracks = {wanted!r} must be a whole number of tracks, at least 1")

    metal1_pitch = kit_pitch("Metal1", lef_path)
    metal2_pitch = kit_pitch("Metal2", lef_path)
    for layer, pitch in (("Metal1", metal1_pitch), ("Metal2", metal2_pitch)):
        if pitch % grid:
            raise TemplateError(f"{layer} pitch of {pitch} dbu is off the {grid} dbu manufacturing grid")

    # least pitch: a via landing beside a minimum wire
    cont = rule("cont_size")
    via = rule("via1_size")
    wire = rule("metal1_width")
    landing1 = via + 2 * rule("metal1_enclosure_via1")
    landing2 = via + 2 * rule("metal2_enclosure_via1")
    if metal1_pitch < landing1 / 2 + rule("metal1_space") + wire / 2:
        raise TemplateError("Metal1 pitch of the technology LEF is below the via-landing pitch")
    if metal2_pitch < landing2 / 2 + rule("metal2_space") + rule("metal2_width") / 2:
        raise TemplateError("Metal2 pitch of the technology LEF is below the via-landing pitch")

    # Metal2 also runs along the Metal1 tracks, where a Via1 that ends it lands long in x
    # beside Metal2 on the next track
    line2 = max(rule("metal2_width"), landing2)
    if metal1_pitch < landing2 / 2 + rule("metal2_space") + line2 / 2:
        raise TemplateError("Metal1 pitch of the technology LEF is below the pitch of a Metal2 landing beside "
                            "Metal2 along the next track")
    note("metal1_pitch", "metal1_enclosure_via1", "metal1_space", "metal1_width", "via1_size",
         "metal2_enclosure_via1", "metal2_space", "metal2_width")
    note("metal2_pitch", "metal2_enclosure_via1", "metal2_space", "metal2_width", "via1_size")

    # devices
    gate_length = max(rule("gate_length_nmos_hv"), rule("gate_length_pmos_hv"))
    note("gate_length", "gate_length_nmos_hv", "gate_length_pmos_hv")
    wn = whole_dbu("wn", config["wn"])
    wp = whole_dbu("wp", config["wp"])
    if wn % grid or wp % grid:
        raise TemplateError("X1 widths are not on the manufacturing grid")
    if min(wn, wp) < rule("activ_width"):
        raise TemplateError("X1 width below the least Activ width")

    # rails: a Via1 landing on track 1 keeps M1.b, and the rail stays narrow enough to escape M1.e
    pin_width = max(wire, snap_up(landing1, grid))
    rail_width = min(snap_down(2 * (metal1_pitch - -(-pin_width // 2) - rule("metal1_space")), 2 * grid),
                     snap_down(rule("metal1_wide_width"), 2 * grid))
    if rail_width < landing1:
        raise TemplateError("rail cannot land a Via1 and keep a Via1 landing on the first Metal1 track")
    note("rail_width", "metal1_space", "via1_size", "metal1_enclosure_via1", "metal1_wide_space", "metal1_wide_width")

    # Every cell carries DigiBnd, so the deck's digital-area rules apply to its wells and contacts.
    # NWell, pSD and ThickGateOx run past the outline, so that abutted and flipped cells overlap them.
    nwell_enclosure = rule("nwell_enclosure_pactiv_tgo_digibnd")
    nwell_space = rule("nwell_space_nactiv_tgo_digibnd")
    nwell_past = nwell_enclosure
    psd_past = nwell_past
    tgo_past = max(rule("tgo_extension_gate"), rule("tgo_extension_activ"))
    note("nwell_past", "nwell_enclosure_pactiv_tgo_digibnd")
    note("tgo_past", "tgo_extension_gate", "tgo_extension_activ")

    # a flipped row's gate end caps reach back over the rail edge
    rail_margin = max(snap_up(rule("activ_space") // 2, grid), snap_up(rule("gate_space_hv") // 2, grid),
                      rule("gatpoly_endcap") + snap_up(rule("gatpoly_space") // 2, grid))
    top_margin = rail_margin
    note("rail_margin", "activ_space", "gate_space_hv", "gatpoly_endcap", "gatpoly_space")
    n_bottom = rail_margin
    n_top = n_bottom + wn
    well_gap = nwell_space + nwell_enclosure
    note("nwell_y", "nwell_space_nactiv_tgo_digibnd", "nwell_enclosure_pactiv_tgo_digibnd")
    enclosure = rule("activ_enclosure_cont_digibnd")
    endcap = rule("metal1_endcap_cont")
    polycont_space = rule("polycont_activ_space")
    poly_space = rule("gatpoly_activ_space")
    poly_enclosure = rule("gatpoly_enclosure_cont")
    space = rule("metal1_space")
    note("gap_tracks", "polycont_activ_space", "metal1_space", "metal1_endcap_cont", "activ_enclosure_cont_digibnd",
         "gatpoly_activ_space", "gatpoly_enclosure_cont", "cont_size")

    # a gate contact on a track keeps Cnt.e, and its poly pad Gat.d, from both diffusions
    def usable_tracks(height):
        p_top = snap_down(height - top_margin, grid)
        p_bottom = p_top - wp
        strip_n = n_top - enclosure + endcap
        strip_p = p_bottom + enclosure - endcap
        tracks = []
        for index in range(1, height // metal1_pitch):
            y = index * metal1_pitch
            wire_low, wire_high = around(y, wire, grid)
            cont_low, cont_high = centred(y, cont, grid)
            pad_low, pad_high = cont_low - poly_enclosure, cont_high + poly_enclosure
            wire_ok = wire_low >= strip_n + space and wire_high <= strip_p - space
            cont_ok = cont_low >= n_top + polycont_space and cont_high <= p_bottom - polycont_space
            pad_ok = pad_low >= n_top + poly_space and pad_high <= p_bottom - poly_space
            if wire_ok and cont_ok and pad_ok:
                tracks.append(index)
        return p_bottom, p_top, tracks

    least = n_top + well_gap + wp + top_margin
    pitches_in_row = math.ceil(least / metal1_pitch)
    while True:
        if pitches_in_row > MOST_PITCHES:
            raise TemplateError(f"no row height up to {MOST_PITCHES} Metal1 pitches holds the X1 devices")
        height = pitches_in_row * metal1_pitch
        p_bottom, p_top, tracks = usable_tracks(height)
        if p_bottom - n_top >= well_gap and len(tracks) >= wanted:
            break
        pitches_in_row += 1

    # wells and implant between the rows of diffusion
    nwell_low = n_top + nwell_space
    nwell_high = p_bottom - nwell_enclosure
    nwell_y = snap_down((nwell_low + nwell_high) // 2, grid)
    psd_low = n_top + rule("psd_space_ngate_tgo")
    psd_high = p_bottom - rule("psd_enclosure_pgate_tgo")
    if psd_low > psd_high:
        raise TemplateError("no pSD edge fits between the diffusions")
    psd_y = min(max(nwell_y, psd_low), psd_high)
    note("psd_y", "psd_space_ngate_tgo", "psd_enclosure_pgate_tgo")

    # horizontal pitches
    end_extension = max(rule("activ_sd_extension"),
                        rule("activcont_gatpoly_space") + cont + enclosure)
    contacted = gate_length + 2 * rule("activcont_gatpoly_space") + cont
    uncontacted = gate_length + rule("gate_space_hv")
    stepped = gate_length + rule("activ_sd_extension") + rule("gatpoly_activ_space")
    broken = gate_length + 2 * end_extension + rule("activ_space")
    edge_clearance = snap_up(rule("activ_space") // 2, grid)
    edge = gate_length // 2 + end_extension + edge_clearance
    note("contacted", "gate_length_nmos_hv", "activcont_gatpoly_space", "cont_size")
    note("uncontacted", "gate_length_nmos_hv", "gate_space_hv")
    note("stepped", "gate_length_nmos_hv", "gate_length_pmos_hv", "activ_sd_extension", "gatpoly_activ_space")
    note("broken", "activ_sd_extension", "activcont_gatpoly_space", "cont_size", "activ_enclosure_cont_digibnd",
         "activ_space")
    note("edge", "activ_space")
    pitches = Pitches(
        contacted=snap_up(contacted, grid),
        uncontacted=snap_up(uncontacted, grid),
        stepped=snap_up(stepped, grid),
        broken=snap_up(broken, grid),
        edge=snap_up(edge, grid),
        site=metal2_pitch,
        grid=grid,
    )

    # tap: the NWell tie keeps pSD.d1 from a neighbour's pSD, and the pSD of the substrate tie
    # keeps pSD.d from a neighbour's NMOS at the side margin
    tie = cont + 2 * enclosure
    tap_ntie_margin = max(edge_clearance, psd_past + rule("psd_space_nactiv_nwell"),
                          rule("nwell_enclosure_ntie_tgo_digibnd") - nwell_past)
    tap_ptie_margin = max(edge_clearance,
                          max(rule("psd_space_nactiv") - edge_clearance, 0) + rule("psd_enclosure_pactiv"))
    tap_sites = math.ceil((2 * max(tap_ntie_margin, tap_ptie_margin) + tie) / metal2_pitch)
    tap_width = tap_sites * metal2_pitch
    note("tap_width", "psd_space_nactiv_nwell", "psd_space_nactiv", "psd_enclosure_pactiv",
         "nwell_enclosure_ntie_tgo_digibnd", "cont_size", "activ_enclosure_cont_digibnd", "activ_space")

    # tap policy: every Activ within the smaller latch-up distance of a tie on either side
    tap_distance = snap_down(2 * rule("latchup_distance") - tap_width, to_dbu(1.0))
    note("tap_distance", "latchup_distance")

    template = Template(
        grid=grid,
        site_name=config.get("site", "HvSite"),
        metal1_pitch=metal1_pitch,
        metal2_pitch=metal2_pitch,
        site_width=metal2_pitch,
        height=height,
        pitches_in_row=pitches_in_row,
        gate_length=gate_length,
        max_finger={"n": wn, "p": wp},
        rail_width=rail_width,
        rail_margin=rail_margin,
        n_bottom=n_bottom,
        n_top=n_top,
        p_bottom=p_bottom,
        p_top=p_top,
        nwell_y=nwell_y,
        psd_y=psd_y,
        gap_tracks=tuple(tracks),
        pin_tracks_metal1=tuple(tracks),
        wire_width=wire,
        pin_width=pin_width,
        cont=cont,
        cont_space=rule("cont_space"),
        activ_enclosure_cont=enclosure,
        end_extension=end_extension,
        gate_endcap=rule("gatpoly_endcap"),
        edge_clearance=edge_clearance,
        nwell_past=nwell_past,
        psd_past=psd_past,
        tgo_past=tgo_past,
        pitches=pitches,
        tap_width=tap_width,
        tap_ntie_margin=tap_ntie_margin,
        tap_ptie_margin=tap_ptie_margin,
        tap_distance=tap_distance,
        sources=sources,
    )
    check(template, table)
    return template


def check(template, table):
    """Refuse a template whose margins break a rule, naming the rule."""
    def rule(name):
        return to_dbu(table.relation(name))

    def half(name):
        return snap_up(rule(name) // 2, template.grid)

    top = template.height - template.p_top
    bounds = [
        ("Act.b", template.n_bottom >= half("activ_space") and top >= half("activ_space")),
        ("Gat.b1", template.n_bottom >= half("gate_space_hv") and top >= half("gate_space_hv")),
        ("Gat.c, Gat.b", min(template.n_bottom, top) >= rule("gatpoly_endcap") + half("gatpoly_space")),
        ("Act.b", template.edge_clearance >= half("activ_space")),
        ("NW.c1.dig", template.edge_clearance + template.nwell_past >= rule("nwell_enclosure_pactiv_tgo_digibnd")
         and top + template.nwell_past >= rule("nwell_enclosure_pactiv_tgo_digibnd")
         and template.p_bottom - template.nwell_y >= rule("nwell_enclosure_pactiv_tgo_digibnd")),
        ("NW.d1.dig", template.nwell_y - template.n_top >= rule("nwell_space_nactiv_tgo_digibnd")),
        ("pSD.c", template.edge_clearance + template.psd_past >= rule("psd_enclosure_pactiv")
         and top + template.psd_past >= rule("psd_enclosure_pactiv")),
        ("pSD.j1", template.psd_y - template.n_top >= rule("psd_space_ngate_tgo")),
        ("pSD.i1", template.p_bottom - template.psd_y >= rule("psd_enclosure_pgate_tgo")),
        ("TGO.c", min(template.n_bottom, top) + template.tgo_past >= rule("tgo_extension_gate")),
        ("TGO.a", template.edge_clearance + template.tgo_past >= rule("tgo_extension_activ")),
        ("M1.b", template.metal1_pitch - snap_up(template.pin_width // 2, template.grid)
         - -(-template.rail_width // 2) >= rule("metal1_space")),
        ("M1.e", template.rail_width <= rule("metal1_wide_width")),
        ("pSD.d1", template.tap_ntie_margin >= template.psd_past + rule("psd_space_nactiv_nwell")),
        ("NW.e1.dig", template.tap_ntie_margin >= rule("nwell_enclosure_ntie_tgo_digibnd") - template.nwell_past),
        ("pSD.d", template.tap_ptie_margin >= rule("psd_space_nactiv") - template.edge_clearance
         + rule("psd_enclosure_pactiv")),
        ("Act.b", min(template.tap_ntie_margin, template.tap_ptie_margin) >= half("activ_space")),
    ]
    broken = [name for name, held in bounds if not held]
    if broken:
        raise TemplateError(f"row template breaks {', '.join(broken)}")
