from holdcell import characterise
from holdcell.characterise import Corner, Logic, states
from holdcell.gates import Gate

TYPICAL = Corner("typ_3p3V_25C", "tt", 3.3, 25.0)
SLEWS = [20e-12, 63e-12, 200e-12, 630e-12, 2e-9]
LOADS = [6e-15, 12e-15, 24e-15, 60e-15, 192e-15]
TH22 = Gate("th22", (("A", 1), ("B", 1)), 2)
TH22_ENTRY = {"name": "hc_th22_x1", "gate": "th22", "inputs": ["A", "B"], "outputs": {"Q": "(A & B) | Q & (A | B)"}}


def grid(base, step):
    return [[base + step * (row + column) for column in range(5)] for row in range(5)]


def th22_result(corner=TYPICAL):
    """A characterised TH22 as characterise.characterise would give it."""
    logic = Logic.from_entry(TH22_ENTRY, TH22)
    leakage = [{"inputs": dict(zip(logic.inputs, vector)), "outputs": {"Q": held[0]}, "watts": (1 + at) * 1e-12}
               for at, (vector, held) in enumerate(states(logic))]
    holds = []
    for (pin, rising), paths in sorted(characterise.holds(logic).items()):
        for path in paths:
            level = characterise.held_levels(logic, path)[0]
            holds.append({"pin": pin, "rise": rising, "side_state": dict(zip(logic.inputs, path[-2])),
                          "outputs": {"Q": level}, "energy": [(2 + level + 0.5 * rising) * 1e-15] * 5, "deck": ""})
    edges = {edge: {"delay": grid(base, 10e-12), "slew": grid(base, 20e-12), "energy": grid(30e-15, 1e-15),
                    "side_states": [], "slowest": {}, "decks": []} for edge, base in (("rise", 180e-12), ("fall", 150e-12))}
    return {"cell": "hc_th22_x1", "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "slews": SLEWS,
            "loads": LOADS, "inputs": {pin: {"rise_capacitance": 5e-15, "fall_capacitance": 5e-15} for pin in "AB"},
            "leakage": leakage, "holds": holds,
            "arcs": [{"related": pin, "pin": "Q", "sense": "positive_unate", **edges} for pin in "AB"]}
