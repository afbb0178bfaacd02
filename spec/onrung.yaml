# Onrung specification table — the one table.  CACE-like rows.
#
#   name      unique row id (block.figure)
#   block     a known block (spec.BENCHES: amplifier | gain_cell); anything else is an error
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
    corners: [tt, ss_m40, ss_85, ff_m40, ff_85]
    views: [schematic]
  gain_cell:
    vdd_V: 1.2
    vcas_V: 1.2
    z0_ohm: 50
    id_bias_mA: 9.0          # drain current the mirror sets (nominal)
    bias: "current mirror: replica = one cascode instance (CS + CG, same w, l, ng), Iref = id_bias / n_inst"
    corners: [tt, ss_m40, ss_85, ff_m40, ff_85]
    views: [schematic, extracted]
    mc: {view: schematic, corner: tt, samples: 10, seed: 1}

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
  - name: amplifier.enable_settle
    block: amplifier
    bench: amplifier_tran
    figure: t_settle
    max: 100.0
    unit: ns
    kind: binding
    brief: "S21 within 1 dB of final <= 100 ns after enable"
    revised: null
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

not_yet_met:
  - amplifier.s21_avg
  - amplifier.s11
  - amplifier.s22
  - amplifier.p1db
  - amplifier.pdc
  - amplifier.enable_settle
