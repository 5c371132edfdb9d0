# dicml verification targets (LVS, PEX). Included from the root Makefile.
#   make lvs TOP=<cell>   Magic extraction + netgen LVS    -> build/lvs/<cell>/, last line LVS PASS/FAIL
#   make pex TOP=<cell>   Magic R-C extraction + ngspice op -> build/pex/<cell>/<cell>.pex.spice
# TOP may be a cell name or a topology name that dicml.layout.cells knows (conventional -> its cell).
# Inputs: build/gds/<cell>.gds (make gds) and the schematic netlist: build/netlists/<cell>.spice if it
# exists, else build/gds/<cell>.spice (written by make gds: the schematic as laid out, with the
# placer's dummies). Override with SCH=<file>. PEX_ARGS passes options (e.g. --bias Q=1.6 --no-sim).
PY ?= .venv/bin/python
VERIFY_CELL = $(if $(TOP),$(shell $(PY) -m dicml.layout.cells --top $(TOP) --cell-name 2>/dev/null || echo $(TOP)),)
VERIFY_GDS = build/gds/$(VERIFY_CELL).gds
VERIFY_SCH = $(or $(SCH),$(if $(wildcard build/netlists/$(VERIFY_CELL).spice),build/netlists/$(VERIFY_CELL).spice,build/gds/$(VERIFY_CELL).spice))

.PHONY: lvs pex verify-need-top

verify-need-top:
	@test -n "$(TOP)" || { echo "set TOP=<cell>, e.g. make lvs TOP=conventional"; exit 2; }
	@test -f "$(VERIFY_GDS)" || { echo "missing $(VERIFY_GDS): run make gds first"; exit 2; }
	@test -f "$(VERIFY_SCH)" || { echo "missing schematic netlist $(VERIFY_SCH)"; exit 2; }

lvs: verify-need-top
	$(PY) -m dicml.verify.lvs --gds $(VERIFY_GDS) --top $(VERIFY_CELL) --schematic $(VERIFY_SCH)

pex: verify-need-top
	$(PY) -m dicml.verify.pex --gds $(VERIFY_GDS) --top $(VERIFY_CELL) --schematic $(VERIFY_SCH) $(PEX_ARGS)
