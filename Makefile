# Lode-Warden: benches, plots and the CI test
CONFIG := signoff/lode_warden.toml
CORNER ?= typical
SIM := signoff sim $(CONFIG)
VENV := build/venv
BENCHES := ramp_10us ramp_10ms brownout iq trim iref_start cc_loop dip z2_sink op

.PHONY: test por unit pending $(BENCHES)

test: unit pending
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

por: $(VENV)/bin/python
	$(SIM) por --corner $(CORNER)
	$(VENV)/bin/python tools/plot_por.py build/signoff/lode_warden.sim.por/spec/por/$(CORNER)/por.txt doc/por_$(CORNER).png

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib

$(BENCHES):
	$(SIM) $@ --corner $(CORNER)
