# Liverail sampler

SHELL := /bin/bash
CONFIG := signoff/sampler.toml
PYTHON ?= python3

.PHONY: sim test unit signoff layout crossings plots clean

# Run the main job: the THD bench at tt
sim:
	signoff sim $(CONFIG) thd --corner tt

# Run what CI runs
test: unit layout signoff

# Draw the core and the level shifter from their scripts
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := core shifter

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 </dev/null
	@if grep -q "^Error" build/layout/$*.log || [ ! -s $@ ]; then cat build/layout/$*.log; echo "layout: $* was not drawn"; rm -f $@; exit 1; fi

unit:
	$(PYTHON) -m pytest -q tests

# Run every configuration; fail on SIGNOFF FAIL or ERROR, while OPEN passes with every miss pending
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout
	mkdir -p build
	set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# Run each block's shortest bench at the crossings of the ranges, outside CI
# Each crossing is its own target, so `make -j N -k crossings` runs N of them at once.
CROSSINGS := ss_hot_low ff_hot_low ff_cold sf_low sf_high fs_low fs_high ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES ?= clkgen pump vgs settle stress
CROSSING_FLAGS ?=
CROSSING_JOBS ?= 4
crossings: $(CROSSINGS:%=crossing-%)

crossing-%:
	mkdir -p build/crossings
	set -o pipefail; signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $* --out build/crossings/$* \
	  -j $(CROSSING_JOBS) $(CROSSING_FLAGS) 2>&1 | tee build/crossings/$*.log

# Draw the datasheet's plots from a sign-off run (RUN) and the drawn cells
RUN ?= build/signoff/sampler
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
plots: layout
	mkdir -p doc/plots
	$(PYTHON) scripts/plots.py --run $(RUN) --out doc/plots
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/core.gds doc/plots/core_layout.png
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/shifter.gds doc/plots/shifter_layout.png

clean:
	rm -rf build spec
