# CML latch comparison on SKY130

Produced by `dicml check --topology T [--view extracted] [--full]` per topology and view, then
`dicml report` (`make study` runs the full form for every topology and writes this file).
Every number below was measured by the benches in `dicml/benches/`; the limits and the brief's
figures come from `specs/dicml.yaml`.

**Bias:** the latch figures are measured with the latches biased by one `dicml_bias` block (IREF
from the bench's bandgap model; the block on the latches' VDD, except for the supply-current
ripple, whose definition keeps the bias source outside: there the block has its own supply and
its current is reported beside the row). The column *ideal bias* repeats the schematic figure
with the ideal bias (25 µA into a bench diode of 1.04 tail units per VBN net, `dicml check --bias ideal`)
where that run exists.

**Winner rule:** meets every row at every corner the spec lists after extraction (the sign-off view, docs/architecture.md; schematic-only failures are listed, not disqualifying); then the lowest supply-current ripple (the customer's question: quiet next to sky130_fd_sc_hd logic); then the largest worst-case normalised margin.

**Winner:** none: no topology meets every row (see below)

- conventional: fails extracted 2 line(s): offset_3sigma (-6.21 mV at tt:1.8:27), tail_current (-0.0545 uA at ss:1.98:27)
- folded: fails extracted 26 line(s): clk_to_q_ss (-37.6 ps at ss:1.62:125), clk_to_q_tt (-82.9 ps at tt:1.8:27), diff_swing (-340 mV at ss:1.62:125), line_rejection (not measured at tt:1.8:27), offset_3sigma (-29.3 mV at tt:1.8:27), shift_register (-45 errors at ss:1.62:125), supply_current_ripple (not measured at tt:1.8:27), supply_voltage (not measured at tt:1.8:27), swing_tracking (-340 mV at ss:1.62:125), toggle_2ghz (-64 errors at ss:1.62:125)
- lvfolded: fails extracted 30 line(s): area_latch (-109 um2 at tt:1.8:27), clk_to_q_ss (-9.9 ps at ss:1.62:125), clk_to_q_tt (-97.1 ps at tt:1.8:27), diff_swing (-340 mV at ss:1.62:125), line_rejection (not measured at tt:1.8:27), offset_3sigma (-25.5 mV at tt:1.8:27), shift_register (-53 errors at tt:1.8:27), supply_current_ripple (not measured at tt:1.8:27), supply_voltage (not measured at tt:1.8:27), swing_tracking (-340 mV at ss:1.62:125), toggle_2ghz (-64 errors at ss:1.62:125)
- boosted: fails extracted 6 line(s): clk_to_q_tt (-19.2 ps at tt:1.8:27), line_rejection (-6.09 % at ss:1.62:125), offset_3sigma (-7.45 mV at tt:1.8:27), supply_current_ripple (-20.1 % at ff:1.98:-40)
- conventional: fails in the schematic view only: supply_current_ripple@ff:1.98:-40, supply_current_ripple@ss:1.62:125, supply_current_ripple@tt:1.8:27
- boosted: fails in the schematic view only: diff_swing@ff:1.62:125

## Figures not yet met

66 entries in `specs/unmet.yaml`: 11 not built, 55 unmet, 0 out of reach (`dicml unmet` prints the list):

**Not built** (11):

- dicml_clkbuf circuit: the CML clock buffer that drives every latch bench as a chip does (a sine from the VCO through a resistor-loaded pair on the latches' VDD): netlist, benches of its swing and common mode [issue 14]
- dicml_clkbuf layout: the clock buffer's layout, DRC and LVS clean [issue 14]
- dicml_clkbuf extracted: every latch figure measured with the extracted clock buffer driving the clock [issue 14]
- conventional bench toggle_sweep: the toggle-rate sweep of the winner's divide-by-2 (brief, phase 2): minimum clock amplitude against frequency per corner, f_max, f_min, self-oscillation, sine and pulse clock [issue 23]
- comparison_report column paper_45nm: the paper's published 45 nm power, delay and noise beside every topology's SKY130 figures (brief: 'appear only as a comparison column') [issue 22]
- dicml_cml2cmos circuit: the CML-to-CMOS converter (brief, phase 2): netlist, rows (duty cycle with mismatch, delay, current, load on the latch), the divider-to-logic bench [issue 28]
- dicml_cml2cmos layout: the converter's layout, DRC and LVS clean [issue 28]
- dicml_cml2cmos extracted: the converter's rows on its Magic R-C extracted netlist at every spec corner [issue 28]
- dicml_quad_div circuit: the quadrature divide-by-2/4 chain (brief, phase 2): netlist from the registry, rows (divides by 2 and 4, I/Q phase error with mismatch, duty cycle, current, ripple, start-up order), benches [issue 29]
- dicml_quad_div layout: the chain laid out whole as one macro, DRC and LVS clean [issue 30]
- dicml_quad_div extracted: every chain row on the whole macro's Magic R-C extracted netlist, phase error Monte Carlo included [issue 30]

**Unmet** (55):

- conventional tail_current (extracted): ss:1.98:27 100.05 uA; limit ≤100 uA; the tail unit's current rises with VDD through its output conductance (99.1 µA at ss:1.62:125, 100.05 at ss:1.98:27) and the two keep-alive bleeds (~5.5 µA) leave no room under 100 µA [issue 27]; best 100.05 uA; 0 attempts; no bound
- conventional offset_3sigma (extracted): tt:1.8:27 26.21 mV; limit ≤20 mV; σ 8.68 mV on 30 runs (schematic 12.9 mV): 20 mV at 3σ needs σ ≤ 6.7 mV, W·L ≥ 1.32 µm² against the data pair's 0.56 µm²; the low extracted σ itself is suspect (mismatch not drawn for every device of the R-C netlist) [issue 27]; best 26.21 mV; 0 attempts; no bound
- conventional tail_current (schematic): ss:1.98:27 100.07 uA; limit ≤100 uA; the tail unit's current rises with VDD through its output conductance (99.1 µA at ss:1.62:125, 100.05 at ss:1.98:27) and the two keep-alive bleeds (~5.5 µA) leave no room under 100 µA [issue 27]; best 100.07 uA; 0 attempts; no bound
- conventional offset_3sigma (schematic): tt:1.8:27 41.6 mV; limit ≤20 mV; the 3.75/0.15 µm data pair (W·L 0.56 µm²) gives σ(ΔV_TH) ≈ 7.7 mV·µm/√0.56 = 10.3 mV alone, with the hold pair and loads σ 12.9 mV (30 runs): 20 mV at 3σ needs σ ≤ 6.7 mV, W·L ≥ 1.32 µm², which loads the driving latch and costs clock-to-Q [issue 27]; best 41.6 mV; 0 attempts; no bound
- conventional supply_current_ripple (schematic): tt:1.8:27 16.76 %, ss:1.62:125 16.15 %, ff:1.98:-40 15.67 %; limit ≤15 %; the schematic carries the ST/SH junction estimate (their kick at every clock edge) but none of the Q/QB wiring capacitance that evens it out (extracted 13.0-14.0 %) [issue 15]; best 15.67 %; 0 attempts; no bound
- boosted clk_to_q_tt (extracted): tt:1.8:27 79.21 ps; limit ≤60 ps; in track only the main tail's ~70 µA flows (the boost adds current in hold), so the track pair slews the output more slowly than the conventional latch's 100 µA [issue 20]; best 79.21 ps; 0 attempts; no bound
- boosted supply_current_ripple (extracted): tt:1.8:27 27.89 %, ss:1.62:125 21.53 %, ff:1.98:-40 35.07 %; limit ≤15 %; the boost current switches on and off with the clock, so the VDD current steps at every edge by design (p-p 52 µA on a 187 µA mean at tt, extracted) [issue 20]; best 21.53 %; 0 attempts; no bound
- boosted line_rejection (extracted): ss:1.62:125 11.09 %; limit ≤5 %; beyond the tail's output-conductance bound (6.3 % by hand at ss): the clocked boost path adds supply sensitivity at 1.62 V (suspected) [issue 20]; best 11.09 %; 0 attempts; no bound
- boosted offset_3sigma (extracted): tt:1.8:27 27.45 mV; limit ≤20 mV; σ 8.28 mV on 30 runs (schematic 12.5 mV): 20 mV at 3σ needs σ ≤ 6.7 mV, W·L ≥ 1.32 µm² against the data pair's 0.6 µm²; the low extracted σ is as suspect as the conventional latch's [issue 20]; best 27.45 mV; 0 attempts; no bound
- boosted diff_swing (schematic): ff:1.62:125 335.98 mV; limit 340..460 mV; at 1.62 V, 125 °C the schematic hold swing is 4 mV short (extracted 347.6 mV passes): the stack's headroom at low supply and high temperature (suspected) [issue 20]; best 335.98 mV; 0 attempts; no bound
- boosted clk_to_q_tt (schematic): tt:1.8:27 64.83 ps; limit ≤60 ps; in track only the main tail's ~70 µA flows (the boost adds current in hold), so the track pair slews the output more slowly than the conventional latch's 100 µA [issue 20]; best 64.83 ps; 0 attempts; no bound
- boosted offset_3sigma (schematic): tt:1.8:27 40.05 mV; limit ≤20 mV; the 4.0/0.15 µm data pair (W·L 0.6 µm²) gives σ ≈ 9.9 mV alone, with the hold pair 12.5 mV (30 runs): 20 mV at 3σ needs σ ≤ 6.7 mV, W·L ≥ 1.32 µm² [issue 20]; best 40.05 mV; 0 attempts; no bound
- boosted supply_current_ripple (schematic): tt:1.8:27 27.55 %, ss:1.62:125 22.4 %, ff:1.98:-40 34.39 %; limit ≤15 %; the boost current switches on and off with the clock, so the VDD current steps at every edge by design (p-p 52 µA on a 187 µA mean at tt, extracted) [issue 20]; best 22.4 %; 0 attempts; no bound
- boosted line_rejection (schematic): ss:1.62:125 7.3261 %; limit ≤5 %; beyond the tail's output-conductance bound (6.3 % by hand at ss): the clocked boost path adds supply sensitivity at 1.62 V (suspected) [issue 20]; best 7.3261 %; 0 attempts; no bound
- folded supply_voltage (extracted): tt:1.8:27 not measured; limit 1.62..1.98 V; no working supply: the divide-by-2 fails the 2 GHz toggle test already at 1.80 V at tt, so the search finds none [issue 21]; best not measured; 0 attempts; no bound
- folded diff_swing (extracted): tt:1.8:27 262.24 mV, ss:1.62:125 0.1268 mV, tt:1.8:-40 252.07 mV, tt:1.8:125 210.68 mV, ss:1.8:-40 190.39 mV, ss:1.98:27 264.83 mV, ff:1.62:125 8.358 mV, ff:1.8:27 315.82 mV; limit 340..460 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing [issue 21]; best 315.82 mV; 0 attempts; no bound
- folded toggle_2ghz (extracted): ss:1.62:125 64 errors, tt:1.8:27 64 errors; limit ≤0 errors; the hold pair barely regenerates (gm·R 0.99 at ss, 1.29 at tt by hand) behind the mirror pole: the divide-by-2 loses its state at 2 GHz at tt and ss [issue 21]; best 64 errors; 0 attempts; no bound
- folded clk_to_q_tt (extracted): tt:1.8:27 142.92 ps; limit ≤60 ps; RL 4.6 kΩ (twice the conventional's, for the swing at the folded Iss) and the mirror pole in the clock path: the output settles twice as slowly [issue 21]; best 142.92 ps; 0 attempts; no bound
- folded clk_to_q_ss (extracted): ss:1.62:125 127.62 ps; limit ≤90 ps; RL 4.6 kΩ (twice the conventional's, for the swing at the folded Iss) and the mirror pole in the clock path: the output settles twice as slowly [issue 21]; best 127.62 ps; 0 attempts; no bound
- folded offset_3sigma (extracted): tt:1.8:27 49.26 mV; limit ≤20 mV; the 2.0/0.15 µm data pair (W·L 0.3 µm²) gives σ(ΔV_TH) ≈ 7.7/√0.3 = 14 mV alone (σ 15.9 mV, 30 runs): 20 mV at 3σ needs σ ≤ 6.7 mV, W·L ≥ 1.32 µm² [issue 21]; best 49.26 mV; 0 attempts; no bound
- folded supply_current_ripple (extracted): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 56.59 %; limit ≤15 %; not measured at tt/ss because the divider does not toggle (figure invalid: would be 55/46 %); at ff the clock steers current through mirrors, so the load current is handed over late at every edge (suspected) [issue 21]; best 56.59 %; 0 attempts; no bound
- folded line_rejection (extracted): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 35.02 %; limit ≤5 %; not measured at tt/ss because the divider does not toggle; at ff the swing follows VDD through the pfet tail and mirrors (suspected) [issue 21]; best 35.02 %; 0 attempts; no bound
- folded swing_tracking (extracted): tt:1.8:27 262.24 mV, ss:1.62:125 0.127 mV, hh:1.8:125 238.43 mV, ll:1.8:-40 240.31 mV; limit 340..460 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing [issue 21]; best 262.24 mV; 0 attempts; no bound
- folded shift_register (extracted): tt:1.8:27 33 errors, ss:1.62:125 45 errors; limit ≤0 errors; the latches do not hold their state at 2 GHz (toggle_2ghz fails at tt and ss) [issue 21]; best 33 errors; 0 attempts; no bound
- folded supply_voltage (schematic): tt:1.8:27 not measured; limit 1.62..1.98 V; no working supply: the divide-by-2 fails the 2 GHz toggle test already at 1.80 V at tt, so the search finds none [issue 21]; best not measured; 0 attempts; no bound
- folded diff_swing (schematic): tt:1.8:27 267.62 mV, ss:1.62:125 0.1819 mV, tt:1.8:-40 256.03 mV, tt:1.8:125 224.88 mV, ss:1.8:-40 198.28 mV, ss:1.98:27 270.77 mV, ff:1.62:125 85.36 mV, ff:1.8:27 319.5 mV; limit 340..460 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing [issue 21]; best 319.5 mV; 0 attempts; no bound
- folded toggle_2ghz (schematic): ss:1.62:125 64 errors, tt:1.8:27 64 errors; limit ≤0 errors; the hold pair barely regenerates (gm·R 0.99 at ss, 1.29 at tt by hand) behind the mirror pole: the divide-by-2 loses its state at 2 GHz at tt and ss [issue 21]; best 64 errors; 0 attempts; no bound
- folded clk_to_q_tt (schematic): tt:1.8:27 104.68 ps; limit ≤60 ps; RL 4.6 kΩ (twice the conventional's, for the swing at the folded Iss) and the mirror pole in the clock path: the output settles twice as slowly [issue 21]; best 104.68 ps; 0 attempts; no bound
- folded clk_to_q_ss (schematic): ss:1.62:125 97.91 ps; limit ≤90 ps; RL 4.6 kΩ (twice the conventional's, for the swing at the folded Iss) and the mirror pole in the clock path: the output settles twice as slowly [issue 21]; best 97.91 ps; 0 attempts; no bound
- folded offset_3sigma (schematic): tt:1.8:27 40.72 mV; limit ≤20 mV; the 2.0/0.15 µm data pair (W·L 0.3 µm²) gives σ(ΔV_TH) ≈ 7.7/√0.3 = 14 mV alone (σ 13.2 mV, 30 runs): 20 mV at 3σ needs σ ≤ 6.7 mV, W·L ≥ 1.32 µm² [issue 21]; best 40.72 mV; 0 attempts; no bound
- folded supply_current_ripple (schematic): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 67.89 %; limit ≤15 %; not measured at tt/ss because the divider does not toggle (figure invalid: would be 55/46 %); at ff the clock steers current through mirrors, so the load current is handed over late at every edge (suspected) [issue 21]; best 67.89 %; 0 attempts; no bound
- folded line_rejection (schematic): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 22.84 %; limit ≤5 %; not measured at tt/ss because the divider does not toggle; at ff the swing follows VDD through the pfet tail and mirrors (suspected) [issue 21]; best 22.84 %; 0 attempts; no bound
- folded swing_tracking (schematic): tt:1.8:27 267.62 mV, ss:1.62:125 0.182 mV, hh:1.8:125 251.68 mV, ll:1.8:-40 244.01 mV; limit 340..460 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing [issue 21]; best 267.62 mV; 0 attempts; no bound
- folded shift_register (schematic): tt:1.8:27 16 errors, ss:1.62:125 49 errors; limit ≤0 errors; the latches do not hold their state at 2 GHz (toggle_2ghz fails at tt and ss) [issue 21]; best 16 errors; 0 attempts; no bound
- lvfolded supply_voltage (extracted): tt:1.8:27 not measured; limit 1.62..1.98 V; no working supply: the divide-by-2 fails the 2 GHz toggle test already at 1.80 V at tt, so the search finds none [issue 22]; best not measured; 0 attempts; no bound
- lvfolded diff_swing (extracted): tt:1.8:27 231.21 mV, ss:1.62:125 0 mV, ff:1.98:-40 300.64 mV, tt:1.8:-40 240.08 mV, tt:1.8:125 0 mV, ss:1.8:-40 197.05 mV, ss:1.98:27 204.71 mV, ff:1.62:125 0 mV, ff:1.8:27 269.53 mV; limit 340..460 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing; the equalisers take more headroom (0 mV at tt:1.8:125 too; suspected) [issue 22]; best 300.64 mV; 0 attempts; no bound
- lvfolded toggle_2ghz (extracted): ss:1.62:125 64 errors, tt:1.8:27 64 errors, ff:1.98:-40 64 errors; limit ≤0 errors; the hold pair barely regenerates (gm·R 0.98 at ss, 1.25 at tt by hand) behind the stacked mirror's pole: the divide-by-2 loses its state at 2 GHz at every corner [issue 22]; best 64 errors; 0 attempts; no bound
- lvfolded clk_to_q_tt (extracted): tt:1.8:27 157.09 ps; limit ≤60 ps; RL 4.6 kΩ and the stacked mirror's pole in the clock path: the output settles more than twice as slowly as the conventional latch's [issue 22]; best 157.09 ps; 0 attempts; no bound
- lvfolded clk_to_q_ss (extracted): ss:1.62:125 99.9 ps; limit ≤90 ps; RL 4.6 kΩ and the stacked mirror's pole in the clock path: the output settles more than twice as slowly as the conventional latch's [issue 22]; best 99.9 ps; 0 attempts; no bound
- lvfolded offset_3sigma (extracted): tt:1.8:27 45.51 mV; limit ≤20 mV; the 2.0/0.15 µm data pair (W·L 0.3 µm²) gives σ(ΔV_TH) ≈ 7.7/√0.3 = 14 mV alone (σ 15.2 mV, 30 runs): 20 mV at 3σ needs σ ≤ 6.7 mV, W·L ≥ 1.32 µm² [issue 22]; best 45.51 mV; 0 attempts; no bound
- lvfolded supply_current_ripple (extracted): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 not measured; limit ≤15 %; not measured: the divider does not toggle at any check corner, so the figure is invalid [issue 22]; best not measured; 0 attempts; no bound
- lvfolded line_rejection (extracted): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 not measured; limit ≤5 %; not measured: the divider does not toggle at any check corner, so the figure is invalid [issue 22]; best not measured; 0 attempts; no bound
- lvfolded swing_tracking (extracted): tt:1.8:27 231.21 mV, ss:1.62:125 0 mV, ff:1.98:-40 300.64 mV, hh:1.8:125 0 mV, ll:1.8:-40 235.03 mV; limit 340..460 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing; the equalisers take more headroom (0 mV at tt:1.8:125 too; suspected) [issue 22]; best 300.64 mV; 0 attempts; no bound
- lvfolded shift_register (extracted): tt:1.8:27 53 errors, ss:1.62:125 46 errors; limit ≤0 errors; the latches do not hold their state at 2 GHz (toggle_2ghz fails at every corner) [issue 22]; best 46 errors; 0 attempts; no bound
- lvfolded supply_voltage (schematic): tt:1.8:27 not measured; limit 1.62..1.98 V; no working supply: the divide-by-2 fails the 2 GHz toggle test already at 1.80 V at tt, so the search finds none [issue 22]; best not measured; 0 attempts; no bound
- lvfolded diff_swing (schematic): tt:1.8:27 243.52 mV, ss:1.62:125 0.0001 mV, ff:1.98:-40 304.64 mV, tt:1.8:-40 245.93 mV, tt:1.8:125 0.0401 mV, ss:1.8:-40 208.67 mV, ss:1.98:27 229.95 mV, ff:1.62:125 0 mV, ff:1.8:27 276.43 mV; limit 340..460 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing; the equalisers take more headroom (0 mV at tt:1.8:125 too; suspected) [issue 22]; best 304.64 mV; 0 attempts; no bound
- lvfolded toggle_2ghz (schematic): ss:1.62:125 64 errors, tt:1.8:27 64 errors, ff:1.98:-40 64 errors; limit ≤0 errors; the hold pair barely regenerates (gm·R 0.98 at ss, 1.25 at tt by hand) behind the stacked mirror's pole: the divide-by-2 loses its state at 2 GHz at every corner [issue 22]; best 64 errors; 0 attempts; no bound
- lvfolded clk_to_q_tt (schematic): tt:1.8:27 135.56 ps; limit ≤60 ps; RL 4.6 kΩ and the stacked mirror's pole in the clock path: the output settles more than twice as slowly as the conventional latch's [issue 22]; best 135.56 ps; 0 attempts; no bound
- lvfolded clk_to_q_ss (schematic): ss:1.62:125 95.9 ps; limit ≤90 ps; RL 4.6 kΩ and the stacked mirror's pole in the clock path: the output settles more than twice as slowly as the conventional latch's [issue 22]; best 95.9 ps; 0 attempts; no bound
- lvfolded offset_3sigma (schematic): tt:1.8:27 40.63 mV; limit ≤20 mV; the 2.0/0.15 µm data pair (W·L 0.3 µm²) gives σ(ΔV_TH) ≈ 7.7/√0.3 = 14 mV alone (σ 13.2 mV, 30 runs): 20 mV at 3σ needs σ ≤ 6.7 mV, W·L ≥ 1.32 µm² [issue 22]; best 40.63 mV; 0 attempts; no bound
- lvfolded supply_current_ripple (schematic): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 not measured; limit ≤15 %; not measured: the divider does not toggle at any check corner, so the figure is invalid [issue 22]; best not measured; 0 attempts; no bound
- lvfolded line_rejection (schematic): tt:1.8:27 not measured, ss:1.62:125 not measured, ff:1.98:-40 not measured; limit ≤5 %; not measured: the divider does not toggle at any check corner, so the figure is invalid [issue 22]; best not measured; 0 attempts; no bound
- lvfolded area_latch (layout): tt:1.8:27 509.48 um2; limit ≤400 um2; 21 devices (equalisers, stacked mirror and tail devices) each in its own diffusion; stacks do not share diffusion yet [issue 22]; best 509.48 um2; 0 attempts; no bound
- lvfolded swing_tracking (schematic): tt:1.8:27 243.52 mV, ss:1.62:125 0 mV, ff:1.98:-40 304.64 mV, hh:1.8:125 11.56 mV, ll:1.8:-40 240.36 mV; limit 340..460 mV; the fold spends the budget outside the core (pfet tail and mirrors), so Iss through the loads is ~36 µA by hand and 2·Iss·RL falls short at 4.6 kΩ; at 1.62 V hot the hold pair's gm·R < 1 (0.99 by hand at ss): no regeneration, no swing; the equalisers take more headroom (0 mV at tt:1.8:125 too; suspected) [issue 22]; best 304.64 mV; 0 attempts; no bound
- lvfolded shift_register (schematic): tt:1.8:27 65 errors, ss:1.62:125 49 errors; limit ≤0 errors; the latches do not hold their state at 2 GHz (toggle_2ghz fails at every corner) [issue 22]; best 49 errors; 0 attempts; no bound

## Corners measured

How many of the corners the spec lists for each row each view measured (a row not measured at a
corner is a failing line, and must be in the list above).

| block | figure | spec corners | measured, schematic | measured, extracted |
|---|---|---|---|---|
| conventional | supply_voltage | 1 | 1/1 | 1/1 |
| conventional | tail_current | 9 | 9/9 | 9/9 |
| conventional | diff_swing | 9 | 9/9 | 9/9 |
| conventional | toggle_2ghz | 3 | 3/3 | 3/3 |
| conventional | clk_to_q_tt | 1 | 1/1 | 1/1 |
| conventional | clk_to_q_ss | 1 | 1/1 | 1/1 |
| conventional | offset_3sigma | 1 | 1/1 | 1/1 |
| conventional | supply_current_ripple | 3 | 3/3 | 3/3 |
| conventional | line_rejection | 3 | 3/3 | 3/3 |
| conventional | area_latch | 1 | 1/1 | 1/1 |
| conventional | swing_tracking | 5 | 5/5 | 5/5 |
| conventional | shift_register | 2 | 2/2 | 2/2 |
| folded | supply_voltage | 1 | 0/1 | 0/1 |
| folded | tail_current | 9 | 9/9 | 9/9 |
| folded | diff_swing | 9 | 9/9 | 9/9 |
| folded | toggle_2ghz | 3 | 3/3 | 3/3 |
| folded | clk_to_q_tt | 1 | 1/1 | 1/1 |
| folded | clk_to_q_ss | 1 | 1/1 | 1/1 |
| folded | offset_3sigma | 1 | 1/1 | 1/1 |
| folded | supply_current_ripple | 3 | 1/3 (not: tt:1.8:27, ss:1.62:125) | 1/3 (not: tt:1.8:27, ss:1.62:125) |
| folded | line_rejection | 3 | 1/3 (not: tt:1.8:27, ss:1.62:125) | 1/3 (not: tt:1.8:27, ss:1.62:125) |
| folded | area_latch | 1 | 1/1 | 1/1 |
| folded | swing_tracking | 5 | 5/5 | 5/5 |
| folded | shift_register | 2 | 2/2 | 2/2 |
| lvfolded | supply_voltage | 1 | 0/1 | 0/1 |
| lvfolded | tail_current | 9 | 9/9 | 9/9 |
| lvfolded | diff_swing | 9 | 9/9 | 9/9 |
| lvfolded | toggle_2ghz | 3 | 3/3 | 3/3 |
| lvfolded | clk_to_q_tt | 1 | 1/1 | 1/1 |
| lvfolded | clk_to_q_ss | 1 | 1/1 | 1/1 |
| lvfolded | offset_3sigma | 1 | 1/1 | 1/1 |
| lvfolded | supply_current_ripple | 3 | 0/3 | 0/3 |
| lvfolded | line_rejection | 3 | 0/3 | 0/3 |
| lvfolded | area_latch | 1 | 1/1 | 1/1 |
| lvfolded | swing_tracking | 5 | 5/5 | 5/5 |
| lvfolded | shift_register | 2 | 2/2 | 2/2 |
| boosted | supply_voltage | 1 | 1/1 | 1/1 |
| boosted | tail_current | 9 | 9/9 | 9/9 |
| boosted | diff_swing | 9 | 9/9 | 9/9 |
| boosted | toggle_2ghz | 3 | 3/3 | 3/3 |
| boosted | clk_to_q_tt | 1 | 1/1 | 1/1 |
| boosted | clk_to_q_ss | 1 | 1/1 | 1/1 |
| boosted | offset_3sigma | 1 | 1/1 | 1/1 |
| boosted | supply_current_ripple | 3 | 3/3 | 3/3 |
| boosted | line_rejection | 3 | 3/3 | 3/3 |
| boosted | area_latch | 1 | 1/1 | 1/1 |
| boosted | swing_tracking | 5 | 5/5 | 5/5 |
| boosted | shift_register | 2 | 2/2 | 2/2 |
| dicml_bias | bias_psrr | 3 | 3/3 | 3/3 |
| dicml_bias | area_bias | 1 | 1/1 | 1/1 |
| dicml_bias | bias_phase_margin | 3 | 3/3 | 3/3 |
| dicml_bias | bias_startup | 3 | 3/3 | 3/3 |
| dicml_bias | tail_matching | 1 | 1/1 | 1/1 |
| dicml_bias | iref_compliance | 12 | 12/12 | 12/12 |

## Figures

| topology | figure | our limit | brief's figure | corner | schematic | ideal bias | extracted | degradation | result | note |
|---|---|---|---|---|---|---|---|---|---|---|
| conventional | offset_3sigma | ≤20 mV | ≤20 mV | tt:1.8:27 | 41.6 mV | — | 26.21 | -37.0 % | FAIL | mismatch MC (tt_mm) N=30 seeds 100..129: mean -2.77 mV, sigma 12.94 mV, static track-mode DC sweep; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | offset_3sigma.mean | (info) | - | tt:1.8:27 | -2.774  | — | 0.1603 | -105.8 % | PASS | N=30 seeds 100..129  |
| conventional | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 12.94  | — | 8.682 | -32.9 % | PASS | N=30 seeds 100..129  |
| folded | offset_3sigma | ≤20 mV | ≤20 mV | tt:1.8:27 | 40.72 mV | — | 49.26 | +21.0 % | FAIL | mismatch MC (tt_mm) N=30 seeds 100..129: mean -1.18 mV, sigma 13.18 mV, static track-mode DC sweep; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | offset_3sigma.mean | (info) | - | tt:1.8:27 | -1.18  | — | -1.592 | +34.9 % | PASS | N=30 seeds 100..129  |
| folded | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 13.18  | — | 15.89 | +20.6 % | PASS | N=30 seeds 100..129  |
| lvfolded | offset_3sigma | ≤20 mV | ≤20 mV | tt:1.8:27 | 40.63 mV | — | 45.51 | +12.0 % | FAIL | mismatch MC (tt_mm) N=30 seeds 100..129: mean -1.14 mV, sigma 13.16 mV, static track-mode DC sweep; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | offset_3sigma.mean | (info) | - | tt:1.8:27 | -1.139  | — | -0.06885 | -94.0 % | PASS | N=30 seeds 100..129  |
| lvfolded | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 13.16  | — | 15.15 | +15.1 % | PASS | N=30 seeds 100..129  |
| boosted | offset_3sigma | ≤20 mV | ≤20 mV | tt:1.8:27 | 40.05 mV | — | 27.45 | -31.5 % | FAIL | mismatch MC (tt_mm) N=30 seeds 100..129: mean -2.69 mV, sigma 12.45 mV, static track-mode DC sweep; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | offset_3sigma.mean | (info) | - | tt:1.8:27 | -2.693  | — | -2.609 | -3.1 % | PASS | N=30 seeds 100..129  |
| boosted | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 12.45  | — | 8.28 | -33.5 % | PASS | N=30 seeds 100..129  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:27 | 394.7 mV | — | 394.9 | +0.0 % | PASS | hold levels +197/-197 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | tail_current | ≤100 uA | ≤100 uA | tt:1.8:27 | 98.07 uA | — | 98.05 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | ss:1.62:125 | 348 mV | — | 348 | -0.0 % | PASS | hold levels +174/-174 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | tail_current | ≤100 uA | ≤100 uA | ss:1.62:125 | 99.12 uA | — | 99.1 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | ff:1.98:-40 | 421.4 mV | — | 421.6 | +0.0 % | PASS | hold levels +211/-211 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | tail_current | ≤100 uA | ≤100 uA | ff:1.98:-40 | 98.53 uA | — | 98.52 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:-40 | 409.8 mV | — | 410 | +0.0 % | PASS | hold levels +205/-205 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | tail_current | ≤100 uA | ≤100 uA | tt:1.8:-40 | 98.1 uA | — | 98.08 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:125 | 363.9 mV | — | 364 | +0.0 % | PASS | hold levels +182/-182 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | tail_current | ≤100 uA | ≤100 uA | tt:1.8:125 | 98.91 uA | — | 98.89 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | ss:1.8:-40 | 403.7 mV | — | 403.9 | +0.0 % | PASS | hold levels +202/-202 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | tail_current | ≤100 uA | ≤100 uA | ss:1.8:-40 | 98.84 uA | — | 98.83 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | ss:1.98:27 | 394.2 mV | — | 394.3 | +0.0 % | PASS | hold levels +197/-197 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | tail_current | ≤100 uA | ≤100 uA | ss:1.98:27 | 100.1 uA | — | 100.1 | -0.0 % | FAIL | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | ff:1.62:125 | 350.3 mV | — | 350.4 | +0.0 % | PASS | hold levels +175/-175 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | tail_current | ≤100 uA | ≤100 uA | ff:1.62:125 | 96.45 uA | — | 96.43 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | ff:1.8:27 | 400.1 mV | — | 400.3 | +0.0 % | PASS | hold levels +200/-200 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | tail_current | ≤100 uA | ≤100 uA | ff:1.8:27 | 97.15 uA | — | 97.14 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 0 errors | — | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 0 errors | — | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | — | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | clk_to_q_tt | ≤60 ps | ≤60 ps | tt:1.8:27 | 46.85 ps | — | 59.24 | +26.4 % | PASS | rise 46.8 ps, fall 46.8 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | clk_to_q_ss | ≤90 ps | ≤90 ps | ss:1.62:125 | 50.97 ps | — | 63.85 | +25.3 % | PASS | rise 51.0 ps, fall 51.0 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | offset_3sigma.decision | (info) | - | tt:1.8:27 | 109.8  | — | 110.2 | +0.3 % | PASS | track-to-hold decision offset, N=30: mean -2.51 mV, sigma 35.76 mV (bisection over +-100 mV, 10 steps)  |
| conventional | supply_current_ripple | ≤15 % | ≤15 % | tt:1.8:27 | 16.76 % | — | 13.99 | -16.5 % | FAIL | 2 GHz div-2, mean 195.9 uA, p-p 32.8 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| conventional | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 2.762e+06  | — | 2.148e+06 | -22.2 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple.bias_block_ua | (info) | - | tt:1.8:27 | 179.8  | — | 179.8 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple | (reference) | - | tt:1.8:27 | 335.2 % | — | 335.2 | +0.0 % | PASS | reference: 2x dlxtp_1 + inv_1, rail-to-rail clock, mean 74.8 uA, p-p 250.6 uA, toggles  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple.didt | (reference) | - | tt:1.8:27 | 3.996e+07  | — | 3.996e+07 | +0.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple | ≤15 % | ≤15 % | ss:1.62:125 | 16.15 % | — | 13.72 | -15.0 % | FAIL | 2 GHz div-2, mean 198.0 uA, p-p 32.0 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| conventional | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 1.842e+06  | — | 1.524e+06 | -17.3 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple.bias_block_ua | (info) | - | ss:1.62:125 | 172.6  | — | 172.6 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple | (reference) | - | ss:1.62:125 | 393.6 % | — | 393.6 | +0.0 % | PASS | reference: 2x dlxtp_1 + inv_1, rail-to-rail clock, mean 53.2 uA, p-p 209.5 uA, DOES NOT toggle  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple.didt | (reference) | - | ss:1.62:125 | 2.862e+07  | — | 2.862e+07 | +0.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple | ≤15 % | ≤15 % | ff:1.98:-40 | 15.67 % | — | 13.04 | -16.8 % | FAIL | 2 GHz div-2, mean 196.8 uA, p-p 30.9 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| conventional | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 3.788e+06  | — | 2.772e+06 | -26.8 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple.bias_block_ua | (info) | - | ff:1.98:-40 | 181.5  | — | 181.5 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple | (reference) | - | ff:1.98:-40 | 347.1 % | — | 347.1 | +0.0 % | PASS | reference: 2x dlxtp_1 + inv_1, rail-to-rail clock, mean 83.0 uA, p-p 288.2 uA, toggles  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple.didt | (reference) | - | ff:1.98:-40 | 5.413e+07  | — | 5.413e+07 | +0.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | line_rejection | ≤5 % | ≤5 % | tt:1.8:27 | 1.047 % | — | 1.601 | +53.0 % | PASS | swing 374.4..378.3 mV with 100 mV/100 MHz on VDD, 376.2 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | line_rejection | ≤5 % | ≤5 % | ss:1.62:125 | 4.548 % | — | 4.548 | +0.0 % | PASS | swing 297.0..310.9 mV with 100 mV/100 MHz on VDD, 304.3 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | line_rejection | ≤5 % | ≤5 % | ff:1.98:-40 | 0.8075 % | — | 1.325 | +64.1 % | PASS | swing 411.3..414.7 mV with 100 mV/100 MHz on VDD, 412.9 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | 1.27 V | — | 1.27 | +0.0 % | PASS | formula 1.056 V; 64 output periods at 2 GHz; grid (V:errors) 1.05:64, 1.2:64, 1.23:64, 1.25:64, 1.26:64, 1.27:ok, 1.29:ok, 1.31:ok, 1.33:ok, 1.35:ok, 1.5:ok, 1.65:ok, 1.8:ok; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| conventional | supply_voltage.formula | (info) | - | tt:1.8:27 | 1.056  | — | 1.056 | +0.0 % | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| conventional | area_latch | ≤400 um2 | ≤400 um2 | tt:1.8:27 | 377.8 um2 | — | 377.8 | +0.0 % | PASS | bounding box incl. guard rings  |
| conventional | swing_tracking | 340..460 mV | (project row) | tt:1.8:27 | 394.7 mV | — | 394.9 | +0.0 % | PASS | latch conventional on bias block VBN0/VBN1 (IREF vbg); ideal bias: 399 mV  |
| conventional | swing_tracking | 340..460 mV | (project row) | ss:1.62:125 | 348 mV | — | 348 | -0.0 % | PASS | latch conventional on bias block VBN0/VBN1 (IREF vbg); ideal bias: 332 mV  |
| conventional | swing_tracking | 340..460 mV | (project row) | ff:1.98:-40 | 421.4 mV | — | 421.6 | +0.0 % | PASS | latch conventional on bias block VBN0/VBN1 (IREF vbg); ideal bias: 430 mV  |
| conventional | swing_tracking | 340..460 mV | (project row) | hh:1.8:125 | 369.6 mV | — | 369.6 | +0.0 % | PASS | latch conventional on bias block VBN0/VBN1 (IREF vbg); ideal bias: 476 mV  |
| conventional | swing_tracking | 340..460 mV | (project row) | ll:1.8:-40 | 404.6 mV | — | 404.8 | +0.0 % | PASS | latch conventional on bias block VBN0/VBN1 (IREF vbg); ideal bias: 319 mV  |
| conventional | shift_register | ≤0 errors | (project row) | tt:1.8:27 | 0 errors | — | 0 | — | PASS | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 4)  |
| conventional | shift_register | ≤0 errors | (project row) | ss:1.62:125 | 0 errors | — | 0 | — | PASS | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 4)  |
| folded | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:27 | 267.6 mV | — | 262.2 | -2.0 % | FAIL | hold levels +134/-134 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | tail_current | ≤100 uA | ≤100 uA | tt:1.8:27 | 76.02 uA | — | 76.14 | +0.2 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | diff_swing | 340..460 mV | 340..460 mV | ss:1.62:125 | 0.1819 mV | — | 0.1268 | -30.3 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | tail_current | ≤100 uA | ≤100 uA | ss:1.62:125 | 75.29 uA | — | 75.39 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | diff_swing | 340..460 mV | 340..460 mV | ff:1.98:-40 | 369.4 mV | — | 366.6 | -0.8 % | PASS | hold levels +185/-185 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | tail_current | ≤100 uA | ≤100 uA | ff:1.98:-40 | 82.24 uA | — | 82.41 | +0.2 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:-40 | 256 mV | — | 252.1 | -1.5 % | FAIL | hold levels +128/-128 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | tail_current | ≤100 uA | ≤100 uA | tt:1.8:-40 | 70.68 uA | — | 70.79 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:125 | 224.9 mV | — | 210.7 | -6.3 % | FAIL | hold levels +112/-112 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | tail_current | ≤100 uA | ≤100 uA | tt:1.8:125 | 82.95 uA | — | 83.04 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | diff_swing | 340..460 mV | 340..460 mV | ss:1.8:-40 | 198.3 mV | — | 190.4 | -4.0 % | FAIL | hold levels +99/-99 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | tail_current | ≤100 uA | ≤100 uA | ss:1.8:-40 | 66.54 uA | — | 66.62 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | diff_swing | 340..460 mV | 340..460 mV | ss:1.98:27 | 270.8 mV | — | 264.8 | -2.2 % | FAIL | hold levels +135/-135 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | tail_current | ≤100 uA | ≤100 uA | ss:1.98:27 | 76.9 uA | — | 77.03 | +0.2 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | diff_swing | 340..460 mV | 340..460 mV | ff:1.62:125 | 85.36 mV | — | 8.358 | -90.2 % | FAIL | hold levels +43/-43 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | tail_current | ≤100 uA | ≤100 uA | ff:1.62:125 | 81.16 uA | — | 81.25 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | diff_swing | 340..460 mV | 340..460 mV | ff:1.8:27 | 319.5 mV | — | 315.8 | -1.1 % | FAIL | hold levels +160/-160 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | tail_current | ≤100 uA | ≤100 uA | ff:1.8:27 | 80.56 uA | — | 80.7 | +0.2 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 64 errors | — | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 64 errors | — | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | — | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | clk_to_q_tt | ≤60 ps | ≤60 ps | tt:1.8:27 | 104.7 ps | — | 142.9 | +36.5 % | FAIL | rise 104.7 ps, fall 104.7 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | clk_to_q_ss | ≤90 ps | ≤90 ps | ss:1.62:125 | 97.91 ps | — | 127.6 | +30.3 % | FAIL | rise 97.9 ps, fall 97.9 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | offset_3sigma.decision | (info) | - | tt:1.8:27 | 142.3  | — | 111.5 | -21.6 % | PASS | track-to-hold decision offset, N=30: mean +0.66 mV, sigma 47.20 mV (bisection over +-100 mV, 10 steps; 2 run(s) at the bound: the hold decided against every input)  |
| folded | supply_current_ripple | ≤15 % | ≤15 % | tt:1.8:27 | nan % | — | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 64.70 %; 2 GHz div-2, mean 153.2 uA, p-p 99.1 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| folded | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 4.157e+07  | — | 3.78e+07 | -9.1 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| folded | supply_current_ripple.bias_block_ua | (info) | - | tt:1.8:27 | 179.8  | — | 179.8 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| folded | supply_current_ripple | ≤15 % | ≤15 % | ss:1.62:125 | nan % | — | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 55.33 %; 2 GHz div-2, mean 151.6 uA, p-p 83.9 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| folded | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 3.334e+07  | — | 3.082e+07 | -7.6 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| folded | supply_current_ripple.bias_block_ua | (info) | - | ss:1.62:125 | 172.6  | — | 172.6 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| folded | supply_current_ripple | ≤15 % | ≤15 % | ff:1.98:-40 | 67.89 % | — | 56.59 | -16.7 % | FAIL | 2 GHz div-2, mean 165.9 uA, p-p 112.7 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| folded | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 4.644e+07  | — | 4.11e+07 | -11.5 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| folded | supply_current_ripple.bias_block_ua | (info) | - | ff:1.98:-40 | 181.5  | — | 181.5 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| folded | line_rejection | ≤5 % | ≤5 % | tt:1.8:27 | nan % | — | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 17/19 with the square wave): figure invalid; swing 114.2..213.9 mV with 100 mV/100 MHz on VDD, 170.7 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | line_rejection | ≤5 % | ≤5 % | ss:1.62:125 | nan % | — | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 19/19 with the square wave): figure invalid; swing 0.0..0.0 mV with 100 mV/100 MHz on VDD, 0.0 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | line_rejection | ≤5 % | ≤5 % | ff:1.98:-40 | 22.84 % | — | 35.02 | +53.4 % | FAIL | swing 275.6..347.4 mV with 100 mV/100 MHz on VDD, 314.6 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | nan V | — | nan | +nan % | FAIL | does not toggle even at 1.8 V; formula 0.936 V; grid 1.05:64, 1.2:64, 1.35:64, 1.5:64, 1.65:64, 1.8:64; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| folded | supply_voltage.formula | (info) | - | tt:1.8:27 | 0.9363  | — | 0.9363 | +0.0 % | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| folded | area_latch | ≤400 um2 | ≤400 um2 | tt:1.8:27 | 350 um2 | — | 350 | +0.0 % | PASS | bounding box incl. guard rings  |
| folded | swing_tracking | 340..460 mV | (project row) | tt:1.8:27 | 267.6 mV | — | 262.2 | -2.0 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 271 mV  |
| folded | swing_tracking | 340..460 mV | (project row) | ss:1.62:125 | 0.182 mV | — | 0.127 | -30.2 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 0 mV  |
| folded | swing_tracking | 340..460 mV | (project row) | ff:1.98:-40 | 369.4 mV | — | 366.6 | -0.8 % | PASS | latch folded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 376 mV  |
| folded | swing_tracking | 340..460 mV | (project row) | hh:1.8:125 | 251.7 mV | — | 238.4 | -5.3 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 332 mV  |
| folded | swing_tracking | 340..460 mV | (project row) | ll:1.8:-40 | 244 mV | — | 240.3 | -1.5 % | FAIL | latch folded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 170 mV  |
| folded | shift_register | ≤0 errors | (project row) | tt:1.8:27 | 16 errors | — | 33 | +106.2 % | FAIL | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 4)  |
| folded | shift_register | ≤0 errors | (project row) | ss:1.62:125 | 49 errors | — | 45 | -8.2 % | FAIL | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 3)  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:27 | 243.5 mV | — | 231.2 | -5.1 % | FAIL | hold levels +122/-122 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | tt:1.8:27 | 74.78 uA | — | 74.8 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | ss:1.62:125 | 8.053e-05 mV | — | 0 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | ss:1.62:125 | 76.5 uA | — | 76.53 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | ff:1.98:-40 | 304.6 mV | — | 300.6 | -1.3 % | FAIL | hold levels +152/-152 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | ff:1.98:-40 | 76.56 uA | — | 76.59 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:-40 | 245.9 mV | — | 240.1 | -2.4 % | FAIL | hold levels +123/-123 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | tt:1.8:-40 | 70.24 uA | — | 70.24 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:125 | 0.04007 mV | — | 0 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | tt:1.8:125 | 80.83 uA | — | 80.89 | +0.1 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | ss:1.8:-40 | 208.7 mV | — | 197 | -5.6 % | FAIL | hold levels +104/-104 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | ss:1.8:-40 | 67.53 uA | — | 67.53 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | ss:1.98:27 | 229.9 mV | — | 204.7 | -11.0 % | FAIL | hold levels +115/-115 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | ss:1.98:27 | 74.69 uA | — | 74.73 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | ff:1.62:125 | 7.656e-09 mV | — | 0 | -100.0 % | FAIL | hold levels +0/-0 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | ff:1.62:125 | 80.27 uA | — | 80.31 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | ff:1.8:27 | 276.4 mV | — | 269.5 | -2.5 % | FAIL | hold levels +138/-138 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | ff:1.8:27 | 77.6 uA | — | 77.63 | +0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 64 errors | — | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 64 errors | — | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 64 errors | — | 64 | +0.0 % | FAIL | 64/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | clk_to_q_tt | ≤60 ps | ≤60 ps | tt:1.8:27 | 135.6 ps | — | 157.1 | +15.9 % | FAIL | rise 135.6 ps, fall 135.6 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | clk_to_q_ss | ≤90 ps | ≤90 ps | ss:1.62:125 | 95.9 ps | — | 99.9 | +4.2 % | FAIL | rise 95.9 ps, fall 95.9 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | offset_3sigma.decision | (info) | - | tt:1.8:27 | 152.9  | — | 111.5 | -27.1 % | PASS | track-to-hold decision offset, N=30: mean +2.42 mV, sigma 50.17 mV (bisection over +-100 mV, 10 steps; 3 run(s) at the bound: the hold decided against every input)  |
| lvfolded | supply_current_ripple | ≤15 % | ≤15 % | tt:1.8:27 | nan % | — | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 61.95 %; 2 GHz div-2, mean 149.9 uA, p-p 92.9 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| lvfolded | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 4.418e+07  | — | 3.751e+07 | -15.1 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| lvfolded | supply_current_ripple.bias_block_ua | (info) | - | tt:1.8:27 | 179.8  | — | 179.8 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| lvfolded | supply_current_ripple | ≤15 % | ≤15 % | ss:1.62:125 | nan % | — | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 56.42 %; 2 GHz div-2, mean 153.4 uA, p-p 86.5 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| lvfolded | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 3.501e+07  | — | 2.937e+07 | -16.1 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| lvfolded | supply_current_ripple.bias_block_ua | (info) | - | ss:1.62:125 | 172.6  | — | 172.6 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| lvfolded | supply_current_ripple | ≤15 % | ≤15 % | ff:1.98:-40 | nan % | — | nan | +nan % | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 69.04 %; 2 GHz div-2, mean 153.5 uA, p-p 106.0 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| lvfolded | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 4.751e+07  | — | 4.119e+07 | -13.3 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| lvfolded | supply_current_ripple.bias_block_ua | (info) | - | ff:1.98:-40 | 181.5  | — | 181.5 | +0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| lvfolded | line_rejection | ≤5 % | ≤5 % | tt:1.8:27 | nan % | — | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 19/19 with the square wave): figure invalid; swing 0.0..2.3 mV with 100 mV/100 MHz on VDD, 0.1 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | line_rejection | ≤5 % | ≤5 % | ss:1.62:125 | nan % | — | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 19/19 with the square wave): figure invalid; swing 0.0..0.0 mV with 100 mV/100 MHz on VDD, 0.0 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | line_rejection | ≤5 % | ≤5 % | ff:1.98:-40 | nan % | — | nan | +nan % | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 8/19 with the square wave): figure invalid; swing 123.7..210.8 mV with 100 mV/100 MHz on VDD, 173.9 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | nan V | — | nan | +nan % | FAIL | does not toggle even at 1.8 V; formula 0.929 V; grid 1.05:64, 1.2:64, 1.35:64, 1.5:64, 1.65:64, 1.8:64; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| lvfolded | supply_voltage.formula | (info) | - | tt:1.8:27 | 0.9294  | — | 0.9294 | +0.0 % | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| lvfolded | area_latch | ≤400 um2 | ≤400 um2 | tt:1.8:27 | 509.5 um2 | — | 509.5 | +0.0 % | FAIL | bounding box incl. guard rings  |
| lvfolded | swing_tracking | 340..460 mV | (project row) | tt:1.8:27 | 243.5 mV | — | 231.2 | -5.1 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 247 mV  |
| lvfolded | swing_tracking | 340..460 mV | (project row) | ss:1.62:125 | 4.078e-05 mV | — | 0 | -100.0 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 0 mV  |
| lvfolded | swing_tracking | 340..460 mV | (project row) | ff:1.98:-40 | 304.6 mV | — | 300.6 | -1.3 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 311 mV  |
| lvfolded | swing_tracking | 340..460 mV | (project row) | hh:1.8:125 | 11.56 mV | — | 0 | -100.0 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 253 mV  |
| lvfolded | swing_tracking | 340..460 mV | (project row) | ll:1.8:-40 | 240.4 mV | — | 235 | -2.2 % | FAIL | latch lvfolded on bias block VBN0/VBN1 (IREF vbg); ideal bias: 152 mV  |
| lvfolded | shift_register | ≤0 errors | (project row) | tt:1.8:27 | 65 errors | — | 53 | -18.5 % | FAIL | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 3)  |
| lvfolded | shift_register | ≤0 errors | (project row) | ss:1.62:125 | 49 errors | — | 46 | -6.1 % | FAIL | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 2)  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:27 | 395.9 mV | — | 387.2 | -2.2 % | PASS | hold levels +198/-198 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | tail_current | ≤100 uA | ≤100 uA | tt:1.8:27 | 93.51 uA | — | 93.49 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | ss:1.62:125 | 372.8 mV | — | 350 | -6.1 % | PASS | hold levels +186/-186 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | tail_current | ≤100 uA | ≤100 uA | ss:1.62:125 | 94.49 uA | — | 94.47 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | ff:1.98:-40 | 416.7 mV | — | 409.5 | -1.7 % | PASS | hold levels +208/-208 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | tail_current | ≤100 uA | ≤100 uA | ff:1.98:-40 | 93.72 uA | — | 93.68 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:-40 | 406 mV | — | 398.9 | -1.8 % | PASS | hold levels +203/-203 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | tail_current | ≤100 uA | ≤100 uA | tt:1.8:-40 | 93.69 uA | — | 93.66 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:125 | 372.6 mV | — | 363.4 | -2.5 % | PASS | hold levels +186/-186 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | tail_current | ≤100 uA | ≤100 uA | tt:1.8:125 | 94.11 uA | — | 94.09 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | ss:1.8:-40 | 402.3 mV | — | 393.6 | -2.2 % | PASS | hold levels +201/-201 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | tail_current | ≤100 uA | ≤100 uA | ss:1.8:-40 | 94.81 uA | — | 94.79 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | ss:1.98:27 | 402.7 mV | — | 388.9 | -3.4 % | PASS | hold levels +201/-201 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | tail_current | ≤100 uA | ≤100 uA | ss:1.98:27 | 95.92 uA | — | 95.9 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | ff:1.62:125 | 336 mV | — | 347.6 | +3.4 % | FAIL | hold levels +168/-168 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | tail_current | ≤100 uA | ≤100 uA | ff:1.62:125 | 91.15 uA | — | 91.13 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | ff:1.8:27 | 403 mV | — | 390.9 | -3.0 % | PASS | hold levels +202/-202 mV, divide-by-2 at 250 MHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | tail_current | ≤100 uA | ≤100 uA | ff:1.8:27 | 92.2 uA | — | 92.16 | -0.0 % | PASS | mean i(VSS) of one latch (all VBN-gated tails) while toggling; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 0 errors | — | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 0 errors | — | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | — | 0 | — | PASS | 0/64 output periods wrong at 2 GHz; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | clk_to_q_tt | ≤60 ps | ≤60 ps | tt:1.8:27 | 64.83 ps | — | 79.21 | +22.2 % | FAIL | rise 64.8 ps, fall 64.8 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | clk_to_q_ss | ≤90 ps | ≤90 ps | ss:1.62:125 | 71.55 ps | — | 84.97 | +18.8 % | PASS | rise 71.6 ps, fall 71.6 ps; 1 GHz clock, load latch; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | offset_3sigma.decision | (info) | - | tt:1.8:27 | 95.73  | — | 128.2 | +33.9 % | PASS | track-to-hold decision offset, N=30: mean +0.14 mV, sigma 31.86 mV (bisection over +-100 mV, 10 steps)  |
| boosted | supply_current_ripple | ≤15 % | ≤15 % | tt:1.8:27 | 27.55 % | — | 27.89 | +1.2 % | FAIL | 2 GHz div-2, mean 187.0 uA, p-p 51.5 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| boosted | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 1.563e+07  | — | 1.719e+07 | +9.9 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| boosted | supply_current_ripple.bias_block_ua | (info) | - | tt:1.8:27 | 179.8  | — | 179.8 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| boosted | supply_current_ripple | ≤15 % | ≤15 % | ss:1.62:125 | 22.4 % | — | 21.53 | -3.9 % | FAIL | 2 GHz div-2, mean 188.9 uA, p-p 42.3 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| boosted | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 1.286e+07  | — | 1.445e+07 | +12.4 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| boosted | supply_current_ripple.bias_block_ua | (info) | - | ss:1.62:125 | 172.6  | — | 172.6 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| boosted | supply_current_ripple | ≤15 % | ≤15 % | ff:1.98:-40 | 34.39 % | — | 35.07 | +2.0 % | FAIL | 2 GHz div-2, mean 187.4 uA, p-p 64.4 uA, 4-8 ns, 1 ps step; bias: dicml_bias VBNk, own supply, IREF vbg (not in i(VDD))  |
| boosted | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 2.054e+07  | — | 1.975e+07 | -3.9 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| boosted | supply_current_ripple.bias_block_ua | (info) | - | ff:1.98:-40 | 181.5  | — | 181.5 | -0.0 % | PASS | dicml_bias supply current (own supply, 8 outputs: 2 latches + 6 dummies), mean uA; p-p 0.0 uA over the same window; not in the ripple  |
| boosted | line_rejection | ≤5 % | ≤5 % | tt:1.8:27 | 0.8813 % | — | 2.132 | +141.9 % | PASS | swing 374.9..378.2 mV with 100 mV/100 MHz on VDD, 376.6 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | line_rejection | ≤5 % | ≤5 % | ss:1.62:125 | 7.326 % | — | 11.09 | +51.3 % | FAIL | swing 307.8..331.3 mV with 100 mV/100 MHz on VDD, 321.5 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | line_rejection | ≤5 % | ≤5 % | ff:1.98:-40 | 0.6166 % | — | 0.8242 | +33.7 % | PASS | swing 406.6..409.1 mV with 100 mV/100 MHz on VDD, 407.4 mV without; 39 half-periods; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | 1.34 V | — | 1.37 | +2.2 % | PASS | formula 0.943 V; 64 output periods at 2 GHz; grid (V:errors) 1.05:64, 1.2:64, 1.23:64, 1.25:64, 1.27:64, 1.29:64, 1.31:64, 1.33:64, 1.34:ok, 1.35:ok, 1.5:ok, 1.65:ok, 1.8:ok; bias: dicml_bias VBNk, on VDD, IREF vbg  |
| boosted | supply_voltage.formula | (info) | - | tt:1.8:27 | 0.9434  | — | 0.9434 | +0.0 % | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| boosted | area_latch | ≤400 um2 | ≤400 um2 | tt:1.8:27 | 352.5 um2 | — | 352.5 | +0.0 % | PASS | bounding box incl. guard rings  |
| boosted | swing_tracking | 340..460 mV | (project row) | tt:1.8:27 | 395.9 mV | — | 387.2 | -2.2 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); ideal bias: 400 mV  |
| boosted | swing_tracking | 340..460 mV | (project row) | ss:1.62:125 | 372.8 mV | — | 350 | -6.1 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); ideal bias: 360 mV  |
| boosted | swing_tracking | 340..460 mV | (project row) | ff:1.98:-40 | 416.7 mV | — | 409.5 | -1.7 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); ideal bias: 425 mV  |
| boosted | swing_tracking | 340..460 mV | (project row) | hh:1.8:125 | 371.3 mV | — | 364.1 | -1.9 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); ideal bias: 470 mV  |
| boosted | swing_tracking | 340..460 mV | (project row) | ll:1.8:-40 | 404.6 mV | — | 395.7 | -2.2 % | PASS | latch boosted on bias block VBN0/VBN1 (IREF vbg); ideal bias: 331 mV  |
| boosted | shift_register | ≤0 errors | (project row) | tt:1.8:27 | 0 errors | — | 0 | — | PASS | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 4)  |
| boosted | shift_register | ≤0 errors | (project row) | ss:1.62:125 | 0 errors | — | 0 | — | PASS | PRBS7 133 bits at 2 GHz through 4 master-slave stages on dicml_bias; pipeline delay 4 (best fit 4)  |
| dicml_bias | bias_psrr | ≥30 dB | ≥30 dB | tt:1.8:27 | 56.07 dB | — | 45.85 | -18.2 % | PASS | latch 0 tail (gate VBN0, 95.4 uA) vs VDD, .ac; v(VBN0)/v(VDD) -80.6 dB at 10 MHz  |
| dicml_bias | bias_psrr | ≥30 dB | ≥30 dB | ss:1.62:125 | 55.74 dB | — | 47.11 | -15.5 % | PASS | latch 0 tail (gate VBN0, 97.2 uA) vs VDD, .ac; v(VBN0)/v(VDD) -77.6 dB at 10 MHz  |
| dicml_bias | bias_psrr | ≥30 dB | ≥30 dB | ff:1.98:-40 | 55.76 dB | — | 44.33 | -20.5 % | PASS | latch 0 tail (gate VBN0, 95.7 uA) vs VDD, .ac; v(VBN0)/v(VDD) -82.5 dB at 10 MHz  |
| dicml_bias | bias_psrr.mc_min | (info) | - | tt:1.8:27 | 52.47  | — | 45.04 | -14.2 % | PASS | 30-run tt_mm MC seeds 100..: mean 56.7 dB, sigma 2.76 dB  |
| dicml_bias | bias_psrr.mc_mean | (info) | - | tt:1.8:27 | 56.71  | — | 45.75 | -19.3 % | PASS | 30-run tt_mm MC seeds 100..: mean 56.7 dB, sigma 2.76 dB  |
| dicml_bias | bias_phase_margin | ≥45 deg | (project row) | tt:1.8:27 | 109.3 deg | — | 106.5 | -2.6 % | PASS | L/C break at OTA input; UGF 12.83 MHz, DC loop gain 61 dB  |
| dicml_bias | bias_phase_margin | ≥45 deg | (project row) | ss:1.62:125 | 142.7 deg | — | 141.4 | -0.9 % | PASS | L/C break at OTA input; UGF 2.50 MHz, DC loop gain 55 dB  |
| dicml_bias | bias_phase_margin | ≥45 deg | (project row) | ff:1.98:-40 | 95.75 deg | — | 91.33 | -4.6 % | PASS | L/C break at OTA input; UGF 23.26 MHz, DC loop gain 65 dB  |
| dicml_bias | bias_startup | ≤2 % | (project row) | tt:1.8:27 | 0.003144 % | — | 0.003521 | +12.0 % | PASS | VDD 0->1.8 V in 1 us; tail at 5 us vs op (95.4 uA), worst of 8  |
| dicml_bias | bias_startup | ≤2 % | (project row) | ss:1.62:125 | 0.04471 % | — | 0.04871 | +8.9 % | PASS | VDD 0->1.62 V in 1 us; tail at 5 us vs op (97.2 uA), worst of 8  |
| dicml_bias | bias_startup | ≤2 % | (project row) | ff:1.98:-40 | 0.0008259 % | — | 0.0009409 | +13.9 % | PASS | VDD 0->1.98 V in 1 us; tail at 5 us vs op (95.7 uA), worst of 8  |
| dicml_bias | tail_matching | ≤2 % | (project row) | tt:1.8:27 | 0.5021 % | — | 0.4849 | -3.4 % | PASS | 30-run tt_mm MC seeds 100..; worst tail 1.80 %; the eight VBNk differ by at most 0.000 mV (the tree's share)  |
| dicml_bias | area_bias | ≤2500 um2 | ≤2500 um2 | tt:1.8:27 | 2224 um2 | — | 2224 | +0.0 % | PASS | bounding box incl. guard rings  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | tt:1.8:27 | 0.6144 V | — | 0.6144 | +0.0 % | PASS | V(IREF) 1.186 V at IREF 22.7 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ss:1.62:125 | 0.4465 V | — | 0.4465 | +0.0 % | PASS | V(IREF) 1.174 V at IREF 21.9 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ff:1.98:-40 | 0.7884 V | — | 0.7884 | +0.0 % | PASS | V(IREF) 1.192 V at IREF 22.8 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | hh:1.8:125 | 0.6596 V | — | 0.6596 | +0.0 % | PASS | V(IREF) 1.140 V at IREF 19.0 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ll:1.8:-40 | 0.5775 V | — | 0.5775 | +0.0 % | PASS | V(IREF) 1.222 V at IREF 27.1 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ss:1.62:-40 | 0.3924 V | — | 0.3924 | +0.0 % | PASS | V(IREF) 1.228 V at IREF 23.6 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ff:1.62:125 | 0.4842 V | — | 0.4842 | +0.0 % | PASS | V(IREF) 1.136 V at IREF 21.2 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ss:1.8:-40 | 0.5724 V | — | 0.5724 | +0.0 % | PASS | V(IREF) 1.228 V at IREF 23.6 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | tt:1.8:-40 | 0.5904 V | — | 0.5904 | +0.0 % | PASS | V(IREF) 1.210 V at IREF 23.2 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | tt:1.8:125 | 0.6454 V | — | 0.6454 | +0.0 % | PASS | V(IREF) 1.155 V at IREF 21.6 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ss:1.98:27 | 0.776 V | — | 0.776 | +0.0 % | PASS | V(IREF) 1.204 V at IREF 23.0 uA sourced into the pin  |
| dicml_bias | iref_compliance | ≥0.25 V | (project row) | ff:1.8:27 | 0.6327 V | — | 0.6327 | +0.0 % | PASS | V(IREF) 1.167 V at IREF 22.3 uA sourced into the pin  |

## The 45 nm paper, for comparison only

- lvfolded: 4.385 µW, 85.62 ps, -167.5 dB noise, 0.6 V (Table 2, TT)
- folded: 11.31 µW, 165.32 ps, -132.8 dB noise (Table 2, TT, 'existing' [29])

Hand values beside measured ones: `docs/spec-review.md` (regenerate with `dicml review`).

