BUILD := build/cmake
CORNER ?= tt

.PHONY: all tools test layout wide-space extract device-caps layout-plot loop supply-step band-kick bench ring-noise supply-path crossings lint reset logic flow behavioural signoff plots clean

all: tools

$(BUILD)/CMakeCache.txt:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release

# JOBS=2 keeps a build to two cores beside other runs
JOBS ?= $(shell nproc)
tools: $(BUILD)/CMakeCache.txt
	cmake --build $(BUILD) -j $(JOBS)

test: tools
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

# the drawn vco core; gdstk comes from scripts/setup.sh
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
layout:
	mkdir -p build/gds
	PYTHONPATH=build/python $(PYTHON) layout/vco_core.py build/gds/vco_core.gds

# the kit's wide-line space rules (M1.e, M1.f, Mn.e, Mn.f) on the drawn core with slots inside one
# shape counted, which can pass the kit's deck
wide-space: layout
	$(PYTHON) scripts/wide_space.py build/gds/vco_core.gds

# magic's extraction through the sign-off tool, with each device's fingers merged into one
MERGE_FINGERS := $(BUILD)/src/netlist/merge_fingers
extract: layout tools
	signoff extract signoff/vco_core.toml vco_core -D core_extraction=
	$(MERGE_FINGERS) build/extracted/vco_core.spice build/extracted/vco_core_merged.spice

# the delay cell's main pair drawn alone by the core's device routine, extracted and merged as the
# core is, and its gate and drain capacitance at tt as Magic's fingers, merged and in the schematic,
# outside CI. Every figure that the bench prints must be there.
DEVICE_CAPS_FIGURES := $(foreach kind,cgg cdd,$(foreach netlist,fingers merged schematic,pair_$(kind)_$(netlist)_ff) \
  pair_$(kind)_merged_ratio pair_$(kind)_schematic_ratio)
device-caps: tools
	mkdir -p build/gds
	PYTHONPATH=build/python $(PYTHON) layout/device_caps.py build/gds/device_pair.gds
	signoff extract benches/device_caps.toml device_pair -D pair_extraction=
	$(MERGE_FINGERS) build/extracted/device_pair.spice build/extracted/device_pair_merged.spice
	rm -rf build/device_caps
	signoff sim benches/device_caps.toml caps --corner tt --samples 0 --out build/device_caps > build/device_caps.log 2>&1; \
	  status=$$?; log=build/device_caps/spec/caps/tt/command.log; \
	  cat build/device_caps.log; test -f $$log && sed -n '/^corner /,$$p' $$log; \
	  for figure in $(DEVICE_CAPS_FIGURES); do \
	    grep -q "^$$figure = [0-9]" $$log 2>/dev/null || { echo "no $$figure"; status=1; }; \
	  done; exit $$status

layout-plot: layout
	$(PYTHON) scripts/layout_plot.py build/gds/vco_core.gds doc/plots/vco_core_layout.png

# transistor loop at one corner, through the sign-off tool's corner set-up
loop: tools extract
	signoff sim signoff/velring.toml loop --corner $(CORNER)

# the locked transistor loop with the logic joined in Icarus, through each supply step of
# SUPPLY_STEP_MV at each corner of SUPPLY_STEP_CORNERS, outside the sign-off, at most
# SUPPLY_STEP_JOBS runs at once with one ngspice thread each. signoff sim exits 1 for every run
# here, because a supply step run does not measure the model agreement rows or the static error
# from rest, so each run is judged by the step, logic and margin lines it printed, which must all
# be there.
SUPPLY_STEP_CORNERS ?= tt ss_hot ff_cold
SUPPLY_STEP_MV ?= -60 60
SUPPLY_STEP_JOBS ?= 2
SUPPLY_STEP_FIGURES := step_phase_error_ps vctrl_excursion_mv slipped_cycles locked_after_step \
  lock_fell lock_low_us lock_at_end band_changes ref_lost_raised bad_strobes longest_bad_run \
  early_up_margin_ps strobe_dn_margin_ps strobe_up_margin_ps
supply-step: tools extract
	rm -rf build/supply_step
	mkdir -p build/supply_step
	for corner in $(SUPPLY_STEP_CORNERS); do for step in $(SUPPLY_STEP_MV); do echo $$corner $$step; done; done | \
	  xargs -P $(SUPPLY_STEP_JOBS) -L 1 sh -c 'LOOP_SUPPLY_STEP_MV=$$1 signoff sim signoff/velring.toml loop \
	    --corner $$0 --out build/supply_step/$${0}_$${1}mv > build/supply_step/$${0}_$${1}mv.log 2>&1; true'
	status=0; for corner in $(SUPPLY_STEP_CORNERS); do for step in $(SUPPLY_STEP_MV); do \
	  name=$${corner}_$${step}mv; run=build/supply_step/$$name/spec/loop/$$corner; \
	  echo "== $$corner, $$step mV"; \
	  grep '^loop bench: ' $$run/command.log; \
	  grep '^cpu seconds of the transistor runs' $$run/command.log; \
	  sed -n '/^supply step /,$$p' $$run/command.log; \
	  grep -q '^logic_locked_at_step = 1$$' $$run/command.log || status=1; \
	  for figure in $(SUPPLY_STEP_FIGURES); do \
	    grep -q "^$$figure = " $$run/command.log || { echo "no $$figure from $$name"; status=1; }; \
	  done; \
	  grep -q '^logic states from the handover:' $$run/command.log || status=1; \
	done; done; exit $$status

# the vco bench at one corner with the band kick followed through the whole 5.12 us count, outside
# CI. signoff sim exits 1 here, because this run leaves out the supply step, replica loop and drift
# figures, so the run is judged by the kick figures it printed.
band-kick: tools extract
	rm -rf build/band_kick
	mkdir -p build/band_kick
	VCO_BAND_KICK=1 signoff sim signoff/velring.toml vco --corner $(CORNER) --samples 0 \
	  --out build/band_kick/signoff | tee build/band_kick/$(CORNER).log; \
	grep -q 'kick_end_pct=' build/band_kick/$(CORNER).log

# one bench at one corner: make bench BENCH=pump CORNER=ss_hot
BENCH ?= vco
bench: tools extract
	signoff sim signoff/velring.toml $(BENCH) --corner $(CORNER) --samples 0

# transient cross-check of the ring thermal line at one corner, outside CI. The band, control
# voltage, corner header and cells come from the last model run at that corner, so run
# `make bench BENCH=model CORNER=...` first if there is none.
RING_NOISE_FROM ?= build/signoff/velring.sim.model/spec/model/$(CORNER)
RING_NOISE_DIR := build/ring_noise/$(CORNER)
ring-noise: tools
	test -f $(RING_NOISE_FROM)/model_parameters.txt
	rm -rf $(RING_NOISE_DIR)
	mkdir -p $(RING_NOISE_DIR)
	cp $(RING_NOISE_FROM)/header.spice $(RING_NOISE_FROM)/cells.spice $(RING_NOISE_FROM)/model_parameters.txt $(RING_NOISE_DIR)/
	SIGNOFF_HEADER=$(abspath $(RING_NOISE_DIR))/header.spice SIGNOFF_NETLIST=$(abspath $(RING_NOISE_DIR))/cells.spice \
	  SIGNOFF_DIR=$(abspath $(RING_NOISE_DIR)) SIGNOFF_CORNER=$(CORNER) \
	  SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(RING_NOISE_DIR)/header.spice) \
	  SIGNOFF_TEMP=$$(sed -n 's/^\.temp //p' $(RING_NOISE_DIR)/header.spice) \
	  $(BUILD)/src/noise/ring_noise_bench --parameters $(RING_NOISE_DIR)/model_parameters.txt > $(RING_NOISE_DIR)/ring_noise.log 2>&1; \
	  status=$$?; cat $(RING_NOISE_DIR)/ring_noise.log; exit $$status

# the vco bench's supply step with each bias line of the core held in turn, outside CI. The band,
# control voltage, step, corner header and cells come from the last vco run at each corner, so run
# `make bench BENCH=vco CORNER=...` first; a corner without one, or any missing figure, fails.
SUPPLY_PATH_CORNERS ?= tt ss_hot ff_cold
SUPPLY_PATH_FROM ?= build/signoff/velring.sim.vco/spec/vco
supply-path:
	status=0; for corner in $(SUPPLY_PATH_CORNERS); do \
	  echo "== $$corner"; \
	  $(PYTHON) scripts/supply_path.py $(SUPPLY_PATH_FROM)/$$corner build/supply_path/$$corner || status=1; \
	done; exit $$status

# each block's shortest bench once at each crossing of the specification's ranges, outside CI.
# The benches that run their own simulator runs side by side (core, model) go one at a time after
# the others, which run CROSSINGS_JOBS at once, so at most three ngspice runs share the machine.
# Every run must exit 0 and print each row's figure; a missed row is printed and does not fail.
CROSSINGS ?= ss_cold ff_hot_low tt_passives_wcs tt_passives_bcs
CROSSINGS_SINGLE ?= divider codes pump vco
CROSSINGS_SIDE_BY_SIDE ?= core model
CROSSINGS_JOBS ?= 3
CROSSINGS_RUN := sh -c 'run=build/crossings/$$0_$$1; \
  /usr/bin/time -f "%U %S %e" -o $$run.time signoff sim benches/crossings.toml $$0 --corner $$1 \
    --samples 0 --out $$run > $$run.log 2>&1; echo $$? > $$run.status'
crossings: tools extract
	rm -rf build/crossings
	mkdir -p build/crossings
	for bench in $(CROSSINGS_SINGLE); do for crossing in $(CROSSINGS); do echo $$bench $$crossing; done; done | \
	  xargs -P $(CROSSINGS_JOBS) -L 1 $(CROSSINGS_RUN)
	for bench in $(CROSSINGS_SIDE_BY_SIDE); do for crossing in $(CROSSINGS); do echo $$bench $$crossing; done; done | \
	  xargs -P 1 -L 1 $(CROSSINGS_RUN)
	$(PYTHON) scripts/crossings.py build/crossings --benches $(CROSSINGS_SIDE_BY_SIDE) $(CROSSINGS_SINGLE) \
	  --crossings $(CROSSINGS) > build/crossings/summary.txt; \
	  status=$$?; cat build/crossings/summary.txt; exit $$status

# verilator -Wall and a yosys synthesis that fails on a latch
lint:
	tests/rtl/lint.sh build/rtl

# icarus reset test alone
reset:
	tests/rtl/reset_test.sh build/rtl

# reset test and the logic bench around the loop model
logic: tools
	signoff sim signoff/velring.toml logic --corner tt

# the logic through the kit's stock OpenROAD flow, with its timing at the slow and fast corners
flow:
	rm -rf build/dev/flow
	signoff sim signoff/velring.toml flow --out build/dev/flow

# the first loop closed on the behavioural blocks, a development aid
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
behavioural:
	mkdir -p build/behavioural
	printf '%s\n' '.lib $(KIT)/models/cornerMOSlv.lib mos_tt' '.lib $(KIT)/models/cornerRES.lib res_typ' \
	  '.lib $(KIT)/models/cornerCAP.lib cap_typ' '.temp 27' '.param vdd=1.2' > build/behavioural/header_tt.spice
	printf '%s\n' "osdi '$(KIT)/osdi/psp103.osdi'" "osdi '$(KIT)/osdi/r3_cmc.osdi'" > build/behavioural/.spiceinit
	cd build/behavioural && ngspice -b ../../benches/behavioural_loop.sp

signoff: tools extract
	signoff run signoff/vco_core.toml
	signoff run signoff/velring.toml

# plots from the loop and model benches of a sign-off run, matplotlib from PyPI in build/venv
PLOT_RUN ?= build/signoff/velring/spec
PLOT_PYTHON := build/venv/bin/python
$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check matplotlib==3.11.2

plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) scripts/plots.py $(PLOT_RUN)/loop/tt doc/plots
	$(PLOT_PYTHON) scripts/noise_plot.py $(PLOT_RUN)/model/tt/phase_noise.csv doc/plots/phase_noise_tt.png
	$(PLOT_PYTHON) scripts/band_plot.py doc/plots/bands.png $(foreach corner,tt ss_hot ff_cold,$(PLOT_RUN)/model/$(corner))

clean:
	rm -rf build

include src/tables/tables.mk
