"""Onrung's own guard-ring check on a GDS (KLayout Python; run with $PYTHON_EXE).

Usage: python guard_ring_check.py FILE.gds TOPCELL [PIN] [REACH_UM]

Every transistor gate (GatPoly over Activ) must lie inside a hole of a closed
p+ tap ring: one polygon of (Activ & pSD) - NWell that has a hole.  Each such
ring must be
  * contacted: every point of the ring within REACH_UM (default 1.0 um) of a Cont
    that sits on the ring,
  * covered by Metal1 along its whole length (ring - Metal1 is empty),
  * tied to the pin PIN (default "sub"): a Metal1 text PIN on Metal1 touching the ring.
A ring with a gap has no hole, so it encloses nothing and the check fails.
Prints one line: ONRUNG_GUARD {json}.
"""
import json
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, CONT, METAL1, NWELL = (1, 0), (5, 0), (14, 0), (6, 0), (8, 0), (31, 0)
M1_TEXT, M1_PIN = (8, 25), (8, 2)


def region(ly, top, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def texts(ly, top, ld):
    li = ly.find_layer(*ld)
    out = []
    if li is None:
        return out
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return out


def check(path, topname, pin="sub", reach_um=1.0):
    ly = db.Layout()
    ly.read(path)
    top = ly.cell(topname)
    if top is None:
        return {"ok": False, "reasons": [f"no cell {topname} in {path}"], "stats": {}}
    dbu = ly.dbu
    reasons = []
    activ, poly, psd = region(ly, top, ACTIV), region(ly, top, GATPOLY), region(ly, top, PSD)
    cont, m1, nwell = region(ly, top, CONT), region(ly, top, METAL1), region(ly, top, NWELL)
    gates = (poly & activ)
    gates.merge()
    tap = (activ & psd) - nwell
    tap.merge()
    stats = {"gates": gates.count(), "tap_polygons": tap.count()}
    if gates.is_empty():
        reasons.append("no transistor gates (GatPoly over Activ) found")
    rings = []
    holes_all = db.Region()
    for poly_ in tap.each():
        if poly_.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(poly_.each_point_hull())))   # holes filled
        holes = hull - db.Region(poly_)
        holes_all += holes
        if not (gates & holes).is_empty():
            rings.append(db.Region(poly_))
    holes_all.merge()
    stats["rings_enclosing_gates"] = len(rings)
    outside = gates.not_inside(holes_all) if not holes_all.is_empty() else gates
    if not gates.is_empty() and not outside.is_empty():
        n = outside.count()
        bb = outside.bbox().to_dtype(dbu)
        reasons.append(f"{n} of {gates.count()} gates not enclosed by a closed p+ tap ring "
                       f"(Activ&pSD with a hole) (bbox of those: {bb})")
    reach = int(round(reach_um / dbu))
    pin_pts = [p for s, p in texts(ly, top, M1_TEXT) + texts(ly, top, M1_PIN) if s == pin]
    for i, ring in enumerate(rings):
        c_on = cont & ring
        c_on_n = c_on.count()
        stats[f"ring{i}_contacts"] = c_on_n
        stats[f"ring{i}_bbox_um"] = str(ring.bbox().to_dtype(dbu))
        if c_on_n == 0:
            reasons.append(f"ring {i}: no Cont on the ring")
        else:
            far = ring - c_on.sized(reach)
            if not far.is_empty():
                reasons.append(f"ring {i}: parts of the ring farther than {reach_um} um from a "
                               f"contact (e.g. {far.bbox().to_dtype(dbu)})")
        bare = ring - m1
        if not bare.is_empty():
            reasons.append(f"ring {i}: not covered by Metal1 over {bare.area() * dbu * dbu:.3f} um2 "
                           f"(e.g. {bare.bbox().to_dtype(dbu)})")
        if pin:
            m1_ring = m1.interacting(ring)
            tied = any(not m1_ring.interacting(db.Region(db.Box(p, p).enlarged(1, 1))).is_empty()
                       for p in pin_pts)
            if not tied:
                reasons.append(f"ring {i}: its Metal1 carries no '{pin}' label")
    if not rings and gates.count():
        reasons.append("no closed, gate-enclosing guard ring found")
    return {"ok": not reasons, "reasons": reasons, "stats": stats}


if __name__ == "__main__":
    a = sys.argv[1:]
    try:
        res = check(a[0], a[1], a[2] if len(a) > 2 else "sub", float(a[3]) if len(a) > 3 else 1.0)
    except Exception as e:    # reported as a failure, never as a pass
        res = {"ok": False, "reasons": [f"guard check crashed: {e!r}"], "stats": {}}
    print("ONRUNG_GUARD " + json.dumps(res))
