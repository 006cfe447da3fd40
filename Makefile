SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := sw_core ant_l lsdrv vdd12ok bias det
TOP := wanswitch_analog
NETLIST := build/netlist
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: netlist
netlist: $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS) $(TOP)))

# one xschem at a time: parallel runs can cut a hierarchical netlist short
.NOTPARALLEL:

$(NETLIST)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETLIST) $${HOME:-/tmp}/.xschem
	$(XSCHEM) -o $(NETLIST) -N $*.spice $<
	@test -s $@

# the top carries its leaves, so it is stale whenever one of them changes
$(NETLIST)/$(TOP).spice: $(addprefix xschem/,$(addsuffix .sch,$(CELLS)) $(addsuffix .sym,$(CELLS)))

# detector threshold (20 mismatch samples) and start-up at every corner
.PHONY: detector
detector: netlist
	signoff sim signoff/wanswitch.toml detector startup -j 2

# pytest on the measurement code, then the whole sign-off of each configuration
.PHONY: test
test:
	.venv/bin/python -m pytest -q tests
	signoff run signoff/sw_core.toml
	signoff run signoff/wanswitch.toml

# RF benches by hand, one corner at a time
CORNER ?= tt
MODE ?= tx
VIEW ?= sch

.PHONY: sp p1db ripple
sp: netlist
	.venv/bin/python -m wanswitch.spot $(MODE) $(CORNER) $(VIEW)

p1db: netlist
	@test "$(MODE)" = tx || { echo "the p1db bench drives the TX throw only" >&2; exit 1; }
	@test "$(VIEW)" = sch || test "$(VIEW)" = ext || { echo "the p1db bench has the views sch and ext" >&2; exit 1; }
	signoff sim signoff/wanswitch.toml p1db --corner $(CORNER) --out build/p1db_$(CORNER)_$(VIEW) \
	  $(if $(filter sch,$(VIEW)),--schematic)

# settled P1dB at ss_hot on the extracted core against every level iterated and long direct
# runs, outside CI; figures in doc/p1db.rst
P1DB_CHECK := build/p1db_validate
P1DB_RUN := $(P1DB_CHECK)/spec/p1db/ss_hot

.PHONY: p1db-validate
p1db-validate: netlist
	rm -rf $(P1DB_CHECK)
	signoff sim signoff/wanswitch.toml p1db --corner ss_hot --out $(P1DB_CHECK)
	mkdir -p $(P1DB_CHECK)/every
	SIGNOFF_DIR=$(abspath $(P1DB_CHECK)/every) SIGNOFF_HEADER=$(abspath $(P1DB_RUN)/header.spice) \
	  SIGNOFF_NETLIST=$(abspath $(P1DB_RUN)/cells.spice) SPICE_USERINIT_DIR=$(abspath $(P1DB_CHECK)/spice) \
	  .venv/bin/python -m wanswitch.settled --every-level | tee $(P1DB_CHECK)/every.log
	.venv/bin/python -m wanswitch.drift $(P1DB_RUN) 1000
	.venv/bin/python -m wanswitch.p1db_plot $(P1DB_RUN) $(P1DB_CHECK)/every doc/p1db_ss_hot.png

ripple: netlist
	signoff sim signoff/wanswitch.toml ripple --corner $(CORNER)

# wake-up from a power-down release, at the corner's own VDD33
VDD33_tt := 3.3
VDD33_ss_hot := 3.0
VDD33_ss_cold := 3.0
VDD33_ff_hot := 3.6
VDD33 ?= $(VDD33_$(CORNER))

.PHONY: wake
wake: netlist cosim
	signoff sim signoff/wanswitch.toml system --corner $(CORNER) --at vdd=$(VDD33)

# sequencer: directed test, d_cosim library and gate-level netlist
SEQ_RTL := rtl/seq_clock_gate.sv rtl/seq.sv
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: rtl-test cosim gates build
rtl-test: $(SEQ_RTL) tb/seq_tb.sv
	verilator --lint-only -Wall --top-module seq $(SEQ_RTL)
	verilator --lint-only -Wall --top-module seq_cosim $(SEQ_RTL) rtl/seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/seq_tb.vvp $(SEQ_RTL) tb/seq_tb.sv
	vvp -n build/rtl/seq_tb.vvp | tee build/rtl/seq_tb.log
	grep -q '^failures = 0$$' build/rtl/seq_tb.log

cosim: build/cosim/seq_cosim.so

# vlnggen names its library after the first .v argument, and a .sv source
# leaves the name empty
build/cosim/seq_cosim.so: $(SEQ_RTL) rtl/seq_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module seq_cosim $(addprefix ../../,$(SEQ_RTL)) ../../rtl/seq_cosim.sv
	mv build/cosim/.so $@

gates: build/gates/seq_gates.spice

build/gates/seq_gates.spice: $(SEQ_RTL) synth/seq.ys synth/fanout.tcl synth/clock_gate_map.v synth/cell_stubs.awk
	@mkdir -p build/gates
	ln -sf $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/gates/stdcell.lib
	awk -f synth/cell_stubs.awk $(STDCELL)/spice/sg13g2_stdcell.spice > build/gates/cells.v
	TMPDIR=/tmp yosys -q -l build/gates/seq_yosys.log synth/seq.ys
	sed -E 's/^(X[^ ]+ .*) (sg13g2_[a-z0-9_]+)$$/\1 VDD VSS \2/' build/gates/seq_cells.spice > $@
	test "$$(grep -c '^X' $@)" -gt 0
	test "$$(grep -c '^X' $@)" = "$$(grep -c ' VDD VSS sg13g2_' $@)"

build: netlist cosim gates layout

# drawn switch core: the GDS stays in build/, the picture in doc/ is committed
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout extract
layout: build/gds/sw_core.gds doc/sw_core_layout.png

build/gds/sw_core.gds: layout/sw_core.py
	$(KLAYOUT) -rd gds=$@ -r $<

doc/sw_core_layout.png: build/gds/sw_core.gds layout/picture.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -r layout/picture.py

extract: build/gds/sw_core.gds $(NETLIST)/sw_core.spice
	signoff extract signoff/sw_core.toml sw_core

# crossings of the specification's ranges, outside CI; figures in doc/crossings.rst
CROSS := signoff sim crossings/crossings.toml

.PHONY: crossings
crossings: build
	$(CROSS) lsdrv vdd12ok startup --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_cold,ff_hot_low --out build/crossings/blocks -j 2
	$(CROSS) sp_tx sp_rx --corner ff_cold,ff_hot_low,ss_hot_bcs,ff_hot_wcs --out build/crossings/sp -j 2
	$(CROSS) detector --corner ss_hot_bcs,ff_hot_wcs --samples 5 --out build/crossings/detector -j 2
	$(CROSS) startup system --corner ss_hot_bcs,ff_hot_wcs --out build/crossings/system -j 2

# sequencer through the stock OpenROAD flow at slow and fast corners, into build/flow
.PHONY: flow
flow:
	SIGNOFF_DIR=build/flow .venv/bin/python -m wanswitch.flow

# behavioural model at every corner: band sweeps (Touchstone, both modes) and a table in build/model
MODEL := build/model

.PHONY: model
model: netlist
	rm -rf $(MODEL)
	signoff sim signoff/wanswitch.toml model --out $(MODEL)/sim -j 2
	.venv/bin/python -m wanswitch.modelbench --table $(MODEL)/sim $(MODEL)

# two-tone IIP3 of the transistors at tt against the model's, outside CI; figures in doc/model.rst
TWOTONE := build/twotone
TWOTONE_RUN := $(TWOTONE)/model/spec/model/tt

.PHONY: twotone
twotone: netlist
	rm -rf $(TWOTONE)
	signoff sim signoff/wanswitch.toml model --corner tt --out $(TWOTONE)/model
	SIGNOFF_DIR=$(abspath $(TWOTONE)/run) SIGNOFF_HEADER=$(abspath $(TWOTONE_RUN)/header.spice) \
	  SIGNOFF_NETLIST=$(abspath $(TWOTONE_RUN)/cells.spice) SPICE_USERINIT_DIR=$(abspath $(TWOTONE)/model/spice) \
	  .venv/bin/python -m wanswitch.twotone $(TWOTONE_RUN) > $(TWOTONE)/twotone.log; status=$$?; cat $(TWOTONE)/twotone.log; exit $$status

# datasheet from the sign-off run in build/signoff/wanswitch (make test); doc/datasheet.rst and its
# plots are generated, and committed with their generator
.PHONY: datasheet
datasheet:
	.venv/bin/python -m wanswitch.datasheet build/signoff/wanswitch

# EM model of ant_l, outside CI: EMerge in its own venv, the measured reference coil and ant_l
# each on two meshes, then the fitted subcircuit models/ant_l_em.spice (doc/ant_l_em.rst)
EM := build/em
EM_PYTHON := $(EM)/venv/bin/python
EM_SOLVE := $(EM_PYTHON) em/solve.py
EM_GEOMETRY := $(KLAYOUT) -r em/polygons.py
ANT_L_BAND := 1.2,2.3,2.4,2.441,2.5,2.6,3.5,5.0,6.5,8.0
EM_RUNS := $(addprefix $(EM)/,reference_coil.6um.json reference_coil.5um.json reference_coil.first_merged.json \
  reference_coil.first_split.json ant_l.7um.json ant_l.6um.json)

.PHONY: em
em: $(EM_RUNS) em/fit.py
	.venv/bin/python em/fit.py --runs $(EM) --model models/ant_l_em.spice --plot doc/ant_l_em.png --layout layout/ant_l.py

$(EM_PYTHON): em/requirements.txt
	rm -rf $(EM)/venv
	python3 -m venv $(EM)/venv
	$(EM)/venv/bin/pip install -q -r em/requirements.txt

$(EM)/reference_coil.gds: em/reference_coil.py
	@mkdir -p $(EM)
	$(KLAYOUT) -rd gds=$@ -r em/reference_coil.py

$(EM)/reference_coil.geometry.json: $(EM)/reference_coil.gds em/polygons.py
	$(EM_GEOMETRY) -rd gds=$< -rd cell=reference_coil -rd ports=p,m -rd out=$@

# build/gds/ant_l.gds comes from the layout script of the coil, with its port labels ant and vss
$(EM)/ant_l.geometry.json: build/gds/ant_l.gds em/polygons.py
	@mkdir -p $(EM)
	$(EM_GEOMETRY) -rd gds=$< -rd cell=ant_l -rd ports=ant,vss -rd out=$@

$(EM)/reference_coil.6um.json: $(EM)/reference_coil.geometry.json em/solve.py $(EM_PYTHON)
	$(EM_SOLVE) $< $@ --size 6 --frequencies 2.3,2.4,5.0

$(EM)/reference_coil.5um.json: $(EM)/reference_coil.geometry.json em/solve.py $(EM_PYTHON)
	$(EM_SOLVE) $< $@ --size 5 --frequencies 2.4

$(EM)/reference_coil.first_merged.json: $(EM)/reference_coil.geometry.json em/solve.py $(EM_PYTHON)
	$(EM_SOLVE) $< $@ --size 6 --order 1 --frequencies 2.4

$(EM)/reference_coil.first_split.json: $(EM)/reference_coil.geometry.json em/solve.py $(EM_PYTHON)
	$(EM_SOLVE) $< $@ --size 6 --order 1 --split-epi --frequencies 2.4

$(EM)/ant_l.7um.json: $(EM)/ant_l.geometry.json em/solve.py $(EM_PYTHON)
	$(EM_SOLVE) $< $@ --size 7 --frequencies 2.441

$(EM)/ant_l.6um.json: $(EM)/ant_l.geometry.json em/solve.py $(EM_PYTHON)
	$(EM_SOLVE) $< $@ --size 6 --frequencies $(ANT_L_BAND)
