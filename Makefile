# Lode-Warden: layout, benches, plots and the CI test
CONFIG := signoff/lode_warden.toml
CORNER ?= typical
SIM := signoff sim $(CONFIG)
VENV := build/venv
GDS := build/gds/lw_mult_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BENCHES := ramp_10us ramp_10ms brownout iq trim iref_start cc_loop dip z2_sink hold_loop op
CROSSINGS := ss_cold_108_passives_bcs,ff_hot_108,ss_cold_132,tt_passives_wcs,tt_passives_bcs

.PHONY: test por unit pending layout layout_plot rules crossings mismatch mismatch_fast_hot trim_codes datasheet_plots $(BENCHES)

# every configuration simulates the drawn core, so the GDS comes first
test: unit layout rules pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-run.log || exit 1; \
	  tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

unit:
	@mkdir -p build
	python3 -m unittest discover -s tests/unit -t .

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

layout:
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/lw_mult_core.py -rd gds=$(GDS)

$(GDS): layout/lw_mult_core.py
	@$(MAKE) --no-print-directory layout

# our own measurement of LU.b and the wide-metal spacing rules on the drawn core
rules: $(GDS)
	python3 layout/rules.py $(GDS) lw_mult_core

# doc/lw_mult_core.png, and the passive area against a quarter of a plain cap_cmim
layout_plot: $(GDS)
	$(KLAYOUT) -r tools/plot_layout.py -rd gds=$(GDS) -rd png=doc/lw_mult_core.png

por: $(VENV)/bin/python $(GDS)
	$(SIM) por --corner $(CORNER) --samples 0
	$(VENV)/bin/python tools/plot_por.py build/signoff/lode_warden.sim.por/spec/por/$(CORNER)/por.txt doc/por_$(CORNER).png \
	  "por bench, $(CORNER) corner, schematic blocks with the extracted core"

# the datasheet's plots, from a whole signoff run of each configuration (RUN) and make trim_codes
RUN ?= build/signoff/lode_warden
datasheet_plots: $(VENV)/bin/python
	$(VENV)/bin/python tools/plot_por.py $(RUN)/spec/por/typical/por.txt doc/por_typical.png \
	  "por bench, typical corner, schematic blocks with the extracted core"
	$(VENV)/bin/python tools/plot_timing.py $(RUN)/spec/por/typical/por.txt doc/timing.png \
	  "por bench, typical corner, schematic blocks with the extracted core"
	$(VENV)/bin/python tools/plot_delay.py $(RUN) doc/delay_corners.png \
	  "reset delay: whole circuit with the extracted core, and the model"
	$(VENV)/bin/python tools/plot_trim.py $(TRIM_CODES_OUT) $(TRIM_CODES_OUT)_model/spec/threshold/typical/threshold_table.csv \
	  doc/threshold_code.png

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib

$(BENCHES): $(GDS)
	$(SIM) $@ --corner $(CORNER)

# outside CI: a row missed at a crossing is a finding to record, so the op runs still follow
crossings: $(GDS)
	-signoff run verify/crossings.toml | tee build/crossings.log
	signoff sim verify/crossings.toml op --corner $(CROSSINGS) | tee build/crossings-op.log
	$(SIM) op --corner typical,slow_cold,fast_hot | tee build/op.log

mismatch: $(GDS)
	-signoff run verify/mismatch.toml | tee build/mismatch.log

mismatch_fast_hot: $(GDS)
	-signoff run verify/mismatch_fast_hot.toml | tee build/mismatch_fast_hot.log

# outside CI: every trim code at typical on the transistors, then the threshold model's table, and
# both code by code in $(TRIM_CODES_OUT)/trim_codes.csv
TRIM_CODES_OUT ?= build/signoff/trim_codes
TRIM_CODES := $(shell for code in $$(seq 0 15); do printf 'typical_code%02d,' $$code; done | sed 's/,$$//')

trim_codes: $(GDS)
	signoff sim -j 1 verify/trim_codes.toml trim --corner $(TRIM_CODES) --out $(TRIM_CODES_OUT)
	signoff sim -j 1 verify/trim_codes.toml threshold --corner typical --out $(TRIM_CODES_OUT)_model
	python3 -m model.threshold compare $(TRIM_CODES_OUT) $(TRIM_CODES_OUT)_model/spec/threshold/typical/threshold_table.csv $(TRIM_CODES_OUT)/trim_codes.csv
