# dicml: make targets per view. TOP=<cell> selects one cell where a target takes it.
PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
CORNERS ?=
N       ?= 200
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: venv study test check report review hand mc tradeoff bench sim clean
.DEFAULT_GOAL := study

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

## The default study on the default spec: every bench, every topology, check and report.
study: venv
	$(PY) -m dicml study

## The tests (the short form of every bench runs inside them).
test: venv
	$(PY) -m pytest -q -ra

sim: venv
	$(PY) -m dicml sim $(if $(TOP),--topology $(TOP),)

check: venv
	$(PY) -m dicml check $(if $(CORNERS),--corners $(CORNERS),)

report: venv
	$(PY) -m dicml report

hand: venv
	$(PY) -m dicml hand --topology $(or $(TOP),conventional) --corners $(or $(CORNERS),tt,ss:1.62:125,ff:1.98:-40)

mc: venv
	$(PY) -m dicml mc --runs $(N) $(if $(TOP),--topology $(TOP),)

## The conventional latch's offset (200 runs) against clock-to-Q over the data pair's W and L, extracted:
## reports/offset_tradeoff.csv and .png (dicml/tradeoff.py; needs make pex TOP=dicml_clkbuf).
tradeoff: venv
	$(PY) -m dicml.tradeoff

## Runner benchmark: dicml's runner against bare `ngspice -b` under xargs -P, same decks, same cores.
bench: venv
	$(PY) -m dicml.benchmark

include $(wildcard mk/*.mk)

clean:
	rm -rf build

review: venv
	$(PY) -m dicml review
