# zapnotch flow
PYTHON ?= python3
CONFIG := signoff/zapnotch.toml
CORNER ?= typical

.PHONY: all check test signoff main cells crossings mismatch-map tuning-map noise datasheet-plots clean

all: check

# unit tests of the measurements and the bias aiming
test:
	$(PYTHON) -m pytest -q

# full sign-off run of every configuration in signoff/, with the pending list printed; the drawn core is
# built first, since the whole filter runs on its extraction
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test layout-rules signoff

# main job: the whole-circuit transient at one corner, with a plot of its output
main:
	signoff sim $(CONFIG) run --corner $(CORNER)
	$(PYTHON) -m zapnotch.plots run build/signoff/zapnotch.sim.run/spec/run/$(CORNER) doc/plots/run_$(CORNER).png

# cell benches of the review's terms, at one corner
CELL_BENCHES := ota_gm ota_ratio ota_hd3 ota_pd conv_rx conv_headroom barray_ratio barray_delay core_pd input_ac output_ac bias_wake compliance margin
cells:
	@for bench in $(CELL_BENCHES); do signoff sim benches/cells/cells.toml $$bench --corner $(CORNER) || exit 1; done
	signoff sim benches/cells/cells.toml barray_sigma --corner $(CORNER) --samples 30

# shortest bench of each block and the whole-filter notch and settle at the crossings of the ranges, once
JOBS ?= 4
CROSSINGS := slow_cold_3v6,fast_hot_3v0,slow_hot_3v6,fast_cold_3v0,slow_passives_bcs,fast_passives_wcs
crossings: layout
	signoff sim benches/crossings.toml bias_wake input_ac ota_ratio conv_rx barray_ratio output_ac margin notch settle --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# long runs through the model, recorded in doc/ with the commit that made them
MAPS := build/maps
REPAIRED_ZC_SIGMA ?= 1.40
mismatch-map: layout
	signoff sim benches/long.toml terms --corner typical --samples 0 --out $(MAPS)/nominal
	signoff sim benches/long.toml terms --corner typical --samples 30 -j $(JOBS) --out $(MAPS)/samples
	$(PYTHON) -m zapnotch.maps mismatch $(MAPS)/nominal/spec/terms/typical/terms.json $(MAPS)/samples/spec/terms \
		doc/mismatch-map.md doc/plots/mismatch_map.png --repaired-zc-sigma $(REPAIRED_ZC_SIGMA)

tuning-map: layout
	signoff sim benches/long.toml tuning --corner typical,slow_cold,fast_hot --samples 0 -j $(JOBS) --out $(MAPS)/tuning
	$(PYTHON) -m zapnotch.maps tuning-map $(MAPS)/tuning/spec/tuning doc/tuning-map.md doc/plots/tuning_map.png

# input-referred noise estimate at three corners, with its plot
noise: layout
	signoff sim benches/long.toml noise --corner typical,slow_cold,fast_hot -j 2 --out build/noise
	$(PYTHON) -m zapnotch.plots noise $(addprefix build/noise/spec/noise/,typical slow_cold fast_hot) doc/plots/noise.png

# datasheet curves from the model bench and the settle bench at typical, on the extracted core
datasheet-plots: layout
	signoff sim $(CONFIG) model settle --corner typical --samples 0 -j 2 --out build/datasheet
	$(PYTHON) -m zapnotch.plots responses build/datasheet/spec/model/typical doc/plots/responses.png
	$(PYTHON) -m zapnotch.plots wake build/datasheet/spec/settle/typical doc/plots/wake.png

clean:
	rm -rf build

# drawn core: GDS, its picture and the project's own layout rules
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
export KLAYOUT_PATH

.PHONY: layout layout-picture layout-rules

layout:
	$(PYTHON_EXE) layout/zn_core.py build/layout/zn_core.gds

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/zn_core.gds doc/plots/zn_core_layout.png

layout-rules: layout
	$(PYTHON_EXE) layout/rules.py build/layout/zn_core.gds
