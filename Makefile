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
