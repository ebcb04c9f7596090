CORNER ?= tt
RANGE ?= hi
STRESS ?= stress
PYTHON ?= python3
CONFIG := signoff/ledrail.toml
SIMDIR := build/sim

export TMPDIR ?= /tmp

.PHONY: all deps tools ctrl ctrl-bench flow model layout stress-nets sim stress off kitcells load crossings test signoff check clean

all: ctrl

# PYTHON PACKAGES
deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	@$(PYTHON) -c "import numpy, pytest, klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

tools:
	@for tool in ngspice yosys openroad iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }

# CONTROL LOGIC AS TRANSISTORS
# The whole-pump benches simulate the routed netlist, with the flow's port, clock-tree and hold buffers
FLOW_RESULTS := build/flow/results/ihp-sg13g2/ledrail_ctrl/base
ctrl: build/ctrl/ledrail_ctrl.sp
$(FLOW_RESULTS)/6_final.v: rtl/ledrail_ctrl.sv $(wildcard flow/ctrl/*) scripts/ctrl_flow.sh | tools
	SIGNOFF_DIR= scripts/ctrl_flow.sh
build/ctrl/ledrail_ctrl.v: $(FLOW_RESULTS)/6_final.v
	@mkdir -p build/ctrl
	cp $< $@
build/ctrl/ledrail_ctrl.sp: build/ctrl/ledrail_ctrl.v scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $@

# BEHAVIOURAL MODEL
# Fits the model from block runs at one corner, holds it to the whole pump and prints its long records
model: tools deps ctrl layout
	@$(PYTHON) scripts/corner.py $(CORNER) >/dev/null || exit 1; \
	signoff sim benches/model.toml model_records --corner $(CORNER) --samples 0 --out build/model/$(CORNER); \
	status=$$?; \
	grep -v "Reference value" build/model/$(CORNER)/spec/model_records/$(CORNER)/command.log || exit 1; \
	exit $$status

# CONTROL LOGIC BENCH AND FLOW
ctrl-bench: tools
	bash scripts/ctrl_bench.sh
flow: tools
	SIGNOFF_DIR= scripts/ctrl_flow.sh

# DRAWN CORE
KLAYOUT := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t
layout: build/layout/core.gds
build/layout/core.gds: scripts/core_layout.py
	$(KLAYOUT) -r scripts/core_layout.py
doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	$(KLAYOUT) -r scripts/layout_png.py
# The whole-pump benches simulate this netlist in place of spice/core.sp
build/extracted/core.spice: build/layout/core.gds spice/core.sp signoff/core.toml
	signoff extract signoff/core.toml core

# STRESS MONITOR NETS
CELLS := build/ctrl/ledrail_ctrl.sp build/extracted/core.spice $(addprefix spice/,phasegen.sp softstart.sp driver.sp doubler.sp tripler.sp bleeder.sp discharge.sp \
  erramp.sp divider.sp)
stress-nets: build/stress/nets.save build/stress/junctions.save
build/stress/nets.save: benches/stress.sp benches/fixture.sp spice/core.sp spice/ledrail.sp $(CELLS) scripts/stress_saves.py
	$(PYTHON) scripts/stress_saves.py $@ benches/stress.sp $(CELLS)
# The parked-under-load deck saves the junction currents of the pumped n-wells as well
build/stress/junctions.save: build/stress/nets.save ledrail/post.py
	$(PYTHON) scripts/stress_saves.py --junctions $@ benches/stress.sp $(CELLS)

# SIMULATION
sim: tools deps ctrl layout
	@case "$(RANGE)" in hi|lo) ;; *) echo "error: RANGE must be hi or lo, not '$(RANGE)'" >&2; exit 1;; esac
	@vdd=$$($(PYTHON) scripts/corner.py $(CORNER)) || exit 1; \
	signoff sim $(CONFIG) $(RANGE) --corner $(CORNER) --samples 0 --at vdd=$$vdd --out $(SIMDIR)/$(RANGE)-$(CORNER)

stress: tools deps ctrl stress-nets
	@vdd=$$($(PYTHON) scripts/corner.py $(CORNER)) || exit 1; \
	signoff sim $(CONFIG) $(STRESS) --corner $(CORNER) --samples 0 --at vdd=$$vdd --out $(SIMDIR)/$(STRESS)-$(CORNER); \
	status=$$?; \
	cat $(SIMDIR)/$(STRESS)-$(CORNER)/spec/$(STRESS)/$(CORNER)_vdd_$$vdd/post.log || exit 1; \
	exit $$status

# BLEED-DOWN AFTER EN FALLS
OFF_CORNERS := tt slow fast
off: tools deps ctrl stress-nets
	@mkdir -p build/off
	@printf '%s\n' $(OFF_CORNERS) | xargs -P 2 -n 1 sh -c '\
	  vdd=$$($(PYTHON) scripts/corner.py $$1) || exit 1; \
	  signoff sim benches/off.toml off --corner $$1 --samples 0 --at vdd=$$vdd -j 1 --out build/off/$$1 \
	    > build/off/$$1.log 2>&1' sh; \
	status=$$?; \
	for corner in $(OFF_CORNERS); do \
	  echo "off at $$corner"; \
	  grep -v '^xdut\|^device ' build/off/$$corner/spec/off/*/post.log || { cat build/off/$$corner.log; status=1; }; \
	done; \
	exit $$status

# KIT SEQUENTIAL CELLS ALONE
# Each sequential cell of the routed control, clocked and cleared, at tt, slow and fast
kitcells: tools deps ctrl
	$(PYTHON) scripts/kitcells.py

# OUTPUT AGAINST LOAD
load: tools deps ctrl layout
	$(PYTHON) scripts/load_sweep.py

# CROSSING CORNERS
crossings: tools deps ctrl stress-nets
	$(PYTHON) scripts/crossings.py

# TESTS AND SIGN-OFF
test: deps
	$(PYTHON) -m pytest -q

signoff: tools deps ctrl layout stress-nets
	signoff run signoff/core.toml
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
