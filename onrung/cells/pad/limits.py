"""The pad cells' pass/fail limits, as ``onrung.gates.Gate`` objects (same pass rule: a finite
number inside the limits; NaN, inf and None fail).

The spec row ``pad.c_sig`` (``spec/onrung.yaml``), derived in docs/pad.md "Spec row":
:func:`c_ceiling_fF` — the signal pad alone may reflect at most -20 dB at 14 GHz into 50 ohm
(|Gamma| = 0.1 out of the 0.335 that S11 <= -9.5 dB allows; added in phase, the amplifier
keeps |Gamma| <= 0.235, -12.6 dB): C <= 45.7 fF.
"""
from __future__ import annotations

import math

from onrung.gates import Gate, gate

def pad_gate(name: str) -> Gate:
    """The pad's gates live in the shared table (onrung.gates): pad.lvs_findings,
    pad.c_formula_rel, pad.c_model_rel."""
    return gate(name)


def c_ceiling_fF(f_hz: float = 14e9, z0: float = 50.0, s11_db: float = -20.0) -> float:
    """Largest shunt C (fF) on a matched z0 line whose own reflection stays at ``s11_db``:
    |Gamma| = x / sqrt(4 + x^2) with x = 2 pi f C z0."""
    g = 10 ** (s11_db / 20)
    x = 2 * g / math.sqrt(1 - g * g)
    return x / (2 * math.pi * f_hz * z0) * 1e15


def s11_of_c_db(c_fF: float, f_hz: float = 14e9, z0: float = 50.0) -> float:
    """Reflection (dB) of a shunt C (fF) on a matched z0 line."""
    x = 2 * math.pi * f_hz * c_fF * 1e-15 * z0
    return 20 * math.log10(x / math.sqrt(4 + x * x))
