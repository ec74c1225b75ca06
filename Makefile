PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/sibpll.toml
# the drawn pump alone, then the loop that simulates it
CONFIGS = signoff/cp.toml $(CONFIG)

.PHONY: all loop deps test pytest signoff standin crossings supply strikes plots clean layout extracted flow vco-readings

all: loop

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

# signoff sim prints the bench's figures only when it ends, so the loop bench's progress
# lines are followed from its progress log while it runs
LOOP_RUN = build/signoff/sibpll.sim.loop/spec/loop/tt

loop: deps extracted
	@mkdir -p build
	@echo "loop: figures in build/loop_tt.log, the bench's whole output in $(LOOP_RUN)/command.log"
	@echo "loop: progress of the transistor runs, also in $(LOOP_RUN)/progress.log"
	@tail -n 0 -F $(LOOP_RUN)/progress.log 2>/dev/null & follower=$$!; \
	$(SIGNOFF) sim $(CONFIG) loop --corner tt | tee build/loop_tt.log; \
	kill $$follower 2>/dev/null; true
	@grep -E "^loop tt" build/loop_tt.log | tr ',' '\n' | grep -E "lock_ppm|cpu_s" || { echo "loop: no lock figure"; exit 1; }

# wall time and CPU of the whole run, every simulation included. The unit tests, one core for
# about a minute and a half, run beside the sign-off rather than ahead of it
test: deps
	@$(PYTHON) tools/timed.py $(MAKE) --no-print-directory -j2 pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps extracted
	$(SIGNOFF) lock
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# closed loop with behavioural stand-ins for every block not listed in REAL
CORNER ?= tt
REAL ?=
standin: deps
	$(PYTHON) benches/standin.py $(CORNER) $(REAL)

# block benches at the corner crossings outside CI, table in build/crossings/table.rst
crossings: deps
	@$(PYTHON) tools/timed.py $(PYTHON) benches/crossings.py

# oscillator pushing by the supply at tt with vctrl held, outside CI, runs in build/supply
supply: deps
	$(PYTHON) benches/supply.py

# strike campaign outside CI, corner by corner; runs and results.csv in build/strikes, and a rerun
# takes up the cases not yet recorded
# STRIKE_CASES=N covers only the first N cases a corner, STRIKE_NODES=a,b only those nodes
# (benches/strikes.py)
STRIKE_CORNERS ?= tt ss_hot ff_cold
STRIKE_CASES ?=
STRIKE_NODES ?=
strikes: deps extracted
	@failed=0; for corner in $(STRIKE_CORNERS); do \
	  STRIKES_CASES=$(STRIKE_CASES) STRIKES_NODES=$(STRIKE_NODES) $(SIGNOFF) sim benches/strikes.toml strikes --corner $$corner --out build/signoff/strikes_$$corner || failed=1; \
	done; \
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib; \
	$(PYTHON) doc/strikes.py build/strikes || failed=1; \
	exit $$failed

clean:
	rm -rf build

# the control logic through the stock OpenROAD flow, work folders in build/signoff/flow
flow: deps
	$(SIGNOFF) sim $(CONFIG) flow --out build/signoff/flow

# the drawn charge pump and oscillator, build/layout/cp.gds and build/layout/vco.gds
layout:
	@rm -rf build/layout && mkdir -p build/layout
	@for block in cp vco; do \
	  echo "magic layout/$$block.tcl"; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/$$block.tcl </dev/null || exit 1; \
	  test -s build/layout/$$block.gds || { echo "layout: Magic wrote no build/layout/$$block.gds"; exit 1; }; \
	  klayout -b -r layout/extblock.py -rd gds=build/layout/$$block.gds || exit 1; \
	done

# the drawn blocks' extracted netlists as the project's benches read them: every MOS with
# pre_layout=1, since Magic extracts no gate-to-contact fringe for the kit's pre_layout=0 to
# leave out, and the fingers of long devices merged (layout/merge_fingers.py). The loop
# simulates the pump's; the oscillator's is read beside its schematic (make vco-readings)
extracted: layout
	$(SIGNOFF) extract signoff/cp.toml cp
	$(PYTHON) layout/merge_fingers.py build/extracted/cp.spice build/layout/cp_merged.spice
	$(SIGNOFF) extract signoff/vco.toml vco
	$(PYTHON) layout/merge_fingers.py build/extracted/vco.spice build/layout/vco_merged.spice

# the oscillator at band 7, 0.80 V and band 0, 0.30 V at tt, ss_hot and ff_cold, read from its
# schematic, from its extraction as the project reads it (pre_layout=1) and from the sign-off
# command's extraction (pre_layout=0), outside CI; table in build/readings/table.rst
vco-readings: deps extracted
	$(PYTHON) tools/vco_readings.py

# datasheet plots from the loop and model benches' runs at the three corners, by default those of the last
# whole sign-off run
RUN ?= build/signoff/sibpll/spec/loop
plots: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py $(RUN)
	$(PYTHON) doc/layout_plot.py build/layout/cp.gds doc/img/cp_layout.png "Charge pump (cp), drawn"
	$(PYTHON) doc/layout_plot.py build/layout/vco.gds doc/img/vco_layout.png "Oscillator (vco), drawn"
