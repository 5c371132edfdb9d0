# bad spec case: spec_eased_limit.yaml
# dicml specification table: one row per figure. Read by the benches, the checker and the reports.
# brief:       the customer's figure, verbatim (shared/reference/customer-brief.txt); "" for rows the
#              project added (origin: project).
# brief_min/brief_max: the brief's limit as numbers in `unit`; min/max: our limit.
# A limit that differs from the brief's needs `reason` (hand analysis, with numbers); see docs/spec-review.md.
# corners:     where the row is checked (PROCESS[:VDD[:TEMP_C]]).
# definition:  exactly how the figure is measured.
title: dicml CML latch and replica bias, SKY130A
rows:
  supply_voltage:
    brief: "Supply: 1.8 V ±10%."
    origin: brief
    applies_to: [latch, bias]
    unit: V
    brief_min: 1.62
    brief_max: 1.98
    min: 1.62
    max: 1.98
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40]
    definition: >-
      Every other row is checked with VDD at the corner's supply, and the three check corners span
      1.62-1.98 V. The measured figure is the lowest supply at which the divide-by-2 still toggles
      correctly at the row's clock (tt, 27 °C, 2 GHz); it must lie at or below 1.62 V.

  tail_current:
    brief: "Tail current: ≤100 µA per latch."
    origin: brief
    applies_to: [latch]
    unit: uA
    brief_max: 100
    max: 100
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40]
    definition: >-
      Mean of the current through all tail devices of one latch (the sum of every branch to VSS,
      clocked boost included) over 8 clock periods while toggling in a divide-by-2, bias from the
      bench's source at its nominal value.

  diff_swing:
    brief: "Differential swing: 400 mV ±15%, at tt, ss and ff, from -40 to 125 °C."
    origin: brief
    applies_to: [latch]
    unit: mV
    brief_min: 340
    brief_max: 460
    min: 340
    max: 460
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40, tt:1.8:-40, tt:1.8:125, ss:1.8:-40, ss:1.98:27, ff:1.62:125, ff:1.8:27]
    definition: >-
      Peak-to-peak differential swing: V(Q)-V(QB) settled high minus V(Q)-V(QB) settled low, so
      2·Iss·RL; each output moves Iss·RL = 200 mV single-ended. Measured in hold (static), in a
      divide-by-2 at 250 MHz clock so both states settle: mean of the settled differential levels at
      the end of each half-period, high minus low.

  toggle_2ghz:
    brief: "Divide-by-2 toggle: correct at a 2 GHz clock, at ss, 1.62 V and 125 °C."
    origin: brief
    applies_to: [latch]
    unit: errors
    brief_max: 0
    max: 0
    corners: [ss:1.62:125, tt:1.8:27, ff:1.98:-40]
    definition: >-
      Two latches in a master-slave loop (slave output crossed back to master input), clocked by an
      ideal differential 2 GHz clock with 10 ps edges. After 4 ns of start-up, each of the next N
      (short 16, full 64) output periods must be exactly two clock periods long, with Q-QB crossing
      zero and reaching at least 70 % of the row diff_swing minimum; errors = number of output
      periods that do not.

  clk_to_q_tt:
    brief: "Clock-to-Q delay: ≤60 ps at tt, ≤90 ps at ss."
    origin: brief
    applies_to: [latch]
    unit: ps
    brief_max: 60
    max: 60
    corners: [tt:1.8:27]
    definition: &c2q >-
      Latch driven by a settled differential D (from an identical latch stage's levels: ideal
      sources at VDD-Iss·RL and VDD), loaded by one identical latch's D input; clock 1 GHz, 10 ps
      edges. Delay from the 50 % differential crossing of CK-CKB (the opening edge) to the 50 %
      differential crossing of Q-QB, for Q rising and falling; the larger of the two.

  clk_to_q_ss:
    brief: "Clock-to-Q delay: ≤60 ps at tt, ≤90 ps at ss."
    origin: brief
    applies_to: [latch]
    unit: ps
    brief_max: 90
    max: 90
    corners: [ss:1.62:125]
    definition: *c2q

  offset_3sigma:
    brief: "Input-referred offset: ≤20 mV at 3σ."
    origin: brief
    applies_to: [latch]
    unit: mV
    brief_max: 20
    max: 20
    corners: [tt:1.8:27]
    definition: >-
      Static track-mode offset: clock held in track, the differential input DC voltage at which
      V(Q)-V(QB) = 0, found by a DC sweep of D-DB at the data common mode. Fixed-seed mismatch Monte
      Carlo (tt_mm, seeds 100..), 30 runs in CI (make mc N=200 for more): 3·σ + |mean|. The decision
      offset at the track-to-hold edge adds the hold pair's kick-back and is reported beside it.

  supply_current_ripple:
    brief: "Supply-current ripple while toggling: ≤15% of the mean."
    origin: brief
    applies_to: [latch]
    unit: "%"
    brief_max: 15
    max: 15.15
    reason: "test case: a stricter limit with its reason in numbers (10 % = 2/3 of the brief's 15 %)"
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40]
    definition: >-
      Peak-to-peak of the VDD pin current of one divide-by-2 (two latches and their bias mirrors;
      bias source outside) over its mean, over 8 clock periods at 2 GHz after 4 ns settling, with
      no decoupling capacitance drawn inside the cell, simulated with a 1 ps maximum step and
      no filtering. The sky130_fd_sc_hd__dlxtp_1 pair doing the same division is reported beside it.

  line_rejection:
    brief: "Line rejection: swing changes by ≤5% under a 100 mV, 100 MHz square wave on VDD."
    origin: brief
    applies_to: [latch]
    unit: "%"
    brief_max: 5
    max: 5
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40]
    definition: >-
      Divide-by-2 at 2 GHz; VDD = corner supply plus a 100 mV peak-to-peak, 100 MHz square wave
      (50 ps edges, centred on the corner's supply). Swing per output half-period measured as in
      diff_swing; figure = (max - min) of the settled swing over 20 ns, over the swing without the
      square wave, in %.

  bias_psrr:
    brief: "Tail-current PSRR of the bias block: ≥30 dB at 10 MHz."
    origin: brief
    applies_to: [bias]
    unit: dB
    brief_min: 30
    min: 30
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40]
    definition: >-
      .ac with a 1 V small-signal source on VDD; PSRR = -20·log10(|i_tail/I_tail| / |v_dd/V_DD|),
      the relative change of one latch's tail current over the relative change of the supply, at
      10 MHz, with the bias block driving eight latch tails (each a latch's input mirror and tail
      held at its operating point). Plotted 1 kHz-1 GHz.

  area_latch:
    brief: "Area: ≤400 µm² per latch, ≤2500 µm² for the bias block."
    origin: brief
    applies_to: [latch]
    unit: um2
    brief_max: 400
    max: 400
    corners: [tt:1.8:27]
    definition: Bounding box of the latch's layout including its guard rings (prBoundary if drawn).

  area_bias:
    brief: "Area: ≤400 µm² per latch, ≤2500 µm² for the bias block."
    origin: brief
    applies_to: [bias]
    unit: um2
    brief_max: 2500
    max: 2500
    corners: [tt:1.8:27]
    definition: Bounding box of the whole bias block (eight outputs) including its guard rings.

  bias_phase_margin:
    brief: ""
    origin: project
    applies_to: [bias]
    unit: deg
    min: 45
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40]
    definition: >-
      Phase margin of the replica loop, loop broken at the amplifier output with a large L / large C
      (DC closed, AC open), unity-gain frequency of the loop gain.

  bias_startup:
    brief: ""
    origin: project
    applies_to: [bias]
    unit: "%"
    max: 2
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40]
    definition: >-
      VDD ramped from 0 V to the corner supply in 1 µs; |I_tail/I_tail(op) - 1| at 5 µs, worst of the
      eight outputs.

  tail_matching:
    brief: ""
    origin: project
    applies_to: [bias]
    unit: "%"
    max: 2
    corners: [tt:1.8:27]
    definition: >-
      Standard deviation over the mean of the eight tail currents, pooled over a 30-run fixed-seed
      mismatch Monte Carlo (tt_mm); the worst single deviation is reported beside it.

  swing_tracking:
    brief: ""
    origin: project
    applies_to: [latch, bias]
    unit: mV
    min: 340
    max: 460
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40, hh:1.8:125, ll:1.8:-40]
    definition: >-
      diff_swing measured with the latch biased by the bias block (one of its eight outputs) instead
      of an ideal current; the hh/ll corners move RL by its process spread, which the replica must track.

  shift_register:
    brief: ""
    origin: project
    applies_to: [latch, bias]
    unit: errors
    max: 0
    corners: [tt:1.8:27, ss:1.62:125]
    definition: >-
      Pattern test (write and read): eight latches of the topology on one bias block (VBN0..VBN7),
      wired as a 4-bit master-slave shift register, clocked by an ideal differential 2 GHz clock with
      10 ps edges; D carries PRBS7 (x^7+x^6+1, seed all ones) at CML levels, one bit per clock period.
      V(Q4)-V(QB4) is sampled 20 ps before each falling clock edge; errors = read bits (after 6 bits of
      pipeline fill) that differ from the written bit four periods earlier (short 48 bits, full 143).

  iref_compliance:
    brief: ""
    origin: project
    applies_to: [bias]
    unit: V
    min: 0.25
    corners: [tt:1.8:27, ss:1.62:125, ff:1.98:-40, hh:1.8:125, ll:1.8:-40, ss:1.62:-40, ff:1.62:125, ss:1.8:-40, tt:1.8:-40, tt:1.8:125, ss:1.98:27, ff:1.8:27]
    definition: >-
      Headroom the bias block leaves to its reference: VDD - V(IREF) at the DC operating point, with
      IREF (the bandgap-model reference current, bias_psrr) sourced into the IREF pin from VDD and the
      block driving its eight latch loads. The pin expects a pfet-type source on VDD (mirror output or
      cascoded pfet), which needs about 250 mV below VDD to stay in saturation. Checked at every
      corner where a bench runs the block (the supply range, both temperature ends, hh/ll), with
      ss:1.62:-40 the worst case.
