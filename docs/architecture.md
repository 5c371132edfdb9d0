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
dicml/benches/            one module per bench: an ngspice control template + a measure function
dicml/layout/             rules.py (design rules with rule IDs), layers.py, primitives.py, placement,
                          router.py, cells.py (Circuit -> klayout cell)
dicml/verify/             drc.py, lvs.py, pex.py, guardring.py: each deletes its old report,
                          runs the tool, reads the new report, ends with one PASS/FAIL line
dicml/check.py            holds measured figures against the spec
dicml/report.py           writes reports/comparison.md
dicml/cli.py              `dicml <verb>`
```

## Latch pin contract (every topology, same order)

`D DB CK CKB Q QB IBIAS VDD VSS`

- D/DB: data input, CML levels (common mode about VDD - swing/4).
- CK/CKB: clock. Transparent (track) while CK > CKB, hold while CK < CKB.
  A topology may want its clock on another common mode (folded: low CM); its registry entry says
  which (`clock_cm(vdd)`), and the benches use it.
- Q/QB: outputs, resistor loads to VDD.
- IBIAS: current input. The bias block (or, before it, a bench's ideal source) sources
  `IBIAS_NOMINAL = 25 µA` into this pin; inside the latch a diode-connected nfet to VSS mirrors
  it 1:4 to the 100 µA tail. All tail current of the latch, including any clocked boost, is ≤ 100 µA.
- VDD/VSS: supply. nfet bodies on VSS, pfet bodies on VDD.

## Bias block contract

`IREF IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD VSS` — IB0..IB7 each source the latch bias (nominal
25 µA; 24 µA at tt with the committed swing target) into one latch's IBIAS pin.

- IREF: reference current input, about 23 µA (swing target / (4·RL); a bandgap current V_BG/R_poly,
  so the swing is sheet-resistance free), **sourced into the pin from VDD** by a pfet-type source
  (pfet mirror output, or cascoded pfet). The pin sits one nfet Vgs plus 8·IREF·RL above VSS
  (1.25-1.33 V) and leaves the source at least 0.29 V below VDD at every corner, 1.62-1.98 V,
  -40..125 °C (row `iref_compliance` ≥ 0.25 V, held at every corner where a bench runs the block).
  A current sunk out of the pin, or a source that needs more than 250 mV, does not fit.
- The benches drive IREF from an ideal bandgap model (`bias_psrr.iref_lines`); inside the block there
  is no ideal element.
- The latch benches take their IBIAS from one dicml_bias instance (IB0, IB1 for the two latches of
  a divider; spare outputs into IBIAS-like dummy loads: `divider.BlockBias`); `dicml check --bias ideal`
  selects ideal 25 µA sources instead, for comparison. Every latch figure's note says which.

## Units

Sizes in µm everywhere in Circuit and layout (the model library sets `.option scale=1.0u`).
Names carry units where not SI (`w_um`, `delay_ps`).
