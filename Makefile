# ==============================================================================
# Makefile : build, simulate and test Ducova
# ==============================================================================
SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := tri_osc wincomp squarer expamp vgmirror outstage ptat_bias lvl_up lvl_down
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
LOCKED    := signoff/ducova.limits.toml

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlist gates sim test signoff clean

all: netlist gates

# ------------------------------------------------------------------------------
# Netlists from xschem
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: schematics/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) --netlist_filename $(@F) $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

clean:
	rm -rf build
