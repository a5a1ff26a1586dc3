# ------------------------------------------------------------------------------
# Makefile -- build, main job and tests of scuclk
# ------------------------------------------------------------------------------
BUILD   := build/cmake
CONFIGS := signoff/scuclk_ring.toml signoff/scuclk_pump.toml signoff/scuclk.toml
CORNER  ?= tt
APT     := cmake g++ make
TOOLS   := ngspice signoff verilator iverilog yosys openroad
PYTHON  ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := ring bias cmos_buffer pfd charge_pump loop_filter

.PHONY: all deps build gds extract loop loop-whole model ring-noise osc logic flow crossings loop-crossings sweep mismatch unit signoff test pending behavioural plots clean

all: build gds

# ============================================================================
# Set-up
# ============================================================================
deps:
	@missing=""; for tool in cmake g++ make; do command -v $$tool >/dev/null || missing=1; done; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" = 0 ]; then \
	    DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT) >/dev/null; \
	  else echo "install: $(APT)"; exit 1; fi; \
	fi
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD) -j8

# Layouts of the drawn blocks, written to build/gds (never committed).
gds:
	@for cell in $(LAYOUTS); do $(PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; done

# Extracted netlists of the drawn blocks, for the benches run outside sign-off.
extract: gds
	signoff extract signoff/scuclk.toml $(LAYOUTS)

# ============================================================================
# Main job and single benches at one corner, outside sign-off
# ============================================================================
# The loop at 1 GHz with its figures: the settling run with the behavioural
# oscillator and dividers, and ten cycles on transistors.
loop: build extract
	scripts/run_bench.sh $(BUILD)/scuclk_loop $(CORNER) build/loop/$(CORNER)

# The whole loop on transistors, 53 reference cycles: 30 to 50 CPU-minutes a
# corner, so it is a recorded run outside CI.
loop-whole: build extract
	scripts/run_bench.sh $(BUILD)/scuclk_loop $(CORNER) build/loop-whole/$(CORNER) whole

model: build extract
	scripts/run_bench.sh $(BUILD)/scuclk_model $(CORNER) build/model/$(CORNER)

# Spot phase noise of the free ring in every band at the mid tap. Not part
# of CI.
ring-noise: build extract
	scripts/run_bench.sh $(BUILD)/scuclk_model $(CORNER) build/ring_noise/$(CORNER) --ring-noise

# The settled sweep of every band at nine control voltages; the osc bench in
# sign-off runs the window ends and the middle.
osc: build extract
	scripts/run_bench.sh $(BUILD)/scuclk_osc $(CORNER) build/osc/$(CORNER) sweep

logic: build
	bash tests/logic/run.sh

# The controller through the kit's stock OpenROAD flow, into build/flow.
flow: build
	bash flow/run.sh

# ============================================================================
# Longer runs outside CI, with their results recorded in the datasheet
# ============================================================================
# Each block's shortest bench at the crossings of the specification's ranges
# (slow and cold, fast and hot at low supply, passives against transistors):
# 20 runs, about 30 CPU-minutes, three at a time.
crossings: build extract
	scripts/crossings.sh build/crossings

# The loop bench at the crossings ssc and ffh, one run at a time: 8 to 12
# minutes and about 500 CPU-seconds each. SCHEMATIC=1 runs the drawn
# blocks' schematics and needs no extraction.
loop-crossings: build $(if $(SCHEMATIC),,extract)
	BENCHES=loop JOBS=1 SCHEMATIC=$(SCHEMATIC) scripts/crossings.sh build/loop_crossings ssc ffh

# Ten reference cycles of the whole loop on transistors at every N and
# post-divide, at CORNER: 33 runs of 3 to 5 CPU-minutes, four at a time.
DIVIDES      ?= 10 11 12 13 14 15 16 17 18 19 20
POST_DIVIDES ?= 1 2 4
sweep: build extract
	scripts/sweep.sh $(CORNER) build/sweep/$(CORNER) "$(DIVIDES)" "$(POST_DIVIDES)"

# The pump bench at tt with 100 mismatch samples, where sign-off runs 30.
mismatch: build
	signoff sim signoff/scuclk.toml pump --corner tt --samples 100 -j 4 --out build/mismatch

behavioural: build
	mkdir -p build/behavioural
	cp benches/dev/loop_behavioural.sp build/behavioural/
	cd build/behavioural && ngspice -b loop_behavioural.sp > loop_behavioural.log 2>&1
	$(BUILD)/scuclk_loop measure build/behavioural/loop_behavioural.txt 1.8 301.505e-9

# Plots in doc/plots, from the osc, model and loop programs at tt. Needs
# matplotlib. The loop and model runs take 10 to 25 minutes each.
plots: build extract
	mkdir -p build/plots
	scripts/run_bench.sh $(BUILD)/scuclk_osc tt build/plots/osc sweep > build/plots/osc.log
	python3 scripts/plot_tuning.py build/plots/osc.log "tt, 1.80 V, 25 C" doc/plots/tuning_tt.png
	scripts/run_bench.sh $(BUILD)/scuclk_model tt build/plots/model > build/plots/model.log
	python3 scripts/plot_phase_noise.py build/plots/model/phase_noise.txt tt doc/plots/phase_noise_tt.png
	scripts/run_bench.sh $(BUILD)/scuclk_loop tt build/plots/loop > build/plots/loop.log
	python3 scripts/plot_lock.py build/plots/loop doc/plots/lock_transient_tt.png
	$(PYTHON) scripts/plot_layout.py build/gds/ring.gds doc/plots/ring_layout.png
	for cell in pfd charge_pump loop_filter; do $(PYTHON) scripts/plot_layout.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done
	bash flow/run.sh > build/plots/flow.log
	$(PYTHON) scripts/plot_layout.py build/flow/results/sky130hd/scuclk_ctrl/base/6_final.gds doc/plots/controller_layout.png

# ============================================================================
# Tests
# ============================================================================
unit: build
	cd $(BUILD) && ctest --output-on-failure

# Both configurations run whole, even when the first fails. They run one
# after the other: side by side, the ring's bench ran four times slower than
# alone and passed its time-out. Sign-off starts bench runs on half the
# cores, since the model, loop, divider and osc benches run two or three
# simulations each. With more simulations than cores each takes more
# processor time: 16 copies of a ring-table deck on 8 cores took 40% more
# each than 8 copies, and with a bench run on every core CI took 5377 to
# 5686 CPU-seconds.
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); echo $$(( cores > 3 ? cores / 2 : 2 )))
signoff: build gds
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending: open rows, cells and faults"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

test: unit signoff pending

clean:
	rm -rf build spec
