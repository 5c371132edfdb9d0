# dicml layout targets. Included from the root Makefile (which sets PY).
#   make gds [TOP=<topology|cell>]   place + route -> build/gds/<cell>.gds (+ <cell>.spice: the
#                                    schematic as laid out, placer dummies included, for LVS)
#   make drc [TOP=<topology|cell>]   KLayout sky130A_mr.drc (feol beol offgrid floating_met) and
#                                    Magic drc(full), then the guard-ring rule; one PASS/FAIL line each
# Without TOP every known cell (registered topologies with committed sizes, the bias block) is done.
PY ?= .venv/bin/python
LAYOUT_CELLS = $(if $(TOP),$(TOP),$(shell $(PY) -m dicml.layout.cells --list))

.PHONY: gds drc

gds:
	$(PY) -m dicml.layout.cells $(if $(TOP),--top $(TOP),) --out build/gds

drc: gds
	@rc=0; for t in $(LAYOUT_CELLS); do \
	  c=$$($(PY) -m dicml.layout.cells --top $$t --cell-name); \
	  $(PY) -m dicml.verify.drc --gds build/gds/$$c.gds --top $$c --both || rc=1; \
	  $(PY) -m dicml.verify.guardring --gds build/gds/$$c.gds --top $$c || rc=1; \
	done; exit $$rc
