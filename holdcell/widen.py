from collections import Counter
from dataclasses import replace

from holdcell.place import touched_nets
from holdcell.route import RouteMiss, route_cell

EXTRA_SITES = 2


def overflow_gap(placement, overflow):
    """Gap that holds the most of the router's overflow positions, the leftmost of equal ones.
    Gap k lies between slots k - 1 and k, so 0 is left of the first slot and the slot count
    right of the last. A position on a gate counts to the gap on its left."""
    if not overflow:
        raise ValueError(f"{placement.cell}: no overflow position to widen at")
    counts = Counter(sum(slot.x < x for slot in placement.slots) for x in overflow)
    return min(counts, key=lambda gap: (-counts[gap], gap))


def widened(placement, gap, site):
    """The placement one site wider, the slots from gap on moved right by the site, in the same order."""
    if not 0 <= gap <= len(placement.slots):
        raise ValueError(f"{placement.cell}: gap {gap} outside the {len(placement.slots)} slots")
    slots = tuple(replace(slot, x=slot.x + site) if index >= gap else slot
                  for index, slot in enumerate(placement.slots))

    # every net with columns on both sides of the gap spans one site more
    sides = {}
    for index, slot in enumerate(placement.slots):
        for net in touched_nets(slot.column):
            sides.setdefault(net, set()).add(index >= gap)
    span = placement.span + site * sum(1 for found in sides.values() if len(found) == 2)
    return replace(placement, slots=slots, width=placement.width + site, sites=placement.sites + 1, span=span)


def route_widened(cell, placement, template, rules, ports, full_strips=(), extra_sites=EXTRA_SITES):
    """(placement, wires) of one cell. A cell that overflows at its least width is routed again
    with Metal2 along the tracks, then widened one site at a time at the gap where the router
    reports its overflow, up to extra_sites. Any other miss ends the cell at once."""
    try:
        return placement, route_cell(cell, placement, template, rules, ports, full_strips=full_strips)
    except RouteMiss as miss:
        if not miss.overflow:
            raise

    least = placement.sites
    for extra in range(extra_sites + 1):
        if extra:
            placement = widened(placement, overflow_gap(placement, last.overflow), template.site_width)
        try:
            wires = route_cell(cell, placement, template, rules, ports, full_strips=full_strips, across=True)
        except RouteMiss as miss:
            if not miss.overflow:
                raise
            last = miss
            continue
        return placement, replace(wires, least_sites=least, extra_sites=extra)
    raise RouteMiss(cell, f"overflow at {placement.sites} sites, {extra_sites} past the least width of {least}: "
                          f"{last.reason}", last.overflow)
