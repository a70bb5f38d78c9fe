PYTHON ?= python3
SIGNOFF ?= signoff
VENV ?= build/venv
CORNER ?= tt

# The virtual environment keeps pip away from an externally managed system Python, and puts the project's
# Python first on PATH for the commands that signoff runs.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: test lane logic unit signoff pending tables plots crossed clean

test: unit pending signoff

lane: $(VENV)/ready
	$(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER)

$(VENV)/ready: requirements.txt pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check --no-deps -e .
	touch $@

logic: $(VENV)/ready
	python3 -m benches.logic

unit: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	$(SIGNOFF) run signoff/lane.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Outside CI: each block's shortest bench once at each crossing of corners/crossed.toml, about 90 CPU minutes,
# table in build/crossed/results.md
crossed: $(VENV)/ready
	python3 -m benches.crossed

tables: $(VENV)/ready
	python3 -m benches.tables --out tables

plots: $(VENV)/ready
	python3 -m benches.plots $(if $(EYE),--eye $(EYE))

clean:
	rm -rf build
