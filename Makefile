# culsbpll build and verification

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CORNER ?= tt
CELLS := pfd chargepump proportionalpump vco vpreset d2s divider outbuf
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON3 ?= /usr/bin/python3
PYTHON := $(VENV)/bin/python
CONFIG := signoff/culsbpll.toml

.PHONY: all netlist venv loop model detector budget phase_noise ring pfdcp pfdfd startup search whole kick logic flow area draw pex layout ratio crossings mismatch_shares drift drift_fits datasheet test unit signoff clean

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
loop model detector budget ring pfdcp pfdfd startup search: netlist venv pex
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# phase noise by source from the last make budget at CORNER, for the datasheet
phase_noise: venv
	$(PYTHON) model/plots.py noise build/signoff/culsbpll.sim.budget/spec/budget/$(CORNER) \
	  doc/phase_noise_$(CORNER).png "phase noise by source at $(CORNER), ratio 12 (estimate)"

# the loop bench at one corner and one ratio (8, 10 or 12), outside CI; at a crossing with
# WHOLE=signoff/crossings/whole.toml CORNER=ff_slow_passives
RATIO ?= 12
WHOLE ?= signoff/whole/culsbpll.toml
whole: netlist venv pex
	signoff sim $(WHOLE) loop_whole_n$(RATIO) --corner $(CORNER)

# charge kicks on vctrl and vbp of the drawn vco at the loop's bands, outside CI
kick: netlist venv pex
	signoff sim signoff/whole/culsbpll.toml kick --corner $(CORNER)

# control logic: Yosys check, Icarus reset test and the closed-loop cases
logic: venv
	$(PYTHON) tb/bench.py

# control logic through the stock ORFS flow into build/flow, with its slack and router figures
flow:
	tclsh flow/flow.tcl

# area of every block: the drawn vco's outline, the routed logic's die (after make flow) and an
# estimate from the devices of each schematic block, with C1 and C2 (model/area.py)
area: netlist venv pex
	$(PYTHON) model/area.py build/netlist spice/culsbpll.spice build/layout/vco.gds \
	  build/flow/results/ihp-sg13g2/culsbpll_ctrl/base/6_final.def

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

# The drawn vco as the culsbpll benches simulate it: signoff's own extraction with the schematic's
# net names, its exact parallel fingers merged into one device each (layout/merge.py), since the
# replicas' 700 fingers would slow every bench several times over
pex: draw
	signoff extract signoff/vco.toml vco
	$(PYTHON) layout/merge.py build/extracted/vco.spice build/layout/vco_merged.spice

# The drawn vco with the kit's DRC and LVS and the extraction, through signoff, and its picture
layout: draw
	signoff run signoff/vco.toml --only drc,lvs,pex
	$(KLAYOUT_PYTHON) layout/png.py build/layout/vco.gds doc/vco_layout.png

# The datasheet's results section and plots from one signoff run, which LABEL names in the
# datasheet. Without the jitter budget's curves in the run it fails, unless
# DATASHEET_FLAGS=--allow-missing-budget.
RUN ?= build/signoff/culsbpll
LABEL ?=
DATASHEET_FLAGS ?=
datasheet: draw
	@test -n "$(LABEL)" || { echo 'make datasheet needs LABEL, e.g. LABEL="CI run of commit abc1234"'; exit 1; }
	$(PYTHON) model/datasheet.py $(RUN) "$(LABEL)" --layout build/layout/vco.gds $(DATASHEET_FLAGS)

# The drawn ring's frequency over the bare schematic's at each corner, and the search's gate
ratio: draw
	$(PYTHON) layout/ratio.py

# Each block's shortest bench once at the crossings of the specification's ranges, and the
# model bench with its cold start, outside CI; one log a bench in build/crossings
CROSSINGS := signoff/crossings/culsbpll.toml
CROSSING_CORNERS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
crossings: pex
	@mkdir -p build/crossings
	for bench in ring pfdfd pfdcp startup search detector model; do \
	  ( for corner in $(CROSSING_CORNERS); do \
	      echo "== $$bench at $$corner"; \
	      signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 || echo "== $$bench at $$corner failed"; \
	    done > build/crossings/$$bench.log 2>&1 ) & \
	done; wait
	cat build/crossings/*.log

# The static phase error's share of each device group's one sigma of threshold at pfdcp's
# bounding points at CORNER, for each of RESETS (today's reset or a length in squares), outside CI.
# MISMATCH_SAMPLES may name pfdcp's folder of a signoff run (build/signoff/culsbpll/spec/pfdcp),
# for each point's sigma over its mismatch samples at CORNER beside the shares, and FIGURE_SPREAD
# static_phase_error's recorded mean less and plus 3 sigma (LOW,HIGH in ps). SHARE_GROUPS may
# list some groups (model/mismatch.py).
# About 25 minutes a reset at tt for every group, on two ngspice runs at a time.
RESETS ?= today 60
MISMATCH_SAMPLES ?=
FIGURE_SPREAD ?=
SHARE_GROUPS ?=
mismatch_shares: netlist venv pex
	MISMATCH_RESETS="$(RESETS)" MISMATCH_SAMPLES="$(MISMATCH_SAMPLES)" FIGURE_SPREAD="$(FIGURE_SPREAD)" \
	  SHARE_GROUPS="$(SHARE_GROUPS)" \
	  signoff sim model/mismatch.toml shares --corner $(CORNER) --samples 0

# Temperature drift after calibration on the loop model, outside CI. make drift reads the ring's
# recorded fits (tests/cases/ring_ends_CORNER.json) and the other blocks' fits at 27 C.
DRIFT_CORNERS ?= tt
DRIFT_TIMED ?= 12
drift: venv
	$(PYTHON) model/drift.py run $(foreach ratio,$(DRIFT_TIMED),--timed-ratio $(ratio)) \
	  $(foreach corner,$(DRIFT_CORNERS),--ring tests/cases/ring_ends_$(corner).json --blocks tests/cases/blocks_$(corner).json)

# The ring's fits and the startup bench's preset level at each temperature, two ngspice runs at a
# time, recorded for make drift; about 15 minutes at tt, and the startup bench alone takes over
# 20 minutes at ss, -40 C. DRIFT_INNER adds fits inside the range, which need no preset level.
DRIFT_TEMPS := -40 27 125
DRIFT_INNER ?=
drift_fits: netlist venv pex
	@mkdir -p build/drift
	for temp in $(DRIFT_TEMPS); do \
	  signoff sim model/drift.toml ring_fit --corner $(CORNER) --at temp=$$temp --samples 0 \
	    > build/drift/fit_$(CORNER)_$$temp.log 2>&1 & fit=$$!; \
	  signoff sim $(CONFIG) startup --corner $(CORNER) --at temp=$$temp --samples 0 \
	    > build/drift/startup_$(CORNER)_$$temp.log 2>&1 || { tail -3 build/drift/startup_$(CORNER)_$$temp.log; wait $$fit; exit 1; }; \
	  wait $$fit || { tail -3 build/drift/fit_$(CORNER)_$$temp.log; exit 1; }; \
	  cp build/signoff/drift.sim.ring_fit/spec/ring_fit/$(CORNER)_temp_$$temp.0/ring.json build/drift/ring_$(CORNER)_$$temp.json; \
	done
	for temp in $(DRIFT_INNER); do \
	  signoff sim model/drift.toml ring_fit --corner $(CORNER) --at temp=$$temp --samples 0 \
	    > build/drift/fit_$(CORNER)_$$temp.log 2>&1 || { tail -3 build/drift/fit_$(CORNER)_$$temp.log; exit 1; }; \
	  cp build/signoff/drift.sim.ring_fit/spec/ring_fit/$(CORNER)_temp_$$temp.0/ring.json build/drift/ring_$(CORNER)_$$temp.json; \
	done
	$(PYTHON) model/drift.py record --corner $(CORNER) --out tests/cases/ring_ends_$(CORNER).json \
	  $(foreach temp,$(DRIFT_TEMPS),--fit build/drift/ring_$(CORNER)_$(temp).json --startup build/drift/startup_$(CORNER)_$(temp).log) \
	  $(foreach temp,$(DRIFT_INNER),--fit-only build/drift/ring_$(CORNER)_$(temp).json)

unit: venv
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole and side by side: the drawn vco's few runs fill the
# cores that culsbpll's long loop runs leave idle. Each log is printed once its run ends.
signoff: netlist venv pex
	@mkdir -p build/log; status=0; runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/log/signoff_$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "== signoff run signoff/$${run#*:}.toml"; cat build/log/signoff_$${run#*:}.log; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
