# culsbpll build and verification

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CORNER ?= tt
CELLS := pfd chargepump vco vpreset d2s divider outbuf
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON3 ?= /usr/bin/python3
PYTHON := $(VENV)/bin/python
CONFIG := signoff/culsbpll.toml

.PHONY: all netlist venv loop model detector ring pfdcp pfdfd startup search whole logic flow draw layout ratio crossings test unit signoff clean

all: netlist

# xschem leaves to SPICE subcircuits
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: blocks/%.sch $(wildcard blocks/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# Python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# one bench at one corner
loop model detector ring pfdcp pfdfd startup search: netlist venv draw
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the whole transistor loop without the two-run fallback, at one corner and ratio, outside CI
RATIO ?= 12
whole: netlist venv draw
	signoff sim signoff/whole/culsbpll.toml loop_whole_n$(RATIO) --corner $(CORNER)

# control logic: Yosys check, Icarus reset test and the closed-loop cases
logic: venv
	$(PYTHON) tb/bench.py

# control logic through the stock ORFS flow into build/flow, with its slack and router figures
flow:
	tclsh flow/flow.tcl

# Drawn vco (layout/vco.tcl): Magic's DRC of the ring and the whole cell, netgen's LVS of the
# ring against the schematic's stage devices, and the ring's capacitance-only extraction for
# make ratio; the GDS then gets the rppd layers that Magic leaves out
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON)
draw: netlist venv
	@mkdir -p build/layout
	VCO_OUT=$(CURDIR)/build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep 'vco_ring:\|vco:' build/layout/magic.log
	@grep -q 'vco_ring: Magic DRC errors 0$$' build/layout/magic.log
	@grep -q 'vco: Magic DRC errors 0$$' build/layout/magic.log
	$(PYTHON) -c 'import sys; sys.path.insert(0, "layout"); import ratio; \
	  open("build/layout/vco_ring_ref.spice", "w").write(ratio.ring_reference(open("build/netlist/vco.spice").read()))'
	cd build/layout && netgen -batch lvs "vco_ring_lvs.spice vco_ring" "vco_ring_ref.spice vco_ring" \
	  $(PDK_ROOT)/$(PDK)/libs.tech/netgen/ihp-sg13g2_setup.tcl lvs.out > netgen.log 2>&1
	@grep -q 'Final result: Circuits match uniquely' build/layout/lvs.out || { grep -i 'final' build/layout/lvs.out; exit 1; }
	@! grep -q 'Property errors were found' build/layout/lvs.out || { echo "vco_ring: LVS sizes differ"; exit 1; }
	@echo "vco_ring: netgen LVS matched"
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/vco.gds

# The drawn vco with the kit's DRC and LVS and the extraction, through signoff, and its picture
layout: draw
	signoff run signoff/vco.toml --only drc,lvs,pex
	$(KLAYOUT_PYTHON) layout/png.py build/layout/vco.gds doc/vco_layout.png

# The drawn ring's frequency over the bare schematic's at each corner, and the search's gate
ratio: draw
	$(PYTHON) layout/ratio.py

# Each block's shortest bench once at the crossings of the specification's ranges, and the
# model bench with its cold start, outside CI; one log a bench in build/crossings
CROSSINGS := signoff/crossings/culsbpll.toml
CROSSING_CORNERS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
crossings: draw
	@mkdir -p build/crossings
	for bench in ring pfdfd pfdcp startup search detector model; do \
	  ( for corner in $(CROSSING_CORNERS); do \
	      echo "== $$bench at $$corner"; \
	      signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 || echo "== $$bench at $$corner failed"; \
	    done > build/crossings/$$bench.log 2>&1 ) & \
	done; wait
	cat build/crossings/*.log

unit: venv
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlist venv draw
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
