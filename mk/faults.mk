# dicml planted faults (issue 7). Included from the root Makefile (which sets PY).
#   make faults [TOP=conventional] [FAULTS=a,b]   plant every fault into build/faults/<name>/ (copies:
#                                                 sources and build/gds are never touched), run the check
#                                                 that must catch it on the fault and on the clean design,
#                                                 print the summary table; exit 1 unless all are caught
#   make fault-plant FAULT=<name> [TOP=...]       plant one fault only
PY ?= .venv/bin/python
FAULTS_TOP = $(or $(TOP),conventional)

.PHONY: faults fault-plant

faults: venv
	$(PY) -m dicml.faults run --top $(FAULTS_TOP) $(if $(FAULTS),--only $(FAULTS),)

fault-plant: venv
	@test -n "$(FAULT)" || { echo "set FAULT=<name>: $$($(PY) -m dicml.faults list | tr '\n' ' ')"; exit 2; }
	$(PY) -m dicml.faults plant $(FAULT) --top $(FAULTS_TOP)
