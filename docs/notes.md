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
- **Layout-2: capacitance on Q/QB and ST/SH of the conventional latch (extracted, `--bias ideal`,
  committed sizes): nothing kept.** Start and end (main 5fdb021): Q 3.72, QB 4.04, ST 2.75, SH
  3.12 fF wiring C; junction ST 3.34, SH 3.68, Q/QB 1.61 um2; 357.5 um2; clock-to-Q 76.44 ps tt,
  84.26 ps ss:1.62:125; line rejection ss 5.03 %. Sensitivities re-measured by deleting parasitics
  from the netlist: C on Q/QB 8.8 ps (1.17 ps/fF), C on ST/SH 6.0 ps, junction ST/SH 4.6 ps,
  junction Q/QB 2.2 ps. Where the C sits (each cell extracted alone): Q gets 1.5 fF from the hold
  pair (its drain column beside the SH columns 0.48, the Q gate's strap, riser and bar 0.43 to
  substrate), 0.6 from the data pair, 0.6-0.7 from the resistor head, ~0.9 from routes; ST gets 1.3
  from the clock pair (its two end columns and the bar joining them) and 1.2 from the data pair,
  ~0.25 from routes. Most of it is inside the cells. Tried, each measured, none kept:
  * resistor heads with met1 only at the outer end (head alone 0.703 -> 0.565 fF; Q 3.60, QB 3.95
    fF; 76.25 / 84.07 ps; line rejection 4.97 %): the routes then cross the load column between the
    heads and test_faults' planted Q-VDD short finds no straight path; keeping routes off the
    resistor bodies (a met1/met2 cost) sent the top-row dummies' VSS ties across Q/QB (76.68 ps);
    the pad at the inner end of the head (76.33 ps) blocks the planter too;
  * clock pair as 4 half-width fingers a side in units A A B B B B A A (TAIL at the ends, ST junction
    3.34 -> 2.61 um2, 74.92 ps tt with the heads above, 329.5 um2): w = 1.25 um is another model bin
    than the schematic's 2.5 um, swing 312.7 -> 303.2 mV and line rejection 4.97 -> 6.24 % at ss;
  * data and hold pairs in 4 fingers a side (78.3, 82.2 ps); both resistors on one side (77.0); the
    data pair split around the hold pair (81.1: the split devices' end columns, and Magic's
    double-counted junction on QB); one bar per group of drain columns (80.9); SH's bar below the
    clock pair (+0.7 ps); CKB's bar below (ST-CKB 0.27 fF gone, +0.09 ps: that coupling was not
    costing delay); router COST_ADJ / COST_OVER 3 and 0.3 (75.0-76.9 against 74.9, 1/1 is best);
    K_WIRE 10 and 20 (same placement).
  Not tried (a different core): data and hold pairs in one diffusion sharing the Q/QB columns, which
  by column count takes SH's two end columns away, with the loads abutting it.
- **Folding changes the model bin.** The layout's `w=<finger>` is what the extracted netlist
  simulates, so a layout finger narrower than the schematic's changes the device, not only its
  parasitics (clock pair above: -9 mV swing, +1.3 % line rejection). FOLD_MAX_W = 4 um still folds
  the boosted latch's hold pair (5 um fingers -> 2.5) and most of the bias block's long devices
  (8 and 12 um fingers at l 0.5-2 -> 4 um). Long-channel fingers now stay up to 8 um as a placement
  option (`tall`), which the conventional latch takes at mirror units of 6.5 um (schematic w=6.5
  m=4): at hold 5.5 / clock 4 / data 3 / mirror 6.5, 394.8 um2 against 470.8 um2 folded,
  clock-to-Q 62.95 / 68.78 ps against 63.38 / 69.17, line rejection ss 5.18 % against 5.24 %.
  Mirror units of 8 um give 426-436 um2 even so (the 1:4 mirror is 48 um2 of gate).
- **Stacked series devices (uncontacted diffusion between two gates).** A two-gate stack with a
  bare 0.28 um island (S | G1 | island | G2 | D, l 0.15, w 2): KLayout and Magic DRC clean (poly.7
  wants 0.25), Magic extracts the island as an internal node shared out once (ad 0.28 on one
  device, as 0.28 on the other = the drawn 0.56 um2), netgen LVS (kit setup) matches two series
  devices. It does not fit ST/SH of this latch: ST joins three devices (clock M2 and the pair
  M4/M5) and an island lies between two gates only, the clock pair must stay common centroid (so
  M2's fingers sit apart) and the fingers differ in width (a step needs poly.4 0.075 from the
  narrower gate's poly): at least two ST islands remain, each needing a contact and a join. It
  would fit lvfolded's two-device stacks (M7/M18, M8/M19, M16/M9, M17/M10: one gate net, the
  middle node nowhere else).
- **Dummy gate contact (bug found at resized sizes).** A tied dummy's gate contact li1 lay 0.02 um
  below its columns at some finger widths (0.49, 0.54, 0.59, 1.49, ... 1.5 um): a floating gate,
  li.3, and an extracted clock-to-Q deck that stopped on a singular matrix at mirror unit 6.5 um
  (the MB diode's dummy). The router also skipped a pin that lay on no track without a word; it now
  refuses the placement.
- **N-well rings.** The n-tap ring kept GUARD_MARGIN (0.73 um) from pfet cell boxes that include each
  pfet's own N-well (0.18 um) and the substrate ring kept it from the N-well. With rule clearances
  from the layers themselves (difftap.3, nsd.5a, poly.5, li.3, m1.2, licon.4 inside; difftap.11
  outside), against main 5fdb021: folded 460.2 -> 398.5, lvfolded 594.3 -> 530.1, dicml_bias
  2246.5 -> 2085.2 um2 (conventional 357.5 and boosted 295.9 have no N-well and are unchanged).
- **Negative junction from ext2spice.** Magic shares a node's junction out among its devices and can
  leave one a negative share: dicml_bias X20 (VSS dummy) `as=-47.85 ps=-192.0`. dicml.verify.pex
  clamps it to 0 where the terminal is on the device's body net (the junction is shorted: nothing
  the netlist shows changes) and fails the extraction anywhere else (a signal junction's true share
  is unknown; a clamp would hide capacitance).
- **Layout-3: the resized conventional latch (hold 5, clock 4, data 3, mirror unit 6.5/1.5, MKH
  0.8/1.5 bleeder, RL 0.69x3.85) from 460.2 to 360.9 um2** (extracted, `--bias ideal`, main 7a6e3a3
  -> layout-3). Where the 460 went: the 1:4 mirror row (6.5 um fingers, 8.5 um tall) set the width
  at 15.8 um with two 2.33 um l=1.5 dummy cells, and the wrap left MKH alone in a row of its own
  (3.1 um of height, a channel and two dummies). Three generic changes, each kept:
  * a row holding one lone cell joins the row of its kind that shares most of its nets, where it
    fits without making that row wider than the widest row or taller than its tallest cell
    (place._join_lone): MKH joins the clock row beside M3's SH column (404.2 um2);
  * a row-end cell whose outer column is on the rail takes its tied dummy as a finger of its own
    diffusion (primitives.mos_fingers end_dummies: the gate contacted below the diffusion and
    joined in li1 to its two columns, as in a dummy cell): one finger pitch (1.78 um at l 1.5)
    instead of a dummy cell plus the gap (2.64 um); single devices may now be mirrored so a rail
    column faces out (the row order counts 2 um of net extent per um of row saved). Magic extracts
    the finger as one more tied device (netgen LVS clean), KLayout and Magic DRC clean at l 0.15 to
    1.5. The mirror row 15.8 -> 14.1 um: 360.9 um2. Refused (a dummy cell instead) where the gate
    contact sits beyond that end or a second gate's strap runs below (short-l pairs, the clock pair).
    Folded 398.5 -> 382.3, lvfolded 530.1 -> 509.5 um2; boosted 295.9 and dicml_bias 2085.2 as before.
  * the narrower block put the VDD route (the two resistors' supply heads) in the channel right
    above the mirror's gate strap and G bar: IBIAS-VDD 0.00 -> 0.50 fF, line rejection ss 5.10 ->
    5.26 % (tt 0.73 -> 0.98, ff 0.59 -> 0.80). Deleting that one capacitor from the extracted netlist
    gave 4.88 % back (deleting TAIL-VDD 0.26 fF as well: 5.00 %, noise of ~0.1 %). The router now keeps
    a mirror's reference net (gate of a D = G device) apart from the rail its diode does not sit on
    (cells.apart_pairs; router COST_APART 4 per step beside, over or under its metal or within a
    track of its gate poly): IBIAS-VDD 0.05 fF. VDD then runs between the clock and pair rows:
    SH-VDD 0.65, ST-VDD 0.25 fF, worth 0.55 ps of clock-to-Q (deleted from the netlist: 63.05 ->
    62.51 ps tt). COST_APART 2 or 1.5 sends VDD back over IBIAS (0.43-0.49 fF); a third channel track
    (377.5 um2) does too. Left there. met2 also keeps off resistor bodies (COST_OVER): a VDD route
    up over RL2's body had left dicml.faults' planted Q-VDD short no straight path.
  Result, before -> after: wiring C Q 3.45 -> 3.47, QB 3.75 -> 3.78, ST 2.45 -> 2.34, SH 3.41 ->
  3.34 fF (junctions unchanged: Q/QB 1.12, ST 2.42, SH 2.91 um2); clock-to-Q 63.43 -> 63.05 ps tt,
  69.28 -> 68.90 ps ss; line rejection ss 5.10 -> 5.02 % (still fails 5 % by 0.02: the sizes'
  margin, 4.74 % at RL 3.9 by the circuit engineer's run); swing 421.3 / 376.1 / 444.1 -> 421.3 /
  376.1 / 444.2 mV. No finger is narrower than the schematic's (mirror kept at 6.5 um, `tall`).
  The folded latch's layout changed with these rules too (398.5 -> 382.3 um2); extracted, ideal
  bias, before -> after: clock-to-Q 142.1 -> 142.6 ps tt, 139.3 -> 138.4 ps ss, swing 351.3 / 183.7
  / 446.4 -> 350.9 / 180.8 / 446.1 mV (tt / ss / ff), line rejection nan at tt and ss both times
  (toggle errors), ff 25.1 -> 24.0 %.

## Voltage-mode tail bias (branch bias-vbn)

- Contract: latch pin IBIAS (25 µA into an in-latch diode) -> VBN (tail gate voltage, defined on the
  conventional latch's tail unit, nfet 6.5/1.5); block outputs IB0..IB7 (cascoded pfet sources) ->
  VBN0..VBN7. The ideal bench bias is now 25 µA into a bench-side diode-connected nfet per VBN net.
  With a diode of exactly one tail unit the conventional latch drew 101.3 uA (tt op, ideal bias) and
  102.6 uA (ff:1.98:-40 toggling): its 4 units + keep-alive are sized for ~24 uA per unit (main's
  diode_scale 1.04). The bench diode is therefore the former in-latch diode, 1.04 units
  (divider.IDEAL_DIODE_UNITS), which keeps main's ideal-bias conditions; the block sets IREF per unit
  (22.7 uA at tt) and the replica loop decides the rest.
- Why: the 10 MHz PSRR of the current-mode block was a cancellation of large terms (pfet output
  sources against OTA sources against a trimmed VR capacitor) that did not survive extraction
  (21.4/15.3/26.9 dB). With VBN distributed as a voltage, VDD reaches a tail only through what the
  loop's OTA pushes into its output node VBNM, and that is divided by a passive RC on the way out:
  VBNM -> 2 x 37 kOhm (res_high_po 0.35 x 40) -> VBNF (nfet MOS cap 14 x 8.5, ~0.95 pF) -> 37 kOhm per
  output -> VBNk. The remaining schematic split (bias_psrr_split, tt): RRL vs RREF +-24 %/V (the OTA
  pair's common-mode rejection: both inputs see the same VDD through the same RL, by structure),
  MOS vs MPBD +-1.2 %/V, sum 0.09 %/V.
- 10 MHz bias_psrr tt / ss:1.62:125 / ff:1.98:-40, schematic | extracted:
  per-output RC only (37 kOhm + 0.13 pF per output; WIP design):   47.3/49.5/44.8 | 35.4/38.0/33.3
  same, router keeping VBN nets apart from PB as well as VDD:       — | 36.5/39.1/34.3
  shared RC + per-output R (committed):                             56.1/55.8/55.8 | 43.3/44.8/41.8
  Loop (extracted): UGF 12.1/2.4/21.9 MHz, phase margin 106/141/91 deg; start-up error < 0.05 %.
  The block is 47.16 x 47.16 = 2224 um2 (one 80 um filter bar instead of two 40 um ones: 2911 um2;
  the MOS cap as 20 x 6 in 2 or 4 fingers: 2766 um2 — the placer puts it in the nfet row).
- ncr_gap (the replica cascode's gate tap) now may be fractional (2.5): it sets how much the replica
  tail is compressed against the latch's and with it the tail current at ss:1.62:125, where the
  divider's hold swing falls steeply with current. Table in designs/bias.yaml. Latch on the block,
  schematic: swing 417.6/390.7/436.3 mV, tail 96.3/97.5/96.5 uA, line rejection 0.72/3.49/0.64 %
  (ideal bias, 1.04-unit bench diode: swing 421.7/376.7/444.4 mV, tail 97.0/95.6/98.1 uA, line
  rejection 0.62/4.43/0.54 %); extracted latch: line rejection 0.90/4.36/0.87 % on the block, 5.47 % at
  ss:1.62:125 on the ideal bias (FAIL there, as on main: 5.05 %). The block now gives the latch a
  little more current than the ideal bias where headroom is short (97.5 against 95.6 uA at ss), which
  is what the ncr_gap choice is for; its line rejection at ss is the better of the two.
- **Layout-4: wiring C of the conventional latch at the candidate sizes (data 4, hold 4.5, clock 4,
  mirror 6.5/1.5, keep-alive 0.8 and 0.6/1.5)** (extracted, `--bias ideal`, 02dd12e -> layout-4).
  Wiring C before -> after: Q 3.56 -> 3.46, QB 3.78 -> 3.28, ST 2.91 -> 3.01, SH 2.61 -> 2.55, TAIL
  3.60 -> 3.58 fF; Q-QB 0.99 -> 0.71 fF; junctions and placement unchanged (419.2 um2). Clock-to-Q
  61.50 -> 60.30 ps tt, 66.58 -> 65.32 ps ss:1.62:125; line rejection ss 4.30 -> 4.67 % (not
  traced: ST-CKB rose 0.31 -> 0.42 fF and the routes moved); swing unchanged. Two generic router
  changes, each kept: wires at m1.1/m2.1 width with full pads only under vias (60.93 ps), and a
  differential pair's two drains kept apart like a mirror's reference and its rail (60.30 ps).
  Tried, not kept: an extra cost per met1 step to push routes onto met2 (0.5 and 1.5 per step:
  61.27 / 61.21 ps, the added vias' pads cost more than met2 saves); routing Q/QB/ST/SH first (same
  routes). **Area: at these sizes no placement the placer builds is within 400 um2** (the least is
  400.8 um2, with 84 um of signal wire against 50.5): the keep-alive MKT joined the clock row with
  MKH, so the rows are wider and the resistors lie in two lines above the top row. test_signoff's
  area checks fail for that reason at 02dd12e already. Where the rest of Q's C sits (KLayout net
  geometry): the hold pair's cross-coupled gate contacts sit at the cell's outer ends, away from
  their drain columns, so each gate net runs back across the cell in met1 over the other's strap.

## Session 2026-12-16 (afternoon): voltage-mode bias merged, conventional latch resized on the extracted view

- **Bias block (branch bias-vbn, merged):** the latch pin IBIAS (25 µA into an in-latch diode) became
  VBN (the tail gate voltage), filtered in the block by one shared RC (2 x 37 kΩ res_high_po, 0.95 pF
  nfet MOS cap, ~0.6 MHz) then 37 kΩ per output. 10 MHz tail PSRR extracted 21.4/15.3/26.9 dB ->
  43.3/44.8/41.8 dB (tt/ss/ff), by plain attenuation instead of a balance of large OTA terms (the
  balance had moved from 35 to 28-30 dB schematic with the latch's mirror change alone). The old
  block also doubled the latch's line rejection at ss (9.5 % on the block vs 5.05 % ideal, extracted).
- **Layout: units drawn as the block draws them.** The placer folded the latch's 6.5 µm tail units
  into 3.25 µm fingers at some sizes (LVS clean: total W matches) and those carried 8 % less at the
  same VBN (90.8 vs 98.8 µA, tt op): the ss swing fell to 265 mV and the divider stopped toggling.
  VBN-gated devices are now always drawn `tall` (place.fold), with a test.
- **Conventional latch sizing grid** (extracted view, block bias unless noted; main's layout of the
  day; offset from the schematic 30-run MC). Rows: c2q tt (≤60 ps), line rejection ss (≤5 %), swing
  ss (≥340 mV), offset (≤45 mV), area (≤400 µm²).

  | data | hold | hold_bleed | track_bleed | c2q tt | lr ss | swing ss | offset | area | note |
  |---|---|---|---|---|---|---|---|---|---|
  | 3 | 5 | 0.8 | - | 63.5 | 9.5 | 360 | 49-54 | 361 | old block bias |
  | 4.5 | 5 | 0.8 | - | 68.0 | 3.5 | 375 | 31.9 | | ideal bias |
  | 4.5 | 4.5 | 0.8 | - | 65.3 | 4.1 | 360 | 31.9 | | ideal bias |
  | 3.75 | 4.5 | 0.8 | - | 62.7 | 5.6 | 361 | 36.7 | | ideal bias |
  | 4 | 4 (clock 3) | 0.8 | - | 59.0 | 5.0 | 329 | 34.9 | | ideal bias |
  | 4 | 4.5 | 0.8 | - | 65.0 | 4.1 | 375 | 39.5 | | |
  | 3.5 | 4.5 | 0.8 | - | 62.1 | 4.8 | 376 | 44.0 | | |
  | 4 | 4.5 | 0.8 | 0.6 | 63.0 | 3.5 | 359 | 39.5 | | |
  | 4 | 4.25 | - | 0.6 | 58.1 | 4.1 | 327 | 40.0 | 337 | units folded |
  | 4 | 4.5 | - | 0.6 | 59.3 | 3.6 | 339 | 40.0 | 337 | units folded |
  | 4 | 4.25 | 0.8 | 0.6 | 60.0 | 4.5 | 348 | 39.5 | 378 | |
  | 4 | 4 | 1.0 | 0.6 | 59.3 | 5.5 | 340 | 39.4 | 385 | |
  | 4 | 4.25 | 1.0 | 0.7 | 60.2 | 4.4 | 349 | 39.4 | 385 | tail ss 100+ |
  | **3.75** | **4.25** | **0.8** | **0.6** | **59.2** | **4.5** | **348** | **41.6** | **378** | chosen |

  Also tried and dropped: data l 0.22 (offset 30.6 but 71.5 ps), RL 0.35 µm wide (64.2 ps: the
  wider head needs more swing at ff), clock pair 5-6 µm (+2-4 ps), clock common mode VDD-0.4 /
  -0.35 / -0.5 (ss swing -20 mV each way from -0.45), a res_high_po RC on the latch's tail gate
  (at ~325 Ω/sq the 10 MHz corner needed ~450 µm of 0.35 µm resistor).
- A hand estimate of clock-to-Q (C_src·ΔV_src/Iss for the track source ST + 0.69·RL·C_out, caps
  from the ngspice op, wiring added) gave 35 ps against 63 ps measured: the op capacitances miss
  about half of the output's (AC-measured per side in track mode with the load latch: 14.0 fF
  schematic, 18.7 fF extracted, against 7.3 fF from the op's cgg/capbd). Not committed.
- **CI share (clean clone, `.ci/run`, DICML_JOBS=3 on a shared 8-core machine, 2026-12-16):** venv +
  `make test` 452 s (194 passed), `dicml check --topology conventional --view extracted` 761 s
  (63 rows, CHECK PASS), total 1213 s (20 min). On 2 cores expect about 1.5x: ~30 of the 60 min.
- The schematic view of the conventional latch fails supply-current ripple (15.7-16.8 %): the
  schematic carries the shared-diffusion junction estimate of ST/SH (their kick at every clock edge)
  but none of the Q/QB wiring capacitance that evens it out; extracted 13.0-14.0 %. CI holds the
  extracted view, the sign-off view (docs/architecture.md).
- **Runner benchmark on an idle machine (`make bench`, load 0.2 at start, 8 vCPUs, 2026-12-16 15:00):**
  32 decks (9-stage inverter chain, 6 ns), 2 alternating rounds, min of each: bare `ngspice -b` under
  `xargs -P8` 88.25 s, dicml runner 8 jobs 69.64 s (ratio 0.79, goal ≤1.05: met), 1 job 243.7 s
  (speed-up 3.5×, goal ≥6.4×: not met). Bare ngspice under xargs gets 243.7/88.25 = 2.8× from the
  same 8 vCPUs, so the limit is the machine (vCPUs that do not scale for ngspice), not the runner.
- **Runner benchmark, with the machine's own speed-up (`make bench`, 2026-12-16 16:12, load 1.1):** the
  benchmark now also times bare `ngspice -b` at 1 job, alternating with the runner each round, so the
  speed-up goal is read against what the machine gives. Bare xargs -P8 60.7 s, runner 8 jobs 63.2 s
  (ratio 1.04, goal ≤1.05: met); 1 job bare 204.7 s, runner 197.6 s: bare speed-up 3.37×, runner
  3.13× (93 % of the machine's; goal ≥6.4×: not met). Why: `lscpu` reports 8 cores, 1 thread each,
  but one 6 ns inverter-chain deck takes 6.2 s alone, 6.1 s with 2, 6.3 s with 4, 7.6 s with 5 and
  11.9 s with 8 running at once (xargs, no dicml): the host gives ngspice about 4-5 cores' worth
  through 8 vCPUs. ngspice links libgomp, but one job uses one core (user time = wall time, and
  OMP_NUM_THREADS=1 changes nothing), so threads are not the cause. Wall times on this host vary
  ±30 % between runs (8-job bare: 40.0 to 60.7 s within 15 minutes), hence the alternating rounds.
  **Wrong conclusion (this bullet and the one above), corrected in the next section:** the threads
  were the cause; ngspice sets its own thread count and ignores OMP_NUM_THREADS.

## Session 2026-12-16 (evening): ngspice threads, the vmin search, the study from a clean clone

- **ngspice's OpenMP threads, not the machine, limited the runner.** This ngspice is built with
  OpenMP and evaluates devices on `num_threads` threads (its own variable, default 2, set with
  `omp_set_num_threads` at circuit setup, so OMP_NUM_THREADS=1 is overridden); the waiting thread
  spins. A deck per core then oversubscribes the machine. Measured on an idle 8-vCPU machine (xargs,
  no dicml): a pure-Python loop, 8 at once 14.8 s against 11.4 s alone (6.1× throughput), so the
  vCPUs are real; ngspice parsing sky130.lib.spice alone (op of one nfet), 8 at once 4.1 s against
  3.2 s; the 6 ns inverter-chain deck (3.6 s of its ~4 s is the model parse) 2.8-3.8 s alone, 8 at
  once 10.6, 15.3, 59.4, 126.9 and 6.7 s in five trials; with OMP_WAIT_POLICY=passive 3.0-3.9 s; with
  OMP_NUM_THREADS=1 6.7-25 s; with `set num_threads=1` (in .spiceinit or first in .control) 3.3-4.0
  s. Every deck from `benches.common.deck` now starts its .control with `set num_threads=1`
  (same figures to the digit: conventional schematic swing 394.7/347.9/421.4 mV, clock-to-Q
  46.85/50.97 ps). The single ngspice runs outside the runner (pex op check, the release test
  bench) keep the default.
- **Runner benchmark after the fix (`python -m dicml.benchmark --rounds 3`, load 0.8 at start):**
  bare `ngspice -b` under `xargs -P8` 20.2 s (was 60-88 s), dicml runner 8 jobs 19.5 s (ratio 0.96,
  goal ≤1.05: met); 1 job bare 145.9 s, runner 138.8 s (scaled from 8 decks): speed-up 7.13× (goal
  ≥6.4×: met; bare 7.22×). `make bench` (2 rounds) right after heavy load: ratio 1.02, 8.85× (the
  1-job subset is short and noisy).
- **CI on 2 cores before the fix** (clean clone, `CI=true taskset -c 0,1 bash .ci/run`, while the
  study ran on the other 6 cores): tests 871 s, the extracted check 4186 s, total 5057 s (84 min):
  over the brief's 60 minutes, under the 120-minute CI limit. Where the check's time went (deck time
  / 2): vmin 27.5 min (19 decks: a 10-point coarse grid and 9 fine points, failing supplies 200-470 s
  a deck), line rejection 16.7, supply current 8.0, toggle 5.3, offset 3.5, every other bench under
  2 min.
- **CI on 2 cores after both changes** (clean clone at c9d9289, same command, the study again on the
  other 6 cores): tests 463 s (225 passed), the extracted check 441 s (CHECK PASS 63/0), total 904 s
  (15 min, of the 60). Every one of the check's 57 figure lines is the same as before to the printed
  digit (vmin 1.27 V in 9 decks of 12 s; line-rejection decks 14 s, were 310-365 s).
- **vmin search:** one round per `runner.run`, as many supplies as the runner has cores (at least 2),
  spread evenly over the untried points of the 10 mV grid (0.90-1.80 V) inside the bracket (highest
  failure, lowest pass); the first round includes 1.80 V. On 2 cores 5 rounds of at most 2 decks
  (was 10 rounds, 19 decks), on 8 cores 2 rounds (was 4). It returns what the full 91-point sweep
  returns wherever passing is monotone in VDD (tests/test_benches_extra.py holds it against the
  sweep at widths 2, 3, 8 and nine thresholds); a failing supply above a passing one is still
  honoured (only supplies above the highest tried failure count), but a hole between two tried
  supplies is no longer looked for on a 0.1 V grid.
- **`make study` from a clean clone at f7e0319** (before these changes; 8 cores, 2 of them taken
  for 85 min by the CI run above): 7495 s (125 min), `rc=0`, winner
  conventional, every figure of `reports/comparison.md` the same as committed (rows reordered).
- **`make study` from a clean clone at c9d9289** (after the thread fix and the vmin search;
  `taskset -c 2-7`, 6 cores, beside the 2-core CI run for its first 15 min): 2316 s (39 min, was
  125), `rc=0`, winner conventional. Against the study at f7e0319 every figure of
  `reports/comparison.md` is the same; only the supply_voltage notes differ (the supplies the
  search tried: conventional 1.27 V extracted in 2 rounds, boosted 1.34/1.37 V; folded and lvfolded
  fail at the top, 1.80 V, in the first round, as before).
- **Decision offset (info row `offset_3sigma.decision`, noticed, left alone).** The winner's
  track-to-hold decision offset is 110 mV 3σ+|mean| (σ 35.8 mV, schematic and extracted), 2.5-4x
  the static figure the row holds (26.2 mV extracted, 41.6 mV schematic). Its bisection spans
  ±100 mV: 5 runs of the rivals (folded 121, lvfolded 104 and 121 schematic; boosted 112 and 121
  extracted) end on the -99.9 mV bound, so the rivals' decision figures are clipped low; none of the
  winner's runs is.


## Session 2026-12-16 (night): issue 13, one list of unmet figures, every spec corner measured

- **Every corner the spec lists is measured.** `dicml check` used to run the three check corners
  only (3 of diff_swing's 9, none of swing_tracking's hh/ll) and said nothing of the rest. Now each
  bench runs at the union of its rows' corners; `--corners` runs exactly the corners given, prints
  the (row, corner) pairs of the spec it leaves out, and a corner no row lists (sf, fs:1.62:125) is
  measured for every row and marked "beyond the spec's corners". tail_current now lists the swing
  bench's nine corners (the brief gives it no corner, and the bench measures it there anyway).
- **What the skipped corners hid** (make study, full form, block bias):
  - conventional tail_current at ss:1.98:27: 100.05 µA extracted, 100.07 µA schematic (limit 100).
    It was 99.1 µA at ss:1.62:125: the tail rises about 1 % over the supply range at ss.
  - boosted diff_swing at ff:1.62:125: 336.0 mV schematic (extracted 347.6 mV passes).
  - folded and lvfolded: swing misses at all nine corners; lvfolded has 0 mV at tt:1.8:125 and at
    hh:1.8:125 (11.6 mV schematic).
- **specs/unmet.yaml** holds 53 entries: conventional 4, boosted 8, folded 20, lvfolded 21,
  dicml_bias 0. Every failing or unmeasured (block, row, view, corner) of the study is listed, with
  a cause and the issue that is to fix it. The short form (CI) and the full form (study) fail the
  same 62 extracted lines, with different values (toggle errors 16 against 64).
- **The offset limit** went from 45 mV (2.25× the brief) to 40 mV, the factor of 2 the rules
  allow. The loader now refuses any revision past a factor of 2 either way. The conventional
  latch's schematic figure (41.6 mV, σ 12.9 mV) is listed; the extracted 30-run figure (26.2 mV,
  σ 8.7 mV) passes but is suspect (issue 16).
- **Nothing is skipped.** 45 tests used to skip without the kit; now each fails, naming what is
  missing (tests/conftest.py), and CI fails if pytest counts a skipped test. Under `CI=true` pytest
  prints a failure's message again in full in its summary (a count-the-message test broke on that).
- **DRC:** Magic's `load` of a cell that `gds read` did not bring in makes an empty cell, and its
  DRC found nothing (PASS). ../shared/TOOLCHAIN.md §4's script (`gds read; load $cell`) has the same
  hole for extraction: ask `cellname list exists` first. KLayout's exit code now counts even when a
  report exists.
- **CI on 2 cores** (clean clone of main, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`,
  the study on the other 6 cores): venv + `make test` 274 s (287 passed, 0 skipped), `dicml check
  --topology all --view extracted` 780 s (4 topologies + dicml_bias at every spec corner: CHECK
  PASS, 117 met, 62 unmet, each listed), total 1054 s (18 of the 60 minutes). The same check at the
  three check corners for the conventional latch alone took 441 s on 2 cores: the rivals and the
  extra corners cost less than twice that, because the bias block's decks run once and the failing
  rivals' vmin search stops at 1.80 V in its first round.
- **`make study` from a clean clone** (6 cores, beside the CI run): 1339 s, STUDY PASS (the list held
  in both views), Winner: none. Measured at every spec corner, the conventional latch misses
  tail_current by 0.05 µA at ss:1.98:27 in the extracted view; that is its only extracted miss.
  Issue 16 is to fix it.

## Session 2026-12-17: issue 26 (the brief's limits as written) and issue 14 (benches driven as a chip drives them)

### Issue 26
- `offset_3sigma` is back at the brief's 20 mV; the spec loader refuses any limit looser than the
  brief's (a max above `brief_max`, a min below `brief_min`, a dropped side; for the
  `lowest_working` supply row a higher bound is the looser one). A stricter limit still needs its
  reason and moves by a factor of 2 at most.
- At 20 mV every topology fails the offset row in both views (30 runs, tt:1.8:27, ideal clock):
  conventional 41.6 / 26.2 mV (schematic / extracted), folded 40.7 / 49.3, lvfolded 40.6 / 45.5,
  boosted 40.1 / 27.5.
- `specs/unmet.yaml` has two kinds of entry (`status: unmet`, `status: not built`), attempts and
  bounds (a bound only on three attempts, naming its `dicml/hand.py` function); `dicml unmet`
  prints three groups; `make release` passes only entries out of reach. `release/` was emptied:
  its views were written before the list existed.

### Issue 14: the real clock
- Two buffers, because the latches want two clock common modes: `dicml_clkbuf` (nfet pair, RL from a
  shared node VL, level-shift RC from VDD: CM = VDD - I·RC - I·RL/2 = VDD - 0.45 V, 2·I·RL = 0.78 V
  p-p at tt) for the stacked latches, `dicml_clkbuf_low` (pfet pair on a 14:1 mirrored pfet tail,
  loads to VSS: CM = I·RL/2 = 0.20 V, 0.78 V p-p) for the folded ones. Both laid out by the
  placer/router DRC and LVS clean at the first try (310 and 489 µm²). At ss:1.62:125 the low
  buffer's off pfet (|Vgs| ≈ 0.6 V) still leaks about 2.5 % of its tail: its swing is 5-6 % under
  2·I·RL there.
- The boosted latch's ideal clock CM moved from VDD - 0.55 to VDD - 0.45, the one buffer's.
- Under a sine clock at 250 MHz (the swing bench) the two latches of a divider are both partly
  transparent through each slow crossing: the loop races through master and slave, the slave
  closes near balance (|Q-QB| ≈ 25 mV 0.5 ns after the crossing at ss:1.62:125) and regenerates
  slowly (hold pair gm·R ≈ 1.2 hot). The conventional latch's swing at 125 °C falls to 311 mV
  (schematic) and 33-86 mV (extracted); at 27 °C and below it holds 400-430 mV. This is the
  low-frequency state loss issue 23 names; the swing entries are under issue 23.
- The swing bench now samples a quarter clock period before each measured slave-opening crossing of
  CK-CKB at the latch pins (mid hold), the line-rejection bench 2 ps before it: with a sine clock
  the crossings are not where an ideal pulse puts them, and 100 ps before a 250 MHz sine's crossing
  the clock is not steered.
- Supply-current ripple of the conventional divider under the real drive: 39-48 % extracted
  (77-95 µA p-p on 198 µA), against 13-14 % with the 10 ps clock: the slow commutation of the clock
  pair dips ST/SH and the output common mode at every crossing. The buffer draws 95 µA of its own
  (own supply in that bench). The sc_hd dlxtp_1 divider clocked through two clkinv_1 from the same
  sine: 335-394 % (it draws everything in spikes).
- Line rejection under the real drive: the buffer on the same VDD moves the clock's common mode
  with the square wave, and the tail's V_DS with it: 13 / 36 / 9 % at tt / ss:1.62:125 / ff
  (extracted), against 1.6 / 4.6 / 1.3 % with the ground-referenced ideal clock.
- Clock-to-Q from the sine-driven clock's 50 % crossing is shorter than from a 10 ps edge (57.4 ps
  against 59.2 ps extracted at tt): part of the clock pair's commutation happens before the
  crossing.
- The extracted 30-run offset σ of the conventional latch went from 8.7 mV to 14.1 mV when the clock
  buffer joined the deck (same seeds, same latch): the extracted Monte Carlo's σ moves with the
  deck's contents, which supports issue 27's suspicion that the extracted MC draws mismatch
  systematically wrong. Left for issue 27.
- The hold test (`dicml.benches.hold`, the planted cross-coupled-open fault's check) keeps its ideal
  step clock on purpose; in the fault flow the clock buffer stays schematic for both the clean and
  the faulty extracted latch.

## Session 2026-12-17 (second): issue 15, the conventional latch's ripple and line rejection under the real clock (blocked)

All figures below: schematic, short form, divide-by-2 at 2 GHz on the bias block, clock a VCO sine
through the topology's buffer unless said otherwise (the ripple bench: buffer and block on their own
supplies). Where a figure is one of `dicml check`'s, the attempt commit named in `specs/unmet.yaml`
reproduces it (`git checkout <commit> && dicml check --topology conventional --bench ...`); the grids
were run by editing the decks by hand around those commits and are recorded here only.

**Where the ripple comes from** (dicml/hand.py, `tail_dip`, `tail_displacement_pp`,
`commutation_points`; tests/test_hand_ripple.py holds them against the transient):
- KCL: i_VDD = I + Σ C_k·dV_k/dt. The tail device's drain current in the toggling divider fits
  I0 + g·V_T + C·dV_T/dt with C = 21 / 13 / 11 fF at ss / tt / ff (op: capbd + cgdo = 16.5 / 14.5 /
  12.8 fF); it swings 37-41 µA p-p per latch, both latches in phase, the largest single part of the
  86 µA p-p at ss.
- The tail node follows max(CK, CKB) less a V_GS: op with the buffer's input held steered and
  balanced gives a 93-110 mV dip (the transient's is 0.73-1.19 of it: the node lags the clock at
  ss:1.62:125 and overshoots at ff:1.98:-40).
- With the tail device replaced by an ideal current source (no drain capacitance) the ripple is
  still 29 % (ss) / 31 % (tt, rail buffer): the track sources float up 190-240 mV in hold and dump
  that charge at the next opening, fast, while the other source's rise is slow.
- Against the clock's edge (ideal pulses, main's latch, ss): 10 / 30 / 50 / 80 ps edges give
  16 / 26 / 39 / 49 %; a sine 56 %.

**What was tried** (ripple tt/ss/ff %, clock-to-Q tt ps, line rejection tt/ss/ff %):

| change | ripple | clk-to-Q | line | other rows |
|---|---|---|---|---|
| main (level-shifted buffer, VBN bleeds) | 52/43/58 | 44.7 | 10/36/7 | — |
| attempt 3: buffer loads straight to VDD (clock high = VDD) | 45/29/59 | 45.8 | 8.7/22.5/6.3 | as main |
| attempt 1: + tail clamp M8 2.5/0.15 (gate VDD → SH) | 6.1/5.3/5.7 | 123.7 | 6.2/14.5/5.4 | swing passes everywhere |
| clamp 0.5 / 1.0 / 1.5 / 2.5 (rail buffer) | 39/26/48 … 6/5/6 | 60 / 77 / — / 124 | | |
| attempt 2: LVT clock pair 5/0.15, clamp 1.0, track bleed 0.42 | 6.2/3.1/12.3 | 52.1 | 10/29/6.4 | swing 191-321 mV hot, 11 shift-register errors |
| LVT clock 4-6, clamp 0.75-1.5 (no bleed) | 10/6/17 … 5/4/9 | 52 … 60 | | ss toggling lost at clock 6/clamp 1.0 |
| cascode on the tail (ideal gate 0.9-1.1 V, rail buffer) | 33-43 | | | tail squeezed at ss |
| VSS bleeds ×3 / ×6 (ideal tail, 30 ps edges) | 15.6 / — | | | track bleed ≥ 1 µm breaks the division |
| buffer 8 / 16 units, level-shifted | 46-64 | | | the clock's common mode drops |
| two-stage buffer (LVT, clamp 1.0) | 10/6/17 | 56 | | |
| hold pair 5 / 6 / 8 µm (with attempt 2) | 7/4/13 … 9/6/14 | 58 / 65 / 75 | 7/16/5 … 5/9.5/5 | |

- A clamp with its gate at the clock's high level takes the tail at the crossings, which is what
  removes the ripple, and a share of it while the clock is steered, which is what costs clock-to-Q:
  the latch opens only when CK nears its top (an RC approach). Measured from the clock crossing,
  no placement of it gave both rows: the trade is monotonic over every knob above.
- The low-threshold pair (V_TH 0.2 V below nfet_01v8 at V_SB = 0.7 V, all corners) moves the
  clamp's takeover toward the crossing, but at the 250 MHz swing bench's slow crossings both clock
  halves then conduct at once: the race of issue 23 gets worse (191 mV at ff:1.62:125).
- Line rejection is not the tail's output conductance under this drive: between VDD ∓ 50 mV the tail
  current moves 0.6-1.1 % (op). The swing at 2 GHz is not settled at ss:1.62:125 (277-284 mV at
  1.57 V, 320-330 at 1.67 V, static 365 mV) and the settling speed moves with VDD; a dip at each
  supply edge adds to it. A stronger hold pair settles it, at clock-to-Q's expense.
- Kept from the attempts, with tests: `vt: lvt` on a device group (nfet_01v8_lvt, LVTN drawn in the
  device's own cell: Magic reads the implant per cell, so a box in the parent cell left the gates
  standard and LVS failed; tests/test_signoff.py plants that), the `tail_clamp` option of the
  conventional latch, and the hand analysis. The committed latch and its buffer are main's.
- Attempt 3 (the rail buffer alone) lowers ripple and line rejection at tt and ss (52/43 → 45/29 %,
  10/36 → 8.7/22.5 %) at the same clock-to-Q (44.7 → 45.8 ps); far from the limits either way, so
  the committed buffer stays until a design meets the rows.

## Session 2026-12-17 (second, later): issue 27, first part (offset from enough samples; IREF)

- **The extracted Monte Carlo is not systematically low.** Every transistor of the extracted
  conventional latch draws its own V_TH sample, with the schematic's spread per geometry
  (tests/test_mismatch_draws.py: 40 seeds, data fingers ~11-13 mV, tail units ~1 mV, no two devices
  together, |r| ≤ 0.47; a planted still device or shared draw fails the check). On 200 seeds with
  the block bias and the real clock: conventional σ 12.27 mV schematic / 11.33 extracted, boosted
  11.61 / 11.28, folded 14.84 / 14.68, lvfolded 14.84 / 14.85. The earlier 8.7 mV (conventional) and
  8.28 mV (boosted) extracted figures were 30-run samples: with fixed seeds a deck's random stream
  gives the same 30 draws, and adding the clock buffer to the deck reshuffled them (14.1 mV). The
  first 30 of the 200 seeds give 9.76 mV extracted (ideal bias): below its population's 11.6 mV by
  about the sampling spread of 30 runs.
- **The figure no longer trusts a small sample.** `offset_3sigma` is 3σ + |mean| from 200 runs (the
  full form, `make study`), and below 200 runs (CI's 30) the one-sided 90 % upper confidence bound of
  it, σ bounded by chi-square (`dicml.benches.offset.sigma_upper`; 30 runs raise σ by 21 %, 200 by
  7 %). CI's 30-run figures: 49.97 mV schematic, 51.67 mV extracted (conventional; points 41.4 and
  42.8). σ, the bound on σ, the mean and the sample's 3σ + |mean| are reported beside the row; the
  decision offset stays a 30-run figure (its bisection transients cost 20× a static run): 135 / 106
  mV 3σ + |mean| (schematic / extracted), the hold pair's kick-back at the track-to-hold edge.
- **Clock-to-Q per edge.** The bench reports `clk_to_q_tt.rise` / `.fall` (and `_ss`) beside the row
  in each view, so the report shows the extracted run's own edges.
- **What IREF must be.** `swing_tracking` now runs a constant-IREF copy beside the bandgap-model one
  and reports each latch's tail current: conventional at tt/hh:1.8:125/ll:1.8:-40/hh:1.8:-40/ll:1.8:125
  (schematic) swing 402/335/412/423/290 mV with IREF = V_BG/R and 402/281/323/475/50 mV with a
  constant IREF; tail 98.7/86.2/115.6/87.1/118.4 µA against 98.7/99.5/98.5/96.1/110.4 µA. The bias
  datasheet states it from the check's lines (`dicml datasheet --block dicml_bias`);
  tests/test_iref_tracking.py holds the directions and sizes against a lone resistor's value at
  each corner. The hot hh/ll swings are issue 23's race.
- Not done in this part: the offset/clock-to-Q trade curve over the data pair's geometry (item 2),
  the hh/ll corners in the rows and the nominal current that keeps ll under 100 µA (item 3), the
  5 % margins (item 4). The committed report and datasheets are the last study's; the next
  `make study` writes the 200-run offsets, the per-edge clock-to-Q rows and the IREF table.
- **Resistor corners in the rows (issue 27, item 3, measured; not yet met).** tail_current and
  diff_swing list hh and ll at -40 and 125 °C, swing_tracking too (limits unchanged). RL (lone
  res_high_po 0.69×3.85, ngspice): 2.34 kΩ at tt, +11/+19 % at hh:-40/hh:125, -16/-10 % at
  ll:-40/ll:125. With IREF = V_BG/R the replica holds I·RL, so the conventional tail goes to
  115.6/118.4 µA at ll (schematic; hand I·RL-held 117/109 µA), the boosted latch's to 111/113 µA;
  the folded latches lose their swing at hh/ll (0-253 mV), the conventional latch at ll:1.8:125
  (254-290 mV, issue 23's race). Holding ll under 95 µA needs at most 79 µA nominal and RL 24 %
  longer: +24 % on the output time constant, against clock-to-Q's 2.6 ps margin at tt. The new
  failing corners are in specs/unmet.yaml.
- **Offset against clock-to-Q (item 2; `make tradeoff`, reports/offset_tradeoff.csv and .png).**
  Extracted, bias block, real clock, 200 runs, tt:1.8:27 (offset 3σ+|mean|, clock-to-Q):
  committed (data 3.75/0.15, hold 4.25, RL 3.85) 34.0 mV, 57.4 ps; data 6/0.15 27.4 mV, 65.3 ps;
  9/0.15 22.5, 79.4; 3.75/0.3 20.2, 77.2; 6/0.3 15.8, 82.7; 9/0.3 11.9, 102.7. The hold pair loads
  Q/QB too and is free for offset: hold 3.0 µm 34.7 mV at 49.2 ps, hold 5.5 µm 34.8 mV at 63.6 ps;
  with hold 3.0 the data pair can grow: 4.5/0.15 32.1 mV at 52.4 ps, 3.75/0.25 25.5 at 64.2,
  4.5/0.3 18.6 at 72.3. A shorter load (RL 3.3, less swing) 34.9 mV at 51.4 ps. σ falls as
  1/sqrt(W·L) within 10 %; clock-to-Q grows 23-35 ps per µm² of data gate. No point holds 20 mV at
  60 ps: the best under 60 ps is near 30 mV (hold 3.0, data 4.5/0.15 to 0.2), 20 mV costs about
  70 ps. The hold pair 3.0 point buys 8 ps of clock-to-Q at no offset cost, but its swing,
  line-rejection and race rows are not measured yet (the hold pair held the swing at ss:1.62:125),
  so the committed latch is unchanged; the swing target, clock amplitude and keep-alives are not
  mapped, and no bound is claimed: the points stand as attempts in the offset entry.

## Session 2026-12-17 (third): issue 27, second part (the trade chosen, 5 % margins, the study)

- **The hold pair 3.0 point is out.** The committed latch with the hold pair at 3.0 µm (schematic,
  block bias, real clock): clock-to-Q 36.7 ps at tt (44.7 committed) but the divider's swing falls
  to 329.6 mV at tt and 0 mV at ss:1.62:125 and ll:1.8:125 (197.9 at ss:1.98:27): the hold pair no
  longer regenerates through the sine clock's slow crossings. The design is chosen from the curve
  among the points that keep the swing (hold 4.25 µm, RL 3.85 µm): the committed one, the only one
  under 60 ps. The offset entry now carries a bound (`hand.offset_speed_bound`, tested on a known
  answer and against the committed CSV): 20 mV needs W·L ≥ (3·A(L)/20 mV)² with A(L) = σ·sqrt(W·L)
  ≥ 8.35 mV·µm at L 0.15 and ≥ 6.41 at L 0.3, i.e. W ≥ 10.5 or 3.08 µm, and along the measured
  clock-to-Q lines (≥ 3.5 and ≥ 2.4 ps per µm) that is ≥ 84.5 or ≥ 75.5 ps.
- **The tail current at ll against clock-to-Q (item 3), measured, extracted, block bias, real clock.**
  The block's VBN is one contract for every VBN-gated device (one tail unit at IREF = swing/(4·RL)),
  so a lower latch current through a longer RL lowers the unit current of both clock buffers and the
  other latches too. Attempts (their commits are in main's history, merged without their changes
  by `git merge -s ours`, and recorded in specs/unmet.yaml):
  RL 0.69×4.9 µm, clock pair 2.8, data pair 3.0: tail 80.9 µA at tt, 95.3 at ll:1.8:-40, clock-to-Q
  61.9 ps (7d22fb2); the same with RL 0.35×1.9 µm: 93.8 µA, 61.5 ps (3a16f89); with hold 4.5: 93.9 µA,
  63.0 ps (ed61e76); with the clock buffer at 5 units to keep its amplitude: 95.2 µA, 63.9 ps
  (163618b: the stronger clock is slower). Schematic screening (same corners): RL 4.8 alone 52.4 ps
  (44.7 committed), RL 4.8 and hold 5.0 56.6 ps (its hot swing held: 375-382 mV at ll/hh:125), RL 4.8,
  clock 3.2, data 3.2 48.1 ps. Every design that holds ll under 95-100 µA costs 4-7 ps of clock-to-Q on
  the extracted view, past the brief's 60 ps: the committed latch keeps 57.4 ps at tt and stays listed
  at ll.
- **5 % margins (item 4) are the project's limits.** Every brief row with a limit off zero is held
  5 % inside the brief's figure (tail ≤ 95 µA, swing 357..437 mV, clock-to-Q ≤ 57/85.5 ps, ripple
  ≤ 14.25 %, line ≤ 4.75 %, PSRR ≥ 31.5 dB, areas ≤ 380/2375 µm²;
  swing_tracking as diff_swing), each with its `reason`; offset stays at the brief's 20 mV (bounded).
  The checker, the report and the unmet list then say which rows lack the margin; the brief's figure
  is printed beside each.
- **The study (`make study`, 108 min on 6 workers; both views, real and ideal clock).** Against the
  5 % limits the conventional latch on the extracted view holds diff_swing at 8 of 13 corners (the
  hot ones are issue 23's race; hh:1.8:125 353.3 mV is the new miss, inside the brief's 340),
  clock-to-Q 57.37 ps at tt (0.37 ps past 57, inside the brief's 60), clk_to_q_ss 61.6 ps (85.5),
  toggle and the shift register with 0 errors, the lowest working supply 1.31 V (1.539), area
  377.8 µm² (380: the smallest margin that holds, 2.2 µm²), tail current at hh only (86-87 µA; 96.8-
  100.6 µA at the others, 115.6/118.4 at ll). The bias block holds every row with ≥ 6 % to spare
  (PSRR ≥ 44.3 dB against 31.5, phase margin ≥ 91°, start-up ≤ 0.05 %, matching 0.48 %, area 2224
  µm² against 2375, IREF compliance ≥ 0.39 V against 0.25). New misses, listed: the folded and
  low-voltage folded tails at ll:1.8:125 (98.2/96.0 µA), boosted tail at six corners (95.0-97.0 µA),
  boosted swing at ff:1.62:125 (355.3 mV), folded clk_to_q_ss on the schematic (86.9 ps).
- **Short and full form now run the same swing deck.** CI's short check measured the boosted swing at
  ff:1.62:125 over 4 periods (357.1 mV, met) and the study over 8 (355.3 mV, not met): one list
  cannot hold both. The swing deck measures 8 periods in both forms, as the spec's definition says
  (tests/test_benches_core.py).
- **The report read stale check files.** `dicml report` merges every build/check/check-<view>-*.json,
  newest per (block, row, corner): a short-form subset run after the study replaced the study's
  lines, and a candidate's lines at corners the study does not run survived. Moved aside here; the
  report's inputs are issue 18's.

## Session 2026-12-17 (third, later): issue 17, runs that cannot disturb each other

- **The project's environment for every tool** (`dicml/tools.py`): ngspice, Magic, netgen,
  KLayout, xschem, iverilog and vvp run with `tool_env(run_folder)`: HOME, XDG_CONFIG/CACHE/DATA
  and MPLCONFIGDIR inside that run's own folder, PDK_ROOT and PDK named explicitly, OMP_NUM_THREADS
  1, the ngspice start-up variables removed; ngspice runs with `-n` (no .spiceinit, not even beside
  the deck). matplotlib, in our own process, keeps its config under build/tools/. A planted
  `~/.spiceinit` with `option temp=150` moves a diode's forward voltage by more than 0.1 V when
  ngspice is run bare, and not at all through the runner or `tools.run_ngspice`
  (tests/test_run_isolation.py; it fails with the runner of main).
- **One thread per deck, enforced where ngspice starts.** The runner and `tools.run_ngspice` (PEX
  operating point, release test bench) refuse a deck without `set num_threads=1`; the PEX op deck
  and the release schematic's control block now carry it; no other module starts ngspice (a test
  reads every module for a command line that does).
- **One run folder per worker, published by one rename.** `runner.publish`: a finished private
  folder is renamed onto the cache key; a rename onto an existing folder fails, so the first
  publisher wins and a second worker uses its folder and deletes its own copy; an unfinished
  leftover is renamed aside, never deleted in place (at most 3 tries). Two processes running the
  same deck both get the figure from the one published folder. `faults._bench` no longer retries
  with a sleep. make targets: DRC reports go to build/drc/<cell>/ (was one build/drc/ for all);
  `tools.cell_lock` (flock on build/locks/<kind>-<cell>.lock) makes a second run on the same cell
  wait for the first: layout (`cells.build`), both DRCs, LVS, PEX and each planted fault.
- **No limit by seconds.** The runner's 1800 s, hold's 300 s, the decision offset's 1800 s, the
  release's 60/120 s, DRC's 600 s, LVS's 1800 s and PEX's 600 s timeouts are gone: ngspice ends a
  transient itself or aborts it when its step falls under the minimum (its own count limits), and
  the layout tools end by themselves. LVS and PEX delete the old report before they run and take the
  report that exists afterwards (no mtime comparison). The report orders check runs by a run number
  that `check.save` stamps on every line (build/check/run_seq), not by file time.
  `grep -rnE 'timeout|sleep|st_mtime' dicml tests` is empty; what remains of time are the elapsed
  seconds printed on progress lines and stored as `seconds` in the LVS/PEX results (reported, never
  judged).
- `.gitignore` also hides `*.ext`.

## Session 2026-12-17 (third, last): issue 31, the check and the study as one job queue

- **One pool per process** (`dicml.runner.Pool`): every `runner.run` call, from any thread, submits
  to the same DICML_JOBS ngspice workers; the progress line counts over the whole run
  (`[k/N] deck: t s  (run: ~m min left)`, N grows as benches and search rounds submit; the estimate is
  the mean ngspice time of the decks run so far × decks left ÷ workers). `dicml check` runs every
  bench of every topology and of the bias block in a thread of its own (they mostly wait on the
  pool), each bench waiting only for the extraction of the cells it measures with; `dicml study`
  runs its four checks side by side with the seven cells extracted once, then judges and prints
  them in the old order. pyplot draws one figure at a time; the layout generator (it keeps the last
  placement in a function attribute) lays out one cell at a time, Magic extracts beside the benches.
- **Measured on this machine, this session** (cores 2-7, DICML_JOBS=6, empty sim cache, CI running
  on cores 0-1 both times): `dicml check --topology all --view schematic` (short form, 296-297
  decks) took 764 s wall with 2686 s of ngspice (59 %) on main, and 404 s wall with 2330 s (96 %)
  side by side; its 381 figures are identical in value and order (and tests/test_one_pool.py holds
  the same on a small plan, fresh caches both ways). The full study before (issue 27's, 6 workers,
  other runs on the remaining cores): 6511 s wall, 1915 decks, 25909 s of ngspice, 66 %.
- What still bounds it: the longest single decks (the 200-run offset Monte Carlo chunks and the
  2 GHz supply-current decks, 60-200 s each) at the end of a run, and the vmin bisection's serial
  rounds (one deck per round per topology).

- **Correction (review): the supply range stays the brief's 1.62..1.98 V.** The 5 % margin had also
  been put on supply_voltage as a lowest working VDD ≤ 1.539 V; printed as "1.539..1.98 V" that row
  claims a wider range than the brief's, which is an easing. `spec.looser` now refuses any bound of a
  `lowest_working` row other than the brief's (tests/test_spec.py, both directions). No figure changes
  verdict at 1.62 V (conventional 1.29/1.31 V, boosted 1.26 V; folded and low-voltage folded still
  find no working supply and stay listed); the study's lines were re-judged against the restored row
  and the report and datasheets rewritten from them.
