# ==============================================================================
# Makefile : build, simulate and test Ducova
# ==============================================================================
SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := tri_osc wincomp squarer expamp vgmirror outstage shapedet caltimer ptat_bias lvl_up lvl_down seq_header
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all setup netlist rtl gates probes sim test signoff check detector-corners triangle-sensitivity clean

STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS   := $(wildcard signoff/*.toml)

all: netlist rtl gates probes

# ------------------------------------------------------------------------------
# Netlists from xschem
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: schematics/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) --netlist_filename $(@F) $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer: RTL for d_cosim, gate netlist on the kit's cells
# ------------------------------------------------------------------------------
rtl: build/rtl/wake_seq.vvp

build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

gates: build/gates/wake_seq.spice build/gates/wake_seq_nodeset.spice

build/gates/wake_seq.json: rtl/wake_seq.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $<; synth -top wake_seq -flatten; \
	    dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	    hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	    check -assert; stat -liberty $(LIBERTY); write_json $@"

build/gates/wake_seq.spice: build/gates/wake_seq.json scripts/gate_spice.py
	python3 scripts/gate_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice wake_seq $@

# calibrated state at mid-scale code, the starting point of the noise deck
build/gates/wake_seq_nodeset.spice: build/gates/wake_seq.spice scripts/seq_nodeset.py
	python3 scripts/seq_nodeset.py $< xdut.xseq 64 $@

# ------------------------------------------------------------------------------
# V_CE probes of every npn13G2 in the top level
# ------------------------------------------------------------------------------
probes: build/probes/vce.spice

build/probes/vce.spice: circuits/ducova.spice scripts/vce_probes.py $(NETLISTS)
	@mkdir -p $(@D)
	python3 scripts/vce_probes.py circuits/ducova.spice ducova_core xdut.xcore build/netlist $@

# ------------------------------------------------------------------------------
# Simulation and tests
# ------------------------------------------------------------------------------
sim: setup all
	signoff sim signoff/ducova.toml tran --corner tt

test: setup
	python3 -m pytest -q tests

check: setup all
	$(MAKE) signoff
	$(MAKE) test

# detector bench at the corners that CI leaves out, results in README section 2
detector-corners: setup all
	for corner in slow fast; do \
	    signoff sim signoff/ducova.toml shapedet --corner $$corner --out build/detector/$$corner || exit 1; \
	done

# threshold-mismatch shares of the triangle figures at tt, table in doc/
triangle-sensitivity: setup all
	signoff sim signoff/ducova.toml triangle --corner tt --samples 0 --out build/sensitivity/base
	python3 scripts/vth_sensitivity.py build/sensitivity/base/spec/triangle/tt \
	    build/sensitivity/runs doc/triangle_sensitivity.md

# ------------------------------------------------------------------------------
# Tools and Python packages
# ------------------------------------------------------------------------------
setup:
	@for tool in ngspice xschem iverilog yosys signoff python3; do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; \
	done
	@mkdir -p $(HOME)/.xschem
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

signoff: all
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
