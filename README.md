# holdcell

holdcell generates transistor-level standard-cell layouts for IHP SG13G2 from SPICE netlists. Every width, space and enclosure is read from the kit's KLayout DRC deck, diffusion columns are ordered by an OR-Tools CP-SAT model, wires are laid on fixed Metal1 and Metal2 tracks, and the GDS is written with klayout.db together with LEF, Liberty and Verilog views. Its first library is 3.3 V Null Convention Logic on `sg13_hv_nmos` and `sg13_hv_pmos`.

## Setup and use

```
bash .ci/install && make
make test
```

The first command installs the Debian packages (make, Icarus Verilog, patch) and the Python packages (ortools, klayout, pytest), then builds every cell of `cells/library.toml`. The second runs the unit tests. `bash .ci/run` is the CI job: it runs both, then the sign-off of the library and the probe run, and prints the pending list.

The build needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), GNU Make, and Icarus Verilog for the tests.

## Sign-off

The project needs the `signoff` command installed on the machine. `signoff run signoff/holdcell.toml` judges the built cells (DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, committed views and the planted faults). Only a run whose last line is SIGNOFF PASS is signed off. Items that are not met yet are listed with their reasons in `signoff/pending`, which CI prints.

## Targets

| target | result |
|---|---|
| `make` | rule table, row template, GDS, LEF, extracted netlists, characterisation, Liberty and Verilog of every cell, and the routed test block, under `build/`, then the list of misses |
| `make test` | unit tests |
| `make schematics` | schematics of the NCL gates in `build/cells/`, written from the gate table (`make schematics-update` copies them to `cells/`) |
| `make extract` | extracted netlists in `build/extracted/` (`signoff extract`) |
| `make characterise` | ngspice results of every cell with logic at each corner, in `build/characterise/` |
| `make lib` | one Liberty file for each corner in `build/views/lib/` |
| `make verilog` | Verilog models with the delays of the typical Liberty in `build/views/verilog/` |
| `make block` | the test block `block/ncl_central.v` placed and routed by OpenROAD, streamed to GDS with the cells' own layouts and pictured, in `build/block/` (OpenROAD's log in `build/block/flow.log`) |
| `python3 block/picture.py` | `build/block/ncl_central.png`, a picture of the routed block drawn by KLayout without a display |
| `make study` | the topology study from the characterisation of the last build: `build/study/*.csv` and the tables of `doc/study.rst` |
| `make signoff` | the whole sign-off run |
| `make views-update` | copies the LEF, Liberty and Verilog of `build/views/` into the committed `views/` |
| `make probes` | the probe cells of `tests/cases/probes.toml` under `build/probes/`, with their misses |
| `make probes-signoff` | `signoff run signoff/probes.toml --only drc,lvs,abutment,faults` on the probe cells |

A cell that cannot be closed (a solver verdict other than OPTIMAL, a routing failure or a metal short found before drawing) is written to `build/misses.txt`, printed at the end of `make`, and the other cells are still built.

## Layout

| path | contents |
|---|---|
| `holdcell/` | the generator, one module a stage |
| `cells/` | schematics and the gate table `library.toml` |
| `views/` | committed LEF, Liberty and Verilog, compared with `build/views/` by the sign-off |
| `block/` | the test block's netlist, OpenROAD flow, stream and picture scripts |
| `benches/` | the project's own ngspice benches that the sign-off runs over its corners |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests, test inputs (`cases/`), planted faults (`faults/`) |
| `doc/` | row template, layout generator, cells, characterisation, CI and design review |
