"""Read a finished GDS for its LEF view (run with $PYTHON_EXE, which has klayout).

Usage: python lef_geom.py < request.json
Request: {"gds": path, "top": cell, "layers": {LEF name: [layer, drawing dt, fill dt, slit dt,
          text dt], ...}, "outline": "auto" | "bbox" | [layer, datatype],
          "outline_layers": [[layer, datatype, name], ...], "obs": "boxes" | "bbox"}
Prints ``ONRUNG_LEFGEOM {json}`` (coordinates in database units), or ``ONRUNG_LEFGEOM_ERROR
<message>`` and exits 1.

What is read (onrung/views/lef.py states the rules; this file only measures):
- metal of a layer = drawing + fill - slit, of the top cell and everything under it, merged
  (the kit LVS deck's own ``metalN`` derivation);
- labels = the texts of the top cell itself on each layer's text datatype (the kit's pin
  labels: what its LVS deck reads with ``labels(N, 25)``);
- a label's port = the merged metal polygon(s) of its layer that the label point touches
  (inside or on the edge);
- OBS of a layer = every other merged polygon of that layer;
- the outline: the top cell's own shapes on an outline layer, or the bbox of every shape
  (texts excluded) of the whole hierarchy.
Polygons are written as rectangles: a rectilinear polygon is decomposed exactly into boxes
(KLayout's trapezoid decomposition, which gives boxes for a rectilinear polygon, then boxes
of one x span stacked on each other joined); any other polygon is cut into convex pieces
written as LEF POLYGONs (exact).  With ``obs = "bbox"`` each OBS polygon is replaced by its
bounding box, the boxes' union less the layer's pin ports is then decomposed as above (it
still covers all the metal and never covers a pin).
"""
import json
import sys

import klayout.db as db


def fail(msg: str):
    print("ONRUNG_LEFGEOM_ERROR " + msg.replace("\n", " "))
    sys.exit(1)


def boxes_of(poly: db.Polygon):
    """[[x0, y0, x1, y1], ...] exactly covering a rectilinear polygon (holes included)."""
    if poly.is_box():
        b = poly.bbox()
        return [[b.left, b.bottom, b.right, b.top]]
    parts = []
    for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        b = t.bbox()
        parts.append([b.left, b.bottom, b.right, b.top])
    # join boxes of the same x span that sit on each other (fewer RECTs, same area)
    parts.sort(key=lambda r: (r[0], r[2], r[1]))
    out = []
    for r in parts:
        if out and out[-1][0] == r[0] and out[-1][2] == r[2] and out[-1][3] == r[1]:
            out[-1][3] = r[3]
        else:
            out.append(list(r))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def shapes_of(region: db.Region):
    """{"rects": [...], "polygons": [[[x, y], ...], ...]} for a merged region."""
    rects, polys = [], []
    for p in region.each_merged():
        if p.is_rectilinear():
            rects += boxes_of(p)
        else:
            for c in p.decompose_convex():
                polys.append([[pt.x, pt.y] for pt in c.each_point()])
    rects.sort(key=lambda r: (r[1], r[0], r[3], r[2]))
    polys.sort()
    return {"rects": rects, "polygons": polys}


def main(req: dict) -> dict:
    ly = db.Layout()
    try:
        ly.read(req["gds"])
    except Exception as e:              # noqa: BLE001 - reported as the tool's error
        fail(f"cannot read {req['gds']}: {e}")
    top = ly.cell(req["top"])
    if top is None:
        fail(f"no cell {req['top']!r} in {req['gds']} (cells: "
             f"{sorted(c.name for c in ly.each_cell())[:12]})")
    dbu = ly.dbu

    def rec_region(l, d):
        li = ly.find_layer(l, d)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li))

    def own_region(l, d):
        li = ly.find_layer(l, d)
        if li is None:
            return db.Region()
        return db.Region(top.shapes(li))

    # bbox of every shape of the hierarchy, texts excluded (a cell's bbox counts texts)
    bbox = db.Box()
    for li in ly.layer_indexes():
        bbox += db.Region(top.begin_shapes_rec(li)).bbox()
    if bbox.empty():
        fail(f"cell {req['top']!r} holds no shapes")

    outline, source = None, "bbox of all shapes (texts excluded)"
    want = req.get("outline", "auto")
    if want == "auto":
        for l, d, name in req["outline_layers"]:
            r = own_region(l, d)
            if not r.is_empty():
                outline, source = r.bbox(), f"{name} ({l}/{d}) of the top cell"
                break
    elif want != "bbox":
        l, d = want
        r = own_region(l, d)
        if r.is_empty():
            fail(f"outline layer {l}/{d} has no shape in the top cell {req['top']!r}")
        outline, source = r.bbox(), f"layer {l}/{d} of the top cell"
    if outline is None:
        outline = bbox

    labels, metal = [], {}
    ports_of = {}                      # layer -> Region of every pin port on it
    for name, (l, d_drw, d_fill, d_slit, d_txt) in req["layers"].items():
        m = (rec_region(l, d_drw) + rec_region(l, d_fill)) - rec_region(l, d_slit)
        m.merge()
        metal[name] = m
        ports_of[name] = db.Region()
        li = ly.find_layer(l, d_txt)
        if li is None:
            continue
        for s in top.shapes(li).each():
            if not s.is_text():
                continue
            t = s.text
            p = t.trans.disp
            hit = m.interacting(db.Texts(t))
            labels.append({"name": t.string, "layer": name, "x": p.x, "y": p.y,
                           "n_polygons": hit.count(), "port": shapes_of(hit),
                           "port_bbox": None if hit.is_empty() else
                           [hit.bbox().left, hit.bbox().bottom, hit.bbox().right, hit.bbox().top],
                           "_region": hit})
    return {"dbu": dbu, "bbox": [bbox.left, bbox.bottom, bbox.right, bbox.top],
            "outline": [outline.left, outline.bottom, outline.right, outline.top],
            "outline_source": source, "labels": labels, "_metal": metal}


def finish(res: dict, pin_names: set, obs_mode: str) -> dict:
    """OBS per layer: the metal less the ports of the labels that are pins."""
    ports = {}
    for lb in res["labels"]:
        if lb["name"] in pin_names:
            ports.setdefault(lb["layer"], db.Region())
            ports[lb["layer"]] += lb["_region"]
    obs, outside = {}, []
    ol = db.Box(*res["outline"])
    for name, m in res.pop("_metal").items():
        pr = ports.get(name, db.Region())
        other = (m - pr).merged()        # ports are whole merged polygons of m: exact
        if not (m - db.Region(ol)).is_empty():
            outside.append(name)
        if other.is_empty():
            continue
        if obs_mode == "bbox":
            cover = db.Region()
            for p in other.each_merged():
                cover.insert(p.bbox())
            other = (cover - pr).merged()
        obs[name] = shapes_of(other)
    for lb in res["labels"]:
        lb.pop("_region")
    res["obs"] = obs
    res["metal_outside_outline"] = outside
    return res


if __name__ == "__main__":
    request = json.load(sys.stdin)
    r = main(request)
    r = finish(r, set(request.get("pins", [])), request.get("obs", "boxes"))
    print("ONRUNG_LEFGEOM " + json.dumps(r))
