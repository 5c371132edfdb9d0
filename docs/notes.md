# Engineering notes (findings on this kit and these tools)

- **Fingers.** In the combined ngspice library `w=<total> nf=N` is not the same model as N fingers of
  `w=<total>/N`: nfet l=0.5 w=4 nf=4 gave 240.8 µA against 273.7 µA for 4 × w=1 (−12 %), pfet +8 %.
  Magic extracts separate fingers. dicml therefore writes `w=<finger> nf=1 m=N`, which matches the
  extraction in ngspice and passes netgen LVS (the kit's setup deletes nf and merges parallel devices
  with `w add`).
- **A bin with negative mobility at ff, -40 °C.** `w=6 l=0.15 nf=2` (and `w=6 nf=4`) stops ngspice at
  ff/-40 °C with "Fatal: u0 at current temperature = -0.0013 is not positive" in nshort_model.16,
  while w=3 nf=1 at the same finger width runs. The m-form above avoids it; every design is checked
  at ff:1.98:-40 so a bad bin shows as a failing deck, never as a silent number.
- **TOOLCHAIN.md corrections** (found by running): the R-C flow needs both `ext2spice hierarchy off`
  and `ext2spice subcircuit top on` to give one subcircuit; Magic orders ports by label position,
  so dicml reorders them to the schematic's order; R-C netlists simulate in ngspice with the
  combined library with no unit change (magicrc sets `ext2spice scale off`); a cell without a
  labelled p-tap leaves VSUBS floating (singular matrix), tied to 0 by dicml.verify.pex.
- **CI timing (measured, clean clone pinned to 2 cores with taskset):** `make test` 15.6 min. The
  check's supply-current decks ran 6 at once on the 2 cores (the runner then took the machine's core
  count) and came within 5 s of the old 600 s per-deck timeout. The runner now takes the cores it
  may use (`os.sched_getaffinity`) and the default per-deck timeout is 1800 s.
