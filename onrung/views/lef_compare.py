"""Compare a written LEF with its GDS through KLayout's own LEF reader (run with $PYTHON_EXE).

Usage: python lef_compare.py < request.json
Request: {"gds": path, "top": cell, "lef": path, "tech_lef": path or null,
          "layers": {LEF name: [layer, drawing dt, fill dt, slit dt, text dt], ...}}
Prints ``ONRUNG_LEFCMP {json}`` (areas in um^2, coordinates in um), or
``ONRUNG_LEFCMP_ERROR <message>`` and exits 1.

A check independent of lef_geom.py / lef.py: the LEF is read by KLayout's LEF/DEF reader (LEF
geometry always, pin shapes tagged with their pin name), the GDS by a few lines here.
Reported:
- ``bbox``: the GDS top cell's bbox over all shapes, texts excluded; ``outline``: the LEF
  macro's OUTLINE as KLayout places it (-ORIGIN .. -ORIGIN + SIZE);
- ``labels``: the GDS top cell's texts on the layers' text datatype, {name: [[layer, x, y]]};
- ``pin_xor``: {pin: {layer: area}} of (GDS metal touched by the pin's labels) XOR (the LEF
  pin's shapes) -- zero when every port is the labelled metal exactly;
- ``obs_missing`` / ``obs_extra``: {layer: area} of GDS metal not under a pin nor an OBS /
  OBS not on GDS metal (zero and zero for exact boxes; ``obs_extra`` > 0 for bbox OBS);
- ``pin_obs_overlap``: {layer: area} of LEF pin shapes under a LEF OBS (must be zero).
"""
import json
import sys

import klayout.db as db


def fail(msg: str):
    print("ONRUNG_LEFCMP_ERROR " + msg.replace("\n", " "))
    sys.exit(1)


def main(req: dict) -> dict:
    g = db.Layout()
    g.read(req["gds"])
    top = g.cell(req["top"])
    if top is None:
        fail(f"no cell {req['top']!r} in {req['gds']}")
    um2 = g.dbu * g.dbu
    bbox = db.Box()
    for li in g.layer_indexes():
        bbox += db.Region(top.begin_shapes_rec(li)).bbox()

    def flat(l, d):
        li = g.find_layer(l, d)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

    metal, labels = {}, {}
    for name, (l, drw, fill, slit, txt) in req["layers"].items():
        metal[name] = ((flat(l, drw) + flat(l, fill)) - flat(l, slit)).merged()
        li = g.find_layer(l, txt)
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                labels.setdefault(s.text.string, []).append(
                    [name, round(s.text.trans.disp.x * g.dbu, 6),
                     round(s.text.trans.disp.y * g.dbu, 6)])

    f = db.Layout()
    opt = db.LoadLayoutOptions()
    c = opt.lefdef_config
    c.macro_resolution_mode = 1                  # the LEF's geometry, never a GDS cell
    c.pin_property_name = "onrung_pin"
    if req.get("tech_lef"):
        c.lef_files = [req["tech_lef"]]
    f.read(req["lef"], opt)
    mac = f.cell(req["top"])
    if mac is None:
        fail(f"KLayout read no macro {req['top']!r} from {req['lef']}")
    scale = f.dbu / g.dbu

    def lef_region(layer_name, pin=None):
        r = db.Region()
        for li in f.layer_indexes():
            if f.get_info(li).name != layer_name:
                continue
            for s in mac.shapes(li).each():
                if s.is_text() or (pin is not None and s.property("onrung_pin") != pin):
                    continue
                r.insert(s.polygon.transformed(db.ICplxTrans(scale)))
        return r.merged()

    outline = lef_region("OUTLINE").bbox()
    lef_pins = set()
    for li in f.layer_indexes():
        if f.get_info(li).name.endswith(".PIN"):
            for s in mac.shapes(li).each():
                if not s.is_text():
                    lef_pins.add(s.property("onrung_pin"))

    pin_xor, all_ports = {}, {k: db.Region() for k in metal}
    for pin in sorted(set(labels) | lef_pins, key=str):
        pin_xor[pin] = {}
        for name, m in metal.items():
            pts = db.Texts()
            for lay, x, y in labels.get(pin, []):
                if lay == name:
                    pts.insert(db.Text(pin, db.Trans(db.Point(round(x / g.dbu), round(y / g.dbu)))))
            gds_port = m.interacting(pts) if not pts.is_empty() else db.Region()
            lef_port = lef_region(f"{name}.PIN", pin)
            if pin in lef_pins:
                all_ports[name] += gds_port
            a = (gds_port ^ lef_port).area() * um2
            if a or not gds_port.is_empty() or not lef_port.is_empty():
                pin_xor[pin][name] = a
    obs_missing, obs_extra, overlap = {}, {}, {}
    for name, m in metal.items():
        obs = lef_region(f"{name}.OBS")
        pins = lef_region(f"{name}.PIN")
        other = m - all_ports[name]
        obs_missing[name] = (other - obs).area() * um2
        obs_extra[name] = (obs - other).area() * um2
        overlap[name] = (pins & obs).area() * um2
    return {"bbox": [round(v * g.dbu, 6) for v in (bbox.left, bbox.bottom, bbox.right,
                                                   bbox.top)],
            "outline": [round(v * g.dbu, 6) for v in (outline.left, outline.bottom,
                                                      outline.right, outline.top)],
            "labels": labels, "lef_pins": sorted(lef_pins, key=str), "pin_xor": pin_xor,
            "obs_missing": obs_missing, "obs_extra": obs_extra, "pin_obs_overlap": overlap}


if __name__ == "__main__":
    print("ONRUNG_LEFCMP " + json.dumps(main(json.load(sys.stdin))))
