"""Read a KLayout .lvsdb of a device-less cell and print its nets and pins as JSON.

Run with $PYTHON_EXE (it has the klayout module):  python lvsdb_nets.py FILE.lvsdb TOPCELL
Prints one line ``ONRUNG_PADLVS {json}``:

  layout     the extracted (layout) top circuit: pins [name], nets [{name, pins, shapes}]
             or null when the layout netlist holds no such circuit
  schematic  the same for the schematic (CDL) top circuit
  xref       the cross-reference, if the deck compared anything: circuit pairs with their
             status, and the net / pin pairs (names and status) of the top pair
  devices    number of devices in each top circuit

Nothing here judges; ``onrung.cells.pad.lvs`` does.
"""
import json
import sys
from pathlib import Path

import klayout.db as db

# the project's lvsdb reader (a sibling script in onrung/signoff, run by path like this one)
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "signoff"))
from lvsdb_read import attr as _attr, status_name as _status  # noqa: E402


def _name(o):
    if o is None:
        return None
    v = _attr(o, "name")
    return str(v) if v else None


def _find(netlist, top):
    if netlist is None:
        return None
    for c in netlist.each_circuit():
        if c.name.lower() == top.lower():
            return c
    return None


def _circuit(c):
    if c is None:
        return None
    nets = []
    for n in c.each_net():
        nets.append({"name": _name(n), "expanded": _attr(n, "expanded_name"),
                     "pins": [_name(pr.pin()) for pr in n.each_pin()],
                     "terminals": sum(1 for _ in n.each_terminal()),
                     "subcircuit_pins": sum(1 for _ in n.each_subcircuit_pin())})
    return {"name": c.name, "pins": [_name(p) for p in c.each_pin()], "nets": nets,
            "devices": sum(1 for _ in c.each_device()),
            "subcircuits": sum(1 for _ in c.each_subcircuit())}


def main(path: str, top: str) -> dict:
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    out = {"layout": None, "schematic": None, "xref": None,
           "layout_circuits": [], "schematic_circuits": []}
    nl = lvs.netlist()
    sc = lvs.reference
    if callable(sc):
        sc = sc()
    if nl is not None:
        out["layout_circuits"] = [c.name for c in nl.each_circuit()]
    if sc is not None:
        out["schematic_circuits"] = [c.name for c in sc.each_circuit()]
    out["layout"] = _circuit(_find(nl, top))
    out["schematic"] = _circuit(_find(sc, top))
    xref = lvs.xref()
    if xref is not None:
        x = {"circuits": [], "nets": [], "pins": []}
        for cp in xref.each_circuit_pair():
            a, b = _attr(cp, "first"), _attr(cp, "second")
            x["circuits"].append({"layout": _name(a), "schematic": _name(b),
                                  "status": _status(_attr(cp, "status"))})
            names = {(_name(a) or "").lower(), (_name(b) or "").lower()}
            if top.lower() not in names or a is None or b is None:
                continue
            for pr in xref.each_net_pair(cp):
                x["nets"].append({"layout": _name(_attr(pr, "first")),
                                  "schematic": _name(_attr(pr, "second")),
                                  "status": _status(_attr(pr, "status"))})
            for pr in xref.each_pin_pair(cp):
                x["pins"].append({"layout": _name(_attr(pr, "first")),
                                  "schematic": _name(_attr(pr, "second")),
                                  "status": _status(_attr(pr, "status"))})
        out["xref"] = x
    return out


if __name__ == "__main__":
    try:
        res = main(sys.argv[1], sys.argv[2])
        res["ok_read"] = True
    except Exception as e:  # reported, never read as a match
        res = {"ok_read": False, "error": f"reading {sys.argv[1:]} failed: {e!r}"}
    print("ONRUNG_PADLVS " + json.dumps(res))
