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
- **Layout parasitics of the conventional latch (layout-compact branch, extracted at tt).** The first
  layout put every finger in a cell of its own (no shared diffusion) in one 31 um row: Q 10.6 fF and
  QB 8.3 fF of wiring C, Q drain junction 3.5 um2, clock-to-Q 110.3 ps (schematic 55.8). What each
  parasitic costs was measured by deleting it from the extracted netlist of the new layout (clk_to_q
  bench, tt, 76.4 ps with all): all wiring C -12.6 ps, all ad/as/pd/ps -7.8 ps; C on Q/QB -9.0 ps
  (7.8 fF: ~1.2 ps/fF), C on ST/SH -5.8 ps (5.9 fF), C on the data / clock inputs (the load
  latch's D/DB hang on Q/QB) -1.9 ps, C on TAIL and IBIAS 0; junctions of ST/SH -5.7 ps, of Q/QB
  -2.2 ps, of TAIL 0. So after Q/QB, the pair source nodes ST/SH matter most, and TAIL not at all. Lessons, each measured with Magic on a
  cell alone: (1) met1 over the contact columns couples a drain to its source neighbours: 1.06 fF
  for one 3.5 um drain column between two source columns; li1-only columns 0.45 fF. (2) A gate strap
  below the diffusion with its li1 riser up the side: 1.52 fF on that gate; two straps side by side
  above the diffusion (A A B B): 0.74 fF. (3) A res_high_po head is 0.70 fF to the substrate (its
  poly, licons 0.19 x 2.0 and pads); the resistor body has no capacitance in the model or the
  extraction. (4) Rows per stack level (tail, clock pair, pairs) with the resistors standing beside
  the top row: 358 um2, clock-to-Q 76.4 ps; the same devices packed into fewer rows: 303 um2, 78.6 ps.
- **PEX supply nets.** Magic's extresist put 1538 of the conventional latch's 1566 R elements on VSS
  (rings, taps) and split every coupling C to VSS into per-node pieces (999 C). With `extresist
  ignore` on the supply ports: 28 R, 87 C, the same per-net C, clock-to-Q 76.436 ps at tt and 84.264
  ps at ss:1.62:125 both ways; one clk_to_q deck 165 s -> 18 s (3 jobs on a shared 8-core machine).
- **Magic junction areas across subcells.** In a trial layout of the conventional latch with the
  data pair split into two instances of one two-finger cell around the hold pair, ext2spice
  (hierarchy off) gave one data device the whole QB node's area (ad=1.61 = its own 0.63 + the hold
  pair's 0.98 um2) while the hold devices kept their own 0.49 + 0.49: QB carried 2.59 um2 in the
  netlist against 1.61 drawn (ST: 6.70 against about 4.0). The layouts that make gds builds now
  (pairs in one diffusion) extract with each node counted once (Q 1.61, ST 3.34, SH 3.68 um2, the
  sums of the drawn columns). Check `dicml.verify.pex.net_parasitics` against the drawn columns
  when a net's devices sit in several instances of one cell.
