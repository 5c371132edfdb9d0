# CML latch comparison on SKY130

Produced by `dicml check --topology T [--view extracted] [--full]` per topology and view, then
`dicml report` (`make study` runs the full form for every topology and writes this file).
Every number below was measured by the benches in `dicml/benches/`; the limits and the brief's
figures come from `specs/dicml.yaml`.

**Clock:** every latch figure is measured under the real drive: an ideal differential sine (the VCO)
into the topology's own CML clock buffer (`dicml_clkbuf`, or `dicml_clkbuf_low` for the folded
latches) on the latches' VDD, extracted with them in the extracted view. The columns *ideal clock*
repeat the figure with the project's ideal 10 ps pulse clock (`dicml check --clock ideal`): for
comparison only, never held against the limits.

**Bias:** the latch figures are measured with the latches biased by one `dicml_bias` block (IREF
from the bench's bandgap model; the block on the latches' VDD, except for the supply-current
ripple, whose definition keeps the bias source outside: there the block has its own supply and
its current is reported beside the row). The column *ideal bias* repeats the schematic figure
with the ideal bias (25 µA into a bench diode of 1.04 tail units per VBN net, `dicml check --bias ideal`)
where that run exists.

**Winner rule:** meets every row at every corner the spec lists after extraction (the sign-off view, docs/architecture.md; schematic-only failures are listed, not disqualifying); then the lowest supply-current ripple (the customer's question: quiet next to sky130_fd_sc_hd logic); then the largest worst-case normalised margin.

**Winner:** none: no topology meets every row (see below)

- conventional: fails extracted 27 line(s): clk_to_q_tt (-0.367 ps at tt:1.8:27), diff_swing (-307 mV at tt:1.8:125), line_rejection (-31 % at ss:1.62:125), offset_3sigma (-14 mV at tt:1.8:27), supply_current_ripple (-33.5 % at ff:1.98:-40), swing_tracking (-274 mV at ss:1.62:125), tail_current (-23.4 uA at ll:1.8:125)
- folded: fails extracted 33 line(s): clk_to_q_ss (-29.7 ps at ss:1.62:125), clk_to_q_tt (-79.2 ps at tt:1.8:27), diff_swing (-357 mV at ss:1.62:125), line_rejection (not measured at tt:1.8:27), offset_3sigma (-25.3 mV at tt:1.8:27), shift_register (-46 errors at ss:1.62:125), supply_current_ripple (not measured at tt:1.8:27), supply_voltage (not measured at tt:1.8:27), swing_tracking (-357 mV at ss:1.62:125), tail_current (-3.21 uA at ll:1.8:125), toggle_2ghz (-64 errors at ss:1.62:125)
- lvfolded: fails extracted 36 line(s): area_latch (-129 um2 at tt:1.8:27), clk_to_q_tt (-93.7 ps at tt:1.8:27), diff_swing (-357 mV at ss:1.62:125), line_rejection (not measured at tt:1.8:27), offset_3sigma (-24.8 mV at tt:1.8:27), shift_register (-57 errors at tt:1.8:27), supply_current_ripple (not measured at tt:1.8:27), supply_voltage (not measured at tt:1.8:27), swing_tracking (-357 mV at ss:1.62:125), tail_current (-1.05 uA at ll:1.8:125), toggle_2ghz (-64 errors at ss:1.62:125)
- boosted: fails extracted 19 line(s): clk_to_q_tt (-19.5 ps at tt:1.8:27), diff_swing (-1.73 mV at ff:1.62:125), line_rejection (not measured at ss:1.62:125), offset_3sigma (-15 mV at tt:1.8:27), shift_register (-4 errors at ss:1.62:125), supply_current_ripple (not measured at ss:1.62:125), tail_current (-18.4 uA at ll:1.8:125), toggle_2ghz (-64 errors at ss:1.62:125)

## Figures not yet met

78 entries in `specs/unmet.yaml`: 8 not built, 69 unmet, 1 out of reach (`dicml unmet` prints the list):

**Not built** (8):

- conventional bench toggle_sweep: the toggle-rate sweep of the winner's divide-by-2 (brief, phase 2): minimum clock amplitude against frequency per corner, f_max, f_min, self-oscillation, sine and pulse clock [issue 23]
- comparison_report column paper_45nm: the paper's published 45 nm power, delay and noise beside every topology's SKY130 figures (brief: 'appear only as a comparison column') [issue 22]
- dicml_cml2cmos circuit: the CML-to-CMOS converter (brief, phase 2): netlist, rows (duty cycle with mismatch, delay, current, load on the latch), the divider-to-logic bench [issue 28]
- dicml_cml2cmos layout: the converter's layout, DRC and LVS clean [issue 28]
- dicml_cml2cmos extracted: the converter's rows on its Magic R-C extracted netlist at every spec corner [issue 28]
- dicml_quad_div circuit: the quadrature divide-by-2/4 chain (brief, phase 2): netlist from the registry, rows (divides by 2 and 4, I/Q phase error with mismatch, duty cycle, current, ripple, start-up order), benches [issue 29]
- dicml_quad_div layout: the chain laid out whole as one macro, DRC and LVS clean [issue 30]
- dicml_quad_div extracted: every chain row on the whole macro's Magic R-C extracted netlist, phase error Monte Carlo included [issue 30]

**Unmet** (69):

- conventional tail_current (extracted): tt:1.8:27 98.657 uA, ss:1.62:125 99.436 uA, ff:1.98:-40 99.39 uA, tt:1.8:-40 98.898 uA, tt:1.8:125 99.222 uA, ss:1.8:-40 99.599 uA, ss:1.98:27 100.59 uA, ff:1.62:125 96.837 uA, ff:1.8:27 97.799 uA, ll:1.8:-40 115.6 uA, ll:1.8:125 118.38 uA; limit ≤95 uA; four tail units of the bias block's 25 µA (the unit every latch and both clock buffers share) and two keep-alive bleeds (~5.5 µA) put the latch at 97-101 µA over PVT, under 5 % from the brief's 100 µA (ours 95); at ll the replica holds the swing 8·IREF·RL with RL 10-16 % low, so the tail rises as 1/RL to 115-118 µA (hand.resistor_corner_current). Under 95 µA at ll needs at most 79-81 µA nominal with RL about 24 % longer (docs/spec-review.md); every such design measured (attempts) holds ll near 95 µA but puts clock-to-Q at 61.5-63.9 ps against 57 (brief 60): lower current, longer RL, slower output, and shrinking the clock and data pairs wins back only 4-6 ps [issue 27]; best 93.8 uA; 4 attempts; no bound
- conventional diff_swing (extracted): ss:1.62:125 83.109 mV, tt:1.8:125 50.114 mV, ff:1.62:125 57.666 mV, hh:1.8:125 353.26 mV, ll:1.8:125 250.62 mV; limit 357..437 mV; under the sine clock at 250 MHz both latches are partly transparent through each slow clock crossing, so the loop races through master and slave and the slave closes near balance; hot, the hold pair (gm·R 1.21 by hand at ss:1.62:125) regenerates too slowly and the extracted divider holds only 50-83 mV at 125 °C (ideal 10 ps clock: 345-362 mV there) [issue 23]; best 353.26 mV; 0 attempts; no bound
- conventional supply_current_ripple (extracted): tt:1.8:27 43.552 %, ss:1.62:125 39.009 %, ff:1.98:-40 47.709 %; limit ≤14.25 %; the tail node follows the higher clock gate less a V_GS and dips 93-110 mV at every crossing of the sine-like clock, both latches at once; the tail device's drain (13-17 fF) trades that charge with the loads: 2·C_T·ΔV_T·ω p-p per tail, 38-41 % of the mean for the two (dicml/hand.py, docs/spec-review.md); the track sources float 190-240 mV in hold and give it back at the next opening (ideal 10 ps clock: 13-14 %). Attempts (schematic entry) found no design that meets this row and clock-to-Q, swing and the shift register together [issue 15]; best 39.009 %; 0 attempts; no bound
- conventional line_rejection (extracted): tt:1.8:27 12.99 %, ss:1.62:125 35.763 %, ff:1.98:-40 9.0298 %; limit ≤4.75 %; the clock buffer on the same VDD moves the clock's common mode and the tail node with the square wave, but the tail current moves only 0.6-1.1 % between VDD ∓ 50 mV (op, dicml/hand.py); the swing at 2 GHz is not settled at ss:1.62:125 and its settling speed moves with VDD (schematic: 277-284 mV at 1.57 V against 320-330 mV at 1.67 V, static 365 mV), plus a dip at each supply edge (ideal ground-referenced clock: 1.6-4.6 %). Attempts: schematic entry [issue 15]; best 9.0298 %; 0 attempts; no bound
- conventional swing_tracking (extracted): ss:1.62:125 83.192 mV, hh:1.8:125 353.44 mV, ll:1.8:125 251.09 mV; limit 357..437 mV; the diff_swing race at the slow sine crossings (250 MHz): at ss:1.62:125 the extracted divider holds 83 mV; the bias block tracks RL as before (ideal clock: 345 mV) [issue 23]; best 353.44 mV; 0 attempts; no bound
- conventional tail_current (schematic): tt:1.8:27 98.508 uA, ss:1.62:125 99.386 uA, ff:1.98:-40 99.191 uA, tt:1.8:-40 98.715 uA, tt:1.8:125 99.145 uA, ss:1.8:-40 99.424 uA, ss:1.98:27 100.45 uA, ff:1.62:125 96.763 uA, ff:1.8:27 97.636 uA, ll:1.8:-40 115.43 uA, ll:1.8:125 118.28 uA; limit ≤95 uA; four tail units of the bias block's 25 µA (the unit every latch and both clock buffers share) and two keep-alive bleeds (~5.5 µA) put the latch at 97-101 µA over PVT, under 5 % from the brief's 100 µA (ours 95); at ll the replica holds the swing 8·IREF·RL with RL 10-16 % low, so the tail rises as 1/RL to 115-118 µA (hand.resistor_corner_current). Under 95 µA at ll needs at most 79-81 µA nominal with RL about 24 % longer (docs/spec-review.md); every such design measured (attempts: the extracted entry) holds ll near 95 µA but puts clock-to-Q at 61.5-63.9 ps against 57 (brief 60): lower current, longer RL, slower output, and shrinking the clock and data pairs wins back only 4-6 ps [issue 27]; best 96.763 uA; 0 attempts; no bound
- conventional diff_swing (schematic): ss:1.62:125 305.43 mV, tt:1.8:125 356.59 mV, ff:1.62:125 335.92 mV, hh:1.8:125 331.94 mV, ll:1.8:125 286.67 mV; limit 357..437 mV; the same race through both latches at the slow sine crossings: the slave closes at |Q-QB| ≈ 25 mV and regenerates to only 287-357 mV by mid-hold at 125 °C (ideal 10 ps clock: 347-350 mV at 1.62 V) [issue 23]; best 356.59 mV; 0 attempts; no bound
- conventional offset_3sigma (schematic): tt:1.8:27 37.163 mV; limit ≤20 mV; σ 12.27 mV, mean +0.36 mV on 200 runs (the full form; CI's 30 runs hold the 90 % upper bound, about 21 % higher in σ); the other view 11.33 mV on the same 200 seeds: the extracted Monte Carlo draws every device's own sample (tests/test_mismatch_draws.py), the earlier low 30-run extracted σ was that sample's. 20 mV at 3σ needs σ ≤ 6.7 mV: the 3.75/0.15 µm data pair (W·L 0.56 µm²) and the hold pair and loads give 12.3 mV; on the extracted view the trade is mapped (reports/offset_tradeoff.csv, make tradeoff) and bounded (hand.offset_speed_bound: ≥ 75.5 ps at 20 mV) [issue 27]; best 37.163 mV; 0 attempts; no bound
- conventional supply_current_ripple (schematic): tt:1.8:27 51.896 %, ss:1.62:125 43.173 %, ff:1.98:-40 58.314 %; limit ≤14.25 %; the tail node dips 93-110 mV at every clock crossing (op with the buffer's input held steered and balanced) and the tail device's drain (13-17 fF) trades C_T·ΔV_T with the loads: 2·C_T·ΔV_T·ω p-p per tail, 38-41 % of the divider's mean for the two tails (hand.tail_displacement_pp, tested against the transient); the track sources float 190-240 mV in hold and give that charge back at the next opening. A clamp that holds the tail up at the crossings meets the row but takes a share of the tail while the clock is steered (clock-to-Q); against a low-threshold clock pair it keeps clock-to-Q but both clock halves conduct at slow crossings (swing, shift register): docs/notes.md, issue 15 [issue 15]; best 6.078 %; 3 attempts; no bound
- conventional line_rejection (schematic): tt:1.8:27 10.093 %, ss:1.62:125 35.67 %, ff:1.98:-40 6.8701 %; limit ≤4.75 %; the tail current moves only 0.6-1.1 % between VDD ∓ 50 mV with the clock buffer and bias block on that VDD (op, dicml/hand.py): the static swing I·RL hardly moves. The 2 GHz swing is not settled at ss:1.62:125 and its settling speed moves with VDD (277-284 mV at 1.57 V against 320-330 mV at 1.67 V, static 365 mV), with a dip at each supply edge. A wider hold pair settles it (4.25/5/6/8 µm: 30/16/11/9.5 % at ss with attempt 2's clock) but loads Q/QB (clock-to-Q 52/58/65/75 ps) [issue 15]; best 6.8701 %; 3 attempts; no bound
- conventional swing_tracking (schematic): ss:1.62:125 305.94 mV, hh:1.8:125 332.13 mV, ll:1.8:125 287.17 mV; limit 357..437 mV; the diff_swing race at the slow sine crossings (250 MHz): 306 mV at ss:1.62:125 and 332 mV at hh:1.8:125, where the hold pair regenerates least [issue 23]; best 332.13 mV; 0 attempts; no bound
- boosted toggle_2ghz (extracted): ss:1.62:125 64 errors; limit ≤0 errors; under the sine-driven clock at ss:1.62:125 the extracted boosted divider does not divide at 2 GHz (every output period wrong; ideal 10 ps clock: 0): its track pair's ~70 µA cannot flip the outputs inside the transparent window the slow crossings leave (suspected) [issue 20]; best 64 errors; 0 attempts; no bound
- boosted clk_to_q_tt (extracted): tt:1.8:27 76.479 ps; limit ≤57 ps; in track only the main tail's ~70 µA flows (the boost adds current in hold), so the track pair slews the output more slowly than the conventional latch's 100 µA [issue 20]; best 76.479 ps; 0 attempts; no bound
- boosted offset_3sigma (extracted): tt:1.8:27 34.952 mV; limit ≤20 mV; σ 11.28 mV, mean -1.13 mV on 200 runs (the full form; CI's 30 runs hold the 90 % upper bound, about 21 % higher in σ); the other view 11.61 mV on the same 200 seeds: the extracted Monte Carlo draws every device's own sample (tests/test_mismatch_draws.py), the earlier low 30-run extracted σ was that sample's. 20 mV at 3σ needs σ ≤ 6.7 mV: the 4.0/0.15 µm data pair (W·L 0.6 µm²) and the hold pair and loads give 11.3 mV (issue 27 maps the offset/clock-to-Q trade of the conventional latch only: reports/offset_tradeoff.csv) [issue 20]; best 34.952 mV; 0 attempts; no bound
- boosted supply_current_ripple (extracted): tt:1.8:27 39.301 %, ss:1.62:125 not measured, ff:1.98:-40 42.976 %; limit ≤14.25 %; the boost current switches on and off with the clock, so the VDD current steps at every edge by design (p-p 52 µA on a 187 µA mean at tt, extracted) [issue 20]; best 39.301 %; 0 attempts; no bound
- boosted line_rejection (extracted): tt:1.8:27 17.042 %, ss:1.62:125 not measured, ff:1.98:-40 9.2368 %; limit ≤4.75 %; the clock buffer on the same VDD moves the clock's common mode with the square wave; the stacked clock pair and clocked boost tail pass it into the current: 9.2-17 % (at ss:1.62:125 the divider does not toggle, no valid figure; ideal clock 11.1 % there) [issue 20]; best 9.2368 %; 0 attempts; no bound
- boosted shift_register (extracted): ss:1.62:125 4 errors; limit ≤0 errors; 2-4 wrong bits (short and full form) at ss:1.62:125 under the real clock: the same marginal 2 GHz operation as toggle_2ghz there (suspected) [issue 20]; best 4 errors; 0 attempts; no bound
- boosted clk_to_q_tt (schematic): tt:1.8:27 62.642 ps; limit ≤57 ps; in track only the main tail's ~70 µA flows (the boost adds current in hold), so the track pair slews the output more slowly than the conventional latch's 100 µA [issue 20]; best 62.642 ps; 0 attempts; no bound
- boosted offset_3sigma (schematic): tt:1.8:27 35.174 mV; limit ≤20 mV; σ 11.61 mV, mean +0.34 mV on 200 runs (the full form; CI's 30 runs hold the 90 % upper bound, about 21 % higher in σ); the other view 11.28 mV on the same 200 seeds: the extracted Monte Carlo draws every device's own sample (tests/test_mismatch_draws.py), the earlier low 30-run extracted σ was that sample's. 20 mV at 3σ needs σ ≤ 6.7 mV: the 4.0/0.15 µm data pair (W·L 0.6 µm²) and the hold pair and loads give 11.6 mV (issue 27 maps the offset/clock-to-Q trade of the conventional latch only: reports/offset_tradeoff.csv) [issue 20]; best 35.174 mV; 0 attempts; no bound
- boosted supply_current_ripple (schematic): tt:1.8:27 55.32 %, ss:1.62:125 47.675 %, ff:1.98:-40 61.746 %; limit ≤14.25 %; the boost current switches on and off with the clock, so the VDD current steps at every edge by design (p-p 52 µA on a 187 µA mean at tt, extracted) [issue 20]; best 47.675 %; 0 attempts; no bound
- boosted line_rejection (schematic): tt:1.8:27 10.692 %, ss:1.62:125 33.7 %, ff:1.98:-40 5.8094 %; limit ≤4.75 %; the clock buffer on the same VDD moves the clock's common mode with the square wave; the stacked clock pair and clocked boost tail pass it into the current: 5.8-33.7 % (ideal ground-referenced clock: 7.3 % at ss:1.62:125) [issue 20]; best 5.8094 %; 0 attempts; no bound
- folded supply_voltage (extracted): tt:1.8:27 not measured; limit 1.62..1.98 V; no working supply: the divide-by-2 fails the 2 GHz toggle test already at 1.80 V at tt, so the search finds none [issue 21]; best not measured; 0 attempts; no bound
- folded diff_swing (extracted): tt:1.8:27 120.4 mV, ss:1.62:125 0 mV, tt:1.8:-40 218.91 mV, tt:1.8:125 0 mV, ss:1.8:-40 91.46 mV, ss:1.98:27 130.83 mV, ff:1.62:125 0 mV, ff:1.8:27 190.51 mV, hh:1.8:-40 235.78 mV, hh:1.8:125 0 mV, ll:1.8:-40 161.02 mV, ll:1.8:125 0 mV; limit 357..437 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing [issue 21]; best 235.78 mV; 0 attempts; no bound
- folded toggle_2ghz (extracted): ss:1.62:125 64 errors, tt:1.8:27 64 errors; limit ≤0 errors; the hold pair barely regenerates (gm·R 0.99 at ss, 1.29 at tt by hand) behind the mirror pole: the divide-by-2 loses its state at 2 GHz at tt and ss [issue 21]; best 64 errors; 0 attempts; no bound
- folded clk_to_q_tt (extracted): tt:1.8:27 136.18 ps; limit ≤57 ps; RL 4.6 kΩ (twice the conventional's, for the swing at the folded Iss) and the mirror pole in the clock path: the output settles twice as slowly [issue 21]; best 136.18 ps; 0 attempts; no bound
- folded clk_to_q_ss (extracted): ss:1.62:125 115.18 ps; limit ≤85.5 ps; RL 4.6 kΩ (twice the conventional's, for the swing at the folded Iss) and the mirror pole in the clock path: the output settles twice as slowly [issue 21]; best 115.18 ps; 0 attempts; no bound
- folded offset_3sigma (extracted): tt:1.8:27 45.318 mV; limit ≤20 mV; σ 14.68 mV, mean -1.28 mV on 200 runs (the full form; CI's 30 runs hold the 90 % upper bound, about 21 % higher in σ); the other view 14.84 mV on the same 200 seeds: the extracted Monte Carlo draws every device's own sample (tests/test_mismatch_draws.py), the earlier low 30-run extracted σ was that sample's. 20 mV at 3σ needs σ ≤ 6.7 mV: the 2.0/0.15 µm data pair (W·L 0.3 µm²) and the hold pair and loads give 14.7 mV (issue 27 maps the offset/clock-to-Q trade of the conventional latch only: reports/offset_tradeoff.csv) [issue 21]; best 45.318 mV; 0 attempts; no bound
- folded supply_current_ripple (extracted): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 33.006 %; limit ≤14.25 %; not measured at tt/ss because the divider does not toggle (figure invalid: would be 55/46 %); at ff the clock steers current through mirrors, so the load current is handed over late at every edge (suspected) [issue 21]; best 33.006 %; 0 attempts; no bound
- folded line_rejection (extracted): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 35.639 %; limit ≤4.75 %; not measured at tt/ss because the divider does not toggle; at ff the swing follows VDD through the pfet tail and mirrors (suspected) [issue 21]; best 35.639 %; 0 attempts; no bound
- folded swing_tracking (extracted): tt:1.8:27 120.4 mV, ss:1.62:125 0 mV, hh:1.8:-40 235.78 mV, hh:1.8:125 0 mV, ll:1.8:-40 161.02 mV, ll:1.8:125 0 mV; limit 357..437 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing [issue 21]; best 235.78 mV; 0 attempts; no bound
- folded shift_register (extracted): tt:1.8:27 45 errors, ss:1.62:125 46 errors; limit ≤0 errors; the latches do not hold their state at 2 GHz (toggle_2ghz fails at tt and ss) [issue 21]; best 45 errors; 0 attempts; no bound
- folded supply_voltage (schematic): tt:1.8:27 not measured; limit 1.62..1.98 V; no working supply: the divide-by-2 fails the 2 GHz toggle test already at 1.80 V at tt, so the search finds none [issue 21]; best not measured; 0 attempts; no bound
- folded diff_swing (schematic): tt:1.8:27 58.838 mV, ss:1.62:125 0 mV, tt:1.8:-40 236.92 mV, tt:1.8:125 0.2154 mV, ss:1.8:-40 100.58 mV, ss:1.98:27 10.458 mV, ff:1.62:125 0 mV, ff:1.8:27 291.34 mV, hh:1.8:-40 253.04 mV, hh:1.8:125 16.473 mV, ll:1.8:-40 84.616 mV, ll:1.8:125 0 mV; limit 357..437 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing [issue 21]; best 291.34 mV; 0 attempts; no bound
- folded toggle_2ghz (schematic): ss:1.62:125 64 errors, tt:1.8:27 64 errors; limit ≤0 errors; the hold pair barely regenerates (gm·R 0.99 at ss, 1.29 at tt by hand) behind the mirror pole: the divide-by-2 loses its state at 2 GHz at tt and ss [issue 21]; best 64 errors; 0 attempts; no bound
- folded clk_to_q_tt (schematic): tt:1.8:27 96.631 ps; limit ≤57 ps; RL 4.6 kΩ (twice the conventional's, for the swing at the folded Iss) and the mirror pole in the clock path: the output settles twice as slowly [issue 21]; best 96.631 ps; 0 attempts; no bound
- folded offset_3sigma (schematic): tt:1.8:27 45.669 mV; limit ≤20 mV; σ 14.84 mV, mean -1.16 mV on 200 runs (the full form; CI's 30 runs hold the 90 % upper bound, about 21 % higher in σ); the other view 14.68 mV on the same 200 seeds: the extracted Monte Carlo draws every device's own sample (tests/test_mismatch_draws.py), the earlier low 30-run extracted σ was that sample's. 20 mV at 3σ needs σ ≤ 6.7 mV: the 2.0/0.15 µm data pair (W·L 0.3 µm²) and the hold pair and loads give 14.8 mV (issue 27 maps the offset/clock-to-Q trade of the conventional latch only: reports/offset_tradeoff.csv) [issue 21]; best 45.669 mV; 0 attempts; no bound
- folded supply_current_ripple (schematic): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 47.376 %; limit ≤14.25 %; not measured at tt/ss because the divider does not toggle (figure invalid: would be 55/46 %); at ff the clock steers current through mirrors, so the load current is handed over late at every edge (suspected) [issue 21]; best 47.376 %; 0 attempts; no bound
- folded line_rejection (schematic): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 23.25 %; limit ≤4.75 %; not measured at tt/ss because the divider does not toggle; at ff the swing follows VDD through the pfet tail and mirrors (suspected) [issue 21]; best 23.25 %; 0 attempts; no bound
- folded swing_tracking (schematic): tt:1.8:27 58.838 mV, ss:1.62:125 0 mV, hh:1.8:-40 253.04 mV, hh:1.8:125 16.473 mV, ll:1.8:-40 84.616 mV, ll:1.8:125 0 mV; limit 357..437 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing [issue 21]; best 253.04 mV; 0 attempts; no bound
- folded shift_register (schematic): tt:1.8:27 33 errors, ss:1.62:125 41 errors; limit ≤0 errors; the latches do not hold their state at 2 GHz (toggle_2ghz fails at tt and ss) [issue 21]; best 33 errors; 0 attempts; no bound
- lvfolded supply_voltage (extracted): tt:1.8:27 not measured; limit 1.62..1.98 V; no working supply: the divide-by-2 fails the 2 GHz toggle test already at 1.80 V at tt, so the search finds none [issue 22]; best not measured; 0 attempts; no bound
- lvfolded diff_swing (extracted): tt:1.8:27 22.814 mV, ss:1.62:125 0 mV, ff:1.98:-40 282.8 mV, tt:1.8:-40 155.33 mV, tt:1.8:125 0 mV, ss:1.8:-40 66.175 mV, ss:1.98:27 1.4615 mV, ff:1.62:125 0 mV, ff:1.8:27 43.228 mV, hh:1.8:-40 175.88 mV, hh:1.8:125 0 mV, ll:1.8:-40 97.43 mV, ll:1.8:125 0 mV; limit 357..437 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing; the equalisers take more headroom (0 mV at tt:1.8:125 too; suspected) [issue 22]; best 282.8 mV; 0 attempts; no bound
- lvfolded toggle_2ghz (extracted): ss:1.62:125 64 errors, tt:1.8:27 64 errors, ff:1.98:-40 64 errors; limit ≤0 errors; the hold pair barely regenerates (gm·R 0.98 at ss, 1.25 at tt by hand) behind the stacked mirror's pole: the divide-by-2 loses its state at 2 GHz at every corner [issue 22]; best 64 errors; 0 attempts; no bound
- lvfolded clk_to_q_tt (extracted): tt:1.8:27 150.68 ps; limit ≤57 ps; RL 4.6 kΩ and the stacked mirror's pole in the clock path: the output settles more than twice as slowly as the conventional latch's [issue 22]; best 150.68 ps; 0 attempts; no bound
- lvfolded offset_3sigma (extracted): tt:1.8:27 44.817 mV; limit ≤20 mV; σ 14.85 mV, mean -0.27 mV on 200 runs (the full form; CI's 30 runs hold the 90 % upper bound, about 21 % higher in σ); the other view 14.84 mV on the same 200 seeds: the extracted Monte Carlo draws every device's own sample (tests/test_mismatch_draws.py), the earlier low 30-run extracted σ was that sample's. 20 mV at 3σ needs σ ≤ 6.7 mV: the 2.0/0.15 µm data pair (W·L 0.3 µm²) and the hold pair and loads give 14.8 mV (issue 27 maps the offset/clock-to-Q trade of the conventional latch only: reports/offset_tradeoff.csv) [issue 22]; best 44.817 mV; 0 attempts; no bound
- lvfolded supply_current_ripple (extracted): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 not measured; limit ≤14.25 %; not measured: the divider does not toggle at any check corner, so the figure is invalid [issue 22]; best not measured; 0 attempts; no bound
- lvfolded line_rejection (extracted): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 not measured; limit ≤4.75 %; not measured: the divider does not toggle at any check corner, so the figure is invalid [issue 22]; best not measured; 0 attempts; no bound
- lvfolded swing_tracking (extracted): tt:1.8:27 22.816 mV, ss:1.62:125 0 mV, ff:1.98:-40 282.8 mV, hh:1.8:-40 175.88 mV, hh:1.8:125 0 mV, ll:1.8:-40 97.433 mV, ll:1.8:125 0 mV; limit 357..437 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing; the equalisers take more headroom (0 mV at tt:1.8:125 too; suspected) [issue 22]; best 282.8 mV; 0 attempts; no bound
- lvfolded shift_register (extracted): tt:1.8:27 57 errors, ss:1.62:125 45 errors; limit ≤0 errors; the latches do not hold their state at 2 GHz (toggle_2ghz fails at every corner) [issue 22]; best 45 errors; 0 attempts; no bound
- lvfolded supply_voltage (schematic): tt:1.8:27 not measured; limit 1.62..1.98 V; no working supply: the divide-by-2 fails the 2 GHz toggle test already at 1.80 V at tt, so the search finds none [issue 22]; best not measured; 0 attempts; no bound
- lvfolded diff_swing (schematic): tt:1.8:27 0.0002 mV, ss:1.62:125 0 mV, ff:1.98:-40 295.18 mV, tt:1.8:-40 199.72 mV, tt:1.8:125 0 mV, ss:1.8:-40 89.736 mV, ss:1.98:27 0.2853 mV, ff:1.62:125 0 mV, ff:1.8:27 70.988 mV, hh:1.8:-40 220.09 mV, hh:1.8:125 0 mV, ll:1.8:-40 64.576 mV, ll:1.8:125 0 mV; limit 357..437 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing; the equalisers take more headroom (0 mV at tt:1.8:125 too; suspected) [issue 22]; best 295.18 mV; 0 attempts; no bound
- lvfolded toggle_2ghz (schematic): ss:1.62:125 64 errors, tt:1.8:27 64 errors, ff:1.98:-40 64 errors; limit ≤0 errors; the hold pair barely regenerates (gm·R 0.98 at ss, 1.25 at tt by hand) behind the stacked mirror's pole: the divide-by-2 loses its state at 2 GHz at every corner [issue 22]; best 64 errors; 0 attempts; no bound
- lvfolded clk_to_q_tt (schematic): tt:1.8:27 126.31 ps; limit ≤57 ps; RL 4.6 kΩ and the stacked mirror's pole in the clock path: the output settles more than twice as slowly as the conventional latch's [issue 22]; best 126.31 ps; 0 attempts; no bound
- lvfolded offset_3sigma (schematic): tt:1.8:27 45.678 mV; limit ≤20 mV; σ 14.84 mV, mean -1.17 mV on 200 runs (the full form; CI's 30 runs hold the 90 % upper bound, about 21 % higher in σ); the other view 14.85 mV on the same 200 seeds: the extracted Monte Carlo draws every device's own sample (tests/test_mismatch_draws.py), the earlier low 30-run extracted σ was that sample's. 20 mV at 3σ needs σ ≤ 6.7 mV: the 2.0/0.15 µm data pair (W·L 0.3 µm²) and the hold pair and loads give 14.8 mV (issue 27 maps the offset/clock-to-Q trade of the conventional latch only: reports/offset_tradeoff.csv) [issue 22]; best 45.678 mV; 0 attempts; no bound
- lvfolded supply_current_ripple (schematic): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 not measured; limit ≤14.25 %; not measured: the divider does not toggle at any check corner, so the figure is invalid [issue 22]; best not measured; 0 attempts; no bound
- lvfolded line_rejection (schematic): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 not measured; limit ≤4.75 %; not measured: the divider does not toggle at any check corner, so the figure is invalid [issue 22]; best not measured; 0 attempts; no bound
- lvfolded swing_tracking (schematic): tt:1.8:27 0.0004 mV, ss:1.62:125 0 mV, ff:1.98:-40 295.18 mV, hh:1.8:-40 220.09 mV, hh:1.8:125 0 mV, ll:1.8:-40 64.576 mV, ll:1.8:125 0 mV; limit 357..437 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing; the equalisers take more headroom (0 mV at tt:1.8:125 too; suspected) [issue 22]; best 295.18 mV; 0 attempts; no bound
- lvfolded shift_register (schematic): tt:1.8:27 49 errors, ss:1.62:125 66 errors; limit ≤0 errors; the latches do not hold their state at 2 GHz (toggle_2ghz fails at every corner) [issue 22]; best 49 errors; 0 attempts; no bound
- lvfolded area_latch (layout): tt:1.8:27 509.48 um2; limit ≤380 um2; 21 devices (equalisers, stacked mirror and tail devices) each in its own diffusion; stacks do not share diffusion yet [issue 22]; best 509.48 um2; 0 attempts; no bound
- boosted tail_current (schematic): ss:1.62:125 95.826 uA, ss:1.8:-40 96.097 uA, ss:1.98:27 96.857 uA, ll:1.8:-40 111.06 uA, ll:1.8:125 113.3 uA; limit ≤95 uA; the mirror's 71 µA and the clocked boost's current sum to 95-97 µA at the ss and cold corners, under 5 % from the brief's 100 µA (ours 95); at ll the replica holds the swing as RL's sheet moves, RL about 15 % low, and the tail rises to 111-114 µA (IREF = V_BG/R) [issue 20]; best 95.826 uA; 0 attempts; no bound
- boosted tail_current (extracted): ss:1.62:125 95.894 uA, ff:1.98:-40 95.11 uA, tt:1.8:-40 95.13 uA, tt:1.8:125 95.03 uA, ss:1.8:-40 96.244 uA, ss:1.98:27 96.984 uA, ll:1.8:-40 111.21 uA, ll:1.8:125 113.4 uA; limit ≤95 uA; the mirror's 71 µA and the clocked boost's current sum to 95-97 µA at the ss and cold corners, under 5 % from the brief's 100 µA (ours 95); at ll the replica holds the swing as RL's sheet moves, RL about 15 % low, and the tail rises to 111-114 µA (IREF = V_BG/R) [issue 20]; best 95.03 uA; 0 attempts; no bound
- folded tail_current (schematic): ll:1.8:125 98.174 uA; limit ≤95 uA; the replica holds the swing as RL's sheet moves: at ll:1.8:125 RL is about 10 % low and the folded latch's tail (its mirror and clocked sources) rises to 98 µA, over the 5 %-margin 95 µA (brief 100 µA) [issue 21]; best 98.174 uA; 0 attempts; no bound
- folded clk_to_q_ss (schematic): ss:1.62:125 86.879 ps; limit ≤85.5 ps; RL 4.6 kΩ (twice the conventional's, for the swing at the folded Iss) and the mirror pole in the clock path: 86.9 ps at ss:1.62:125 on the schematic, inside the brief's 90 ps but not its 5 % margin (85.5 ps); the extracted view is at 115 ps [issue 21]; best 86.879 ps; 0 attempts; no bound
- lvfolded tail_current (schematic): ll:1.8:125 96.028 uA; limit ≤95 uA; the replica holds the swing as RL's sheet moves: at ll:1.8:125 RL is about 10 % low and the low-voltage folded latch's tail rises to 96 µA, over the 5 %-margin 95 µA (brief 100 µA) [issue 22]; best 96.028 uA; 0 attempts; no bound
- boosted diff_swing (schematic): ff:1.62:125 342.27 mV; limit 357..437 mV; at ff:1.62:125 the boosted latch's hold swing is 342-355 mV: the clocked boost's extra tail current is off in hold, and at 1.62 V and 125 °C the hold pair steers its current incompletely; inside the brief's 340 mV but not its 5 % margin (357 mV) [issue 20]; best 342.27 mV; 0 attempts; no bound
- conventional clk_to_q_tt (extracted): tt:1.8:27 57.367 ps; limit ≤57 ps; 57.4 ps at tt on the extracted view: the brief's 60 ps is met, its 5 % margin (57 ps) is not, by 0.4 ps. The output time constant RL·C_out with RL 2.34 kΩ and 16-18 fF on Q/QB (the next latch's data pair, the hold pair's drains and gates, 3.5 fF of wiring) and the clock pair's commutation under the sine-driven buffer. Faster points of make tradeoff lose the swing (attempts); a lower tail current for ll makes it slower (the tail_current entry's attempts) [issue 27]; best 49.19 ps; 3 attempts; no bound
- folded tail_current (extracted): ll:1.8:125 98.215 uA; limit ≤95 uA; the replica holds the swing as RL's sheet moves: at ll:1.8:125 RL is about 10 % low and the folded latch's tail (its mirror and clocked sources) rises to 98 µA, over the 5 %-margin 95 µA (brief 100 µA) [issue 21]; best 98.215 uA; 0 attempts; no bound
- lvfolded tail_current (extracted): ll:1.8:125 96.048 uA; limit ≤95 uA; the replica holds the swing as RL's sheet moves: at ll:1.8:125 RL is about 10 % low and the low-voltage folded latch's tail rises to 96 µA, over the 5 %-margin 95 µA (brief 100 µA) [issue 22]; best 96.048 uA; 0 attempts; no bound
- boosted diff_swing (extracted): ff:1.62:125 355.27 mV; limit 357..437 mV; at ff:1.62:125 the boosted latch's hold swing is 342-355 mV: the clocked boost's extra tail current is off in hold, and at 1.62 V and 125 °C the hold pair steers its current incompletely; inside the brief's 340 mV but not its 5 % margin (357 mV) [issue 20]; best 355.27 mV; 0 attempts; no bound

**Out of reach (bound stands)** (1):

- conventional offset_3sigma (extracted): tt:1.8:27 34.004 mV; limit ≤20 mV; σ 11.33 mV, mean +0.02 mV on 200 runs (the full form; CI's 30 runs hold the 90 % upper bound, about 21 % higher in σ); the other view 12.27 mV on the same 200 seeds: the extracted Monte Carlo draws every device's own sample (tests/test_mismatch_draws.py), the earlier low 30-run extracted σ was that sample's. 20 mV at 3σ needs σ ≤ 6.7 mV: the 3.75/0.15 µm data pair (W·L 0.56 µm²) and the hold pair and loads give 11.3 mV (the data pair alone trades 34.0 mV at 57.4 ps against 20.2 mV at 77.2 ps: reports/offset_tradeoff.csv, make tradeoff) [issue 27]; best 34 mV; 4 attempts; bound stands (offset_speed_bound: 3σ + |mean| ≤ 20 mV needs σ ≤ 6.67 mV; the data pair sets σ = A(L)/sqrt(W·L) with A ≥ 8.35 mV·µm at L 0.15 and ≥ 6.41 mV·µm at L 0.3 (extracted, 200 runs each), so W ≥ 10.5 µm at L 0.15 or ≥ 3.08 µm at L 0.3; along the measured clock-to-Q lines (≥ 3.5 and ≥ 2.4 ps per µm of W, at hold 4.25 µm: hold 3.0 µm loses the swing, 0 mV at ss:1.62:125 and ll:1.8:125 on the schematic) that is ≥ 84.5 and ≥ 75.5 ps at tt against 60 ps, and 0.3 µm already costs 19.8 ps over 0.15 µm at the same W; best under 60 ps: the committed 34.0 mV at 57.4 ps)

## Corners measured

How many of the corners the spec lists for each row each view measured (a row not measured at a
corner is a failing line, and must be in the list above).

| block | figure | spec corners | measured, schematic | measured, extracted |
|---|---|---|---|---|
| conventional | supply_voltage | 1 | 1/1 | 1/1 |
| conventional | tail_current | 13 | 13/13 | 13/13 |
| conventional | diff_swing | 13 | 13/13 | 13/13 |
| conventional | toggle_2ghz | 3 | 3/3 | 3/3 |
| conventional | clk_to_q_tt | 1 | 1/1 | 1/1 |
| conventional | clk_to_q_ss | 1 | 1/1 | 1/1 |
| conventional | offset_3sigma | 1 | 1/1 | 1/1 |
| conventional | supply_current_ripple | 3 | 3/3 | 3/3 |
| conventional | line_rejection | 3 | 3/3 | 3/3 |
| conventional | area_latch | 1 | 1/1 | 1/1 |
| conventional | swing_tracking | 7 | 7/7 | 7/7 |
| conventional | shift_register | 2 | 2/2 | 2/2 |
| folded | supply_voltage | 1 | 0/1 | 0/1 |
| folded | tail_current | 13 | 13/13 | 13/13 |
| folded | diff_swing | 13 | 13/13 | 13/13 |
| folded | toggle_2ghz | 3 | 3/3 | 3/3 |
| folded | clk_to_q_tt | 1 | 1/1 | 1/1 |
| folded | clk_to_q_ss | 1 | 1/1 | 1/1 |
| folded | offset_3sigma | 1 | 1/1 | 1/1 |
| folded | supply_current_ripple | 3 | 1/3 (not: tt:1.8:27, ss:1.62:125) | 1/3 (not: tt:1.8:27, ss:1.62:125) |
| folded | line_rejection | 3 | 1/3 (not: tt:1.8:27, ss:1.62:125) | 1/3 (not: tt:1.8:27, ss:1.62:125) |
| folded | area_latch | 1 | 1/1 | 1/1 |
| folded | swing_tracking | 7 | 7/7 | 7/7 |
| folded | shift_register | 2 | 2/2 | 2/2 |
| lvfolded | supply_voltage | 1 | 0/1 | 0/1 |
| lvfolded | tail_current | 13 | 13/13 | 13/13 |
| lvfolded | diff_swing | 13 | 13/13 | 13/13 |
| lvfolded | toggle_2ghz | 3 | 3/3 | 3/3 |
| lvfolded | clk_to_q_tt | 1 | 1/1 | 1/1 |
| lvfolded | clk_to_q_ss | 1 | 1/1 | 1/1 |
| lvfolded | offset_3sigma | 1 | 1/1 | 1/1 |
| lvfolded | supply_current_ripple | 3 | 0/3 | 0/3 |
| lvfolded | line_rejection | 3 | 0/3 | 0/3 |
| lvfolded | area_latch | 1 | 1/1 | 1/1 |
| lvfolded | swing_tracking | 7 | 7/7 | 7/7 |
| lvfolded | shift_register | 2 | 2/2 | 2/2 |
| boosted | supply_voltage | 1 | 1/1 | 1/1 |
| boosted | tail_current | 13 | 13/13 | 13/13 |
| boosted | diff_swing | 13 | 13/13 | 13/13 |
| boosted | toggle_2ghz | 3 | 3/3 | 3/3 |
| boosted | clk_to_q_tt | 1 | 1/1 | 1/1 |
| boosted | clk_to_q_ss | 1 | 1/1 | 1/1 |
| boosted | offset_3sigma | 1 | 1/1 | 1/1 |
| boosted | supply_current_ripple | 3 | 3/3 | 2/3 (not: ss:1.62:125) |
| boosted | line_rejection | 3 | 3/3 | 2/3 (not: ss:1.62:125) |
| boosted | area_latch | 1 | 1/1 | 1/1 |
| boosted | swing_tracking | 7 | 7/7 | 7/7 |
| boosted | shift_register | 2 | 2/2 | 2/2 |
| dicml_bias | bias_psrr | 3 | 3/3 | 3/3 |
| dicml_bias | area_bias | 1 | 1/1 | 1/1 |
| dicml_bias | bias_phase_margin | 3 | 3/3 | 3/3 |
| dicml_bias | bias_startup | 3 | 3/3 | 3/3 |
| dicml_bias | tail_matching | 1 | 1/1 | 1/1 |
| dicml_bias | iref_compliance | 12 | 12/12 | 12/12 |

## Figures

| topology | figure | our limit | brief's figure | corner | schematic | ideal bias | ideal clock | extracted | ideal clock, extracted | degradation | result | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| conventional | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:27 | 400.9 mV | — | 394.6 | 401.1 | 394.3 | +0.0 % | PASS | hold levels +201/-200 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | tt:1.8:27 | 98.51 uA | — | 98.07 | 98.66 | 98.05 | +0.2 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | ss:1.62:125 | 305.4 mV | — | 347 | 83.11 | 344.7 | -72.8 % | FAIL | hold levels +153/-152 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | ss:1.62:125 | 99.39 uA | — | 99.12 | 99.44 | 99.1 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | ff:1.98:-40 | 428.9 mV | — | 421.4 | 430.2 | 421.5 | +0.3 % | PASS | hold levels +214/-215 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | ff:1.98:-40 | 99.19 uA | — | 98.53 | 99.39 | 98.52 | +0.2 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:-40 | 417.3 mV | — | 409.8 | 418.2 | 409.8 | +0.2 % | PASS | hold levels +209/-209 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | tt:1.8:-40 | 98.72 uA | — | 98.1 | 98.9 | 98.08 | +0.2 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:125 | 356.6 mV | — | 363.4 | 50.11 | 362 | -85.9 % | FAIL | hold levels +179/-178 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | tt:1.8:125 | 99.15 uA | — | 98.91 | 99.22 | 98.89 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | ss:1.8:-40 | 411.1 mV | — | 403.6 | 411.7 | 403.4 | +0.1 % | PASS | hold levels +206/-205 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | ss:1.8:-40 | 99.42 uA | — | 98.84 | 99.6 | 98.83 | +0.2 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | ss:1.98:27 | 399.7 mV | — | 394 | 397.9 | 393.4 | -0.5 % | PASS | hold levels +200/-200 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | ss:1.98:27 | 100.5 uA | — | 100.1 | 100.6 | 100.1 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | ff:1.62:125 | 335.9 mV | — | 349.9 | 57.67 | 348.6 | -82.8 % | FAIL | hold levels +168/-168 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | ff:1.62:125 | 96.76 uA | — | 96.45 | 96.84 | 96.43 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | ff:1.8:27 | 406.6 mV | — | 400 | 408 | 399.9 | +0.3 % | PASS | hold levels +203/-203 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | ff:1.8:27 | 97.64 uA | — | 97.15 | 97.8 | 97.14 | +0.2 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | hh:1.8:-40 | 421.3 mV | — | 413.1 | 422.1 | 413 | +0.2 % | PASS | hold levels +211/-211 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | hh:1.8:-40 | 86.89 uA | — | 86.22 | 87.07 | 86.22 | +0.2 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | hh:1.8:125 | 331.9 mV | — | 368.9 | 353.3 | 366.9 | +6.4 % | FAIL | hold levels +166/-166 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | hh:1.8:125 | 86.1 uA | — | 85.78 | 86.22 | 85.77 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | ll:1.8:-40 | 411.5 mV | — | 404.6 | 412.3 | 404.7 | +0.2 % | PASS | hold levels +206/-206 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | ll:1.8:-40 | 115.4 uA | — | 114.9 | 115.6 | 114.9 | +0.2 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | diff_swing | 357..437 mV | 340..460 mV | ll:1.8:125 | 286.7 mV | — | 354.3 | 250.6 | 353.2 | -12.6 % | FAIL | hold levels +144/-143 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | tail_current | ≤95 uA | ≤100 uA | ll:1.8:125 | 118.3 uA | — | 118.2 | 118.4 | 118.2 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 0 errors | — | 0 | 0 | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 0 errors | — | 0 | 0 | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | — | 0 | 0 | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | clk_to_q_tt | ≤57 ps | ≤60 ps | tt:1.8:27 | 44.73 ps | — | 46.85 | 57.37 | 59.24 | +28.2 % | FAIL | rise 44.7 ps, fall 44.7 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | clk_to_q_tt.rise | (info) | - | tt:1.8:27 | 44.73  | — | 46.85 | 57.3 | 59.12 | +28.1 % | PASS | Q rising: worst of 2 edges, ps  |
| conventional | clk_to_q_tt.fall | (info) | - | tt:1.8:27 | 44.73  | — | 46.85 | 57.37 | 59.24 | +28.2 % | PASS | Q falling: worst of 2 edges, ps  |
| conventional | clk_to_q_ss | ≤85.5 ps | ≤90 ps | ss:1.62:125 | 47.54 ps | — | 50.97 | 61.59 | 63.85 | +29.5 % | PASS | rise 47.5 ps, fall 47.5 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | clk_to_q_ss.rise | (info) | - | ss:1.62:125 | 47.48  | — | 50.97 | 61.38 | 63.68 | +29.3 % | PASS | Q rising: worst of 2 edges, ps  |
| conventional | clk_to_q_ss.fall | (info) | - | ss:1.62:125 | 47.54  | — | 50.97 | 61.59 | 63.85 | +29.5 % | PASS | Q falling: worst of 2 edges, ps  |
| conventional | offset_3sigma | ≤20 mV | ≤20 mV | tt:1.8:27 | 37.16 mV | — | 38.18 | 34 | 37.45 | -8.5 % | FAIL | mismatch MC (tt_mm) N=200 seeds 100..299: mean +0.36 mV, sigma 12.27 mV; figure: 3sigma+|mean|; static track-mode DC sweep; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | offset_3sigma.mean | (info) | - | tt:1.8:27 | 0.3581  | — | -0.4922 | 0.01942 | 0.6335 | -94.6 % | PASS | N=200 seeds 100..299  |
| conventional | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 12.27  | — | 12.56 | 11.33 | 12.27 | -7.7 % | PASS | N=200 seeds 100..299  |
| conventional | offset_3sigma.sigma_upper | (info) | - | tt:1.8:27 | 13.12  | — | 13.44 | 12.12 | 13.13 | -7.7 % | PASS | one-sided 90% upper bound of sigma, chi-square, N=200  |
| conventional | offset_3sigma.point | (info) | - | tt:1.8:27 | 37.16  | — | 38.18 | 34 | 37.45 | -8.5 % | PASS | 3sigma+|mean| of the N=200 sample  |
| conventional | offset_3sigma.decision | (info) | - | tt:1.8:27 | 135.1  | — | 132.5 | 106.2 | 132 | -21.4 % | PASS | track-to-hold decision offset, N=30: mean +2.75 mV, sigma 36.42 mV (bisection over +-100 mV, 10 steps)  |
| conventional | supply_current_ripple | ≤14.25 % | ≤15 % | tt:1.8:27 | 51.9 % | — | 16.76 | 43.55 | 13.99 | -16.1 % | FAIL | 2 GHz div-2, mean 197.3 uA, p-p 102.4 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf, own supply  |
| conventional | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 1.93e+06  | — | 2.762e+06 | 1.402e+06 | 2.148e+06 | -27.4 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple.bias_block_ua | (info) | - | tt:1.8:27 | 179.9  | — | 179.8 | 179.9 | 179.8 | +0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| conventional | supply_current_ripple.clock_buffer_ua | (info) | - | tt:1.8:27 | 94.61  | — | — | 94.81 | — | +0.2 % | PASS | dicml_clkbuf supply current (own supply), mean uA; p-p 25.9 uA (27.4 %) over the same window; not in the ripple  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple | (reference) | - | tt:1.8:27 | 235 % | — | 335.2 | 235 | 335.2 | +0.0 % | PASS | reference: 2x dlxtp_1 + inv_1, VCO sine through two clkinv_1 on their own supply, mean 73.6 uA, p-p 173.0 uA, toggles  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple.didt | (reference) | - | tt:1.8:27 | 9.462e+06  | — | 3.996e+07 | 9.462e+06 | 3.996e+07 | +0.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple | ≤14.25 % | ≤15 % | ss:1.62:125 | 43.17 % | — | 16.15 | 39.01 | 13.72 | -9.6 % | FAIL | 2 GHz div-2, mean 199.0 uA, p-p 85.9 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf, own supply  |
| conventional | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 1.479e+06  | — | 1.842e+06 | 1.194e+06 | 1.524e+06 | -19.3 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple.bias_block_ua | (info) | - | ss:1.62:125 | 172.6  | — | 172.6 | 172.6 | 172.6 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| conventional | supply_current_ripple.clock_buffer_ua | (info) | - | ss:1.62:125 | 95.93  | — | — | 96.07 | — | +0.1 % | PASS | dicml_clkbuf supply current (own supply), mean uA; p-p 24.1 uA (25.2 %) over the same window; not in the ripple  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple | (reference) | - | ss:1.62:125 | 339.6 % | — | 393.6 | 339.6 | 393.6 | +0.0 % | PASS | reference: 2x dlxtp_1 + inv_1, VCO sine through two clkinv_1 on their own supply, mean 50.4 uA, p-p 171.2 uA, DOES NOT toggle  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple.didt | (reference) | - | ss:1.62:125 | 4.974e+06  | — | 2.862e+07 | 4.974e+06 | 2.862e+07 | +0.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple | ≤14.25 % | ≤15 % | ff:1.98:-40 | 58.31 % | — | 15.67 | 47.71 | 13.04 | -18.2 % | FAIL | 2 GHz div-2, mean 198.9 uA, p-p 116.0 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf, own supply  |
| conventional | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 2.476e+06  | — | 3.788e+06 | 1.638e+06 | 2.772e+06 | -33.8 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple.bias_block_ua | (info) | - | ff:1.98:-40 | 181.6  | — | 181.5 | 181.6 | 181.5 | +0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| conventional | supply_current_ripple.clock_buffer_ua | (info) | - | ff:1.98:-40 | 95.05  | — | — | 95.31 | — | +0.3 % | PASS | dicml_clkbuf supply current (own supply), mean uA; p-p 26.5 uA (27.9 %) over the same window; not in the ripple  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple | (reference) | - | ff:1.98:-40 | 320.4 % | — | 347.1 | 320.4 | 347.1 | +0.0 % | PASS | reference: 2x dlxtp_1 + inv_1, VCO sine through two clkinv_1 on their own supply, mean 81.8 uA, p-p 262.1 uA, toggles  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple.didt | (reference) | - | ff:1.98:-40 | 2.23e+07  | — | 5.413e+07 | 2.23e+07 | 5.413e+07 | +0.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | line_rejection | ≤4.75 % | ≤5 % | tt:1.8:27 | 10.09 % | — | 1.047 | 12.99 | 1.601 | +28.7 % | FAIL | swing 340.2..376.1 mV with 100 mV/100 MHz on VDD, 356.2 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | line_rejection | ≤4.75 % | ≤5 % | ss:1.62:125 | 35.67 % | — | 4.548 | 35.76 | 4.548 | +0.3 % | FAIL | swing 249.5..354.5 mV with 100 mV/100 MHz on VDD, 294.4 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | line_rejection | ≤4.75 % | ≤5 % | ff:1.98:-40 | 6.87 % | — | 0.8075 | 9.03 | 1.325 | +31.4 % | FAIL | swing 366.0..391.9 mV with 100 mV/100 MHz on VDD, 375.9 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | 1.29 V | — | 1.27 | 1.31 | 1.28 | +1.6 % | PASS | formula 1.056 V; 64 output periods at 2 GHz; grid (V:errors) 1.05:64, 1.2:64, 1.23:64, 1.25:64, 1.27:10, 1.28:3, 1.29:ok, 1.31:ok, 1.33:ok, 1.35:ok, 1.5:ok, 1.65:ok, 1.8:ok; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| conventional | supply_voltage.formula | (info) | - | tt:1.8:27 | 1.056  | — | 1.056 | 1.056 | 1.056 | +0.0 % | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| conventional | area_latch | ≤380 um2 | ≤400 um2 | tt:1.8:27 | 377.8 um2 | — | 377.8 | 377.8 | 377.8 | +0.0 % | PASS | bounding box incl. guard rings  |
| conventional | swing_tracking.tail | (info) | - | tt:1.8:27 | 98.53  | — | 98.07 | 98.67 | 98.05 | +0.2 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| conventional | swing_tracking.const_iref | (info) | - | tt:1.8:27 | 401.2  | — | 394.7 | 401.3 | 394.4 | +0.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| conventional | swing_tracking.const_iref_tail | (info) | - | tt:1.8:27 | 98.55  | — | 98.09 | 98.69 | 98.07 | +0.2 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| conventional | swing_tracking | 357..437 mV | (project row) | tt:1.8:27 | 401.1 mV | — | 394.6 | 401.2 | 394.2 | +0.0 % | PASS | latch conventional on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 401 mV  |
| conventional | swing_tracking.tail | (info) | - | ss:1.62:125 | 99.41  | — | 99.12 | 99.46 | 99.1 | +0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| conventional | swing_tracking.const_iref | (info) | - | ss:1.62:125 | 354.6  | — | 366.5 | 55.28 | 364.6 | -84.4 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| conventional | swing_tracking.const_iref_tail | (info) | - | ss:1.62:125 | 101.8  | — | 101.6 | 101.8 | 101.5 | +0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| conventional | swing_tracking | 357..437 mV | (project row) | ss:1.62:125 | 305.9 mV | — | 347 | 83.19 | 344.7 | -72.8 % | FAIL | latch conventional on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 227 mV  |
| conventional | swing_tracking.tail | (info) | - | ff:1.98:-40 | 99.21  | — | 98.53 | 99.41 | 98.52 | +0.2 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| conventional | swing_tracking.const_iref | (info) | - | ff:1.98:-40 | 425.1  | — | 417.5 | 426.4 | 417.6 | +0.3 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| conventional | swing_tracking.const_iref_tail | (info) | - | ff:1.98:-40 | 98.47  | — | 97.79 | 98.67 | 97.77 | +0.2 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| conventional | swing_tracking | 357..437 mV | (project row) | ff:1.98:-40 | 429 mV | — | 421.4 | 430.3 | 421.5 | +0.3 % | PASS | latch conventional on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 433 mV  |
| conventional | swing_tracking.tail | (info) | - | hh:1.8:-40 | 86.91  | — | 86.22 | 87.09 | 86.22 | +0.2 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| conventional | swing_tracking.const_iref | (info) | - | hh:1.8:-40 | 473.6  | — | 464.8 | 474.9 | 464.8 | +0.3 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| conventional | swing_tracking.const_iref_tail | (info) | - | hh:1.8:-40 | 95.9  | — | 95.27 | 96.12 | 95.26 | +0.2 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| conventional | swing_tracking | 357..437 mV | (project row) | hh:1.8:-40 | 421.4 mV | — | 413.1 | 422.2 | 413 | +0.2 % | PASS | latch conventional on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 483 mV  |
| conventional | swing_tracking.tail | (info) | - | hh:1.8:125 | 86.11  | — | 85.78 | 86.23 | 85.77 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| conventional | swing_tracking.const_iref | (info) | - | hh:1.8:125 | 261.6  | — | 472.5 | 484.1 | 471.7 | +85.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| conventional | swing_tracking.const_iref_tail | (info) | - | hh:1.8:125 | 99.3  | — | 99.16 | 99.48 | 99.14 | +0.2 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| conventional | swing_tracking | 357..437 mV | (project row) | hh:1.8:125 | 332.1 mV | — | 368.9 | 353.4 | 367 | +6.4 % | FAIL | latch conventional on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 172 mV  |
| conventional | swing_tracking.tail | (info) | - | ll:1.8:-40 | 115.5  | — | 114.9 | 115.6 | 114.9 | +0.2 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| conventional | swing_tracking.const_iref | (info) | - | ll:1.8:-40 | 322.5  | — | 317 | 320.1 | 316.8 | -0.7 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| conventional | swing_tracking.const_iref_tail | (info) | - | ll:1.8:-40 | 98.4  | — | 97.7 | 98.53 | 97.69 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| conventional | swing_tracking | 357..437 mV | (project row) | ll:1.8:-40 | 411.6 mV | — | 404.6 | 412.4 | 404.7 | +0.2 % | PASS | latch conventional on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 321 mV  |
| conventional | swing_tracking.tail | (info) | - | ll:1.8:125 | 118.3  | — | 118.2 | 118.4 | 118.2 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| conventional | swing_tracking.const_iref | (info) | - | ll:1.8:125 | 48.22  | — | 291.5 | 68.05 | 289.2 | +41.1 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| conventional | swing_tracking.const_iref_tail | (info) | - | ll:1.8:125 | 110.4  | — | 110.1 | 110.4 | 110.1 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| conventional | swing_tracking | 357..437 mV | (project row) | ll:1.8:125 | 287.2 mV | — | 354.3 | 251.1 | 353.2 | -12.6 % | FAIL | latch conventional on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 0 mV  |
| conventional | shift_register | ≤0 errors | (project row) | tt:1.8:27 | 0 errors | — | 0 | 0 | 0 | — | PASS | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 4); real clock: sine into dicml_clkbuf, on VDD  |
| conventional | shift_register | ≤0 errors | (project row) | ss:1.62:125 | 0 errors | — | 0 | 0 | 0 | — | PASS | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 4); real clock: sine into dicml_clkbuf, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:27 | 58.84 mV | — | 259.4 | 120.4 | 234.8 | +104.6 % | FAIL | hold levels +29/-29 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | tt:1.8:27 | 76.02 uA | — | 76.02 | 76.12 | 76.14 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | ss:1.62:125 | 1.675e-09 mV | — | 0.1848 | 0 | 0 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | ss:1.62:125 | 75.4 uA | — | 75.29 | 75.43 | 75.39 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | ff:1.98:-40 | 364.8 mV | — | 365.9 | 359.8 | 359 | -1.4 % | PASS | hold levels +182/-182 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | ff:1.98:-40 | 82.35 uA | — | 82.24 | 82.47 | 82.41 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:-40 | 236.9 mV | — | 250.3 | 218.9 | 235.7 | -7.6 % | FAIL | hold levels +118/-118 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | tt:1.8:-40 | 70.69 uA | — | 70.68 | 70.75 | 70.79 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:125 | 0.2154 mV | — | 206.5 | 0 | 155.4 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | tt:1.8:125 | 83.03 uA | — | 82.95 | 83.08 | 83.04 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | ss:1.8:-40 | 100.6 mV | — | 184 | 91.46 | 146 | -9.1 % | FAIL | hold levels +50/-50 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | ss:1.8:-40 | 66.53 uA | — | 66.54 | 66.57 | 66.62 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | ss:1.98:27 | 10.46 mV | — | 261.4 | 130.8 | 233.2 | +1151.0 % | FAIL | hold levels +5/-5 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | ss:1.98:27 | 76.9 uA | — | 76.9 | 77.06 | 77.03 | +0.2 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | ff:1.62:125 | 6.03e-09 mV | — | 73.02 | 0 | 6.799 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | ff:1.62:125 | 81.41 uA | — | 81.16 | 81.45 | 81.25 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | ff:1.8:27 | 291.3 mV | — | 314.5 | 190.5 | 301 | -34.6 % | FAIL | hold levels +146/-146 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | ff:1.8:27 | 80.67 uA | — | 80.56 | 80.68 | 80.7 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | hh:1.8:-40 | 253 mV | — | 258.2 | 235.8 | 242.5 | -6.8 % | FAIL | hold levels +127/-127 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | hh:1.8:-40 | 62.34 uA | — | 62.34 | 62.39 | 62.44 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | hh:1.8:125 | 16.47 mV | — | 232.5 | 0 | 180.8 | -100.0 % | FAIL | hold levels +8/-8 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | hh:1.8:125 | 72.67 uA | — | 72.65 | 72.72 | 72.75 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | ll:1.8:-40 | 84.62 mV | — | 238.6 | 161 | 224.6 | +90.3 % | FAIL | hold levels +42/-42 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | ll:1.8:-40 | 82.44 uA | — | 82.46 | 82.54 | 82.57 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | diff_swing | 357..437 mV | 340..460 mV | ll:1.8:125 | 1.296e-09 mV | — | 154.7 | 0 | 103.5 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | tail_current | ≤95 uA | ≤100 uA | ll:1.8:125 | 98.17 uA | — | 97.99 | 98.21 | 98.07 | +0.0 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 64 errors | — | 64 | 64 | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 64 errors | — | 64 | 64 | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | — | 0 | 0 | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | clk_to_q_tt | ≤57 ps | ≤60 ps | tt:1.8:27 | 96.63 ps | — | 104.7 | 136.2 | 142.9 | +40.9 % | FAIL | rise 96.6 ps, fall 96.6 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | clk_to_q_tt.rise | (info) | - | tt:1.8:27 | 96.61  | — | 104.7 | 135.2 | 141.7 | +39.9 % | PASS | Q rising: worst of 2 edges, ps  |
| folded | clk_to_q_tt.fall | (info) | - | tt:1.8:27 | 96.63  | — | 104.7 | 136.2 | 142.9 | +40.9 % | PASS | Q falling: worst of 2 edges, ps  |
| folded | clk_to_q_ss | ≤85.5 ps | ≤90 ps | ss:1.62:125 | 86.88 ps | — | 97.91 | 115.2 | 127.6 | +32.6 % | FAIL | rise 86.8 ps, fall 86.9 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | clk_to_q_ss.rise | (info) | - | ss:1.62:125 | 86.77  | — | 97.91 | 113 | 125.7 | +30.3 % | PASS | Q rising: worst of 2 edges, ps  |
| folded | clk_to_q_ss.fall | (info) | - | ss:1.62:125 | 86.88  | — | 97.91 | 115.2 | 127.6 | +32.6 % | PASS | Q falling: worst of 2 edges, ps  |
| folded | offset_3sigma | ≤20 mV | ≤20 mV | tt:1.8:27 | 45.67 mV | — | 49.16 | 45.32 | 48.57 | -0.8 % | FAIL | mismatch MC (tt_mm) N=200 seeds 100..299: mean -1.16 mV, sigma 14.84 mV; figure: 3sigma+|mean|; static track-mode DC sweep; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | offset_3sigma.mean | (info) | - | tt:1.8:27 | -1.162  | — | -0.2942 | -1.276 | 2.262 | +9.8 % | PASS | N=200 seeds 100..299  |
| folded | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 14.84  | — | 16.29 | 14.68 | 15.43 | -1.0 % | PASS | N=200 seeds 100..299  |
| folded | offset_3sigma.sigma_upper | (info) | - | tt:1.8:27 | 15.87  | — | 17.42 | 15.7 | 16.51 | -1.0 % | PASS | one-sided 90% upper bound of sigma, chi-square, N=200  |
| folded | offset_3sigma.point | (info) | - | tt:1.8:27 | 45.67  | — | 49.16 | 45.32 | 48.57 | -0.8 % | PASS | 3sigma+|mean| of the N=200 sample  |
| folded | offset_3sigma.decision | (info) | - | tt:1.8:27 | 156.4  | — | 172.2 | 148.4 | 134.8 | -5.1 % | PASS | track-to-hold decision offset, N=30: mean -7.11 mV, sigma 41.08 mV (bisection over +-100 mV, 10 steps; 1 run(s) at the bound: the hold decided against every input)  |
| folded | supply_current_ripple | ≤14.25 % | ≤15 % | tt:1.8:27 | nan % | — | nan | nan | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 40.95 %; 2 GHz div-2, mean 152.7 uA, p-p 62.5 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf_low, own supply  |
| folded | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 9.121e+05  | — | 4.157e+07 | 6.338e+05 | 3.78e+07 | -30.5 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| folded | supply_current_ripple.bias_block_ua | (info) | - | tt:1.8:27 | 179.8  | — | 179.8 | 179.8 | 179.8 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| folded | supply_current_ripple.clock_buffer_ua | (info) | - | tt:1.8:27 | 72.51  | — | — | 72.56 | — | +0.1 % | PASS | dicml_clkbuf_low supply current (own supply), mean uA; p-p 21.9 uA (30.2 %) over the same window; not in the ripple  |
| folded | supply_current_ripple | ≤14.25 % | ≤15 % | ss:1.62:125 | nan % | — | nan | nan | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 26.17 %; 2 GHz div-2, mean 151.3 uA, p-p 39.6 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf_low, own supply  |
| folded | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 5.454e+05  | — | 3.334e+07 | 3.667e+05 | 3.082e+07 | -32.8 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| folded | supply_current_ripple.bias_block_ua | (info) | - | ss:1.62:125 | 172.6  | — | 172.6 | 172.6 | 172.6 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| folded | supply_current_ripple.clock_buffer_ua | (info) | - | ss:1.62:125 | 74.74  | — | — | 74.79 | — | +0.1 % | PASS | dicml_clkbuf_low supply current (own supply), mean uA; p-p 19.1 uA (25.5 %) over the same window; not in the ripple  |
| folded | supply_current_ripple | ≤14.25 % | ≤15 % | ff:1.98:-40 | 47.38 % | — | 67.89 | 33.01 | 56.59 | -30.3 % | FAIL | 2 GHz div-2, mean 165.1 uA, p-p 78.2 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf_low, own supply  |
| folded | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 1.164e+06  | — | 4.644e+07 | 8.219e+05 | 4.11e+07 | -29.4 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| folded | supply_current_ripple.bias_block_ua | (info) | - | ff:1.98:-40 | 181.5  | — | 181.5 | 181.5 | 181.5 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| folded | supply_current_ripple.clock_buffer_ua | (info) | - | ff:1.98:-40 | 73.13  | — | — | 73.18 | — | +0.1 % | PASS | dicml_clkbuf_low supply current (own supply), mean uA; p-p 21.9 uA (29.9 %) over the same window; not in the ripple  |
| folded | line_rejection | ≤4.75 % | ≤5 % | tt:1.8:27 | nan % | — | nan | nan | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 19/19 with the square wave): figure invalid; swing 100.0..210.3 mV with 100 mV/100 MHz on VDD, 160.5 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | line_rejection | ≤4.75 % | ≤5 % | ss:1.62:125 | nan % | — | nan | nan | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 19/19 with the square wave): figure invalid; swing 0.0..0.0 mV with 100 mV/100 MHz on VDD, 0.0 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | line_rejection | ≤4.75 % | ≤5 % | ff:1.98:-40 | 23.25 % | — | 22.84 | 35.64 | 35.02 | +53.3 % | FAIL | swing 269.4..341.3 mV with 100 mV/100 MHz on VDD, 309.6 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | nan V | — | nan | nan | nan | +nan % | FAIL | does not toggle even at 1.8 V; formula 0.936 V; grid 1.05:64, 1.2:64, 1.35:64, 1.5:64, 1.65:64, 1.8:64; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | supply_voltage.formula | (info) | - | tt:1.8:27 | 0.9363  | — | 0.9363 | 0.9363 | 0.9363 | +0.0 % | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| folded | area_latch | ≤380 um2 | ≤400 um2 | tt:1.8:27 | 350 um2 | — | 350 | 350 | 350 | +0.0 % | PASS | bounding box incl. guard rings  |
| folded | swing_tracking.tail | (info) | - | tt:1.8:27 | 76.02  | — | 76.02 | 76.12 | 76.14 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| folded | swing_tracking.const_iref | (info) | - | tt:1.8:27 | 59  | — | 259.5 | 120.7 | 235 | +104.5 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| folded | swing_tracking.const_iref_tail | (info) | - | tt:1.8:27 | 76.04  | — | 76.04 | 76.13 | 76.16 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| folded | swing_tracking | 357..437 mV | (project row) | tt:1.8:27 | 58.84 mV | — | 259.4 | 120.4 | 234.8 | +104.6 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 65 mV  |
| folded | swing_tracking.tail | (info) | - | ss:1.62:125 | 75.4  | — | 75.29 | 75.44 | 75.39 | +0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| folded | swing_tracking.const_iref | (info) | - | ss:1.62:125 | 5.868e-08  | — | 2.191 | 0 | 0 | -100.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| folded | swing_tracking.const_iref_tail | (info) | - | ss:1.62:125 | 77.14  | — | 77.06 | 77.18 | 77.16 | +0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| folded | swing_tracking | 357..437 mV | (project row) | ss:1.62:125 | 1.16e-09 mV | — | 0.1848 | 0 | 0 | -100.0 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 0 mV  |
| folded | swing_tracking.tail | (info) | - | ff:1.98:-40 | 82.35  | — | 82.24 | 82.47 | 82.41 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| folded | swing_tracking.const_iref | (info) | - | ff:1.98:-40 | 361.7  | — | 362.9 | 356.6 | 356 | -1.4 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| folded | swing_tracking.const_iref_tail | (info) | - | ff:1.98:-40 | 81.77  | — | 81.66 | 81.89 | 81.83 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| folded | swing_tracking | 357..437 mV | (project row) | ff:1.98:-40 | 364.8 mV | — | 365.9 | 359.8 | 359 | -1.4 % | PASS | latch folded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 371 mV  |
| folded | swing_tracking.tail | (info) | - | hh:1.8:-40 | 62.34  | — | 62.34 | 62.39 | 62.44 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| folded | swing_tracking.const_iref | (info) | - | hh:1.8:-40 | 297.7  | — | 298.6 | 288.7 | 288.1 | -3.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| folded | swing_tracking.const_iref_tail | (info) | - | hh:1.8:-40 | 68.66  | — | 68.69 | 68.71 | 68.8 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| folded | swing_tracking | 357..437 mV | (project row) | hh:1.8:-40 | 253 mV | — | 258.2 | 235.8 | 242.5 | -6.8 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 310 mV  |
| folded | swing_tracking.tail | (info) | - | hh:1.8:125 | 72.67  | — | 72.65 | 72.72 | 72.75 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| folded | swing_tracking.const_iref | (info) | - | hh:1.8:125 | 185.6  | — | 323.7 | 138.8 | 297 | -25.2 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| folded | swing_tracking.const_iref_tail | (info) | - | hh:1.8:125 | 82.96  | — | 83.16 | 83 | 83.25 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| folded | swing_tracking | 357..437 mV | (project row) | hh:1.8:125 | 16.47 mV | — | 232.5 | 0 | 180.8 | -100.0 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 193 mV  |
| folded | swing_tracking.tail | (info) | - | ll:1.8:-40 | 82.44  | — | 82.46 | 82.54 | 82.57 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| folded | swing_tracking.const_iref | (info) | - | ll:1.8:-40 | 0.007953  | — | 150.2 | 0 | 105.7 | -100.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| folded | swing_tracking.const_iref_tail | (info) | - | ll:1.8:-40 | 70.52  | — | 70.38 | 70.57 | 70.49 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| folded | swing_tracking | 357..437 mV | (project row) | ll:1.8:-40 | 84.62 mV | — | 238.6 | 161 | 224.6 | +90.3 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 0 mV  |
| folded | swing_tracking.tail | (info) | - | ll:1.8:125 | 98.17  | — | 97.99 | 98.22 | 98.07 | +0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| folded | swing_tracking.const_iref | (info) | - | ll:1.8:125 | 3.972e-10  | — | 62.89 | 0 | 2.995 | -100.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| folded | swing_tracking.const_iref_tail | (info) | - | ll:1.8:125 | 92.11  | — | 91.69 | 92.14 | 91.8 | +0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| folded | swing_tracking | 357..437 mV | (project row) | ll:1.8:125 | 8.876e-10 mV | — | 154.7 | 0 | 103.5 | -100.0 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 0 mV  |
| folded | shift_register | ≤0 errors | (project row) | tt:1.8:27 | 33 errors | — | 16 | 45 | 33 | +36.4 % | FAIL | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 3); real clock: sine into dicml_clkbuf_low, on VDD  |
| folded | shift_register | ≤0 errors | (project row) | ss:1.62:125 | 41 errors | — | 49 | 46 | 45 | +12.2 % | FAIL | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 3); real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:27 | 0.0001964 mV | — | 207.5 | 22.81 | 133.5 | +11618494.2 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | tt:1.8:27 | 74.58 uA | — | 74.78 | 74.6 | 74.8 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | ss:1.62:125 | 1.609e-10 mV | — | 8.227e-05 | 0 | 0 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | ss:1.62:125 | 76.41 uA | — | 76.5 | 76.41 | 76.53 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | ff:1.98:-40 | 295.2 mV | — | 297.3 | 282.8 | 284.8 | -4.2 % | FAIL | hold levels +148/-148 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | ff:1.98:-40 | 76.39 uA | — | 76.56 | 76.4 | 76.59 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:-40 | 199.7 mV | — | 231.9 | 155.3 | 193.5 | -22.2 % | FAIL | hold levels +100/-100 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | tt:1.8:-40 | 70.07 uA | — | 70.24 | 70.07 | 70.24 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:125 | 2.604e-08 mV | — | 0.0318 | 0 | 0 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | tt:1.8:125 | 80.8 uA | — | 80.83 | 80.82 | 80.89 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | ss:1.8:-40 | 89.74 mV | — | 174.3 | 66.17 | 113.9 | -26.3 % | FAIL | hold levels +45/-45 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | ss:1.8:-40 | 67.38 uA | — | 67.53 | 67.37 | 67.53 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | ss:1.98:27 | 0.2853 mV | — | 164.4 | 1.461 | 86.52 | +412.3 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | ss:1.98:27 | 74.56 uA | — | 74.69 | 74.59 | 74.73 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | ff:1.62:125 | 3.604e-10 mV | — | 1.027e-08 | 0 | 0 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | ff:1.62:125 | 80.22 uA | — | 80.27 | 80.23 | 80.31 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | ff:1.8:27 | 70.99 mV | — | 259.8 | 43.23 | 212.1 | -39.1 % | FAIL | hold levels +35/-35 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | ff:1.8:27 | 77.42 uA | — | 77.6 | 77.41 | 77.63 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | hh:1.8:-40 | 220.1 mV | — | 233.5 | 175.9 | 192.5 | -20.1 % | FAIL | hold levels +110/-110 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | hh:1.8:-40 | 61.47 uA | — | 61.61 | 61.46 | 61.61 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | hh:1.8:125 | 2.195e-05 mV | — | 5.496 | 0 | 0 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | hh:1.8:125 | 70.41 uA | — | 70.44 | 70.44 | 70.5 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | ll:1.8:-40 | 64.58 mV | — | 227.8 | 97.43 | 191.2 | +50.9 % | FAIL | hold levels +32/-32 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | ll:1.8:-40 | 82.26 uA | — | 82.49 | 82.27 | 82.5 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | diff_swing | 357..437 mV | 340..460 mV | ll:1.8:125 | 4.603e-10 mV | — | 1.011e-06 | 0 | 0 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | tail_current | ≤95 uA | ≤100 uA | ll:1.8:125 | 96.03 uA | — | 96.08 | 96.05 | 96.14 | +0.0 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 64 errors | — | 64 | 64 | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 64 errors | — | 64 | 64 | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 64 errors | — | 64 | 64 | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | clk_to_q_tt | ≤57 ps | ≤60 ps | tt:1.8:27 | 126.3 ps | — | 135.6 | 150.7 | 157.1 | +19.3 % | FAIL | rise 126.3 ps, fall 126.3 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | clk_to_q_tt.rise | (info) | - | tt:1.8:27 | 126.3  | — | 135.6 | 150.7 | 157.1 | +19.3 % | PASS | Q rising: worst of 2 edges, ps  |
| lvfolded | clk_to_q_tt.fall | (info) | - | tt:1.8:27 | 126.3  | — | 135.6 | 149 | 155 | +18.0 % | PASS | Q falling: worst of 2 edges, ps  |
| lvfolded | clk_to_q_ss | ≤85.5 ps | ≤90 ps | ss:1.62:125 | 70.86 ps | — | 95.9 | 63 | 99.9 | -11.1 % | PASS | rise 70.6 ps, fall 70.9 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | clk_to_q_ss.rise | (info) | - | ss:1.62:125 | 70.56  | — | 95.87 | 63 | 99.9 | -10.7 % | PASS | Q rising: worst of 2 edges, ps  |
| lvfolded | clk_to_q_ss.fall | (info) | - | ss:1.62:125 | 70.86  | — | 95.9 | 60.85 | 95.45 | -14.1 % | PASS | Q falling: worst of 2 edges, ps  |
| lvfolded | offset_3sigma | ≤20 mV | ≤20 mV | tt:1.8:27 | 45.68 mV | — | 49.18 | 44.82 | 48.18 | -1.9 % | FAIL | mismatch MC (tt_mm) N=200 seeds 100..299: mean -1.17 mV, sigma 14.84 mV; figure: 3sigma+|mean|; static track-mode DC sweep; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | offset_3sigma.mean | (info) | - | tt:1.8:27 | -1.171  | — | -0.2934 | -0.2674 | -0.584 | -77.2 % | PASS | N=200 seeds 100..299  |
| lvfolded | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 14.84  | — | 16.3 | 14.85 | 15.86 | +0.1 % | PASS | N=200 seeds 100..299  |
| lvfolded | offset_3sigma.sigma_upper | (info) | - | tt:1.8:27 | 15.87  | — | 17.43 | 15.89 | 16.97 | +0.1 % | PASS | one-sided 90% upper bound of sigma, chi-square, N=200  |
| lvfolded | offset_3sigma.point | (info) | - | tt:1.8:27 | 45.68  | — | 49.18 | 44.82 | 48.18 | -1.9 % | PASS | 3sigma+|mean| of the N=200 sample  |
| lvfolded | offset_3sigma.decision | (info) | - | tt:1.8:27 | 157.2  | — | 184.7 | 93.94 | 132.5 | -40.3 % | PASS | track-to-hold decision offset, N=30: mean -6.54 mV, sigma 41.47 mV (bisection over +-100 mV, 10 steps; 1 run(s) at the bound: the hold decided against every input)  |
| lvfolded | supply_current_ripple | ≤14.25 % | ≤15 % | tt:1.8:27 | nan % | — | nan | nan | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 24.49 %; 2 GHz div-2, mean 149.3 uA, p-p 36.6 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf_low, own supply  |
| lvfolded | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 6.387e+05  | — | 4.418e+07 | 4.367e+05 | 3.751e+07 | -31.6 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| lvfolded | supply_current_ripple.bias_block_ua | (info) | - | tt:1.8:27 | 179.8  | — | 179.8 | 179.8 | 179.8 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| lvfolded | supply_current_ripple.clock_buffer_ua | (info) | - | tt:1.8:27 | 72.51  | — | — | 72.56 | — | +0.1 % | PASS | dicml_clkbuf_low supply current (own supply), mean uA; p-p 22.0 uA (30.4 %) over the same window; not in the ripple  |
| lvfolded | supply_current_ripple | ≤14.25 % | ≤15 % | ss:1.62:125 | nan % | — | nan | nan | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 10.73 %; 2 GHz div-2, mean 152.8 uA, p-p 16.4 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf_low, own supply  |
| lvfolded | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 2.113e+05  | — | 3.501e+07 | 1.914e+05 | 2.937e+07 | -9.4 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| lvfolded | supply_current_ripple.bias_block_ua | (info) | - | ss:1.62:125 | 172.6  | — | 172.6 | 172.6 | 172.6 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| lvfolded | supply_current_ripple.clock_buffer_ua | (info) | - | ss:1.62:125 | 74.74  | — | — | 74.79 | — | +0.1 % | PASS | dicml_clkbuf_low supply current (own supply), mean uA; p-p 19.2 uA (25.7 %) over the same window; not in the ripple  |
| lvfolded | supply_current_ripple | ≤14.25 % | ≤15 % | ff:1.98:-40 | nan % | — | nan | nan | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 31.17 %; 2 GHz div-2, mean 152.8 uA, p-p 47.6 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf_low, own supply  |
| lvfolded | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 8.48e+05  | — | 4.751e+07 | 5.791e+05 | 4.119e+07 | -31.7 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| lvfolded | supply_current_ripple.bias_block_ua | (info) | - | ff:1.98:-40 | 181.5  | — | 181.5 | 181.5 | 181.5 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| lvfolded | supply_current_ripple.clock_buffer_ua | (info) | - | ff:1.98:-40 | 73.13  | — | — | 73.18 | — | +0.1 % | PASS | dicml_clkbuf_low supply current (own supply), mean uA; p-p 22.1 uA (30.2 %) over the same window; not in the ripple  |
| lvfolded | line_rejection | ≤4.75 % | ≤5 % | tt:1.8:27 | nan % | — | nan | nan | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 19/19 with the square wave): figure invalid; swing 0.0..1.3 mV with 100 mV/100 MHz on VDD, 0.0 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | line_rejection | ≤4.75 % | ≤5 % | ss:1.62:125 | nan % | — | nan | nan | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 19/19 with the square wave): figure invalid; swing 0.0..0.0 mV with 100 mV/100 MHz on VDD, 0.0 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | line_rejection | ≤4.75 % | ≤5 % | ff:1.98:-40 | nan % | — | nan | nan | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 11/19 with the square wave): figure invalid; swing 132.9..233.6 mV with 100 mV/100 MHz on VDD, 190.4 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | nan V | — | nan | nan | nan | +nan % | FAIL | does not toggle even at 1.8 V; formula 0.929 V; grid 1.05:64, 1.2:64, 1.35:64, 1.5:64, 1.65:64, 1.8:64; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | supply_voltage.formula | (info) | - | tt:1.8:27 | 0.9294  | — | 0.9294 | 0.9294 | 0.9294 | +0.0 % | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| lvfolded | area_latch | ≤380 um2 | ≤400 um2 | tt:1.8:27 | 509.5 um2 | — | 509.5 | 509.5 | 509.5 | +0.0 % | FAIL | bounding box incl. guard rings  |
| lvfolded | swing_tracking.tail | (info) | - | tt:1.8:27 | 74.58  | — | 74.78 | 74.6 | 74.8 | +0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| lvfolded | swing_tracking.const_iref | (info) | - | tt:1.8:27 | 0.0001321  | — | 207.7 | 23.03 | 133.7 | +17436532.8 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| lvfolded | swing_tracking.const_iref_tail | (info) | - | tt:1.8:27 | 74.59  | — | 74.79 | 74.62 | 74.81 | +0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| lvfolded | swing_tracking | 357..437 mV | (project row) | tt:1.8:27 | 0.0003926 mV | — | 207.5 | 22.82 | 133.5 | +5811181.2 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 0 mV  |
| lvfolded | swing_tracking.tail | (info) | - | ss:1.62:125 | 76.41  | — | 76.5 | 76.42 | 76.53 | +0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| lvfolded | swing_tracking.const_iref | (info) | - | ss:1.62:125 | 5.234e-10  | — | 0.0009176 | 0 | 0 | -100.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| lvfolded | swing_tracking.const_iref_tail | (info) | - | ss:1.62:125 | 78.25  | — | 78.36 | 78.25 | 78.39 | +0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| lvfolded | swing_tracking | 357..437 mV | (project row) | ss:1.62:125 | 3.193e-10 mV | — | 8.227e-05 | 0 | 0 | -100.0 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 0 mV  |
| lvfolded | swing_tracking.tail | (info) | - | ff:1.98:-40 | 76.39  | — | 76.56 | 76.4 | 76.59 | +0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| lvfolded | swing_tracking.const_iref | (info) | - | ff:1.98:-40 | 291.5  | — | 294 | 278.2 | 281.1 | -4.5 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| lvfolded | swing_tracking.const_iref_tail | (info) | - | ff:1.98:-40 | 75.82  | — | 75.99 | 75.83 | 76.01 | +0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| lvfolded | swing_tracking | 357..437 mV | (project row) | ff:1.98:-40 | 295.2 mV | — | 297.3 | 282.8 | 284.8 | -4.2 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 303 mV  |
| lvfolded | swing_tracking.tail | (info) | - | hh:1.8:-40 | 61.47  | — | 61.61 | 61.46 | 61.61 | -0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| lvfolded | swing_tracking.const_iref | (info) | - | hh:1.8:-40 | 282  | — | 283 | 263.7 | 263.1 | -6.5 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| lvfolded | swing_tracking.const_iref_tail | (info) | - | hh:1.8:-40 | 67.99  | — | 68.18 | 67.98 | 68.19 | -0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| lvfolded | swing_tracking | 357..437 mV | (project row) | hh:1.8:-40 | 220.1 mV | — | 233.5 | 175.9 | 192.5 | -20.1 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 296 mV  |
| lvfolded | swing_tracking.tail | (info) | - | hh:1.8:125 | 70.41  | — | 70.44 | 70.44 | 70.5 | +0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| lvfolded | swing_tracking.const_iref | (info) | - | hh:1.8:125 | 38.21  | — | 184.9 | 0 | 106.9 | -100.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| lvfolded | swing_tracking.const_iref_tail | (info) | - | hh:1.8:125 | 80.79  | — | 81.02 | 80.79 | 81.04 | +0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| lvfolded | swing_tracking | 357..437 mV | (project row) | hh:1.8:125 | 2.195e-05 mV | — | 5.496 | 0 | 0 | -100.0 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 41 mV  |
| lvfolded | swing_tracking.tail | (info) | - | ll:1.8:-40 | 82.26  | — | 82.49 | 82.27 | 82.5 | +0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| lvfolded | swing_tracking.const_iref | (info) | - | ll:1.8:-40 | 2.384e-05  | — | 71.3 | 0 | 26.9 | -100.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| lvfolded | swing_tracking.const_iref_tail | (info) | - | ll:1.8:-40 | 69.85  | — | 69.94 | 69.85 | 69.95 | +0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| lvfolded | swing_tracking | 357..437 mV | (project row) | ll:1.8:-40 | 64.58 mV | — | 227.8 | 97.43 | 191.2 | +50.9 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 0 mV  |
| lvfolded | swing_tracking.tail | (info) | - | ll:1.8:125 | 96.03  | — | 96.08 | 96.05 | 96.14 | +0.0 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| lvfolded | swing_tracking.const_iref | (info) | - | ll:1.8:125 | 3.896e-10  | — | 4.276e-09 | 0 | 0 | -100.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| lvfolded | swing_tracking.const_iref_tail | (info) | - | ll:1.8:125 | 89.78  | — | 89.75 | 89.8 | 89.81 | +0.0 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| lvfolded | swing_tracking | 357..437 mV | (project row) | ll:1.8:125 | 1.594e-10 mV | — | 1.348e-06 | 0 | 0 | -100.0 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf_low, on VDD; ideal bias: 0 mV  |
| lvfolded | shift_register | ≤0 errors | (project row) | tt:1.8:27 | 49 errors | — | 65 | 57 | 53 | +16.3 % | FAIL | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 3); real clock: sine into dicml_clkbuf_low, on VDD  |
| lvfolded | shift_register | ≤0 errors | (project row) | ss:1.62:125 | 66 errors | — | 49 | 45 | 46 | -31.8 % | FAIL | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 2); real clock: sine into dicml_clkbuf_low, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:27 | 404.8 mV | — | 397.8 | 396.3 | 388.4 | -2.1 % | PASS | hold levels +202/-203 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | tt:1.8:27 | 94.57 uA | — | 94.09 | 94.69 | 94.07 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | ss:1.62:125 | 387.3 mV | — | 377.8 | 360 | 353.5 | -7.0 % | PASS | hold levels +193/-194 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | ss:1.62:125 | 95.83 uA | — | 95.53 | 95.89 | 95.52 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | ff:1.98:-40 | 425.5 mV | — | 418.5 | 419.4 | 410.8 | -1.4 % | PASS | hold levels +213/-213 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | ff:1.98:-40 | 94.95 uA | — | 94.25 | 95.11 | 94.21 | +0.2 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:-40 | 415.3 mV | — | 408.3 | 409 | 400.7 | -1.5 % | PASS | hold levels +208/-208 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | tt:1.8:-40 | 94.98 uA | — | 94.33 | 95.13 | 94.3 | +0.2 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | tt:1.8:125 | 381.2 mV | — | 374.1 | 369.6 | 363.2 | -3.0 % | PASS | hold levels +190/-191 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | tt:1.8:125 | 94.93 uA | — | 94.65 | 95.03 | 94.63 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | ss:1.8:-40 | 411.8 mV | — | 404.8 | 403.7 | 395.6 | -2.0 % | PASS | hold levels +206/-206 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | ss:1.8:-40 | 96.1 uA | — | 95.49 | 96.24 | 95.47 | +0.2 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | ss:1.98:27 | 410.7 mV | — | 404.1 | 396.8 | 389.5 | -3.4 % | PASS | hold levels +205/-205 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | ss:1.98:27 | 96.86 uA | — | 96.43 | 96.98 | 96.41 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | ff:1.62:125 | 342.3 mV | — | 338.8 | 355.3 | 349 | +3.8 % | FAIL | hold levels +171/-171 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | ff:1.62:125 | 92.21 uA | — | 91.87 | 92.3 | 91.86 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | ff:1.8:27 | 411.9 mV | — | 404.9 | 400.4 | 392.1 | -2.8 % | PASS | hold levels +206/-206 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | ff:1.8:27 | 93.27 uA | — | 92.74 | 93.39 | 92.7 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | hh:1.8:-40 | 416.9 mV | — | 409.1 | 411.5 | 402.6 | -1.3 % | PASS | hold levels +208/-209 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | hh:1.8:-40 | 83.6 uA | — | 82.91 | 83.75 | 82.89 | +0.2 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | hh:1.8:125 | 379.9 mV | — | 372.3 | 371.2 | 363.3 | -2.3 % | PASS | hold levels +190/-190 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | hh:1.8:125 | 82.42 uA | — | 82.06 | 82.52 | 82.06 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | ll:1.8:-40 | 413.4 mV | — | 407.1 | 405.3 | 397.8 | -1.9 % | PASS | hold levels +207/-207 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | ll:1.8:-40 | 111.1 uA | — | 110.5 | 111.2 | 110.4 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | diff_swing | 357..437 mV | 340..460 mV | ll:1.8:125 | 383.9 mV | — | 377.7 | 366.3 | 363.5 | -4.6 % | PASS | hold levels +192/-192 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | tail_current | ≤95 uA | ≤100 uA | ll:1.8:125 | 113.3 uA | — | 113.2 | 113.4 | 113.1 | +0.1 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 0 errors | — | 0 | 64 | 0 | — | FAIL | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 0 errors | — | 0 | 0 | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | — | 0 | 0 | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | clk_to_q_tt | ≤57 ps | ≤60 ps | tt:1.8:27 | 62.64 ps | — | 64.8 | 76.48 | 79.17 | +22.1 % | FAIL | rise 62.6 ps, fall 62.6 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | clk_to_q_tt.rise | (info) | - | tt:1.8:27 | 62.64  | — | 64.8 | 76.01 | 78.36 | +21.3 % | PASS | Q rising: worst of 2 edges, ps  |
| boosted | clk_to_q_tt.fall | (info) | - | tt:1.8:27 | 62.63  | — | 64.8 | 76.48 | 79.17 | +22.1 % | PASS | Q falling: worst of 2 edges, ps  |
| boosted | clk_to_q_ss | ≤85.5 ps | ≤90 ps | ss:1.62:125 | 70.48 ps | — | 71.37 | 84.53 | 84.86 | +19.9 % | PASS | rise 70.5 ps, fall 70.5 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | clk_to_q_ss.rise | (info) | - | ss:1.62:125 | 70.45  | — | 71.37 | 83.65 | 83.88 | +18.7 % | PASS | Q rising: worst of 2 edges, ps  |
| boosted | clk_to_q_ss.fall | (info) | - | ss:1.62:125 | 70.48  | — | 71.37 | 84.53 | 84.86 | +19.9 % | PASS | Q falling: worst of 2 edges, ps  |
| boosted | offset_3sigma | ≤20 mV | ≤20 mV | tt:1.8:27 | 35.17 mV | — | 36.32 | 34.95 | 33.08 | -0.6 % | FAIL | mismatch MC (tt_mm) N=200 seeds 100..299: mean +0.34 mV, sigma 11.61 mV; figure: 3sigma+|mean|; static track-mode DC sweep; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | offset_3sigma.mean | (info) | - | tt:1.8:27 | 0.3355  | — | -0.4808 | -1.125 | -0.4628 | -435.4 % | PASS | N=200 seeds 100..299  |
| boosted | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 11.61  | — | 11.95 | 11.28 | 10.87 | -2.9 % | PASS | N=200 seeds 100..299  |
| boosted | offset_3sigma.sigma_upper | (info) | - | tt:1.8:27 | 12.42  | — | 12.78 | 12.06 | 11.63 | -2.9 % | PASS | one-sided 90% upper bound of sigma, chi-square, N=200  |
| boosted | offset_3sigma.point | (info) | - | tt:1.8:27 | 35.17  | — | 36.32 | 34.95 | 33.08 | -0.6 % | PASS | 3sigma+|mean| of the N=200 sample  |
| boosted | offset_3sigma.decision | (info) | - | tt:1.8:27 | 152.8  | — | 114.3 | 154.7 | 153.6 | +1.3 % | PASS | track-to-hold decision offset, N=30: mean -2.48 mV, sigma 41.36 mV (bisection over +-100 mV, 10 steps)  |
| boosted | supply_current_ripple | ≤14.25 % | ≤15 % | tt:1.8:27 | 55.32 % | — | 28.67 | 39.3 | 28.85 | -29.0 % | FAIL | 2 GHz div-2, mean 189.1 uA, p-p 104.6 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf, own supply  |
| boosted | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 1.74e+06  | — | 1.601e+07 | 1.134e+06 | 1.72e+07 | -34.8 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| boosted | supply_current_ripple.bias_block_ua | (info) | - | tt:1.8:27 | 179.9  | — | 179.8 | 179.9 | 179.8 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| boosted | supply_current_ripple.clock_buffer_ua | (info) | - | tt:1.8:27 | 94.63  | — | — | 94.84 | — | +0.2 % | PASS | dicml_clkbuf supply current (own supply), mean uA; p-p 23.6 uA (24.9 %) over the same window; not in the ripple  |
| boosted | supply_current_ripple | ≤14.25 % | ≤15 % | ss:1.62:125 | 47.67 % | — | 23.7 | nan | 22.72 | +nan % | FAIL | 2 GHz div-2, mean 191.2 uA, p-p 91.2 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf, own supply  |
| boosted | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 1.385e+06  | — | 1.287e+07 | 9.27e+05 | 1.453e+07 | -33.1 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| boosted | supply_current_ripple.bias_block_ua | (info) | - | ss:1.62:125 | 172.6  | — | 172.6 | 172.6 | 172.6 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| boosted | supply_current_ripple.clock_buffer_ua | (info) | - | ss:1.62:125 | 95.95  | — | — | 96.1 | — | +0.2 % | PASS | dicml_clkbuf supply current (own supply), mean uA; p-p 21.3 uA (22.2 %) over the same window; not in the ripple  |
| boosted | supply_current_ripple | ≤14.25 % | ≤15 % | ff:1.98:-40 | 61.75 % | — | 35.51 | 42.98 | 36.13 | -30.4 % | FAIL | 2 GHz div-2, mean 190.0 uA, p-p 117.3 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD)); real clock: sine into dicml_clkbuf, own supply  |
| boosted | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 2.139e+06  | — | 2.08e+07 | 1.377e+06 | 2.003e+07 | -35.7 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| boosted | supply_current_ripple.bias_block_ua | (info) | - | ff:1.98:-40 | 181.6  | — | 181.5 | 181.6 | 181.5 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| boosted | supply_current_ripple.clock_buffer_ua | (info) | - | ff:1.98:-40 | 95.08  | — | — | 95.35 | — | +0.3 % | PASS | dicml_clkbuf supply current (own supply), mean uA; p-p 24.9 uA (26.2 %) over the same window; not in the ripple  |
| boosted | line_rejection | ≤4.75 % | ≤5 % | tt:1.8:27 | 10.69 % | — | 0.9411 | 17.04 | 2.423 | +59.4 % | FAIL | swing 341.0..379.6 mV with 100 mV/100 MHz on VDD, 361.4 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | line_rejection | ≤4.75 % | ≤5 % | ss:1.62:125 | 33.7 % | — | 7.818 | nan | 12.05 | +nan % | FAIL | swing 268.2..377.4 mV with 100 mV/100 MHz on VDD, 324.2 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | line_rejection | ≤4.75 % | ≤5 % | ff:1.98:-40 | 5.809 % | — | 0.6307 | 9.237 | 0.8447 | +59.0 % | FAIL | swing 358.1..379.3 mV with 100 mV/100 MHz on VDD, 365.9 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | 1.26 V | — | 1.25 | 1.35 | 1.28 | +7.1 % | PASS | formula 0.945 V; 64 output periods at 2 GHz; grid (V:errors) 1.05:64, 1.2:64, 1.23:23, 1.25:4, 1.26:ok, 1.27:ok, 1.29:ok, 1.31:ok, 1.33:ok, 1.35:ok, 1.5:ok, 1.65:ok, 1.8:ok; bias: dicml_bias VBNk, on VDD, IREF vbg; real clock: sine into dicml_clkbuf, on VDD  |
| boosted | supply_voltage.formula | (info) | - | tt:1.8:27 | 0.9452  | — | 0.9452 | 0.9452 | 0.9452 | +0.0 % | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| boosted | area_latch | ≤380 um2 | ≤400 um2 | tt:1.8:27 | 352.5 um2 | — | 352.5 | 352.5 | 352.5 | +0.0 % | PASS | bounding box incl. guard rings  |
| boosted | swing_tracking.tail | (info) | - | tt:1.8:27 | 94.59  | — | 94.09 | 94.71 | 94.07 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| boosted | swing_tracking.const_iref | (info) | - | tt:1.8:27 | 405  | — | 397.9 | 396.5 | 388.6 | -2.1 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| boosted | swing_tracking.const_iref_tail | (info) | - | tt:1.8:27 | 94.61  | — | 94.11 | 94.73 | 94.08 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| boosted | swing_tracking | 357..437 mV | (project row) | tt:1.8:27 | 404.9 mV | — | 397.8 | 396.4 | 388.4 | -2.1 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 405 mV  |
| boosted | swing_tracking.tail | (info) | - | ss:1.62:125 | 95.85  | — | 95.53 | 95.92 | 95.52 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| boosted | swing_tracking.const_iref | (info) | - | ss:1.62:125 | 404.7  | — | 393.9 | 381.3 | 371.6 | -5.8 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| boosted | swing_tracking.const_iref_tail | (info) | - | ss:1.62:125 | 98.17  | — | 97.9 | 98.24 | 97.89 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| boosted | swing_tracking | 357..437 mV | (project row) | ss:1.62:125 | 387.4 mV | — | 377.8 | 360.2 | 353.5 | -7.0 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 368 mV  |
| boosted | swing_tracking.tail | (info) | - | ff:1.98:-40 | 94.97  | — | 94.25 | 95.13 | 94.21 | +0.2 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| boosted | swing_tracking.const_iref | (info) | - | ff:1.98:-40 | 422.1  | — | 415 | 415.8 | 407.2 | -1.5 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| boosted | swing_tracking.const_iref_tail | (info) | - | ff:1.98:-40 | 94.26  | — | 93.54 | 94.42 | 93.5 | +0.2 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| boosted | swing_tracking | 357..437 mV | (project row) | ff:1.98:-40 | 425.6 mV | — | 418.5 | 419.5 | 410.8 | -1.4 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 429 mV  |
| boosted | swing_tracking.tail | (info) | - | hh:1.8:-40 | 83.62  | — | 82.91 | 83.77 | 82.89 | +0.2 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| boosted | swing_tracking.const_iref | (info) | - | hh:1.8:-40 | 465.4  | — | 456.9 | 462.2 | 452.3 | -0.7 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| boosted | swing_tracking.const_iref_tail | (info) | - | hh:1.8:-40 | 92.26  | — | 91.61 | 92.44 | 91.58 | +0.2 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| boosted | swing_tracking | 357..437 mV | (project row) | hh:1.8:-40 | 417 mV | — | 409.1 | 411.6 | 402.6 | -1.3 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 474 mV  |
| boosted | swing_tracking.tail | (info) | - | hh:1.8:125 | 82.43  | — | 82.06 | 82.53 | 82.06 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| boosted | swing_tracking.const_iref | (info) | - | hh:1.8:125 | 479.5  | — | 468.5 | 475.2 | 462.7 | -0.9 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| boosted | swing_tracking.const_iref_tail | (info) | - | hh:1.8:125 | 95.1  | — | 94.88 | 95.22 | 94.87 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| boosted | swing_tracking | 357..437 mV | (project row) | hh:1.8:125 | 380 mV | — | 372.3 | 371.3 | 363.3 | -2.3 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 477 mV  |
| boosted | swing_tracking.tail | (info) | - | ll:1.8:-40 | 111.1  | — | 110.5 | 111.2 | 110.4 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| boosted | swing_tracking.const_iref | (info) | - | ll:1.8:-40 | 337.2  | — | 331.5 | 322.3 | 315.8 | -4.4 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| boosted | swing_tracking.const_iref_tail | (info) | - | ll:1.8:-40 | 94.69  | — | 93.96 | 94.81 | 93.93 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| boosted | swing_tracking | 357..437 mV | (project row) | ll:1.8:-40 | 413.5 mV | — | 407.1 | 405.5 | 397.8 | -1.9 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 336 mV  |
| boosted | swing_tracking.tail | (info) | - | ll:1.8:125 | 113.3  | — | 113.2 | 113.4 | 113.1 | +0.1 % | PASS | one latch's mean tail current (uA) on the block, IREF vbg  |
| boosted | swing_tracking.const_iref | (info) | - | ll:1.8:125 | 320.4  | — | 325.8 | 262.6 | 307.2 | -18.0 % | PASS | the same latch and block with a constant IREF (not tracking the poly sheet)  |
| boosted | swing_tracking.const_iref_tail | (info) | - | ll:1.8:125 | 105.7  | — | 105.4 | 105.8 | 105.4 | +0.1 % | PASS | one latch's mean tail current (uA) with the constant IREF  |
| boosted | swing_tracking | 357..437 mV | (project row) | ll:1.8:125 | 384 mV | — | 377.7 | 366.5 | 363.6 | -4.6 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); real clock: sine into dicml_clkbuf, on VDD; ideal bias: 49 mV  |
| boosted | shift_register | ≤0 errors | (project row) | tt:1.8:27 | 0 errors | — | 0 | 0 | 0 | — | PASS | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 4); real clock: sine into dicml_clkbuf, on VDD  |
| boosted | shift_register | ≤0 errors | (project row) | ss:1.62:125 | 0 errors | — | 0 | 4 | 0 | — | FAIL | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 4); real clock: sine into dicml_clkbuf, on VDD  |
| dicml_bias | bias_psrr | ≥31.5 dB | ≥30 dB | tt:1.8:27 | 56.07 dB | — | 56.07 | 45.85 | 45.85 | -18.2 % | PASS | latch 0 tail (gate VBN0, 95.4 uA) vs VDD, .ac; v(VBN0)/v(VDD) -80.6 dB at 10 MHz  |
| dicml_bias | bias_psrr | ≥31.5 dB | ≥30 dB | ss:1.62:125 | 55.74 dB | — | 55.74 | 47.11 | 47.11 | -15.5 % | PASS | latch 0 tail (gate VBN0, 97.2 uA) vs VDD, .ac; v(VBN0)/v(VDD) -77.6 dB at 10 MHz  |
| dicml_bias | bias_psrr | ≥31.5 dB | ≥30 dB | ff:1.98:-40 | 55.76 dB | — | 55.76 | 44.33 | 44.33 | -20.5 % | PASS | latch 0 tail (gate VBN0, 95.7 uA) vs VDD, .ac; v(VBN0)/v(VDD) -82.5 dB at 10 MHz  |
| dicml_bias | bias_psrr.mc_min | (info) | - | tt:1.8:27 | 52.47  | — | 52.47 | 45.04 | 45.04 | -14.2 % | PASS | 30-run tt_mm MC seeds 100..: mean 56.7 dB, sigma 2.76 dB  |
| dicml_bias | bias_psrr.mc_mean | (info) | - | tt:1.8:27 | 56.71  | — | 56.71 | 45.75 | 45.75 | -19.3 % | PASS | 30-run tt_mm MC seeds 100..: mean 56.7 dB, sigma 2.76 dB  |
| dicml_bias | bias_phase_margin | ≥45 deg | (project row) | tt:1.8:27 | 109.3 deg | — | 109.3 | 106.5 | 106.5 | -2.6 % | PASS | L/C break at OTA input; UGF 12.83 MHz, DC loop gain 61 dB  |
| dicml_bias | bias_phase_margin | ≥45 deg | (project row) | ss:1.62:125 | 142.7 deg | — | 142.7 | 141.4 | 141.4 | -0.9 % | PASS | L/C break at OTA input; UGF 2.50 MHz, DC loop gain 55 dB  |
| dicml_bias | bias_phase_margin | ≥45 deg | (project row) | ff:1.98:-40 | 95.75 deg | — | 95.75 | 91.33 | 91.33 | -4.6 % | PASS | L/C break at OTA input; UGF 23.26 MHz, DC loop gain 65 dB  |
| dicml_bias | bias_startup | ≤2 % | (project row) | tt:1.8:27 | 0.003144 % | — | 0.003144 | 0.003521 | 0.003521 | +12.0 % | PASS | VDD 0->1.8 V in 1 us; tail at 5 us vs op (95.4 uA), worst of 8  |
| dicml_bias | bias_startup | ≤2 % | (project row) | ss:1.62:125 | 0.04471 % | — | 0.04471 | 0.04871 | 0.04871 | +8.9 % | PASS | VDD 0->1.62 V in 1 us; tail at 5 us vs op (97.2 uA), worst of 8  |
| dicml_bias | bias_startup | ≤2 % | (project row) | ff:1.98:-40 | 0.0008259 % | — | 0.0008259 | 0.0009409 | 0.0009409 | +13.9 % | PASS | VDD 0->1.98 V in 1 us; tail at 5 us vs op (95.7 uA), worst of 8  |
| dicml_bias | tail_matching | ≤2 % | (project row) | tt:1.8:27 | 0.5021 % | — | 0.5021 | 0.4849 | 0.4849 | -3.4 % | PASS | 30-run tt_mm MC seeds 100..; worst tail 1.80 %; the eight VBNk differ by at most 0.000 mV (the tree's share)  |
| dicml_bias | area_bias | ≤2375 um2 | ≤2500 um2 | tt:1.8:27 | 2224 um2 | — | 2224 | 2224 | 2224 | +0.0 % | PASS | bounding box incl. guard rings  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | tt:1.8:27 | 0.6144 V | — | 0.6144 | 0.6144 | 0.6144 | +0.0 % | PASS | V(IREF) 1.186 V at IREF 22.7 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ss:1.62:125 | 0.4465 V | — | 0.4465 | 0.4465 | 0.4465 | +0.0 % | PASS | V(IREF) 1.174 V at IREF 21.9 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ff:1.98:-40 | 0.7884 V | — | 0.7884 | 0.7884 | 0.7884 | +0.0 % | PASS | V(IREF) 1.192 V at IREF 22.8 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | hh:1.8:125 | 0.6596 V | — | 0.6596 | 0.6596 | 0.6596 | +0.0 % | PASS | V(IREF) 1.140 V at IREF 19.0 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ll:1.8:-40 | 0.5775 V | — | 0.5775 | 0.5775 | 0.5775 | +0.0 % | PASS | V(IREF) 1.222 V at IREF 27.1 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ss:1.62:-40 | 0.3924 V | — | 0.3924 | 0.3924 | 0.3924 | +0.0 % | PASS | V(IREF) 1.228 V at IREF 23.6 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ff:1.62:125 | 0.4842 V | — | 0.4842 | 0.4842 | 0.4842 | +0.0 % | PASS | V(IREF) 1.136 V at IREF 21.2 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ss:1.8:-40 | 0.5724 V | — | 0.5724 | 0.5724 | 0.5724 | +0.0 % | PASS | V(IREF) 1.228 V at IREF 23.6 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | tt:1.8:-40 | 0.5904 V | — | 0.5904 | 0.5904 | 0.5904 | +0.0 % | PASS | V(IREF) 1.210 V at IREF 23.2 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | tt:1.8:125 | 0.6454 V | — | 0.6454 | 0.6454 | 0.6454 | +0.0 % | PASS | V(IREF) 1.155 V at IREF 21.6 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ss:1.98:27 | 0.776 V | — | 0.776 | 0.776 | 0.776 | +0.0 % | PASS | V(IREF) 1.204 V at IREF 23.0 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ff:1.8:27 | 0.6327 V | — | 0.6327 | 0.6327 | 0.6327 | +0.0 % | PASS | V(IREF) 1.167 V at IREF 22.3 uA sourced into the pin  |

## The 45 nm paper, for comparison only

- lvfolded: 4.385 µW, 85.62 ps, -167.5 dB noise, 0.6 V (Table 2, TT)
- folded: 11.31 µW, 165.32 ps, -132.8 dB noise (Table 2, TT, 'existing' [29])

Hand values beside measured ones: `docs/spec-review.md` (regenerate with `dicml review`).

