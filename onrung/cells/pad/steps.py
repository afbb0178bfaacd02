"""Flow steps of the pad cells (``python -m onrung.flow pad``, ``fault-pad_no_dfpad``).

``pad``: DRC and the pad LVS judgment of every signed-off pad cell (signoff.SIGNOFF), the
capacitance bench (Magic extraction and the second computations), its gates, and the
spec row's figure written as ``results/pad/extracted/tt``.
``fault-pad_no_dfpad``: the GSG cell without its dfpad marker must fail the kit DRC.
"""
from __future__ import annotations

import math
import time
from pathlib import Path

from onrung import results, spec as spec_mod
from onrung.gates import finite, gate

REPO = Path(__file__).resolve().parents[3]
BUILD = REPO / "build"
BLOCK = "pad"
STEPS = ("signoff", "check c_formula", "check c_model")
FAULTS = {"pad_no_dfpad": "no_dfpad"}


def required(faults: bool = True) -> list[str]:
    return [f"{BLOCK} {s}" for s in STEPS] + (
        [f"{BLOCK} fault {f} caught" for f in FAULTS.values()] if faults else [])


def conditions(s: spec_mod.Spec | None = None) -> dict:
    """What a pad result is measured at: the block's conditions and the row's frequency."""
    s = s or spec_mod.load()
    c = s.block_conditions(BLOCK)
    rec = {"corner": dict(s.corners()[c["corners"][0]]), "z0_ohm": float(c["z0_ohm"])}
    for r in s.block_rows(BLOCK):
        if "f_GHz" in r.conditions:
            rec[f"f_{r.figure}_GHz"] = r.conditions["f_GHz"]
    return rec


def step() -> bool:
    from onrung.cells.pad import bench, signoff
    for st in STEPS:
        results.placeholder(BLOCK, st)
    so = signoff.signoff(BUILD / "pad" / "signoff")
    print(signoff.table(so.records))
    ok = results.signoff(BLOCK, "signoff", so.ok, so.detail, so.seconds)
    t0 = time.monotonic()
    fig = bench.measure(BUILD / "pad" / "bench")
    print(bench.report(fig))
    s = spec_mod.load()
    corner = s.block_conditions(BLOCK)["corners"][0]
    numeric = {k: v for k, v in fig.items() if finite(v)}
    results.write(BLOCK, "extracted", corner, numeric, seconds=fig["seconds"], conditions=conditions(s))
    for name, key, what in (("c_formula", "formula_rel", "Magic / (plate + Sakurai-Tamaru fringe) - 1"),
                            ("c_model", "model_rel", "SPICE view / Magic - 1")):
        g = gate(f"pad.{name}_rel")
        v = fig.get(key, math.nan)
        ok &= results.signoff(BLOCK, f"check {name}", g.passes(v), f"{what} = {v:+.2%} "
                              f"(gate {g.limit_text()})", time.monotonic() - t0)
    return ok


def fault(name: str) -> bool:
    from onrung.cells.pad import signoff
    t0 = time.monotonic()
    caught, detail = signoff.fault_no_dfpad(BUILD / "faults" / name)
    return results.signoff(BLOCK, f"fault {FAULTS[name]} caught", caught, detail,
                           time.monotonic() - t0)


def fault_record(name: str) -> tuple[str, str]:
    """(block, step) of the sign-off record a fault writes."""
    return BLOCK, f"fault {FAULTS[name]} caught"
