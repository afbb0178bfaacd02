"""Read a KLayout .lvsdb and print the comparison as JSON (run with $PYTHON_EXE).

Usage: python lvsdb_read.py FILE.lvsdb TOPCELL
Prints one JSON object: {"ok": bool, "reasons": [...], "counts": {...}}.
"ok" only when the top circuit pair exists and every circuit, net, device, pin
and subcircuit pair is an exact Match (MatchWithWarning = parameter mismatch
counts as a failure), with at least one device pair.
Needs the klayout module; the project's own python may not have it.
"""
import json
import sys

import klayout.db as db


def status_name(st) -> str:
    X = db.NetlistCrossReference
    for name in ("Match", "MatchWithWarning", "Mismatch", "NoMatch", "Skipped", "None_"):
        if st == getattr(X, name):
            return name
    return str(st)


def obj_name(o) -> str:
    if o is None:
        return "-"
    for attr in ("expanded_name", "name"):
        try:
            v = getattr(o, attr, None)
            if callable(v):
                v = v()
        except Exception:
            v = None
        if v:
            return str(v)
    return "?"


def attr(o, name):
    """KLayout exposes getters as properties or methods depending on version."""
    try:
        v = getattr(o, name, None)
        return v() if callable(v) else v
    except Exception:
        return None


def main(path: str, top: str) -> dict:
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    reasons = []
    counts = {"circuits": 0, "nets": 0, "devices": 0, "pins": 0, "subcircuits": 0}
    if xref is None:
        return {"ok": False, "reasons": ["no cross-reference in the lvsdb (compare did not run)"],
                "counts": counts}
    top_seen = False
    for cp in xref.each_circuit_pair():
        counts["circuits"] += 1
        a, b = attr(cp, "first"), attr(cp, "second")
        names = {obj_name(a).lower(), obj_name(b).lower()}
        if top.lower() in names:
            top_seen = True
        st = status_name(attr(cp, "status"))
        if st != "Match":
            msg = attr(cp, "msg")
            reasons.append(f"circuit {obj_name(a)}/{obj_name(b)}: {st}" + (f" ({msg})" if msg else ""))
        if a is None or b is None:
            continue
        for kind, it in (("nets", xref.each_net_pair(cp)), ("devices", xref.each_device_pair(cp)),
                         ("pins", xref.each_pin_pair(cp)),
                         ("subcircuits", xref.each_subcircuit_pair(cp))):
            for pr in it:
                counts[kind] += 1
                s = status_name(attr(pr, "status"))
                if s != "Match":
                    msg = attr(pr, "msg")
                    reasons.append(f"{kind[:-1]} {obj_name(attr(pr, 'first'))} / "
                                   f"{obj_name(attr(pr, 'second'))}: "
                                   f"{s}" + (f" ({msg})" if msg else ""))
    if not top_seen:
        reasons.append(f"top circuit {top} not in the cross-reference")
    if counts["devices"] == 0:
        reasons.append("no device pairs compared")
    return {"ok": not reasons, "reasons": reasons, "counts": counts}


if __name__ == "__main__":
    try:
        res = main(sys.argv[1], sys.argv[2])
    except Exception as e:  # reported as a failure, never as a match
        res = {"ok": False, "reasons": [f"reading {sys.argv[1:]} failed: {e!r}"], "counts": {}}
    print("ONRUNG_LVSDB " + json.dumps(res))
