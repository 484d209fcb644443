# jasclsdelta

CONFIG := signoff/jasclsdelta.toml
CORNER ?= tt
BENCH ?= modulator_dc

.PHONY: setup modulator sim dc-test-count unit check cases clean

setup:
	@scripts/install

# main job: the modulator on transistors at the typical corner
modulator: setup
	signoff sim $(CONFIG) modulator_dc --corner tt

# one bench at one corner, while designing
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole DC-test count (64 cycles to settle, 1,024 counted) at one corner, outside CI
dc-test-count: setup
	@case "$(CORNER)" in *,*) echo "dc-test-count: one corner only, not $(CORNER)" >&2; exit 1;; esac
	signoff sim $(CONFIG) dc_test --corner $(CORNER) --samples 0 -j 1 --at cycles=1088 --out build/dc_test_count

unit: setup
	python3 -m pytest -q tests

# unit tests, then the whole sign-off
check: unit
	signoff run $(CONFIG)

cases:
	python3 tests/cases/make_cases.py

clean:
	rm -rf build
