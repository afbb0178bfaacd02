"""Write one flat cell from a JSON shape list (run with $PYTHON_EXE, which has klayout).

Usage: python gds_writer.py OUT.gds < shapes.json
JSON: {"cell": name, "dbu": 0.001, "polygons": [[layer, datatype, [[x, y], ...]], ...],
       "texts": [[layer, datatype, text, x, y], ...]}   (coordinates in database units)
Prints "ONRUNG_GDS <n_polygons> <n_texts>" when written.  Writes OUT.gds.tmp, then renames.
"""
import json
import os
import sys

import klayout.db as db


def main(out: str) -> None:
    spec = json.load(sys.stdin)
    ly = db.Layout()
    ly.dbu = float(spec["dbu"])
    top = ly.create_cell(spec["cell"])
    idx = {}

    def li(l, d):
        if (l, d) not in idx:
            idx[(l, d)] = ly.layer(int(l), int(d))
        return idx[(l, d)]

    for l, d, pts in spec["polygons"]:
        top.shapes(li(l, d)).insert(db.Polygon([db.Point(int(x), int(y)) for x, y in pts]))
    for l, d, t, x, y in spec["texts"]:
        top.shapes(li(l, d)).insert(db.Text(t, db.Trans(db.Point(int(x), int(y)))))
    tmp = out + ".tmp"
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    ly.write(tmp, opt)
    os.replace(tmp, out)
    print(f"ONRUNG_GDS {len(spec['polygons'])} {len(spec['texts'])}")


if __name__ == "__main__":
    main(sys.argv[1])
