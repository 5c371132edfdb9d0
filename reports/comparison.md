# CML latch comparison on SKY130

Produced by `dicml check --topology T [--view extracted] [--full]` per topology and view, then
`dicml report` (`make study` runs the full form for every topology and writes this file).
Every number below was measured by the benches in `dicml/benches/`; the limits and the brief's
figures come from `specs/dicml.yaml`.

**Winner rule:** meets every row at every check corner; then the lowest supply-current ripple (the customer's question: quiet next to sky130_fd_sc_hd logic); then the largest worst-case normalised margin.

**Winner:** none: no topology meets every row (see below)

- conventional: fails 3 line(s): clk_to_q_ss@ss:1.62:125, clk_to_q_tt@tt:1.8:27, line_rejection@ss:1.62:125
- folded: fails 10 line(s): area_latch@tt:1.8:27, clk_to_q_tt@tt:1.8:27, diff_swing@ss:1.62:125, line_rejection@ff:1.98:-40, line_rejection@ss:1.62:125, line_rejection@tt:1.8:27, supply_current_ripple@ff:1.98:-40, supply_current_ripple@ss:1.62:125, supply_current_ripple@tt:1.8:27, toggle_2ghz@ss:1.62:125
- lvfolded: fails 12 line(s): area_latch@tt:1.8:27, clk_to_q_ss@ss:1.62:125, clk_to_q_tt@tt:1.8:27, diff_swing@ss:1.62:125, line_rejection@ff:1.98:-40, line_rejection@ss:1.62:125, line_rejection@tt:1.8:27, supply_current_ripple@ff:1.98:-40, supply_current_ripple@ss:1.62:125, supply_current_ripple@tt:1.8:27, supply_voltage@tt:1.8:27, toggle_2ghz@ss:1.62:125
- boosted: fails 3 line(s): supply_current_ripple@ff:1.98:-40, supply_current_ripple@ss:1.62:125, supply_current_ripple@tt:1.8:27

## Figures

| topology | figure | our limit | brief's figure | corner | schematic | extracted | degradation | result | note |
|---|---|---|---|---|---|---|---|---|---|
| conventional | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:27 | 412 mV | 409.6 | -0.6 % | PASS | hold levels +206/-206 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| conventional | tail_current | ≤100 uA | ≤100 uA | tt:1.8:27 | 94.93 uA | 94.91 | -0.0 % | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | ss:1.62:125 | 362.1 mV | 357.4 | -1.3 % | PASS | hold levels +181/-181 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| conventional | tail_current | ≤100 uA | ≤100 uA | ss:1.62:125 | 90.83 uA | 90.83 | +0.0 % | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| conventional | diff_swing | 340..460 mV | 340..460 mV | ff:1.98:-40 | 430.9 mV | 429.4 | -0.4 % | PASS | hold levels +215/-215 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| conventional | tail_current | ≤100 uA | ≤100 uA | ff:1.98:-40 | 96.38 uA | 96.37 | -0.0 % | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| conventional | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 0 errors | 0 | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| conventional | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 0 errors | 0 | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| conventional | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | 0 | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| conventional | clk_to_q_tt | ≤60 ps | ≤60 ps | tt:1.8:27 | 55.79 ps | 110.3 | +97.6 % | FAIL | rise 55.8 ps, fall 55.8 ps; 1 GHz clock, load latch; ideal 25 µA IBIAS  |
| conventional | clk_to_q_ss | ≤90 ps | ≤90 ps | ss:1.62:125 | 60.35 ps | 121.4 | +101.2 % | FAIL | rise 60.3 ps, fall 60.3 ps; 1 GHz clock, load latch; ideal 25 µA IBIAS  |
| conventional | offset_3sigma | ≤45 mV | ≤20 mV | tt:1.8:27 | 31.87 mV | 33.27 | +4.4 % | PASS | mismatch MC (tt_mm) N=30 seeds 100..129: mean +1.55 mV, sigma 10.11 mV, static track-mode DC sweep  |
| conventional | offset_3sigma.mean | (info) | - | tt:1.8:27 | 1.548  | 0.1566 | -89.9 % | PASS | N=30 seeds 100..129  |
| conventional | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 10.11  | 11.04 | +9.2 % | PASS | N=30 seeds 100..129  |
| conventional | supply_current_ripple | ≤15 % | ≤15 % | tt:1.8:27 | 13.44 % | 12.22 | -9.1 % | PASS | 2 GHz div-2, mean 189.8 uA, p-p 25.5 uA, 4-8 ns, 1 ps step  |
| conventional | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 5.182e+06  | 1.129e+06 | -78.2 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple | (reference) | - | tt:1.8:27 | 335.2 % | 335.2 | +0.0 % | PASS | reference: 2x dlxtp_1 + inv_1, rail-to-rail clock, mean 74.8 uA, p-p 250.6 uA, toggles  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple.didt | (reference) | - | tt:1.8:27 | 3.996e+07  | 3.996e+07 | +0.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple | ≤15 % | ≤15 % | ss:1.62:125 | 14.47 % | 12.51 | -13.5 % | PASS | 2 GHz div-2, mean 181.5 uA, p-p 26.3 uA, 4-8 ns, 1 ps step  |
| conventional | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 3.258e+06  | 7.175e+05 | -78.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple | (reference) | - | ss:1.62:125 | 393.6 % | 393.6 | +0.0 % | PASS | reference: 2x dlxtp_1 + inv_1, rail-to-rail clock, mean 53.2 uA, p-p 209.5 uA, DOES NOT toggle  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple.didt | (reference) | - | ss:1.62:125 | 2.862e+07  | 2.862e+07 | +0.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | supply_current_ripple | ≤15 % | ≤15 % | ff:1.98:-40 | 14.47 % | 11.35 | -21.5 % | PASS | 2 GHz div-2, mean 192.7 uA, p-p 27.9 uA, 4-8 ns, 1 ps step  |
| conventional | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 7.28e+06  | 1.656e+06 | -77.2 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple | (reference) | - | ff:1.98:-40 | 347.1 % | 347.1 | +0.0 % | PASS | reference: 2x dlxtp_1 + inv_1, rail-to-rail clock, mean 83.0 uA, p-p 288.2 uA, toggles  |
| sky130_fd_sc_hd__dlxtp_1 | supply_current_ripple.didt | (reference) | - | ff:1.98:-40 | 5.413e+07  | 5.413e+07 | +0.0 % | PASS | peak |di/dt| A/s on a 1 ps grid  |
| conventional | line_rejection | ≤5 % | ≤5 % | tt:1.8:27 | 0.328 % | 2.516 | +666.9 % | PASS | swing 396.3..397.6 mV with 100 mV/100 MHz on VDD, 397.0 mV without; 39 half-periods  |
| conventional | line_rejection | ≤5 % | ≤5 % | ss:1.62:125 | 2.462 % | 14.26 | +479.2 % | FAIL | swing 328.7..336.9 mV with 100 mV/100 MHz on VDD, 333.1 mV without; 39 half-periods  |
| conventional | line_rejection | ≤5 % | ≤5 % | ff:1.98:-40 | 0.209 % | 0.9091 | +335.0 % | PASS | swing 419.5..420.4 mV with 100 mV/100 MHz on VDD, 419.9 mV without; 39 half-periods  |
| conventional | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | 1.36 V | — | — | PASS | formula 1.009 V; 16 output periods at 2 GHz; grid (V:errors) 0.9:16, 1:16, 1.1:16, 1.2:16, 1.3:16, 1.31:16, 1.32:16, 1.33:16, 1.34:16, 1.35:16, 1.36:ok, 1.37:ok, 1.38:ok, 1.39:ok, 1.4:ok, 1.5:ok, 1.6:ok, 1.7:ok, 1.8:ok  |
| conventional | supply_voltage.formula | (info) | - | tt:1.8:27 | 1.009  | — | — | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| conventional | area_latch | ≤400 um2 | ≤400 um2 | tt:1.8:27 | 381.2 um2 | — | — | PASS | bounding box incl. guard rings  |
| folded | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:27 | 354.7 mV | — | — | PASS | hold levels +177/-177 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| folded | tail_current | ≤100 uA | ≤100 uA | tt:1.8:27 | 91.21 uA | — | — | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| folded | diff_swing | 340..460 mV | 340..460 mV | ss:1.62:125 | 203.8 mV | — | — | FAIL | hold levels +102/-102 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| folded | tail_current | ≤100 uA | ≤100 uA | ss:1.62:125 | 87.67 uA | — | — | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| folded | diff_swing | 340..460 mV | 340..460 mV | ff:1.98:-40 | 449.4 mV | — | — | PASS | hold levels +225/-225 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| folded | tail_current | ≤100 uA | ≤100 uA | ff:1.98:-40 | 99 uA | — | — | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| folded | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 16 errors | — | — | FAIL | 16/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| folded | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 0 errors | — | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| folded | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | — | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| folded | clk_to_q_tt | ≤60 ps | ≤60 ps | tt:1.8:27 | 87.19 ps | — | — | FAIL | rise 87.2 ps, fall 87.2 ps; 1 GHz clock, load latch; ideal 25 µA IBIAS  |
| folded | clk_to_q_ss | ≤90 ps | ≤90 ps | ss:1.62:125 | 86.69 ps | — | — | PASS | rise 86.7 ps, fall 86.7 ps; 1 GHz clock, load latch; ideal 25 µA IBIAS  |
| folded | offset_3sigma | ≤45 mV | ≤20 mV | tt:1.8:27 | 42.77 mV | — | — | PASS | mismatch MC (tt_mm) N=30 seeds 100..129: mean -0.87 mV, sigma 13.97 mV, static track-mode DC sweep  |
| folded | offset_3sigma.mean | (info) | - | tt:1.8:27 | -0.8668  | — | — | PASS | N=30 seeds 100..129  |
| folded | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 13.97  | — | — | PASS | N=30 seeds 100..129  |
| folded | supply_current_ripple | ≤15 % | ≤15 % | tt:1.8:27 | 44.5 % | — | — | FAIL | 2 GHz div-2, mean 183.5 uA, p-p 81.6 uA, 4-8 ns, 1 ps step  |
| folded | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 3.089e+07  | — | — | PASS | peak |di/dt| A/s on a 1 ps grid  |
| folded | supply_current_ripple | ≤15 % | ≤15 % | ss:1.62:125 | nan % | — | — | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 39.22 %; 2 GHz div-2, mean 176.0 uA, p-p 69.0 uA, 4-8 ns, 1 ps step  |
| folded | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 2.513e+07  | — | — | PASS | peak |di/dt| A/s on a 1 ps grid  |
| folded | supply_current_ripple | ≤15 % | ≤15 % | ff:1.98:-40 | 46.59 % | — | — | FAIL | 2 GHz div-2, mean 199.4 uA, p-p 92.9 uA, 4-8 ns, 1 ps step  |
| folded | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 3.454e+07  | — | — | PASS | peak |di/dt| A/s on a 1 ps grid  |
| folded | line_rejection | ≤5 % | ≤5 % | tt:1.8:27 | 19.68 % | — | — | FAIL | swing 268.7..327.7 mV with 100 mV/100 MHz on VDD, 299.9 mV without; 39 half-periods  |
| folded | line_rejection | ≤5 % | ≤5 % | ss:1.62:125 | nan % | — | — | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 19/19 with the square wave): figure invalid; swing 39.8..142.8 mV with 100 mV/100 MHz on VDD, 99.7 mV without; 39 half-periods  |
| folded | line_rejection | ≤5 % | ≤5 % | ff:1.98:-40 | 12.59 % | — | — | FAIL | swing 386.3..438.3 mV with 100 mV/100 MHz on VDD, 412.6 mV without; 39 half-periods  |
| folded | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | 1.62 V | — | — | PASS | formula 0.972 V; 16 output periods at 2 GHz; grid (V:errors) 0.9:16, 1:16, 1.1:16, 1.2:16, 1.3:16, 1.4:16, 1.5:16, 1.6:16, 1.61:16, 1.62:ok, 1.63:ok, 1.64:ok, 1.65:ok, 1.66:ok, 1.67:ok, 1.68:ok, 1.69:ok, 1.7:ok, 1.8:ok  |
| folded | supply_voltage.formula | (info) | - | tt:1.8:27 | 0.9723  | — | — | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| folded | area_latch | ≤400 um2 | ≤400 um2 | tt:1.8:27 | 504.5 um2 | — | — | FAIL | bounding box incl. guard rings  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:27 | 341.6 mV | — | — | PASS | hold levels +171/-171 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | tt:1.8:27 | 90.39 uA | — | — | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | ss:1.62:125 | 131 mV | — | — | FAIL | hold levels +65/-65 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | ss:1.62:125 | 89.36 uA | — | — | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| lvfolded | diff_swing | 340..460 mV | 340..460 mV | ff:1.98:-40 | 389.1 mV | — | — | PASS | hold levels +195/-195 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| lvfolded | tail_current | ≤100 uA | ≤100 uA | ff:1.98:-40 | 93.18 uA | — | — | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| lvfolded | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 16 errors | — | — | FAIL | 16/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| lvfolded | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 0 errors | — | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| lvfolded | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | — | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| lvfolded | clk_to_q_tt | ≤60 ps | ≤60 ps | tt:1.8:27 | 119.6 ps | — | — | FAIL | rise 119.6 ps, fall 119.6 ps; 1 GHz clock, load latch; ideal 25 µA IBIAS  |
| lvfolded | clk_to_q_ss | ≤90 ps | ≤90 ps | ss:1.62:125 | 103.6 ps | — | — | FAIL | rise 103.6 ps, fall 103.6 ps; 1 GHz clock, load latch; ideal 25 µA IBIAS  |
| lvfolded | offset_3sigma | ≤45 mV | ≤20 mV | tt:1.8:27 | 42.73 mV | — | — | PASS | mismatch MC (tt_mm) N=30 seeds 100..129: mean -0.89 mV, sigma 13.95 mV, static track-mode DC sweep  |
| lvfolded | offset_3sigma.mean | (info) | - | tt:1.8:27 | -0.8875  | — | — | PASS | N=30 seeds 100..129  |
| lvfolded | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 13.95  | — | — | PASS | N=30 seeds 100..129  |
| lvfolded | supply_current_ripple | ≤15 % | ≤15 % | tt:1.8:27 | 42.31 % | — | — | FAIL | 2 GHz div-2, mean 181.1 uA, p-p 76.6 uA, 4-8 ns, 1 ps step  |
| lvfolded | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 3.559e+07  | — | — | PASS | peak |di/dt| A/s on a 1 ps grid  |
| lvfolded | supply_current_ripple | ≤15 % | ≤15 % | ss:1.62:125 | nan % | — | — | FAIL | NOT TOGGLING (3/3 output periods fail the toggle_2ghz test): figure invalid, would be 42.23 %; 2 GHz div-2, mean 179.0 uA, p-p 75.6 uA, 4-8 ns, 1 ps step  |
| lvfolded | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 2.949e+07  | — | — | PASS | peak |di/dt| A/s on a 1 ps grid  |
| lvfolded | supply_current_ripple | ≤15 % | ≤15 % | ff:1.98:-40 | 44.67 % | — | — | FAIL | 2 GHz div-2, mean 186.8 uA, p-p 83.4 uA, 4-8 ns, 1 ps step  |
| lvfolded | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 4.124e+07  | — | — | PASS | peak |di/dt| A/s on a 1 ps grid  |
| lvfolded | line_rejection | ≤5 % | ≤5 % | tt:1.8:27 | nan % | — | — | FAIL | TOGGLE ERRORS (0/19 output periods fail the toggle_2ghz test without, 2/19 with the square wave): figure invalid; swing 173.1..225.6 mV with 100 mV/100 MHz on VDD, 201.2 mV without; 39 half-periods  |
| lvfolded | line_rejection | ≤5 % | ≤5 % | ss:1.62:125 | nan % | — | — | FAIL | TOGGLE ERRORS (19/19 output periods fail the toggle_2ghz test without, 19/19 with the square wave): figure invalid; swing 0.0..1.3 mV with 100 mV/100 MHz on VDD, 0.1 mV without; 39 half-periods  |
| lvfolded | line_rejection | ≤5 % | ≤5 % | ff:1.98:-40 | 16.48 % | — | — | FAIL | swing 277.3..327.6 mV with 100 mV/100 MHz on VDD, 304.9 mV without; 39 half-periods  |
| lvfolded | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | 1.65 V | — | — | FAIL | formula 0.967 V; 16 output periods at 2 GHz; grid (V:errors) 0.9:16, 1:16, 1.1:16, 1.2:16, 1.3:16, 1.4:16, 1.5:16, 1.6:16, 1.61:16, 1.62:16, 1.63:16, 1.64:16, 1.65:ok, 1.66:ok, 1.67:ok, 1.68:ok, 1.69:ok, 1.7:ok, 1.8:ok  |
| lvfolded | supply_voltage.formula | (info) | - | tt:1.8:27 | 0.9673  | — | — | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| lvfolded | area_latch | ≤400 um2 | ≤400 um2 | tt:1.8:27 | 602.2 um2 | — | — | FAIL | bounding box incl. guard rings  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | tt:1.8:27 | 401.4 mV | — | — | PASS | hold levels +201/-201 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| boosted | tail_current | ≤100 uA | ≤100 uA | tt:1.8:27 | 94.33 uA | — | — | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | ss:1.62:125 | 357.9 mV | — | — | PASS | hold levels +179/-179 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| boosted | tail_current | ≤100 uA | ≤100 uA | ss:1.62:125 | 92.18 uA | — | — | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| boosted | diff_swing | 340..460 mV | 340..460 mV | ff:1.98:-40 | 427.4 mV | — | — | PASS | hold levels +214/-214 mV, divide-by-2 at 250 MHz; ideal 25 µA IBIAS  |
| boosted | tail_current | ≤100 uA | ≤100 uA | ff:1.98:-40 | 95.73 uA | — | — | PASS | mean i(VSS) of one latch minus IBIAS while toggling; ideal 25 µA IBIAS  |
| boosted | toggle_2ghz | ≤0 errors | ≤0 errors | ss:1.62:125 | 0 errors | — | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| boosted | toggle_2ghz | ≤0 errors | ≤0 errors | tt:1.8:27 | 0 errors | — | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| boosted | toggle_2ghz | ≤0 errors | ≤0 errors | ff:1.98:-40 | 0 errors | — | — | PASS | 0/16 output periods wrong at 2 GHz; ideal 25 µA IBIAS  |
| boosted | clk_to_q_tt | ≤60 ps | ≤60 ps | tt:1.8:27 | 54.94 ps | — | — | PASS | rise 54.9 ps, fall 54.9 ps; 1 GHz clock, load latch; ideal 25 µA IBIAS  |
| boosted | clk_to_q_ss | ≤90 ps | ≤90 ps | ss:1.62:125 | 59.12 ps | — | — | PASS | rise 59.1 ps, fall 59.1 ps; 1 GHz clock, load latch; ideal 25 µA IBIAS  |
| boosted | offset_3sigma | ≤45 mV | ≤20 mV | tt:1.8:27 | 34.93 mV | — | — | PASS | mismatch MC (tt_mm) N=30 seeds 100..129: mean +1.71 mV, sigma 11.07 mV, static track-mode DC sweep  |
| boosted | offset_3sigma.mean | (info) | - | tt:1.8:27 | 1.714  | — | — | PASS | N=30 seeds 100..129  |
| boosted | offset_3sigma.sigma | (info) | - | tt:1.8:27 | 11.07  | — | — | PASS | N=30 seeds 100..129  |
| boosted | supply_current_ripple | ≤15 % | ≤15 % | tt:1.8:27 | 31.39 % | — | — | FAIL | 2 GHz div-2, mean 188.6 uA, p-p 59.2 uA, 4-8 ns, 1 ps step  |
| boosted | supply_current_ripple.didt | (info) | - | tt:1.8:27 | 1.736e+07  | — | — | PASS | peak |di/dt| A/s on a 1 ps grid  |
| boosted | supply_current_ripple | ≤15 % | ≤15 % | ss:1.62:125 | 24.87 % | — | — | FAIL | 2 GHz div-2, mean 184.3 uA, p-p 45.8 uA, 4-8 ns, 1 ps step  |
| boosted | supply_current_ripple.didt | (info) | - | ss:1.62:125 | 1.373e+07  | — | — | PASS | peak |di/dt| A/s on a 1 ps grid  |
| boosted | supply_current_ripple | ≤15 % | ≤15 % | ff:1.98:-40 | 38.06 % | — | — | FAIL | 2 GHz div-2, mean 191.4 uA, p-p 72.8 uA, 4-8 ns, 1 ps step  |
| boosted | supply_current_ripple.didt | (info) | - | ff:1.98:-40 | 2.054e+07  | — | — | PASS | peak |di/dt| A/s on a 1 ps grid  |
| boosted | line_rejection | ≤5 % | ≤5 % | tt:1.8:27 | 0.493 % | — | — | PASS | swing 387.5..389.4 mV with 100 mV/100 MHz on VDD, 388.4 mV without; 39 half-periods  |
| boosted | line_rejection | ≤5 % | ≤5 % | ss:1.62:125 | 2.943 % | — | — | PASS | swing 319.5..329.0 mV with 100 mV/100 MHz on VDD, 324.8 mV without; 39 half-periods  |
| boosted | line_rejection | ≤5 % | ≤5 % | ff:1.98:-40 | 0.2207 % | — | — | PASS | swing 419.5..420.5 mV with 100 mV/100 MHz on VDD, 419.9 mV without; 39 half-periods  |
| boosted | supply_voltage | 1.62..1.98 V | 1.62..1.98 V | tt:1.8:27 | 1.31 V | — | — | PASS | formula 0.942 V; 16 output periods at 2 GHz; grid (V:errors) 0.9:16, 1:16, 1.1:16, 1.2:16, 1.3:16, 1.31:ok, 1.32:ok, 1.33:ok, 1.34:ok, 1.35:ok, 1.36:ok, 1.37:ok, 1.38:ok, 1.39:ok, 1.4:ok, 1.5:ok, 1.6:ok, 1.7:ok, 1.8:ok  |
| boosted | supply_voltage.formula | (info) | - | tt:1.8:27 | 0.9423  | — | — | PASS | hand: V_swing/4 + V_TH + n*V_ov from ngspice op  |
| boosted | area_latch | ≤400 um2 | ≤400 um2 | tt:1.8:27 | 353.3 um2 | — | — | PASS | bounding box incl. guard rings  |
| conventional | swing_tracking | 340..460 mV | (project row) | tt:1.8:27 | 379.7 mV | — | — | PASS | latch conventional on bias block IB0/IB1 (IREF vbg); ideal 25 uA: 412 mV  |
| conventional | swing_tracking | 340..460 mV | (project row) | ss:1.62:125 | 350.1 mV | — | — | PASS | latch conventional on bias block IB0/IB1 (IREF vbg); ideal 25 uA: 362 mV  |
| conventional | swing_tracking | 340..460 mV | (project row) | ff:1.98:-40 | 401.8 mV | — | — | PASS | latch conventional on bias block IB0/IB1 (IREF vbg); ideal 25 uA: 431 mV  |
| dicml_bias | bias_psrr | ≥30 dB | ≥30 dB | tt:1.8:27 | 34.37 dB | — | — | PASS | latch 0 tail current vs VDD, .ac; IB0 alone 34.3 dB  |
| dicml_bias | bias_psrr | ≥30 dB | ≥30 dB | ss:1.62:125 | 37.68 dB | — | — | PASS | latch 0 tail current vs VDD, .ac; IB0 alone 37.5 dB  |
| dicml_bias | bias_psrr | ≥30 dB | ≥30 dB | ff:1.98:-40 | 34.09 dB | — | — | PASS | latch 0 tail current vs VDD, .ac; IB0 alone 34.0 dB  |
| dicml_bias | bias_phase_margin | ≥45 deg | (project row) | tt:1.8:27 | 70.79 deg | — | — | PASS | L/C break at OTA input; UGF 16.14 MHz, DC loop gain 48 dB  |
| dicml_bias | bias_phase_margin | ≥45 deg | (project row) | ss:1.62:125 | 81.61 deg | — | — | PASS | L/C break at OTA input; UGF 6.44 MHz, DC loop gain 30 dB  |
| dicml_bias | bias_phase_margin | ≥45 deg | (project row) | ff:1.98:-40 | 66.96 deg | — | — | PASS | L/C break at OTA input; UGF 22.97 MHz, DC loop gain 54 dB  |
| dicml_bias | bias_startup | ≤2 % | (project row) | tt:1.8:27 | 3.283e-05 % | — | — | PASS | VDD 0->1.8 V in 1 us; tail at 5 us vs op (91.4 uA), worst of 8  |
| dicml_bias | bias_startup | ≤2 % | (project row) | ss:1.62:125 | 2.119e-05 % | — | — | PASS | VDD 0->1.62 V in 1 us; tail at 5 us vs op (94.4 uA), worst of 8  |
| dicml_bias | bias_startup | ≤2 % | (project row) | ff:1.98:-40 | 5.408e-05 % | — | — | PASS | VDD 0->1.98 V in 1 us; tail at 5 us vs op (92.5 uA), worst of 8  |
| dicml_bias | tail_matching | ≤2 % | (project row) | tt:1.8:27 | 1.374 % | — | — | PASS | 30-run tt_mm MC seeds 100..; worst tail 5.32 %; IBk alone sigma 0.66 %, worst 2.78 %  |
| dicml_bias | area_bias | ≤2500 um2 | ≤2500 um2 | tt:1.8:27 | 2384 um2 | — | — | PASS | bounding box incl. guard rings  |

## The 45 nm paper, for comparison only

- lvfolded: 4.385 µW, 85.62 ps, -167.5 dB noise, 0.6 V (Table 2, TT)
- folded: 11.31 µW, 165.32 ps, -132.8 dB noise (Table 2, TT, 'existing' [29])

Hand values beside measured ones: `docs/spec-review.md` (regenerate with `dicml review`).

