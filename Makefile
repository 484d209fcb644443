# jasclsdelta

CONFIG := signoff/jasclsdelta.toml
DRAWN := signoff/integrator.toml
CORNER ?= tt
BENCH ?= modulator_dc

.PHONY: setup modulator sim unit gds extract png check crossings dc-test-count counter flow cases sndr-attempts spectra plots results model-parameters clean

setup:
	@scripts/install

# main job: the modulator on transistors at the typical corner
modulator: setup extract
	signoff sim $(CONFIG) modulator_dc --corner tt

# one bench at one corner, while designing
sim: setup extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole DC-test count (64 cycles to settle, 1,024 counted) at one corner, outside CI
dc-test-count: setup extract
	@case "$(CORNER)" in *,*) echo "dc-test-count: one corner only, not $(CORNER)" >&2; exit 1;; esac
	signoff sim $(CONFIG) dc_test --corner $(CORNER) --samples 0 -j 1 --at cycles=1088 --out build/dc_test_count

unit: setup
	python3 -m pytest -q tests

# drawn integrator and its LVS netlist without wire estimates
gds:
	python3 layout/integrator.py
	python3 scripts/lvs_netlist.py

# Magic's extraction of the drawn integrator, then its fingers merged into the schematic's devices
# Leave the merged netlist out of the configuration here, or else signoff copies it back in place of
# Magic's. The layout fault builds gds alone, because the extraction refuses a layout that fails LVS.
extract: gds
	signoff extract $(DRAWN) integrator -D merged= --out build/extract
	python3 scripts/merge_fingers.py

png: gds
	python3 scripts/layout_png.py

# unit tests, then both sign-off configurations side by side on their own share of the cores
# The drawn integrator's configuration takes one core and the modulator's all but two, so one core
# stays free once the drawn integrator is done: a modulator run took up to a quarter more CPU time
# with every core busy (shared cache) than alone.
check: unit extract
	@mkdir -p build; status=0; cores=$$(nproc); \
	jobs=$$(( cores > 3 ? cores - 2 : 1 )); \
	signoff run $(DRAWN) -j 1 > build/integrator_signoff.log 2>&1 & drawn=$$!; \
	signoff run $(CONFIG) -j $$jobs || status=1; \
	wait $$drawn || status=1; \
	cat build/integrator_signoff.log; \
	exit $$status

# block benches at the corners outside CI, table in doc/crossings.rst
crossings: setup extract
	python3 scripts/crossings.py --jobs 5

# test counter bench and reset test in Icarus, in build/counter
counter: setup
	python3 -m jasclsdelta.counter_bench

# test counter through the stock OpenROAD flow, in build/counter_flow
flow: setup
	python3 -m jasclsdelta.counter_flow

# datasheet plots from the last sign-off run (make check): model spectrum and SNDR at tt, integrator decay
plots:
	python3 scripts/plot_model.py --parameters build/signoff/jasclsdelta/spec/model/tt/model_parameters.json
	python3 scripts/plot_decay.py

# model parameters of the last sign-off run at tt, which the SNDR study and the plots start from
model-parameters:
	cp build/signoff/jasclsdelta/spec/model/tt/model_parameters.json model/parameters_tt.json

# datasheet results table from the last sign-off run, e.g. make results RUN=".ci/run of commit abc1234"
results:
	python3 scripts/results_table.py --run "$(RUN)"

cases:
	python3 tests/cases/make_cases.py

# SNDR attempts within the specified loop on the model, table in doc/sndr_attempts.rst
sndr-attempts:
	python3 scripts/sndr_study.py attempts --write

# model spectra of 262,144 points from -90 to 0 dBFS, table in doc/sndr_attempts.rst
spectra:
	python3 scripts/sndr_study.py spectra --write

clean:
	rm -rf build
