# Liverail sampler

SHELL := /bin/bash
CONFIG := signoff/sampler.toml
PYTHON ?= python3

.PHONY: sim test unit signoff clean

# Run the main job: the THD bench at tt
sim:
	signoff sim $(CONFIG) thd --corner tt

# Run what CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Fail on SIGNOFF FAIL or ERROR; OPEN passes while every miss is pending
signoff:
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; exit $${PIPESTATUS[0]}

clean:
	rm -rf build spec
