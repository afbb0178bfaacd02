"""Read a KLayout .lvsdb and print the comparison as JSON (run with $PYTHON_EXE).

Usage: python lvsdb_read.py FILE.lvsdb TOPCELL
Prints one line ``ONRUNG_LVSDB {json}`` with

  ok        True only when the top circuit pair exists, every circuit, net, device,
            pin and subcircuit pair is an exact Match (MatchWithWarning = a parameter
            mismatch counts as a failure), at least one device pair was compared,
            and every pin and named net is paired with the SAME name on both sides
  reasons   why not
  counts    pairs seen per kind
  devices   one entry per device pair: class, names, parameters of both sides, the
            schematic net on each terminal, and ``layout_parts`` (the number of
            layout devices the deck combined into this one: for a MOS, its fingers)

The verdict comes from the database alone, never from the deck's log: the kit deck
pairs nets by topology, so a pin swap (in the CDL or in the layout labels) still
pairs every net as Match; only comparing the paired names catches it.
Needs the klayout module; the project's own python may not have it.
"""
import json
import math
import sys

import klayout.db as db


def status_name(st) -> str:
    X = db.NetlistCrossReference
    for name in ("Match", "MatchWithWarning", "Mismatch", "NoMatch", "Skipped", "None_"):
        if st == getattr(X, name):
            return name
    return str(st)


def attr(o, name):
    """KLayout exposes getters as properties or methods depending on version."""
    try:
        v = getattr(o, name, None)
        return v() if callable(v) else v
    except Exception:
        return None


def obj_name(o) -> str:
    if o is None:
        return "-"
    for a in ("expanded_name", "name"):
        v = attr(o, a)
        if v:
            return str(v)
    return "?"


def plain_name(o):
    """The user-given name (None for a net the extractor numbered, such as $4)."""
    if o is None:
        return None
    v = attr(o, "name")
    if not v or str(v).startswith("$"):
        return None
    return str(v)


def _num(v):
    try:
        v = float(v)
    except (TypeError, ValueError):
        return None
    return v if math.isfinite(v) else None


def device_entry(dp, circuit: str = "") -> dict:
    a, b = attr(dp, "first"), attr(dp, "second")
    out = {"status": status_name(attr(dp, "status")), "layout": obj_name(a), "schematic": obj_name(b),
           "circuit": circuit}
    for side, d in (("layout", a), ("schematic", b)):
        if d is None:
            continue
        dc = d.device_class()
        out["class"] = dc.name
        out[f"{side}_params"] = {p.name: _num(d.parameter(p.name)) for p in dc.parameter_definitions()}
        nets = {}
        for t in dc.terminal_definitions():
            n = d.net_for_terminal(t.id())
            nets[t.name] = obj_name(n) if n is not None else None
        out[f"{side}_nets"] = nets
        if side == "layout":
            out["layout_parts"] = 1 + len(list(d.each_combined_abstract()))
    return out


def main(path: str, top: str) -> dict:
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    reasons = []
    counts = {"circuits": 0, "nets": 0, "devices": 0, "pins": 0, "subcircuits": 0}
    devices = []
    if xref is None:
        return {"ok": False, "reasons": ["no cross-reference in the lvsdb (compare did not run)"],
                "counts": counts, "devices": devices}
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
        is_top = top.lower() in names
        for kind, it in (("nets", xref.each_net_pair(cp)), ("devices", xref.each_device_pair(cp)),
                         ("pins", xref.each_pin_pair(cp)),
                         ("subcircuits", xref.each_subcircuit_pair(cp))):
            for pr in it:
                counts[kind] += 1
                first, second = attr(pr, "first"), attr(pr, "second")
                s = status_name(attr(pr, "status"))
                if s != "Match":
                    msg = attr(pr, "msg")
                    reasons.append(f"{kind[:-1]} {obj_name(first)} / {obj_name(second)}: "
                                   f"{s}" + (f" ({msg})" if msg else ""))
                if kind == "devices":
                    devices.append(device_entry(pr, obj_name(b)))
                elif kind == "pins":
                    na, nb = plain_name(first), plain_name(second)
                    # below the top, a cell's pin its parent leaves unconnected has no layout
                    # pin (KLayout makes pins of what connects outside); that is no mismatch
                    if not is_top and first is None and s == "Match":
                        continue
                    if first is None or second is None or na is None or nb is None \
                            or na.lower() != nb.lower():
                        reasons.append(f"pin {obj_name(first)} (layout) paired with "
                                       f"{obj_name(second)} (schematic): names differ")
                elif kind == "nets":
                    na, nb = plain_name(first), plain_name(second)
                    # a labelled layout net must carry the schematic's name
                    if na is not None and (nb is None or na.lower() != nb.lower()):
                        reasons.append(f"net {na} (layout) paired with {obj_name(second)} "
                                       "(schematic): names differ")
    if not top_seen:
        reasons.append(f"top circuit {top} not in the cross-reference")
    if counts["devices"] == 0:
        reasons.append("no device pairs compared")
    return {"ok": not reasons, "reasons": reasons, "counts": counts, "devices": devices}


if __name__ == "__main__":
    try:
        res = main(sys.argv[1], sys.argv[2])
    except Exception as e:  # reported as a failure, never as a match
        res = {"ok": False, "reasons": [f"reading {sys.argv[1:]} failed: {e!r}"], "counts": {},
               "devices": []}
    print("ONRUNG_LVSDB " + json.dumps(res))
