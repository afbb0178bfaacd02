"""Nets of a device-less cell, from the GDS, with the kit LVS's own layers (run in $PYTHON_EXE).

Usage: python connectivity.py < request.json      (prints one line ``ONRUNG_PADNETS {json}``)
Request: {"gds": path, "cell": name, "layers": {...}, "probes": [[x, y], ...]}  (µm)
  layers: {"metal": [[name, layer, datatype, slit_datatype], ...] bottom to top,
           "via": [[name, layer, datatype], ...]  (via k joins metal k and metal k+1),
           "text": {metal_name: [layer, datatype]}}
Answer: nets [{id, labels [[text, x, y]], bbox [x0, y0, x1, y1], shapes, layers}],
        stray_labels [[text, layer, x, y]] (texts on no metal of their layer),
        probes [net id or null] (the TopMetal2 net under each probe point).

This is KLayout's LayoutToNetlist with the BEOL connections of the kit deck
(general_connections.lvs: metal k - via k - metal k+1 ..., each metal with its text layer),
conductors ``<metal>_drw`` minus ``<metal>_slit`` as in layers_definitions.lvs.  It does not purge
anything: a cell with no device keeps its nets.  Judging is done in ``onrung.cells.pad.lvs``.
"""
import json
import sys

import klayout.db as db


def main(req: dict) -> dict:
    ly = db.Layout()
    ly.read(req["gds"])
    top = ly.cell(req["cell"])
    if top is None:
        raise ValueError(f"cell {req['cell']!r} not in {req['gds']}")
    dbu = ly.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    metals, names = [], []
    for name, l, d, slit in req["layers"]["metal"]:
        r = l2n.make_polygon_layer(ly.layer(int(l), int(d)), name)
        if slit is not None:
            s = l2n.make_polygon_layer(ly.layer(int(l), int(slit)), name + "_slit")
            r = r - s
            l2n.register(r, name + "_con")
        metals.append(r)
        names.append(name)
    vias = [l2n.make_polygon_layer(ly.layer(int(l), int(d)), name)
            for name, l, d in req["layers"]["via"]]
    texts = {}
    for k, r in enumerate(metals):
        l2n.connect(r)
        t = req["layers"]["text"].get(names[k])
        if t:
            tl = l2n.make_text_layer(ly.layer(int(t[0]), int(t[1])), names[k] + "_text")
            l2n.connect(r, tl)
            texts[names[k]] = (t, tl)
    for k, v in enumerate(vias):
        l2n.connect(v)
        l2n.connect(metals[k], v)
        l2n.connect(v, metals[k + 1])
    l2n.extract_netlist()
    nl = l2n.netlist()
    circ = nl.circuit_by_name(req["cell"])
    nets, ids = [], {}
    if circ is not None:
        for net in circ.each_net():
            bb, n_shapes, on = db.Box(), 0, []
            for k, r in enumerate(metals):
                reg = l2n.shapes_of_net(net, r, True)
                if reg.is_empty():
                    continue
                n_shapes += reg.count()
                bb += reg.bbox()
                on.append(names[k])
            ids[net.cluster_id] = len(nets)
            nets.append({"id": len(nets), "labels": [], "shapes": n_shapes, "layers": on,
                         "bbox": [bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu]
                         if not bb.empty() else None})
    stray = []
    # labels: probe each text position on its own metal layer
    for mname, ((tl_l, tl_d), _tl) in texts.items():
        li = ly.layer(int(tl_l), int(tl_d))
        r = metals[names.index(mname)]
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                tr = it.trans() * sh.text_trans
                pt = db.Point(tr.disp.x, tr.disp.y)
                net = l2n.probe_net(r, pt)
                x, y = pt.x * dbu, pt.y * dbu
                if net is None or net.cluster_id not in ids:
                    stray.append([sh.text_string, mname, x, y])
                else:
                    nets[ids[net.cluster_id]]["labels"].append([sh.text_string, x, y])
            it.next()
    probes = []
    tm2 = metals[-1]
    for x, y in req.get("probes", []):
        net = l2n.probe_net(tm2, db.DPoint(float(x), float(y)))
        probes.append(None if net is None else ids.get(net.cluster_id))
    return {"nets": nets, "stray_labels": stray, "probes": probes,
            "circuit": circ is not None}


if __name__ == "__main__":
    try:
        res = main(json.load(sys.stdin))
        res["ok_read"] = True
    except Exception as e:  # reported as a failure, never as a match
        res = {"ok_read": False, "error": repr(e)}
    print("ONRUNG_PADNETS " + json.dumps(res))
