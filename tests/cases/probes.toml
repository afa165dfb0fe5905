# Probe cells: test netlists built like library cells into build/probes/.
# A probe's schematic is tests/cases/NAME.spice unless its entry gives one.

[[cell]]
name = "hc_probe_inv"
class = "CORE"
inputs = ["A"]
outputs = { Y = "~A" }

[[cell]]
name = "hc_probe_inv_folded"
class = "CORE"
inputs = ["A"]
outputs = { Y = "~A" }

[[cell]]
name = "hc_probe_nand2"
class = "CORE"
inputs = ["A", "B"]
outputs = { Y = "~(A & B)" }

[[cell]]
name = "hc_probe_nand3"
class = "CORE"
inputs = ["A", "B", "C"]
outputs = { Y = "~(A & B & C)" }

[[cell]]
name = "hc_probe_nor2"
class = "CORE"
inputs = ["A", "B"]
outputs = { Y = "~(A | B)" }

[[cell]]
name = "hc_probe_nor3"
class = "CORE"
inputs = ["A", "B", "C"]
outputs = { Y = "~(A | B | C)" }

[[cell]]
name = "hc_probe_aoi21"
class = "CORE"
inputs = ["A1", "A2", "B"]
outputs = { Y = "~(A1 & A2 | B)" }

[[cell]]
name = "hc_probe_aoi22"
class = "CORE"
inputs = ["A1", "A2", "B1", "B2"]
outputs = { Y = "~(A1 & A2 | B1 & B2)" }

[[cell]]
name = "hc_probe_and2"
class = "CORE"
inputs = ["A", "B"]
outputs = { Y = "A & B" }

[[cell]]
name = "hc_probe_xor2"
class = "CORE"
inputs = ["A", "B"]
outputs = { Y = "A ^ B" }

[[cell]]
name = "hc_probe_mux2"
class = "CORE"
inputs = ["A", "B", "S"]
outputs = { Y = "S ? B : A" }

# Y floats while A and B differ, so it is given with its own old value
[[cell]]
name = "hc_probe_stepped"
class = "CORE"
inputs = ["A", "B"]
outputs = { Y = "A & B ? 1'b0 : ~A & ~B ? 1'b1 : Y" }

# the output holds between the set and reset states, so it is given with its own old value
[[cell]]
name = "hc_probe_th22_static"
class = "CORE"
inputs = ["A", "B"]
outputs = { Q = "A & B | Q & (A | B)" }

# the same gate in the semi-static topology, with a keeper of the standard gate length
[[cell]]
name = "hc_probe_th22_semistatic"
class = "CORE"
inputs = ["A", "B"]
outputs = { Q = "A & B | Q & (A | B)" }

# the same gate in the hold-loop topology
[[cell]]
name = "hc_probe_th22_loop"
class = "CORE"
inputs = ["A", "B"]
outputs = { Q = "A & B | Q & (A | B)" }

# Y is driven from both sides while A and B differ, so it is given there with its own old value
[[cell]]
name = "hc_probe_far_tracks"
class = "CORE"
inputs = ["A", "B", "X", "Z"]
outputs = { Y = "A & B ? X : ~A & ~B ? Z : Y" }

# the static 3W22-of-4 gate of 24 devices, A and B of weight 2
[[cell]]
name = "hc_th34w22_static"
class = "CORE"
schematic = "tests/cases/th34w22_static.spice"
inputs = ["A", "B", "C", "D"]
outputs = { Q = "A & B | (A | B) & (C | D) | Q & (A | B | C | D)" }

# each device folded into two fingers, so the series PMOS stack is two fingers per gate
[[cell]]
name = "hc_probe_nor3_x2"
class = "CORE"
inputs = ["A", "B", "C"]
outputs = { Y = "~(A | B | C)" }

[[cell]]
name = "hc_probe_nor4_x2"
class = "CORE"
inputs = ["A", "B", "C", "D"]
outputs = { Y = "~(A | B | C | D)" }

# every device folded into alike fingers of the X1 widths, 40 fingers in all
[[cell]]
name = "hc_probe_buf16"
class = "CORE"
inputs = ["A"]
outputs = { Y = "A" }

# Q follows D while EN is high and holds while EN is low
[[cell]]
name = "hc_probe_latch"
class = "CORE"
inputs = ["D", "EN"]
outputs = { Q = "EN ? D : Q" }

# Q takes D at each rising edge of CLK, which the expression leaves out, holds between
# edges, and is cleared while RN is low
[[cell]]
name = "hc_probe_dffr"
class = "CORE"
inputs = ["D", "CLK", "RN"]
outputs = { Q = "RN ? Q : 1'b0" }

# the static 3-of-4 gate of 28 devices
[[cell]]
name = "hc_probe_th34_static"
class = "CORE"
inputs = ["A", "B", "C", "D"]
outputs = { Q = "A & B & (C | D) | C & D & (A | B) | Q & (A | B | C | D)" }

# the static AO2-of-4 gate of 20 devices, set by A and B or by C and D
[[cell]]
name = "hc_probe_ao24_static"
class = "CORE"
inputs = ["A", "B", "C", "D"]
outputs = { Q = "A & B | C & D | Q & (A | B | C | D)" }

# an AND-OR-invert of three pairs at twice the X1 drive, each device doubled
[[cell]]
name = "hc_probe_aoi222_x2"
class = "CORE"
inputs = ["A1", "A2", "B1", "B2", "C1", "C2"]
outputs = { Y = "~(A1 & A2 | B1 & B2 | C1 & C2)" }

# a mirror full adder with output inverters
[[cell]]
name = "hc_probe_full_adder"
class = "CORE"
inputs = ["A", "B", "CI"]
outputs = { S = "A ^ B ^ CI", CO = "A & B | CI & (A | B)" }
