SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := sw_core ant_l lsdrv vdd12ok bias det
TOP := wanswitch_analog
NETLIST := build/netlist
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

# python environment from requirements.txt; the stamp stands for a finished install, because
# .venv/bin/python is a link that keeps the age of the system's interpreter
VENV := .venv
PYTHON := $(VENV)/bin/python
VENV_READY := $(VENV)/.installed

.PHONY: venv
venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-input --disable-pip-version-check -q -r requirements.txt
	touch $@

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
detector: $(VENV_READY) netlist
	signoff sim signoff/wanswitch.toml detector startup -j 2

# pytest on the measurement code, then the whole sign-off of each configuration
.PHONY: test
test: $(VENV_READY)
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ant_l.toml
	signoff run signoff/sw_core.toml
	signoff run signoff/wanswitch.toml
	$(MAKE) esd
	$(MAKE) stress-all

# 2 kV human-body strike on ANT at every corner; it prints figures that no row judges, so the
# sign-off run leaves it out and it runs here (doc/esd.rst)
ESD := build/esd

.PHONY: esd
esd: $(VENV_READY) netlist
	$(PYTHON) -m wanswitch.rundir $(ESD) 'signoff sim signoff/wanswitch.toml esd -j 2 --out "$$RUN"'

# start of a burst and 3:1 mismatch at every corner; no row judges its figures (the settled 50 ohm
# case is the p1db bench's), so it runs here (doc/stress.rst)
STRESS := build/stress

.PHONY: stress-all
stress-all: $(VENV_READY) netlist
	$(PYTHON) -m wanswitch.rundir $(STRESS) 'signoff sim signoff/wanswitch.toml stress -j 2 --out "$$RUN"'

# benches by hand, one corner at a time
# signoff sim --out empties its folder before it reads the corner, so CORNER, MODE and VIEW are
# checked while make reads this file, and each run goes to a new folder (wanswitch.rundir) that
# replaces the last good results only when the run succeeds
LIMITS := signoff/wanswitch.limits.toml
CORNERS := $(shell awk '/^\[/ { inside = ($$0 == "[[corner]]") } inside && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(LIMITS))
RUNS := build/runs

CORNER ?= tt
MODE ?= tx
VIEW ?= sch

# the modes and views of each target; ripple, stress and wake check MODE and VIEW only when given
MODES_sp := tx rx
VIEWS_sp := sch ext model
MODES_p1db := tx
VIEWS_p1db := sch ext
MODES_ripple := tx
VIEWS_ripple := ext
MODES_stress := tx
VIEWS_stress := ext
MODES_wake :=
VIEWS_wake := ext

comma := ,
given = $(filter-out undefined default file,$(origin $(1)))
refuse = $(error make $(1): $(2))
allowed = $(if $(2),$(1) is one of: $(2),make $(3) takes no $(1))
choose = $(if $(and $(filter 1,$(words $($(2)))),$(filter $(3),$($(2)))),,$(call refuse,$(1),$(2)=$($(2)) is not allowed$(comma) $(call allowed,$(2),$(3),$(1))))

ifeq ($(strip $(CORNERS)),)
  ifneq ($(filter sp p1db ripple stress wake model,$(MAKECMDGOALS)),)
    $(error make: no corner names could be read from $(LIMITS))
  endif
endif

define check_target
$(call choose,$(1),CORNER,$(CORNERS))
$(if $(or $(filter sp p1db,$(1)),$(call given,MODE)),$(call choose,$(1),MODE,$(MODES_$(1))))
$(if $(or $(filter sp p1db,$(1)),$(call given,VIEW)),$(call choose,$(1),VIEW,$(VIEWS_$(1))))
endef

$(foreach target,sp p1db ripple stress wake,$(if $(filter $(target),$(MAKECMDGOALS)),$(eval $(call check_target,$(target)))))

.PHONY: sp p1db ripple
sp: $(VENV_READY) netlist
	$(PYTHON) -m wanswitch.rundir $(RUNS)/sp_$(MODE)_$(CORNER)_$(VIEW) \
	  '$(PYTHON) -m wanswitch.spot $(MODE) $(CORNER) $(VIEW) "$$RUN"'

p1db: $(VENV_READY) netlist
	$(PYTHON) -m wanswitch.rundir $(RUNS)/p1db_$(CORNER)_$(VIEW) \
	  'signoff sim signoff/wanswitch.toml p1db --corner $(CORNER) --out "$$RUN" $(if $(filter sch,$(VIEW)),--schematic)'

# settled P1dB at ss_hot on the extracted core against every level iterated and long direct
# runs, outside CI; figures in doc/p1db.rst
P1DB_CHECK := build/p1db_validate
P1DB_RUN := $(P1DB_CHECK)/spec/p1db/ss_hot

.PHONY: p1db-validate
p1db-validate: $(VENV_READY) netlist
	rm -rf $(P1DB_CHECK)
	signoff sim signoff/wanswitch.toml p1db --corner ss_hot --out $(P1DB_CHECK)
	mkdir -p $(P1DB_CHECK)/every
	SIGNOFF_DIR=$(abspath $(P1DB_CHECK)/every) SIGNOFF_HEADER=$(abspath $(P1DB_RUN)/header.spice) \
	  SIGNOFF_NETLIST=$(abspath $(P1DB_RUN)/cells.spice) SPICE_USERINIT_DIR=$(abspath $(P1DB_CHECK)/spice) \
	  $(PYTHON) -m wanswitch.settled --every-level | tee $(P1DB_CHECK)/every.log
	$(PYTHON) -m wanswitch.drift $(P1DB_RUN) 1000
	$(PYTHON) -m wanswitch.p1db_plot $(P1DB_RUN) $(P1DB_CHECK)/every doc/p1db_ss_hot.png

ripple: $(VENV_READY) netlist
	$(PYTHON) -m wanswitch.rundir $(RUNS)/ripple_$(CORNER) \
	  'signoff sim signoff/wanswitch.toml ripple --corner $(CORNER) --out "$$RUN"'

# worst device voltages at +16 dBm, ANT into 50 ohm and a 3:1 mismatch (doc/stress.rst)
.PHONY: stress
stress: $(VENV_READY) netlist
	$(PYTHON) -m wanswitch.rundir $(RUNS)/stress_$(CORNER) \
	  'signoff sim signoff/wanswitch.toml stress --corner $(CORNER) --out "$$RUN"'

# wake-up from a power-down release, at the corner's own VDD33 unless VDD33 is given
corner_vdd = $(shell awk -v corner='$(1)' '/^\[/ { inside = ($$0 == "[[corner]]"); name = "" } inside && $$1 == "name" { gsub(/"/, "", $$3); name = $$3 } inside && $$1 == "vdd" && name == corner { print $$3 }' $(LIMITS))
VDD33 ?= $(call corner_vdd,$(CORNER))
digits = $(strip $(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(subst .,,$(1)))))))))))))

ifneq ($(filter wake,$(MAKECMDGOALS)),)
  ifneq ($(or $(call digits,$(VDD33)),$(filter-out 1,$(words $(VDD33)))),)
    $(call refuse,wake,VDD33=$(VDD33) is not allowed$(comma) VDD33 is a number in volts)
  endif
endif

.PHONY: wake
wake: $(VENV_READY) netlist cosim
	$(PYTHON) -m wanswitch.rundir $(RUNS)/wake_$(CORNER)_$(VDD33) \
	  'signoff sim signoff/wanswitch.toml system --corner $(CORNER) --at vdd=$(VDD33) --out "$$RUN"'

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

# drawn antenna inductor and its extracted view: the coil instance as drawn plus the wiring
# beyond the PCell; signoff/ant_l.toml and signoff/wanswitch.toml simulate that view
ANT_L_VIEW := build/ant_l_view.spice

layout: build/gds/ant_l.gds $(ANT_L_VIEW) doc/ant_l_layout.png
build: $(ANT_L_VIEW)

build/gds/ant_l.gds: layout/ant_l.py
	$(KLAYOUT) -rd gds=$@ -r $<

$(ANT_L_VIEW): build/gds/ant_l.gds layout/ant_l_view.py
	$(KLAYOUT) -rd gds=$< -rd out=$@ -r layout/ant_l_view.py

# the PCell's marker and no-fill layers cover the turns, so the picture shows the metals only
doc/ant_l_layout.png: build/gds/ant_l.gds layout/picture.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -rd layers=134/0,133/0,126/0,126/25,8/0,1/0 -r layout/picture.py

# crossings of the specification's ranges, outside CI; figures in doc/crossings.rst
CROSS := signoff sim crossings/crossings.toml

.PHONY: crossings
crossings: $(VENV_READY) build
	$(CROSS) lsdrv vdd12ok startup --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_cold,ff_hot_low --out build/crossings/blocks -j 2
	$(CROSS) sp_tx sp_rx --corner ff_cold,ff_hot_low,ss_hot_bcs,ff_hot_wcs --out build/crossings/sp -j 2
	$(CROSS) detector --corner ss_hot_bcs,ff_hot_wcs --samples 5 --out build/crossings/detector -j 2
	$(CROSS) startup system --corner ss_hot_bcs,ff_hot_wcs --out build/crossings/system -j 2
	$(CROSS) system --corner sf_cold,sf_hot,fs_cold,fs_hot --out build/crossings/system_skew -j 2

# sequencer through the stock OpenROAD flow at slow and fast corners, into build/flow
.PHONY: flow
flow: $(VENV_READY)
	SIGNOFF_DIR=build/flow $(PYTHON) -m wanswitch.flow

# behavioural model at every corner, or at CORNER when it is given: band sweeps (Touchstone, both
# modes) and a table in build/model or build/model_CORNER
MODEL_CORNER = $(if $(call given,CORNER),$(CORNER))
MODEL = build/model$(if $(MODEL_CORNER),_$(MODEL_CORNER))

ifneq ($(filter model,$(MAKECMDGOALS)),)
  ifneq ($(call given,CORNER),)
    $(call choose,model,CORNER,$(CORNERS))
  endif
  ifneq ($(call given,MODE),)
    $(call choose,model,MODE,)
  endif
  ifneq ($(call given,VIEW),)
    $(call choose,model,VIEW,)
  endif
endif

.PHONY: model
model: $(VENV_READY) netlist
	$(PYTHON) -m wanswitch.rundir $(MODEL) \
	  'signoff sim signoff/wanswitch.toml model $(if $(MODEL_CORNER),--corner $(MODEL_CORNER)) --out "$$RUN/sim" -j 2 && \
	   $(PYTHON) -m wanswitch.modelbench --table "$$RUN/sim" "$$RUN"'

# two-tone IIP3 of the transistors at tt against the model's, outside CI; figures in doc/model.rst
TWOTONE := build/twotone
TWOTONE_RUN := $(TWOTONE)/model/spec/model/tt

.PHONY: twotone
twotone: $(VENV_READY) netlist
	rm -rf $(TWOTONE)
	signoff sim signoff/wanswitch.toml model --corner tt --out $(TWOTONE)/model
	SIGNOFF_DIR=$(abspath $(TWOTONE)/run) SIGNOFF_HEADER=$(abspath $(TWOTONE_RUN)/header.spice) \
	  SIGNOFF_NETLIST=$(abspath $(TWOTONE_RUN)/cells.spice) SPICE_USERINIT_DIR=$(abspath $(TWOTONE)/model/spice) \
	  $(PYTHON) -m wanswitch.twotone $(TWOTONE_RUN) > $(TWOTONE)/twotone.log; status=$$?; cat $(TWOTONE)/twotone.log; exit $$status

# datasheet from the sign-off run in build/signoff/wanswitch (make test); doc/datasheet.rst and its
# plots are generated, and committed with their generator
.PHONY: datasheet
datasheet: $(VENV_READY)
	$(PYTHON) -m wanswitch.datasheet build/signoff/wanswitch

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
em: $(VENV_READY) $(EM_RUNS) em/fit.py
	$(PYTHON) em/fit.py --runs $(EM) --model models/ant_l_em.spice --plot doc/ant_l_em.png --layout layout/ant_l.py

# a stamp beside the venv stands for the install, as for .venv, so a finished venv is kept
EM_READY := $(EM)/venv.installed

$(EM_READY): em/requirements.txt
	rm -rf $(EM)/venv
	python3 -m venv $(EM)/venv
	$(EM)/venv/bin/pip install -q -r em/requirements.txt
	touch $@

$(EM)/reference_coil.gds: em/reference_coil.py
	@mkdir -p $(EM)
	$(KLAYOUT) -rd gds=$@ -r em/reference_coil.py

$(EM)/reference_coil.geometry.json: $(EM)/reference_coil.gds em/polygons.py
	$(EM_GEOMETRY) -rd gds=$< -rd cell=reference_coil -rd ports=p,m -rd out=$@

# build/gds/ant_l.gds comes from the layout script of the coil, with its port labels ant and vss;
# the ports sit on the PCell's pins, and the stubs beyond them are the extracted view's wiring
$(EM)/ant_l.geometry.json: build/gds/ant_l.gds em/polygons.py
	@mkdir -p $(EM)
	$(EM_GEOMETRY) -rd gds=$< -rd cell=ant_l -rd ports=ant,vss -rd plane=pins -rd out=$@

$(EM)/reference_coil.6um.json: $(EM)/reference_coil.geometry.json em/solve.py $(EM_READY)
	$(EM_SOLVE) $< $@ --size 6 --frequencies 2.3,2.4,5.0

$(EM)/reference_coil.5um.json: $(EM)/reference_coil.geometry.json em/solve.py $(EM_READY)
	$(EM_SOLVE) $< $@ --size 5 --frequencies 2.4

$(EM)/reference_coil.first_merged.json: $(EM)/reference_coil.geometry.json em/solve.py $(EM_READY)
	$(EM_SOLVE) $< $@ --size 6 --order 1 --frequencies 2.4

$(EM)/reference_coil.first_split.json: $(EM)/reference_coil.geometry.json em/solve.py $(EM_READY)
	$(EM_SOLVE) $< $@ --size 6 --order 1 --split-epi --frequencies 2.4

$(EM)/ant_l.7um.json: $(EM)/ant_l.geometry.json em/solve.py $(EM_READY)
	$(EM_SOLVE) $< $@ --size 7 --frequencies 2.441

$(EM)/ant_l.6um.json: $(EM)/ant_l.geometry.json em/solve.py $(EM_READY)
	$(EM_SOLVE) $< $@ --size 6 --frequencies $(ANT_L_BAND)
