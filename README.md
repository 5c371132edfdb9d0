# dicml

```sh
make study    # set-up (venv in .venv/) + the default study on specs/dicml.yaml -> reports/comparison.md
make test     # set-up + the tests (the short form of every bench; what CI runs)
```

dicml sizes, simulates, lays out and verifies current-mode-logic (CML) latches and their shared
replica-bias block on SkyWater SKY130 (sky130A), to answer which CML latch a SoC team should put in
dividers and retimers so that it stays quiet next to sky130_fd_sc_hd logic. The customer's brief is
binding: `../shared/reference/customer-brief.txt`.

Inputs: a YAML spec (`specs/dicml.yaml`), a topology name (`conventional`, `folded`, `lvfolded`,
`boosted`) and a corner list (`tt,ss:1.62:125,ff:1.98:-40`). Outputs: ngspice netlists, GDS built by
make under `build/`, Magic-extracted netlists and a comparison report (`reports/comparison.md`).

## Needs

On PATH: ngspice, magic, netgen, klayout, xschem, iverilog; the kit at `$PDK_ROOT/sky130A`
(default `/opt/pdk`). Python 3.11; `make` creates `.venv/` and installs the package with numpy,
scipy, klayout, spicelib, pytest, PyYAML and matplotlib from PyPI. All are served; none was replaced.

spicelib: decks are run by dicml's own runner (`dicml/runner.py`), which calls `ngspice -n -b`
directly, because it needs a working folder per job keyed by the deck's content (the cache), the
project's own environment for each run and ngspice's error text verbatim; spicelib's `RawRead` reads binary raw files where a bench
wants whole waveforms.

## Commands

| command | what it does |
|---|---|
| `dicml hand --topology conventional --corners tt,ss:1.62:125` | hand analysis: swing 2·Iss·RL, headroom, V_DD,min = V_swing/4 + V_TH + n·V_ov, gm·R, with V_TH, V_ov, gm read from ngspice op of the sized latch |
| `dicml review` / `make review` | writes `docs/spec-review.md` (the first milestone) from the hand-analysis code |
| `dicml check --topology T\|all [--view extracted] [--full] [--bias ideal] [--clock ideal] [--corners C]` | runs the benches at every corner the spec lists for each row (`--corners` restricts explicitly, prints the (row, corner) pairs it leaves out, and measures a corner the spec does not list for every row, reported as beyond the spec's corners) and holds every figure against the spec; then holds `specs/unmet.yaml` both ways: exit 1 when a failing or unmeasured figure is not listed, or a listed one now passes. Latches take their tail bias VBN from one dicml_bias block (default) or from an ideal 25 µA reference into a bench diode (`--bias ideal`); their clock from the real drive (default: a sine, the VCO, into the topology's own CML clock buffer `dicml_clkbuf`/`dicml_clkbuf_low` on the latches' VDD) or from the ideal 10 ps pulse clock (`--clock ideal`, a comparison run that does not hold the list) |
| `dicml unmet [--release-gate]` | prints `specs/unmet.yaml`, the one list of what is not yet built or not yet met, in three groups with their counts (not built; unmet; out of reach, where a bound stands), one line per entry with its best figure, attempts and bound; `--release-gate` exits 1 naming every entry not built or without a bound |
| `dicml size --topology T ...` | sizes a topology to the table; writes `build/size/T.yaml` (`--write` to replace `designs/T.yaml`) |
| `dicml report` | writes `reports/comparison.md` from the last checks |
| `dicml study` / `make study` | every topology and the bias block checked in both views (schematic, extracted), full form, every spec corner, under the real drive with the unmet list held in each; then both views again with the ideal clock (comparison columns); then the report |
| `make mc N=200` | offset Monte Carlo with N runs (below 200 runs the figure is the one-sided 90 % upper bound of 3σ + |mean|) |
| `make tradeoff` | the conventional latch's offset (200 runs) against clock-to-Q on the extracted view over the data pair's W and L, the hold pair and the load: `reports/offset_tradeoff.csv` and `.png` |
| `make bench` | runner benchmark: dicml's runner vs bare `ngspice -b` under `xargs -P` |
| `make gds/drc TOP=<topology or cell>` | layout (own primitives, placer, router) and DRC: KLayout `sky130A_mr.drc` + Magic full DRC + dicml's guard-ring rule |
| `make lvs/pex TOP=<cell>` | Magic extraction + netgen LVS; Magic R-C extraction into `build/pex/` |
| `dicml check --view extracted` | every bench again on the R-C extracted netlists of the latch and the bias block |
| `make faults` | plants the five faults into copies under `build/faults/` and shows each is caught |
| `make release` | symbol, LEF (read back), behavioural Verilog (iverilog test), xschem test bench, copied to `release/`; refuses (exit 1, naming the entries) while `specs/unmet.yaml` holds an entry not built or without a bound (only an entry out of reach may stand at a release) |
| `make review-views` | the same views built into `build/release/` for review while the release is refused: says NOT A RELEASE, copies nothing to `release/` |
| `dicml datasheet --block T` | `docs/datasheet-<cell>.md` from the last checks |

Progress: every ngspice job prints `[k/N] bench corner: time  (run: ~m min left)`, k and N counted
over the whole run (N grows when a search submits its next round). One pool of ngspice workers serves
the whole process: `dicml check` runs every bench of every topology side by side and `dicml study`
its four checks side by side, so the workers stay busy; each check and the study end with the
parallel efficiency (summed ngspice time over wall time × workers): the schematic check of every
topology and the bias block (short form, empty cache, 6 workers) went from 764 s wall and 59 % to
404 s and 96 % with identical figures (docs/notes.md, issue 31). Jobs run over all cores
(`DICML_JOBS=n` to limit), each ngspice on one thread (`set num_threads=1` in every deck: its
spinning OpenMP threads made 8 decks at once 2-38x slower, `docs/notes.md`; a deck without the
line is refused). Results are cached under `build/sim/<hash of the deck>/`, each run published
there by one rename. Every external tool runs with the project's environment (`dicml/tools.py`):
its own HOME and config folders inside its run folder, so nothing in your HOME (a `.spiceinit`,
`~/.xschem`, `~/.config`) changes a figure; no run is bounded by seconds; a second run on the
same cell waits for the first (`build/locks/`).

## Layout of the repository

See `docs/architecture.md`. Sources, designs (`designs/*.yaml`), the spec, small views, datasheets
and short reports are committed; everything built (GDS, raw files, extraction, logs) lives in `build/`,
which git ignores.

## Tests

`tests/`: inputs the project writes itself in `tests/cases/`, files from elsewhere in `tests/fixtures/`.
CI (`.ci/run`) checks that `$PDK_ROOT/sky130A` and the tools exist, runs `make test` on a clean clone,
then `dicml check --topology all --view extracted`: every short bench of all four latch topologies and
of the bias block on their Magic R-C extracted netlists (the layouts are built, and DRC/LVS-checked by
the tests, on the way), the latches biased by one dicml_bias block, at every corner the spec lists for
each row, with the 30-run fixed-seed Monte Carlos. The check holds `specs/unmet.yaml` both ways, and
CI prints the list at the end of every run. Nothing is skipped: a missing tool, kit or module fails
the test that needs it, naming what is missing (`tests/conftest.py`). The share of each part of the
60-minute budget, measured on 2 cores, is in `docs/notes.md`.

## Figures not yet met, parts not yet built

`specs/unmet.yaml` is the one list of what is not done, in two kinds of entry:
- `status: unmet`: a figure of a built block that misses its row: block, row, corners, view,
  measured values, limit, a one-line cause and the issue that is to fix it; optionally the
  `attempts` made (what was changed, the figure it gave, the commit) and a `bound` (the analysis in
  numbers, the `dicml/hand.py` function that computes it, the best figure reached), which the loader
  accepts only on three attempts. An entry with a bound is *out of reach*.
- `status: not built`: a part of the brief that does not exist yet (a block's circuit, layout or
  extracted figures, a bench, a report column), what it is and the issue that is to build it.

No limit of the brief's table is eased: the spec loader refuses a limit looser than the brief's
(`specs/dicml.yaml`: `max` above `brief_max`, `min` below `brief_min`); a stricter one needs its
reason. A figure that misses the brief's limit is listed instead. `dicml check` fails on a failing
figure that is not listed, on a listed one that now passes (stale), and on a not-built entry whose
part now exists; the report and the datasheets print the list and, per row, how many of its corners
were measured. A release is cut only when every entry left is out of reach; `release/` holds only
what a passing `make release` wrote (nothing yet).
