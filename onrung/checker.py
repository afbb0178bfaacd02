"""The checker: every measured figure against the specification table.

Prints one table (row, view, corner, value, limit, pass/fail), the sign-off
results, and ONE list headed ``not yet met``: every binding row not measured
or not met, with the brief's figure beside it.

Exit status 1 when a binding row misses (or has no measurement) and is not
in the spec's not_yet_met list, or when a sign-off step failed.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from onrung import kit, results, spec as spec_mod
from onrung.sim import CORNERS

#: the runs each block's rows must be measured in before they count as met
REQUIRED_RUNS = {
    "gain_cell": [(v, c) for v in ("schematic", "extracted") for c in CORNERS] + [("schematic", "mc_tt")],
    "amplifier": [("schematic", c) for c in CORNERS],
}


#: sign-off steps that must have run (and passed) for the check to pass
REQUIRED_SIGNOFF = [f"gain_cell {s}" for s in (
    "layout", "drc", "lvs", "guard ring", "extraction",
    "fault mis_size caught", "fault short caught", "fault open caught",
    "fault spacing caught", "fault no_ring caught")]


def _value(row, rec):
    """(value, note) of one record for one row; MC records give the worst sample."""
    f = rec["figures"]
    if isinstance(f, list):
        vals = [s[row.figure] for s in f if row.figure in s]
        if not vals:
            return None, ""
        w = row.worst(vals)
        seed = next(s.get("seed") for s in f if s.get(row.figure) == w)
        return w, f"worst of {len(vals)}, seed {seed}"
    return f.get(row.figure), ""


def check(spec: spec_mod.Spec, recs: list[dict], signoff: list[dict] | None = None, out=sys.stdout,
          required_signoff=tuple(REQUIRED_SIGNOFF), nokit: bool = False):
    """Print the table; return the names of what fails CI.

    ``nokit``: the kit is missing, so nothing kit-bound was measured; such rows and
    steps are printed as ``nokit`` and do not fail (the machine proves nothing)."""
    lines, unmet, fails = [], [], []
    hdr = f"{'row':26s} {'view':10s} {'corner':7s} {'value':>10s} {'limit':>18s}  result"
    print(hdr, file=out)
    print("-" * len(hdr), file=out)
    for row in spec.rows:
        ok_all, missing = True, []
        for view, corner in REQUIRED_RUNS.get(row.block, []):
            rec = next((r for r in recs if r["block"] == row.block and r["view"] == view
                        and r["corner"] == corner), None)
            val, note = _value(row, rec) if rec else (None, "")
            if val is None:
                missing.append(f"{view}/{corner}")
                ok_all = False
                continue
            if row.min is None and row.max is None:
                verdict = "printed"
            else:
                ok = row.passes(val)
                ok_all &= ok
                verdict = ("pass" if ok else "FAIL") + ("" if row.binding else " (stretch)")
            print(f"{row.name:26s} {view:10s} {corner:7s} {val:10.3f} {row.limit_text():>18s}  "
                  f"{verdict}{'  ' + note if note else ''}", file=out)
        if missing and len(missing) == len(REQUIRED_RUNS.get(row.block, [])):
            print(f"{row.name:26s} {'-':10s} {'-':7s} {'-':>10s} {row.limit_text():>18s}  "
                  f"not measured{'' if row.binding else ' (stretch)'}", file=out)
        elif missing:
            print(f"{row.name:26s} missing runs: {', '.join(missing)}", file=out)
        if row.binding and nokit and missing:
            unmet.append((row, "not measured (nokit)"))
        elif row.binding and not ok_all:
            why = "not measured" if len(missing) == len(REQUIRED_RUNS.get(row.block, [])) else "not met"
            unmet.append((row, why))
    print(file=out)
    bad_signoff = []
    if signoff is not None:
        print("sign-off and planted faults", file=out)
        by = {s["step"]: s for s in signoff}
        for name in list(required_signoff) + sorted(set(by) - set(required_signoff)):
            s = by.get(name, {"step": name, "result": "nokit" if nokit else "MISSING",
                              "detail": "not run", "seconds": 0})
            print(f"  {name:32s} {s['result']:8s} {s.get('seconds', 0):7.1f} s  {s.get('detail', '')}",
                  file=out)
            if s["result"] not in ("pass", "nokit"):
                bad_signoff.append(name)
        print(file=out)
    print("not yet met", file=out)
    for row, why in unmet:
        listed = row.name in spec.not_yet_met or "nokit" in why
        print(f"  - {row.name:26s} {row.limit_text():>16s}  (brief: {row.brief}) — {why}"
              f"{'' if listed else '  [NOT in the not_yet_met list: FAILS CI]'}", file=out)
        if not listed and "nokit" not in why:
            fails.append(row.name)
    if not unmet:
        print("  (none)", file=out)
    stale = [n for n in spec.not_yet_met if n not in {r.name for r, _ in unmet}]
    for n in stale:
        print(f"  note: {n} is met now; take it off not_yet_met in spec/onrung.yaml", file=out)
    return fails + bad_signoff


def signoff_records(root: Path) -> list[dict]:
    recs = [r for r in results.read_all(root) if r["block"] == "signoff"]
    return [r["figures"] for r in recs]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", default=str(results.ROOT))
    ap.add_argument("--spec", default=str(spec_mod.SPEC))
    ap.add_argument("--no-faults", action="store_true",
                    help="do not require the planted-fault steps (make's default target runs none)")
    a = ap.parse_args(argv)
    try:
        spec = spec_mod.load(a.spec)
    except spec_mod.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    recs = [r for r in results.read_all(a.results) if r["block"] != "signoff"]
    required = [s for s in REQUIRED_SIGNOFF if not (a.no_faults and " fault " in s)]
    nokit = not kit.have_kit()
    if nokit:
        print(f"nokit: {kit.kit_dir()} not found: no sign-off step or bench ran; "
              "this run checks the table only\n")
    fails = check(spec, recs, signoff_records(a.results), required_signoff=required, nokit=nokit)
    if fails:
        print(f"\nCHECK FAILED: {', '.join(fails)}")
        return 1
    print("\ncheck passed (binding rows met or on the not-yet-met list)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
