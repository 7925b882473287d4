SHELL := /bin/bash
CONFIG := signoff/letdown_rail.toml
PYTHON ?= python3
BLOCK_CORNERS := tt slow_cold fast_hot
CROSSINGS := fast_cold fast_hot_low slow_hot
BLOCK_BENCHES := follower_core comparator clock_gen pump startup startup_ramp bias noise

MISMATCH_SAMPLES := 30
MISMATCH_BENCHES := comparator_offset replica_offset

.PHONY: burst test pytest signoff blocks mismatch budget crossings block-crossings profile clean

# MAIN JOB
# the burst bench at typical, with a plot of VOUT through the burst
burst:
	signoff sim $(CONFIG) burst --corner tt --samples 0
	$(PYTHON) -m letdown.plot build/signoff/letdown_rail.sim.burst/spec/burst/tt/burst.dat build/burst_tt.png

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: extract
	mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  log=build/signoff_$$(basename $$config .toml).log; \
	  signoff run $$config | tee $$log; \
	  [ $${PIPESTATUS[0]} = 0 ] || status=1; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

# BLOCK BENCHES
# the pump and clamp are judged at VIN 2.7 V, where VG sits above VIN
blocks:
	@for bench in $(BLOCK_BENCHES); do for corner in $(BLOCK_CORNERS); do \
	  echo "== $$bench $$corner"; benches/blocks/run benches/blocks/$$bench.sp $$corner || exit 1; \
	done; done
	@for corner in $(BLOCK_CORNERS) fast_cold; do \
	  echo "== pump $$corner at 2.7 V"; \
	  VDD=2.7 benches/blocks/run benches/blocks/pump.sp $$corner build/blocks/pump/$${corner}_vdd2v7 || exit 1; \
	done
	@echo "== pump start-up slow_cold at 4.5 V"
	@VDD=4.5 benches/blocks/run benches/blocks/pump_startup.sp slow_cold build/blocks/pump_startup/slow_cold_vdd4v5

# MISMATCH
# fixed seeds 1 to 30 at typical, two runs at once
mismatch:
	@for bench in $(MISMATCH_BENCHES); do \
	  seq 1 $(MISMATCH_SAMPLES) | xargs -P 2 -I{} sh -c \
	    "SEED={} benches/blocks/run benches/blocks/$$bench.sp tt build/blocks/$$bench/tt_seed{} > /dev/null" || exit 1; \
	done
	$(PYTHON) -m letdown.mismatch build/blocks/comparator_offset offset_mv
	$(PYTHON) -m letdown.mismatch build/blocks/replica_offset replica_offset_mv

budget: blocks mismatch
	$(PYTHON) -m letdown.budget

# ACTIVITY PROFILE
# outside CI: the model bench at each corner, then the model through the profile
PROFILE := tests/cases/activity_profile.toml

profile:
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --out build/profile
	$(PYTHON) -m letdown.profile $(PROFILE) build/activity_profile.png build/profile_table.rst \
	  $(foreach corner,tt slow_cold fast_hot,build/profile/spec/model/$(corner)/model_parameters.json)

# CROSSINGS
# outside CI: the whole circuit at the corner crossings, then the block benches there
CROSSINGS_CONFIG := benches/crossings/crossings.toml
CROSSING_CORNERS := fast_cold,slow_hot,slow_passive_low,fast_passive_high
STEADY_BENCHES := static burst dc_load rejection vin_step load_step brownout

# make goes on past a set that ends non-zero, so that every set runs; each set's misses are read
# from its own table.md
crossings:
	-signoff sim $(CROSSINGS_CONFIG) $(STEADY_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	  --at vdd=2.7,4.5 --out build/crossings/steady
	-signoff sim $(CROSSINGS_CONFIG) startup --corner $(CROSSING_CORNERS) --at vdd=2.7,3.6 \
	  --out build/crossings/startup
	-signoff sim $(CROSSINGS_CONFIG) startup_1ms --corner tt,slow_cold,fast_hot,$(CROSSING_CORNERS) \
	  --at vdd=3.6 --out build/crossings/ramp

block-crossings:
	@for bench in $(BLOCK_BENCHES); do for corner in $(CROSSINGS); do \
	  echo "== $$bench $$corner"; benches/blocks/run benches/blocks/$$bench.sp $$corner || echo "FAILED $$bench $$corner"; \
	done; done

# LAYOUT
# the follower core's GDS, its extraction and the merged netlist that the rows simulate
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout extract

layout:
	$(LAYOUT_PYTHON) layout/follower_core.py build/gds/follower_core.gds

extract: layout
	signoff extract -D merged= signoff/follower_core.toml follower_core
	$(PYTHON) layout/merge_extraction.py build/extracted/follower_core.spice build/extracted/follower_core_merged.spice
	$(LAYOUT_PYTHON) layout/drawn_diffusion.py build/gds/follower_core.gds build/extracted/follower_core_merged.spice

clean:
	rm -rf build
