PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all rules schematics gds lef extract characterise lib verilog block misses test signoff views-update \
	schematics-update clean study

all: verilog block
	@$(PYTHON) -m holdcell misses

rules:
	$(PYTHON) -m holdcell rules

# the NCL schematics are written from cells/library.toml, and the layouts read the committed copies
schematics:
	$(PYTHON) -m holdcell schematics

gds: schematics
	$(PYTHON) -m holdcell gds

lef: gds
	$(PYTHON) -m holdcell lef

# signoff extract fails when a cell has no layout; the characterise stage lists that cell as a miss
extract: lef
	-signoff extract signoff/holdcell.toml

characterise: extract
	$(PYTHON) -m holdcell characterise

lib: characterise
	$(PYTHON) -m holdcell liberty

verilog: lib
	$(PYTHON) -m holdcell verilog

# the block places every cell's LEF and GDS of this build, with the typical Liberty
block: lib
	mkdir -p build/block
	openroad -exit -no_init -no_splash block/flow.tcl > build/block/flow.log 2>&1 \
		|| { tail -n 20 build/block/flow.log; exit 1; }
	$(PYTHON) block/stream.py
	$(PYTHON) block/picture.py

misses:
	@$(PYTHON) -m holdcell misses

# reads the characterisation of the last build, so it runs after make, and rewrites the tables of doc/study.rst
study:
	$(PYTHON) -m holdcell.study --rst

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/holdcell.toml

views-update: verilog
	mkdir -p views/lef views/lib views/verilog
	cp build/views/lef/*.lef views/lef/
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/

schematics-update: schematics
	cp build/cells/*.spice cells/

clean:
	rm -rf build

.PHONY: probes probes-signoff bench-place bench

probes:
	$(PYTHON) -m holdcell probes

probes-signoff: probes
	signoff run signoff/probes.toml --only drc,lvs,abutment,faults

# width proofs of the library cells and probes, one after the other, into build/bench_place.tsv
bench-place:
	$(PYTHON) -m holdcell bench-place

# the pipeline bench on the cell models of this build; BENCH_NETLIST=build/block/ncl_pipe.v runs it on the routed
# netlist, and the stand-in models of the winning topology go once its cells are built
BENCH_NETLIST ?= block/ncl_pipe.v
BENCH_MODELS ?= $(wildcard build/views/verilog/*.v) tests/cases/pipe_winner_models.v
BENCH_FLAGS ?=

bench:
	mkdir -p build/bench
	rm -f build/bench/tb_ncl_pipe.vvp build/bench/tb_ncl_pipe.log build/bench/tb_ncl_pipe.vcd
	iverilog -g2012 -gspecify $(BENCH_FLAGS) -o build/bench/tb_ncl_pipe.vvp block/tb_ncl_pipe.v $(BENCH_NETLIST) \
		$(BENCH_MODELS)
	vvp -n build/bench/tb_ncl_pipe.vvp +vcd=build/bench/tb_ncl_pipe.vcd > build/bench/tb_ncl_pipe.log; status=$$?; \
		cat build/bench/tb_ncl_pipe.log; [ $$status -eq 0 ] && tail -n 1 build/bench/tb_ncl_pipe.log | grep -q '^PASS'
	$(PYTHON) block/coverage.py --vcd build/bench/tb_ncl_pipe.vcd --netlist $(BENCH_NETLIST) $(BENCH_MODELS)
