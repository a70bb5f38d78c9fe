PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: test unit signoff pending tables plots clean

test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/lane.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

tables:
	$(PYTHON) -m benches.tables --out tables

plots:
	$(PYTHON) -m benches.plots $(if $(EYE),--eye $(EYE))

clean:
	rm -rf build
