"""Hand analysis: gain-cell limits derived from the amplifier's rows.

The derivation is written out in docs/gain_cell_derivation.md; this module is
the same arithmetic, so the spec table's cell rows can be checked against it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Budget:
    n: int = 3                  # cells
    z0: float = 50.0            # ohm
    s21_avg_db: float = 6.0     # amplifier row
    loss_db: float = 2.5        # line loss 1.5 dB + source-inductor degeneration 1 dB
    pdc_mw: float = 81.0        # amplifier row
    vdd: float = 1.2
    bias_ma: float = 7.5        # enable-and-bias cell allowance (mirrors, references)
    p1db_dbm: float = 3.6       # amplifier row
    fc_ghz: float = 20.0        # line cutoff floor (~1.4x the 14 GHz band edge)
    wiring: float = 0.10        # share of a section's capacitance left for its own wiring


def derived_limits(b: Budget = Budget()) -> dict[str, float]:
    """gm floor (mS), Id ceiling/floor (mA), Cin and Cout ceilings (fF)."""
    a = 10 ** ((b.s21_avg_db + b.loss_db) / 20)           # voltage gain before loss
    gm = 2 * a / (b.n * b.z0)                              # |S21| = n gm Z0 / 2
    id_max = (b.pdc_mw / b.vdd - b.bias_ma) / b.n          # mA
    vpk = math.sqrt(2 * 10 ** (b.p1db_dbm / 10) * 1e-3 * b.z0)
    id_min = 2 * (vpk / b.z0) / b.n * 1e3                  # half the current goes to the back termination
    wc = math.pi * b.fc_ghz * 1e9
    cin = (1 - b.wiring) / (wc * b.z0)                     # gate line: fc = 1/(pi Z0 Cg)
    cout = (1 - b.wiring) / (wc * b.n * b.z0)              # first drain section: Z0d1 = n Z0
    return {"gm": gm * 1e3, "id_max": id_max, "id_min": id_min,
            "cin": cin * 1e15, "cout": cout * 1e15}


if __name__ == "__main__":
    for k, v in derived_limits().items():
        print(f"{k:7s} {v:8.2f}")
