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

.PHONY: all netlist venv loop model ring pfdcp pfdfd startup search logic test unit signoff clean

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
loop model ring pfdcp pfdfd startup search: netlist venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# control logic: Yosys check, Icarus reset test and the closed-loop cases
logic: venv
	$(PYTHON) tb/bench.py

unit: venv
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlist venv
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
