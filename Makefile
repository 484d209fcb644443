# jasclsdelta

CONFIG := signoff/jasclsdelta.toml
CORNER ?= tt
BENCH ?= modulator_dc

.PHONY: setup modulator sim unit check cases gds png clean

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

# the drawn integrator and its LVS netlist
gds:
	python3 layout/integrator.py
	python3 scripts/lvs_netlist.py

png: gds
	python3 scripts/layout_png.py

cases:
	python3 tests/cases/make_cases.py

clean:
	rm -rf build
