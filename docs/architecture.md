# dicml architecture and contracts

Read this before adding a module. Each package knows only what is below it.

```
specs/dicml.yaml          the specification table (one limit per figure, brief's figure beside it)
designs/<topology>.yaml   committed sizes per topology and for the bias block
dicml/pdk.py              kit paths and device names
dicml/spec.py             loads and validates the spec YAML
dicml/corners.py          corner strings (tt, ss:1.62:125) -> Corner(process, vdd, temp_c)
dicml/runner.py           ngspice in parallel, cached under build/sim keyed by deck content
dicml/hand.py             hand analysis (swing, headroom, V_DD,min, regeneration)
dicml/circuits/netlist.py Device / Circuit: the one circuit model (sizes in µm)
dicml/circuits/latches.py the four latch topologies: (sizes) -> Circuit, registered by name
dicml/circuits/bias.py    the replica-bias block -> Circuit
dicml/circuits/clkbuf.py  the CML clock buffers that drive the latches' clock pins in every bench
dicml/benches/            one module per bench: an ngspice control template + a measure function
dicml/layout/             rules.py (design rules with rule IDs), layers.py, primitives.py, placement,
                          router.py, cells.py (Circuit -> klayout cell)
dicml/verify/             drc.py, lvs.py, pex.py, guardring.py: each deletes its old report,
                          runs the tool, reads the new report, ends with one PASS/FAIL line
dicml/check.py            holds measured figures against the spec, at every corner the spec lists
dicml/unmet.py            specs/unmet.yaml, the list of figures not yet met and parts not yet built, held both ways by the check
dicml/report.py           writes reports/comparison.md
dicml/cli.py              `dicml <verb>`
```

## Latch pin contract (every topology, same order)

`D DB CK CKB Q QB VBN VDD VSS`

- D/DB: data input, CML levels (common mode about VDD - swing/4).
- CK/CKB: clock. Transparent (track) while CK > CKB, hold while CK < CKB.
  A topology may want its clock on another common mode (folded: low CM); its registry entry says
  which (`clock_cm(vdd)`), and the benches use it.
- Q/QB: outputs, resistor loads to VDD.
- VBN: tail gate bias, a **voltage** referenced to VSS (one of the bias block's outputs VBN0..VBN7).
  It is defined on the *tail unit*, the conventional latch's `mirror` device (nfet 6.5/1.5 µm, one
  finger): at VBN one tail unit carries the unit current (nominal 25 µA; the block's replica loop
  sets it so that Iss·RL meets the swing target). The latch has no bias diode of its own: every
  VBN-gated nfet has the unit's length and every tail device is whole units
  (`latches.check_vbn_devices`, enforced by `Topology.circuit`). VBN drives gates only (no DC
  current). All tail current of the latch, including any clocked boost or keep-alive, is ≤ 100 µA.
  The former current input IBIAS (and the sizes keys `diode_scale`, `bias_div`) is retired; a sizes
  file that still sets them is refused.
- VDD/VSS: supply. nfet bodies on VSS, pfet bodies on VDD.

## Bias block contract

`IREF VBN0 VBN1 VBN2 VBN3 VBN4 VBN5 VBN6 VBN7 VDD VSS` — VBN0..VBN7 each drive one latch's VBN pin:
the replica loop's tail gate voltage (node VBNM), each through its own RC low-pass (res_high_po in
series, nfet MOS capacitor to VSS at the pin). The outputs carry no DC current.

- IREF: reference current input, about 23 µA (swing target / (4·RL); a bandgap current V_BG/R_poly,
  so the swing is sheet-resistance free), **sourced into the pin from VDD** by a pfet-type source
  (pfet mirror output, or cascoded pfet). The pin sits one nfet Vgs plus 8·IREF·RL above VSS
  and leaves the source at least 0.25 V below VDD at every corner, 1.62-1.98 V, -40..125 °C (row
  `iref_compliance` ≥ 0.25 V, held at every corner where a bench runs the block).
  A current sunk out of the pin, or a source that needs more than 250 mV, does not fit.
- A VBNk output is a high-impedance node (the filter resistor): route it as a quiet analog net, away
  from VDD and from clocks, and do not load it with anything but tail gates.
- The benches drive IREF from an ideal bandgap model (`bias_psrr.iref_lines`); inside the block there
  is no ideal element.
- The latch benches take their VBN from one dicml_bias instance (VBN0, VBN1 for the two latches of
  a divider; spare outputs into dummy tail gates: `divider.BlockBias`); `dicml check --bias ideal`
  selects the ideal bias instead (per VBN net an ideal 25 µA from its own supply into a bench-side
  diode-connected nfet of 1.04 tail units: the former in-latch diode, so about 24 µA per unit as on
  main; `divider.IDEAL_DIODE_UNITS`), for comparison. Every latch figure's note says which.

## Clock buffer contract

`IN INB OUT OUTB VBN VDD VSS` — a resistor-loaded CML buffer (res_high_po loads, tail of whole tail
units gated by a bias-block VBN output, all of its current ≤ 100 µA); OUT follows IN. Every latch
bench drives its latches through one by default (`dicml.benches.divider.BufferClock`): an ideal
differential sine (the VCO, 0.8 V differential peak-to-peak) at the bench's clock frequency into
the buffer, on the latches' VDD, so the clock's edges are RC-limited and its common mode follows
VDD, as on a chip. Each topology names its buffer (`Topology.clock_buffer`):
- `dicml_clkbuf` (conventional, boosted): nfet pair, loads from VDD through a level-shift resistor
  RC: common mode VDD - I·RC - I·RL/2 = VDD - 0.45 V, differential peak-to-peak 2·I·RL = 0.8 V;
- `dicml_clkbuf_low` (folded, lvfolded: pfet clock pairs on a low common mode): pfet pair on a
  mirrored pfet tail, loads to VSS: common mode I·RL/2 = 0.2 V.
The clock-to-Q bench's data comes from a CML stage on VDD too (an identical latch held
transparent). `dicml check --clock ideal` runs every latch bench with the former ideal 10 ps pulse
clock straight onto the clock pins, for the report's comparison columns; it does not hold the
unmet list. The buffers are laid out, DRC/LVS-checked and R-C extracted like the latches
(`make gds/drc/lvs/pex TOP=dicml_clkbuf`), and the extracted check drives the extracted latches with
the extracted buffer.

## What counts as a signed-off block

A block is signed off when all of these hold, each shown by a command that ends in one PASS line:
- DRC: zero errors on KLayout's sky130A_mr.drc and Magic's full deck, and dicml's guard-ring rule
  (`make drc TOP=<cell>`);
- LVS: netgen "Circuits match uniquely" against the schematic netlist dicml generated, pins matched
  by name, no property error, no black box of our own cells (`make lvs TOP=<cell>`);
- every spec row that applies to it met on the Magic R-C extracted netlist (`make pex`), at every
  corner the spec lists for the row and under the fixed-seed Monte Carlos, with the latches biased
  by the bias block (`dicml check --topology <t> --view extracted`), and no entry of the block left
  in `specs/unmet.yaml`.
CI holds the check for all four topologies and the bias block (tests/test_signoff.py for DRC/LVS of
every registered cell; `.ci/run` for the extracted check of every block at every spec corner). A
figure that fails or is not measured must be listed in `specs/unmet.yaml` (the check fails
otherwise, and fails on a listed figure that now passes, or a part listed as not built that now
exists); no release is cut while the list holds an entry that is not built or has no bound (three
recorded attempts and the hand analysis that shows the limit out of reach). The schematic view is a design aid: its figures are reported beside the extracted ones and
its failures are listed too, but they do not sign anything off.

## Units

Sizes in µm everywhere in Circuit and layout (the model library sets `.option scale=1.0u`).
Names carry units where not SI (`w_um`, `delay_ps`).
