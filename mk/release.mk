# dicml release views (issue 8). Included from the root Makefile (which sets PY).
#   make release [RELEASE_TOP=conventional] [RELEASE_COPY=release] [RELEASE_ARGS=...]
#     builds the layouts (make gds TOP=<topology> and TOP=dicml_bias), then every view into
#     build/release/: xschem symbols + divide-by-2 test bench (netlisted by xschem, simulated by
#     ngspice), LEF (read back with KLayout), behavioural Verilog (checked with iverilog); copies the
#     small views (.sym .lef .v) to $(RELEASE_COPY) (set RELEASE_COPY= to skip). Last line
#     RELEASE PASS / RELEASE FAIL.
#   make release-views   the same without rebuilding the GDS (needs build/gds/<cell>.gds)
#   Both refuse (exit 1, naming the entries) while specs/unmet.yaml holds an entry that is not built,
#   or a figure without a bound on three attempts: only an entry out of reach may stand at a release.
#   make review-views    builds the same views into build/release/ for review while an entry of the list
#                        blocks a release; copies nothing to release/ and says it is NOT A RELEASE
PY ?= .venv/bin/python
RELEASE_TOP  ?= conventional
RELEASE_BIAS ?= dicml_bias
RELEASE_COPY ?= release
RELEASE_ARGS ?=
RELEASE_MAKE = $(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST))

.PHONY: release release-gds release-views release-unmet review-views

release: venv release-unmet release-gds
	$(RELEASE_MAKE) release-views

# fail fast, before any layout is built, while an entry blocks the release
release-unmet: venv
	$(PY) -m dicml unmet --release-gate

review-views: venv release-gds
	$(PY) -m dicml.release --topology $(RELEASE_TOP) --review $(RELEASE_ARGS)

# The LEF is written from the layout: run the layout target when it exists, else name what is missing.
release-gds:
	@if $(RELEASE_MAKE) -n gds TOP=$(RELEASE_TOP) >/dev/null 2>&1; then \
	  $(RELEASE_MAKE) gds TOP=$(RELEASE_TOP) && \
	  $(RELEASE_MAKE) gds TOP=$(RELEASE_BIAS); \
	else \
	  echo "release: missing prerequisite: no 'make gds' target (mk/layout.mk + dicml/layout) to build build/gds/<cell>.gds for the LEF" >&2; \
	  exit 2; \
	fi

release-views:
	$(PY) -m dicml.release --topology $(RELEASE_TOP) $(if $(RELEASE_COPY),--copy-to $(RELEASE_COPY),) $(RELEASE_ARGS)
