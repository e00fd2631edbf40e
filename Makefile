# Estrix: the README's commands.
#   make cycle        the whole circuit through its power cycle at the typical
#                     corner, with a plot; all under build/signoff/cycle
#   make plot-cycle   the same, and the committed plot doc/plots/cycle.png
#   make plot-layout  the committed layout plot doc/plots/bgcore-layout.png,
#                     drawn from build/gds/bgcore.gds by KLayout's Python
#   make layout       the bandgap core's GDS, build/gds/bgcore.gds, from
#                     layout/bgcore.py (also checks the banks' centroids),
#                     and its extraction for the benches, build/pex/bgcore.spice
#   make test         everything CI runs: unit tests of the project's own
#                     measurement code, the layout, then `signoff run` on
#                     every configuration in signoff/, then the pending list
# Long sweeps, recorded in runs/ (failures too):
#   make mismatch-bandgap   30-sample mismatch run of the bandgap alone
#   make ramp-sweep         ramp bench on 1 us to 100 ms ramps at the three
#                           corners
#   make ramp-sweep-cold    ramp bench on 1, 10 and 100 ms ramps at -40 C,
#                           at tt, 3.3 V and ff, 3.6 V
#   make crossings          each block's shortest bench, the ramp and the cycle
#                           bench at the crossings of crossings/estrix-crossings.toml
#   make trip-mismatch      trip bench, 30 mismatch samples at the three corners
#                           (falling trip only); per-sample trips in
#                           runs/trip-samples.csv, which must hold every sample
#   make model-sweep        the model bench at the three corners with 64
#                           bandgap and 60 comparator samples (its parameters
#                           kept as runs/model-CORNER.json), then 10,000 model
#                           samples a corner and the false-trip chance over
#                           ripple amplitude and frequency
#   make trip-temp          trip bench from -40 to 125 C at the three corners
#   make release-temp       ramp bench on a 500 us ramp from -40 to 125 C
#   make iq-rail            circuit current on a rail ramped from 0 to 3.6 V
#   make glitch             longest rail dip that leaves RESET_N released
#   make nodesets           benches/released.inc, the operating point's first
#                           guess, from a power-up at slow_cold
# make plot-datasheet draws the datasheet's curves in doc/plots/ from runs/.
# JOBS (default 2) is the number of ngspice runs at once.
SHELL := /bin/bash
.DELETE_ON_ERROR:
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIMJ ?=
CYCLE_OUT := build/signoff/cycle
CYCLE_EVENTS := $(CYCLE_OUT)/spec/cycle/typical/events.txt
RAMPS := 1u,10u,100u,1m,10m,100m
COLD_RAMPS := 1m,10m,100m
SWEEP_CORNERS := typical slow_cold fast_hot
CROSSINGS := crossings/estrix-crossings.toml
CROSSING_CORNERS := ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs,sf,fs
CROSSING_BENCHES := bandgap stab_preg stab_core divider comp uvdet delay outdrv ramp cycle plain brownout
TEMPS := -40,0,27,85,125
GLITCH_DEPTHS_MV := 50 100 200 500 1000
JOBS ?= 2
# block samples behind the model's sigmas in the long sweep (CI: 16 and 30)
MODEL_BANDGAP_SAMPLES ?= 64
MODEL_COMPARATOR_SAMPLES ?= 60
TIMEFORMAT := cpu %U s user %S s sys, %R s wall

.PHONY: all test unit layout signoff pending cycle plot-cycle mismatch-bandgap ramp-sweep crossings clean plot-layout \
	ramp-sweep-cold nodesets trip-mismatch model-sweep trip-temp release-temp iq-rail glitch plot-datasheet

all: test

unit:
	$(PYTHON) -m pytest -q tests

# signoff run exits 0 on PASS or OPEN (all failures pending), 1 on FAIL.
signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: unit layout signoff pending

layout: build/gds/bgcore.gds build/pex/bgcore.spice

build/gds/bgcore.gds: layout/bgcore.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set KLAYOUT_PYTHON or PYTHON_EXE to KLayout's Python"; exit 1; }
	$(KLAYOUT_PYTHON) layout/bgcore.py $@

# the netlist the benches simulate: Magic's extraction, selft=0 restored
build/pex/bgcore.spice: build/gds/bgcore.gds layout/restore_selft.py
	signoff extract layout/magic.toml bgcore
	@mkdir -p $(@D)
	$(PYTHON) layout/restore_selft.py build/extracted/bgcore.spice $@

# benches/released.inc, the first guess of the operating point that the trip,
# ripple, step and brownout benches start from: the state after a power-up at
# slow_cold, the corner where the operating point is hardest to find
nodesets: layout
	signoff sim signoff/estrix.toml nodeset --corner slow_cold --samples 0

cycle: layout
	signoff sim signoff/estrix.toml cycle --corner typical --samples 0 --out $(CYCLE_OUT)
	$(PYTHON) doc/plot_cycle.py $(CYCLE_EVENTS) $(CYCLE_OUT)/cycle.png

plot-cycle: cycle
	$(PYTHON) doc/plot_cycle.py $(CYCLE_EVENTS) doc/plots/cycle.png

mismatch-bandgap: layout
	@mkdir -p runs
	{ date -u +'run on %Y-%m-%d %H:%M UTC'; \
	  signoff sim signoff/estrix.toml bandgap --corner typical --samples 30 --out build/signoff/mm-bandgap $(SIMJ); } \
	  2>&1 | tee runs/mismatch-bandgap.log

# Head and tail of every recorded sweep: the date and the sources, and `run`,
# which prints a command and its CPU time and keeps going when it fails; the
# target fails at the end if any run did.
SWEEP_HEAD = date -u +'run on %Y-%m-%d %H:%M UTC'; \
  echo "sources: commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!runs' || echo ', with changes not committed')"; \
  status=0; export TIMEFORMAT='$(TIMEFORMAT)'; \
  run() { echo "== $$*"; time "$$@"; local code=$$?; [ $$code -eq 0 ] || status=1; return $$code; }
SWEEP_TAIL = echo "exit status $$status"; exit $$status

ramp-sweep: layout
	@mkdir -p runs
	{ $(SWEEP_HEAD); \
	  for corner in $(SWEEP_CORNERS); do \
	    run signoff sim signoff/estrix.toml ramp --corner $$corner --at tramp=$(RAMPS) --at vdd=3.3 --samples 0 --out build/ramp-sweep/$$corner -j $(JOBS); \
	  done; $(SWEEP_TAIL); } 2>&1 | tee runs/ramp-sweep.log

# Slow ramps at -40 C, where the bandgap once stayed half-started: the ramp
# bench on 1, 10 and 100 ms ramps at tt, 3.3 V and at ff (bcs passives),
# 3.6 V. The two corners run side by side, as a 100 ms run takes about 45
# minutes.
ramp-sweep-cold: layout
	@mkdir -p runs; rm -rf build/ramp-sweep-cold; mkdir -p build/ramp-sweep-cold
	{ $(SWEEP_HEAD); \
	  ( run signoff sim signoff/estrix.toml ramp --corner typical --at tramp=$(COLD_RAMPS) --at temp=-40 --at vdd=3.3 --samples 0 --out build/ramp-sweep-cold/typical -j 3; echo $$? > build/ramp-sweep-cold/typical.rc ) & \
	  ( run signoff sim signoff/estrix.toml ramp --corner fast_hot --at tramp=$(COLD_RAMPS) --at temp=-40 --at vdd=3.6 --samples 0 --out build/ramp-sweep-cold/fast_hot -j 3; echo $$? > build/ramp-sweep-cold/fast_hot.rc ) & \
	  wait; \
	  for corner in typical fast_hot; do [ "$$(cat build/ramp-sweep-cold/$$corner.rc 2>/dev/null)" = 0 ] || status=1; done; \
	  $(SWEEP_TAIL); } 2>&1 | tee runs/ramp-sweep-cold.log

# The ramp rows fix a 3.3 V rail, so the ramp bench also runs once on a
# 3.135 V rail at ff_hot_low, the fast and hot crossing at low supply.
crossings: layout
	@mkdir -p runs
	{ $(SWEEP_HEAD); \
	  for bench in $(CROSSING_BENCHES); do \
	    run signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/$$bench -j $(JOBS); \
	  done; \
	  run signoff sim $(CROSSINGS) ramp --corner ff_hot_low --at tramp=10u,500u --at vdd=3.135 --samples 0 --out build/crossings/ramp-low-rail -j $(JOBS); \
	  $(SWEEP_TAIL); } 2>&1 | tee runs/crossings.log

# The falling-only runs print no hysteresis, so signoff sim reports its row
# as not measured; the samples' collection is the check here.
trip-mismatch: layout
	@mkdir -p runs
	{ $(SWEEP_HEAD); \
	  for corner in $(SWEEP_CORNERS); do \
	    run signoff sim signoff/estrix.toml trip --corner $$corner --samples 30 --at rise=0 --out build/trip-mismatch/$$corner -j $(JOBS); \
	  done; status=0; \
	  run $(PYTHON) -m model.sweep samples runs/trip-samples.csv build/trip-mismatch $(SWEEP_CORNERS:%=%:30); \
	  $(SWEEP_TAIL); } 2>&1 | tee runs/trip-mismatch.log

# runs/trip-samples.csv (make trip-mismatch) is set beside the model, where present
model-sweep: layout
	@mkdir -p runs
	{ $(SWEEP_HEAD); \
	  export MODEL_BANDGAP_SAMPLES=$(MODEL_BANDGAP_SAMPLES) MODEL_COMPARATOR_SAMPLES=$(MODEL_COMPARATOR_SAMPLES); \
	  for corner in $(SWEEP_CORNERS); do \
	    run signoff sim signoff/estrix.toml model --corner $$corner --samples 0 --out build/model-sweep/$$corner && \
	      cp build/model-sweep/$$corner/spec/model/$$corner/model.json runs/model-$$corner.json || status=1; \
	  done; \
	  run $(PYTHON) -m model.sweep report $$(ls runs/trip-samples.csv 2>/dev/null) $(foreach c,$(SWEEP_CORNERS),runs/model-$(c).json); \
	  $(SWEEP_TAIL); } 2>&1 | tee runs/model-sweep.log

# Datasheet curves: each sweep writes its log and its table in runs/, from
# its own run folders only (emptied first).
# A datasheet sweep: one bench at the three corners, then its table in runs/
# from benches/sweeps.py. $(1) the target and table, $(2) the bench, $(3) its
# --at arguments.
define corner_sweep
$(1): layout
	@mkdir -p runs; rm -rf build/$(1)
	{ $$(SWEEP_HEAD); \
	  for corner in $$(SWEEP_CORNERS); do \
	    run signoff sim signoff/estrix.toml $(2) --corner $$$$corner $(3) --samples 0 --out build/$(1)/$$$$corner -j $$(JOBS); \
	  done; \
	  $$(PYTHON) benches/sweeps.py $(1) build/$(1) runs/$(1).csv || status=1; \
	  $$(SWEEP_TAIL); } 2>&1 | tee runs/$(1).log
endef
$(eval $(call corner_sweep,trip-temp,trip,--at temp=$(TEMPS)))
$(eval $(call corner_sweep,release-temp,ramp,--at tramp=500u --at vdd=3.3 --at temp=$(TEMPS)))
$(eval $(call corner_sweep,iq-rail,iq_rail,))

# The dip levels follow each corner's falling trip in runs/trip-temp.csv, at
# the corner's own temperature.
glitch: layout
	@mkdir -p runs; rm -rf build/glitch
	{ $(SWEEP_HEAD); \
	  for corner in $(SWEEP_CORNERS); do \
	    levels=$$($(PYTHON) benches/sweeps.py dip-levels runs/trip-temp.csv $$corner $(GLITCH_DEPTHS_MV)) || { status=1; continue; }; \
	    run signoff sim signoff/estrix.toml glitch --corner $$corner $$levels --samples 0 --out build/glitch/$$corner -j $(JOBS); \
	  done; \
	  $(PYTHON) benches/sweeps.py glitch build/glitch runs/glitch.csv || status=1; \
	  $(SWEEP_TAIL); } 2>&1 | tee runs/glitch.log

plot-datasheet:
	$(PYTHON) doc/plot_datasheet.py runs doc/plots

clean:
	rm -rf build

plot-layout: layout
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/gds/bgcore.gds doc/plots/bgcore-layout.png

# The deglitch at every crossing: the delay bench's glitch train and the
# cycle's 1 us dip.
.PHONY: deglitch-crossings
deglitch-crossings: layout
	@mkdir -p runs
	{ $(SWEEP_HEAD); \
	  for bench in delay cycle; do \
	    run signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 --out build/deglitch-crossings/$$bench -j $(JOBS); \
	  done; \
	  for corner in $$(echo $(CROSSING_CORNERS) | tr , ' '); do \
	    echo "delay $$corner: $$(grep -hE '^(glitch_ok|vcap_drop_mv|assert_us) =' build/deglitch-crossings/delay/spec/delay/$$corner/run.log | tr '\n' ' ')"; \
	  done; \
	  $(SWEEP_TAIL); } 2>&1 | tee runs/deglitch-crossings.log
