# Onrung v0.1 — the 3-cell distributed amplifier, laid out, signed off, extracted

**What**: `amp_n3`, three cascode gain cells (sg13_lv_nmos, each with its own 49 pH source
spiral) on a uniform 50 Ω gate line and a tapered drain line (100 / 66.7 / 50 Ω), spirals of
our own, rppd terminations with MIM AC grounds (50 Ω gate, 100 Ω drain), an on-chip input DC
block, an enable-and-bias cell, GSG pads (100 µm pitch) in and out, dc pads vdd / en / gnd.
1.2 V.  One GDS, 1051.2 × 948.0 µm (prBoundary at the shapes' extent, no seal ring),
`make amp-layout` / `bin/onrung amp --cells 3 gds -o FILE` (filled).

**Sign-off** (kit decks): DRC full deck without density 0; after fill, the full deck with
density 0 and our own density measurement (the deck's 800 µm windows do not fire on a block
this size) without a finding; LVS match with every device's sizes (MOS w/l/ng, rppd w/l,
cap_cmim w/l/m, inductor w/s/d/nr); the guard-ring check (199 gates in 4 rings).
Extraction of the whole block (Magic) with every spiral and every run's inductance kept as a
two-port model.

**Figures** (post-layout: the block's own extraction; short-form benches; limits in force =
the brief's, confirmed at the first milestone):

| row | limit | tt 27 | ss −40 | ss 85 | ff −40 | ff 85 | worst | margin |
|---|---|---|---|---|---|---|---|---|
| S21 average 2–14 GHz (dB) | ≥ 6 | 11.48 | 11.53 | 9.99 | 12.61 | 11.16 | 9.99 | +3.99 dB |
| S11 (dB) | ≤ −9.5 | −14.58 | −14.80 | −15.18 | −13.89 | −14.35 | −13.89 | 4.39 dB |
| S22 (dB) | ≤ −8.5 | −11.86 | −10.50 | −10.73 | −13.26 | −13.82 | −10.50 | 2.00 dB |
| P1dB at 5 GHz (dBm) | ≥ 3.6 | 5.51 | 5.15 | 4.48 | 6.05 | 5.30 | 4.48 | +0.88 dB |
| DC power (mW) | ≤ 81 | 39.1 | 34.1 | 33.7 | 46.3 | 45.8 | 46.3 | 34.7 mW |
| enable to S21 within 1 dB (ns) | ≤ 100 | 27.2 | 34.0 | 32.1 | 21.8 | 20.2 | 34.0 | 66 ns |
| flatness ± (dB), stretch | ≤ 2 | 1.57 | 1.80 | 1.71 | 1.50 | 1.32 | 1.80 | |
| PAE at P1dB (%), stretch | – | 8.4 | 8.9 | 7.5 | 8.3 | 6.9 | | |

Monte Carlo (mismatch, 20 fixed seeds, tt, post-layout): S21 average 11.49 ± 0.03 dB
(11.45–11.54), DC power 39.04 ± 0.45 mW (38.05–40.10).

Independent checks (every corner): S21 from .sp vs an AC run ≤ 4e-8 dB; the large-signal
bench's small-signal gain vs S21 at 5 GHz −0.011 dB worst; DC power vs the sum of the probed
currents ≤ 1e-8; enable settling / first-order estimate 0.84–0.90.

**Planted faults, all caught**: gain-cell width halved (S21 row: 4.95 dB at ss 85), drain
termination shorted (LVS), a spacing cut (DRC M1.b), a guard ring removed (guard check), an
open in the gate line (LVS), a spiral with one turn less (LVS) — plus the cells' own.

**Known limits** (docs/amplifier_layout.md): the extraction is of the unfilled block; mutual
inductance between sections and the ground network's L are not in the netlist (within a
section, runs-to-section mutuals ≤ 1.9 % of its L, checked); the output bias tee of the bench
is an ideal 100 nH / 100 µF (the lab's needs L/50 Ω ≪ 100 ns).  Other sizes (N = 2, 4, 5, 6)
are built and simulated from the cells' extracted views at tt (N = 2's P1dB, 3.0 dBm, is
below the 3.6 dBm the 3-cell rows ask; the rows bind N = 3).
