# jasclsdelta

CONFIG := signoff/jasclsdelta.toml
CORNER ?= tt
BENCH ?= modulator_dc

.PHONY: setup modulator sim unit check cases clean

setup:
	@scripts/install

# main job: the modulator on transistors at the typical corner
modulator: setup
	signoff sim $(CONFIG) modulator_dc --corner tt

# one bench at one corner, while designing
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit: setup
	python3 -m pytest -q tests

# unit tests, then the whole sign-off
check: unit
	signoff run $(CONFIG)

cases:
	python3 tests/cases/make_cases.py

clean:
	rm -rf build
