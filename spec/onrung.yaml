# Onrung specification table — the one table.  CACE-like rows.
#
#   name      unique row id (block.figure)
#   block     a known block (spec.BENCHES); anything else is an error
#   bench     the bench that measures it, one of that block's benches (spec.BENCHES)
#   figure    what the bench reports (key of its result dict)
#   min/max   the limit in force (one of them)
#   unit      unit of figure, min and max
#   kind      binding | stretch   (stretch rows are printed and gate nothing)
#   brief     the figure as the brief gives it (printed beside the limit)
#   revised   empty until the first milestone; then {figure, reason}: a limit
#             changes once, for a written engineering reason, by 2x (6 dB) at most
#   conditions  operating conditions of the measurement (numbers carry their unit in
#             the key: f_GHz); the benches read them from here, not from constants
#   derivation  for derived (cell) rows: where the hand analysis is written
#
# not_yet_met: the ONE list of binding rows that are not yet measured or not
# yet met.  CI prints it; a binding row missing or failing that is NOT in this
# list fails CI; no release is cut while it holds a row.

conditions:
  # the corners the benches run; every bench takes its corners from here (sim.corners())
  # and a test compares every generated deck with this table.  The temperature
  # extremes bound the rows (KITNOTES: extracted Id lowest at ss -40 C, Cout highest
  # at ff 85 C), so each slow/fast corner runs at both.
  corners:
    tt:     {mos: mos_tt, res: res_typ, cap: cap_typ, temp: 27}
    ss_m40: {mos: mos_ss, res: res_wcs, cap: cap_wcs, temp: -40}
    ss_85:  {mos: mos_ss, res: res_wcs, cap: cap_wcs, temp: 85}
    ff_m40: {mos: mos_ff, res: res_bcs, cap: cap_bcs, temp: -40}
    ff_85:  {mos: mos_ff, res: res_bcs, cap: cap_bcs, temp: 85}
  amplifier:
    cells: 3
    vdd_V: 1.2
    z0_ohm: 50
    # the test set-up (bench only): the drains take their DC through rfout
    output_tee: "external bias tee at rfout: 100 nH choke, 100 uF DC block"
    corners: [tt, ss_m40, ss_85, ff_m40, ff_85]
    # extracted: built from the cells' extracted netlists (the first milestone); postlayout:
    # the whole block's own extraction (issue 8, make amp-layout / amp-post) — a row counts as
    # met only when the laid-out, signed-off block meets it.  The amplifier built from the cells' schematic netlists is
    # run at tt and printed beside the table.
    views: [extracted, postlayout]
    # the other sizes the tiler builds are measured at tt and printed beside the table
    sizes: [2, 3, 4, 5, 6]
    # the Monte Carlo runs on the laid-out block's own extraction (issue 8)
    mc: {view: postlayout, corner: tt, samples: 20, seed: 1, rows: [amplifier.s21_avg, amplifier.pdc]}
  gain_cell:
    vdd_V: 1.2
    z0_ohm: 50
    bias: "enable-and-bias cell (onrung.cells.bias), en high"
    corners: [tt, ss_m40, ss_85, ff_m40, ff_85]
    views: [schematic, extracted]
    mc: {view: schematic, corner: tt, samples: 10, seed: 1}
  # the enable-and-bias cell (onrung/cells/bias; docs/bias_derivation.md): its bench drives
  # the gate-line termination (term_gate) and `cells` gain cells, as the amplifier does
  bias:
    vdd_V: 1.2
    cells: 3
    corners: [tt, ss_m40, ss_85, ff_m40, ff_85]
    views: [schematic, extracted]
    mc: {view: schematic, corner: tt, samples: 20, seed: 1}
  # the input DC block (onrung/cells/dcblock; docs/line_sizing.md): its reactance at f_lo
  # is designed to x_max at the low-C corner
  dcblock:
    f_lo_GHz: 2
    x_max_ohm: 7.5
    z0_ohm: 50
    corners: [tt, ss_m40, ss_85, ff_m40, ff_85]
    views: [schematic, extracted]
  # pads (onrung/cells/pad; docs/pad.md): capacitance from Magic's nominal extraction
  pad:
    z0_ohm: 50
    corners: [tt]
    views: [extracted]
  # terminations (onrung/cells/termination; docs/termination.md): R_GL = Z0 (ref. 000's 58 ohm
  # tilted our gain more: docs/line_sizing.md), R_DL the tapered drain line's first-section
  # impedance (onrung.line_sizing); the rows are relative to r_ohm
  term_gate:
    r_ohm: 50
    f_lo_GHz: 2
    z0_ohm: 50
    corners: [tt, ss_m40, ss_85, ff_m40, ff_85]
    views: [schematic, extracted]
  term_drain:
    r_ohm: 100
    f_lo_GHz: 2
    z0_ohm: 50
    corners: [tt, ss_m40, ss_85, ff_m40, ff_85]
    views: [schematic, extracted]

rows:
  # ---------------- amplifier (3 cells, 1.2 V, 50 ohm) — as the brief gives them
  - name: amplifier.s21_avg
    block: amplifier
    bench: amplifier_sp
    figure: s21_avg
    min: 6.0
    unit: dB
    kind: binding
    brief: "S21 average >= 6 dB over 2-14 GHz"
    revised: null
    conditions: {f_GHz: [2, 14]}
  - name: amplifier.s11
    block: amplifier
    bench: amplifier_sp
    figure: s11_max
    max: -9.5
    unit: dB
    kind: binding
    brief: "S11 <= -9.5 dB"
    revised: null
    conditions: {f_GHz: [2, 14]}
  - name: amplifier.s22
    block: amplifier
    bench: amplifier_sp
    figure: s22_max
    max: -8.5
    unit: dB
    kind: binding
    brief: "S22 <= -8.5 dB"
    revised: null
    conditions: {f_GHz: [2, 14]}
  - name: amplifier.p1db
    block: amplifier
    bench: amplifier_pss
    figure: p1db_out
    min: 3.6
    unit: dBm
    kind: binding
    brief: "P1dB >= 3.6 dBm at 5 GHz"
    revised: null
    conditions: {f_GHz: 5}
  - name: amplifier.pdc
    block: amplifier
    bench: amplifier_op
    figure: pdc
    max: 81.0
    unit: mW
    kind: binding
    brief: "DC power <= 81 mW"
    revised: null
    conditions: {from: "vdd pin + drain supply (bias tee), enabled, no RF"}
  - name: amplifier.enable_settle
    block: amplifier
    bench: amplifier_tran
    figure: t_settle
    max: 100.0
    unit: ns
    kind: binding
    brief: "S21 within 1 dB of final <= 100 ns after enable"
    revised: null
    conditions: {f_GHz: 5, from: "5 GHz tone envelope at rfout after the en edge"}
  - name: amplifier.pae
    block: amplifier
    bench: amplifier_pss
    figure: pae
    unit: "%"
    kind: stretch
    brief: "PAE (printed)"
    revised: null
    conditions: {f_GHz: 5, pout: P1dB}
  - name: amplifier.flatness
    block: amplifier
    bench: amplifier_sp
    figure: s21_ripple
    max: 2.0
    unit: dB
    kind: stretch
    brief: "gain flatness +-2 dB"
    revised: null
    conditions: {f_GHz: [2, 14]}

  # ---------------- gain cell — derived by hand analysis (docs/gain_cell_derivation.md)
  - name: gain_cell.gm
    block: gain_cell
    bench: gain_cell
    figure: gm
    min: 35.5
    unit: mS
    kind: binding
    brief: "derived from S21 avg >= 6 dB: n*gm*Z0/2 less 2.5 dB loss"
    revised: null
    conditions: {f_GHz: 0.1, from: Re(Y21)}
    derivation: docs/gain_cell_derivation.md#gm
  - name: gain_cell.id_max
    block: gain_cell
    bench: gain_cell
    figure: id
    max: 20.0
    unit: mA
    kind: binding
    brief: "derived from DC power <= 81 mW at 1.2 V"
    revised: null
    derivation: docs/gain_cell_derivation.md#id
  - name: gain_cell.id_min
    block: gain_cell
    bench: gain_cell
    figure: id
    min: 6.4
    unit: mA
    kind: binding
    brief: "derived from P1dB >= 3.6 dBm (class-A current swing)"
    revised: null
    derivation: docs/gain_cell_derivation.md#id
  - name: gain_cell.cin
    block: gain_cell
    bench: gain_cell
    figure: cin
    max: 286.0
    unit: fF
    kind: binding
    brief: "derived from gate-line cutoff >= 20 GHz"
    revised: null
    conditions: {f_GHz: 5, from: Im(Y11)/w}
    derivation: docs/gain_cell_derivation.md#cin
  - name: gain_cell.cout
    block: gain_cell
    bench: gain_cell
    figure: cout
    max: 95.4
    unit: fF
    kind: binding
    brief: "derived from tapered drain-line cutoff >= 20 GHz (first section 3*Z0)"
    revised: null
    conditions: {f_GHz: 5, from: Im(Y22)/w}
    derivation: docs/gain_cell_derivation.md#cout

  # ---------------- terminations — derived (docs/termination.md)
  - name: term_gate.r
    block: term_gate
    bench: termination
    figure: r_dev
    min: -15.0
    max: 15.0
    unit: "%"
    kind: binding
    brief: "derived from S11 <= -9.5 dB / S22 <= -8.5 dB: the termination's own reflection <= -16 dB"
    revised: null
    derivation: docs/termination.md#r
  - name: term_gate.z_2ghz
    block: term_gate
    bench: termination
    figure: z_dev_2g
    min: -15.0
    max: 15.0
    unit: "%"
    kind: binding
    brief: "derived from S11 / S22: |Z| of the termination within 15 % of R"
    revised: null
    conditions: {f_GHz: 2, from: "|Z11| line port, ac open"}
    derivation: docs/termination.md#z
  - name: term_gate.ph_2ghz
    block: term_gate
    bench: termination
    figure: ph_2g
    min: -10.0
    max: 10.0
    unit: deg
    kind: binding
    brief: "derived from S11 / S22: phase of the termination within 10 deg"
    revised: null
    conditions: {f_GHz: 2, from: "arg Z11 line port, ac open"}
    derivation: docs/termination.md#z
  - name: term_gate.z_14ghz
    block: term_gate
    bench: termination
    figure: z_dev_14g
    min: -15.0
    max: 15.0
    unit: "%"
    kind: binding
    brief: "derived from S11 / S22: |Z| of the termination within 15 % of R"
    revised: null
    conditions: {f_GHz: 14, from: "|Z11| line port, ac open"}
    derivation: docs/termination.md#z
  - name: term_gate.ph_14ghz
    block: term_gate
    bench: termination
    figure: ph_14g
    min: -10.0
    max: 10.0
    unit: deg
    kind: binding
    brief: "derived from S11 / S22: phase of the termination within 10 deg"
    revised: null
    conditions: {f_GHz: 14, from: "arg Z11 line port, ac open"}
    derivation: docs/termination.md#z
  - name: term_drain.r
    block: term_drain
    bench: termination
    figure: r_dev
    min: -15.0
    max: 15.0
    unit: "%"
    kind: binding
    brief: "derived from S11 <= -9.5 dB / S22 <= -8.5 dB: the termination's own reflection <= -16 dB"
    revised: null
    derivation: docs/termination.md#r
  - name: term_drain.z_2ghz
    block: term_drain
    bench: termination
    figure: z_dev_2g
    min: -15.0
    max: 15.0
    unit: "%"
    kind: binding
    brief: "derived from S11 / S22: |Z| of the termination within 15 % of R"
    revised: null
    conditions: {f_GHz: 2, from: "|Z11| line port, ac open"}
    derivation: docs/termination.md#z
  - name: term_drain.ph_2ghz
    block: term_drain
    bench: termination
    figure: ph_2g
    min: -10.0
    max: 10.0
    unit: deg
    kind: binding
    brief: "derived from S11 / S22: phase of the termination within 10 deg"
    revised: null
    conditions: {f_GHz: 2, from: "arg Z11 line port, ac open"}
    derivation: docs/termination.md#z
  - name: term_drain.z_14ghz
    block: term_drain
    bench: termination
    figure: z_dev_14g
    min: -15.0
    max: 15.0
    unit: "%"
    kind: binding
    brief: "derived from S11 / S22: |Z| of the termination within 15 % of R"
    revised: null
    conditions: {f_GHz: 14, from: "|Z11| line port, ac open"}
    derivation: docs/termination.md#z
  - name: term_drain.ph_14ghz
    block: term_drain
    bench: termination
    figure: ph_14g
    min: -10.0
    max: 10.0
    unit: deg
    kind: binding
    brief: "derived from S11 / S22: phase of the termination within 10 deg"
    revised: null
    conditions: {f_GHz: 14, from: "arg Z11 line port, ac open"}
    derivation: docs/termination.md#z

  # ---------------- enable-and-bias cell — derived (docs/bias_derivation.md)
  - name: bias.id_cell_min
    block: bias
    bench: bias
    figure: id_cell_min_mA
    min: 6.4
    unit: mA
    kind: binding
    brief: "derived from P1dB >= 3.6 dBm (as gain_cell.id_min): the least-biased cell"
    revised: null
    derivation: docs/bias_derivation.md#targets
  - name: bias.id_cell_max
    block: bias
    bench: bias
    figure: id_cell_max_mA
    max: 20.0
    unit: mA
    kind: binding
    brief: "derived from DC power <= 81 mW (as gain_cell.id_max): the most-biased cell"
    revised: null
    derivation: docs/bias_derivation.md#targets
  - name: bias.gm
    block: bias
    bench: bias
    figure: gm_min_mS
    min: 35.5
    unit: mS
    kind: binding
    brief: "derived from S21 avg >= 6 dB (as gain_cell.gm), in situ at the bias it sets"
    revised: null
    conditions: {f_GHz: 0.1, from: Re(Y21)}
    derivation: docs/bias_derivation.md#targets
  - name: bias.i_vdd_on
    block: bias
    bench: bias
    figure: i_vdd_on_mA
    max: 7.5
    unit: mA
    kind: binding
    brief: "derived from DC power <= 81 mW: the bias cell's allowance (sizing.Budget.bias_ma)"
    revised: null
    derivation: docs/bias_derivation.md#targets
  - name: bias.i_vdd_off
    block: bias
    bench: bias
    figure: i_vdd_off_uA
    max: 20.0
    unit: uA
    kind: binding
    brief: "derived from burst mode: enable low leaves leakage only"
    revised: null
    derivation: docs/bias_derivation.md#targets
  - name: bias.i_cells_off
    block: bias
    bench: bias
    figure: i_cells_off_uA
    max: 20.0
    unit: uA
    kind: binding
    brief: "derived from burst mode: enable low turns the gain cells off"
    revised: null
    derivation: docs/bias_derivation.md#targets
  - name: bias.t_settle
    block: bias
    bench: bias
    figure: t_settle_ns
    max: 60.0
    unit: ns
    kind: binding
    brief: "derived from S21 within 1 dB of final <= 100 ns after enable: bias within 1 % in 60 ns"
    revised: null
    conditions: {from: "en edge to every cell's Id within 1 % of final"}
    derivation: docs/bias_derivation.md#settling
  - name: bias.vcas
    block: bias
    bench: bias
    figure: vcas_V
    min: 1.15
    unit: V
    kind: binding
    brief: "derived from the gain cell's cascode bias (vcas = VDD): within 50 mV"
    revised: null
    derivation: docs/bias_derivation.md#targets
  - name: bias.t_off
    block: bias
    bench: bias
    figure: t_off_ns
    max: 20.0
    unit: ns
    kind: stretch
    brief: "disable time (printed; no amplifier row asks for it)"
    revised: null
    derivation: docs/bias_derivation.md#settling

  # ---------------- pads — derived (docs/pad.md)
  - name: pad.c_sig
    block: pad
    bench: pad
    figure: c_sig_fF
    max: 45.7
    unit: fF
    kind: binding
    brief: "derived from S11 <= -9.5 dB at 14 GHz: the signal pad alone reflects <= -20 dB into 50 ohm"
    revised: null
    conditions: {f_GHz: 14, from: "Magic C of the S net to ground"}
    derivation: docs/pad.md#spec-row

  # ---------------- input DC block — derived (docs/line_sizing.md)
  - name: dcblock.x_2ghz
    block: dcblock
    bench: dcblock
    figure: x_2g
    max: 10.0
    unit: ohm
    kind: binding
    brief: "derived from S11 <= -9.5 dB: the series DC block alone reflects <= -20 dB at 2 GHz"
    revised: null
    conditions: {f_GHz: 2, from: "|1 / Y21|, a and b ports, sub grounded"}
    derivation: docs/line_sizing.md#dcblock

# v0.1 (issue 8): the six amplifier rows are met on the laid-out block's own extraction
# (postlayout) at every corner and over the Monte Carlo; from here a miss fails CI.
not_yet_met: []

# releases: what each release cut.  A release is cut only while not_yet_met is empty, and
# from then on a miss of any of its rows fails CI: not_yet_met may never name one of them
# again (the loader refuses it).  `rows` is every binding row of the table at the cut.
releases:
  - tag: v0.1
    note: docs/release-v0.1.md
    cells: 3
    rows: [amplifier.s21_avg, amplifier.s11, amplifier.s22, amplifier.p1db, amplifier.pdc,
           amplifier.enable_settle,
           gain_cell.gm, gain_cell.id_max, gain_cell.id_min, gain_cell.cin, gain_cell.cout,
           term_gate.r, term_gate.z_2ghz, term_gate.ph_2ghz, term_gate.z_14ghz, term_gate.ph_14ghz,
           term_drain.r, term_drain.z_2ghz, term_drain.ph_2ghz, term_drain.z_14ghz,
           term_drain.ph_14ghz,
           bias.id_cell_min, bias.id_cell_max, bias.gm, bias.i_vdd_on, bias.i_vdd_off,
           bias.i_cells_off, bias.t_settle, bias.vcas, pad.c_sig, dcblock.x_2ghz]
