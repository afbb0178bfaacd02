"""``bin/onrung``: the users' entry point.

    onrung spiral gds|cdl|spice|s2p --w W --s S --d D --nr N [--port-side SIDE]
                  [--fmin HZ --fmax HZ --points N] -o FILE
    onrung flow <step> [...]

Every output is written to a temporary file beside FILE and moved into place only
when it is complete, so a geometry the kit rules forbid (or any other error) gives a
clear message, exit status 2, and no file.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path


def _spiral(a) -> int:
    from onrung.cells.spiral import SpiralParams, SpiralRuleError
    try:
        p = SpiralParams(w=a.w, s=a.s, d=a.d, nr=a.nr, port_side=a.port_side)
    except (SpiralRuleError, ValueError) as e:
        print(f"onrung spiral: error: {e}; no file written", file=sys.stderr)
        return 2
    out = Path(a.output)
    if not out.parent.is_dir():
        print(f"onrung spiral: error: folder {out.parent} does not exist; no file written",
              file=sys.stderr)
        return 2
    fd, tmp = tempfile.mkstemp(prefix=f".{out.name}.", dir=out.parent)
    os.close(fd)
    tmp = Path(tmp)
    try:
        if a.view == "gds":
            from onrung.cells.spiral.layout import write_gds
            write_gds(p, tmp)
        elif a.view == "cdl":
            from onrung.cells.spiral.layout import cdl
            tmp.write_text(cdl(p))
        elif a.view == "spice":
            from onrung.cells.spiral.views import spice_subckt
            tmp.write_text(spice_subckt(p))
        elif a.view == "s2p":
            from onrung.cells.spiral.views import write_s2p
            if not (0 < a.fmin < a.fmax) or a.points < 2:
                raise ValueError(f"need 0 < fmin < fmax and points >= 2 (got {a.fmin}, {a.fmax}, {a.points})")
            write_s2p(p, tmp, fmin=a.fmin, fmax=a.fmax, points=a.points)
        if not tmp.is_file() or tmp.stat().st_size == 0:
            raise RuntimeError(f"{a.view} writer produced nothing")
        tmp.replace(out)
    except Exception as e:       # a clear error, and no (partial) file left behind
        tmp.unlink(missing_ok=True)
        print(f"onrung spiral: error: {e}; no file written", file=sys.stderr)
        return 2
    print(f"{out}: {a.view} of {p.cell_name} (outer {p.outer:.2f} um)")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="onrung", description="Onrung: distributed-amplifier compiler "
                                 "for IHP SG13G2")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sp = sub.add_parser("spiral", help="one spiral inductor: layout, LVS netlist, model views")
    sp.add_argument("view", choices=("gds", "cdl", "spice", "s2p"))
    sp.add_argument("--w", type=float, required=True, help="trace width, um")
    sp.add_argument("--s", type=float, required=True, help="trace spacing, um")
    sp.add_argument("--d", type=float, required=True, help="inner diameter, um")
    sp.add_argument("--nr", type=int, required=True, help="turns")
    sp.add_argument("--port-side", default="south", choices=("south", "north", "east", "west"))
    sp.add_argument("--fmin", type=float, default=0.1e9, help="s2p: first frequency, Hz")
    sp.add_argument("--fmax", type=float, default=40e9, help="s2p: last frequency, Hz")
    sp.add_argument("--points", type=int, default=400, help="s2p: number of frequencies")
    sp.add_argument("-o", "--output", required=True)
    fl = sub.add_parser("flow", help="a flow step (python -m onrung.flow)")
    fl.add_argument("step", nargs=argparse.REMAINDER)
    a = ap.parse_args(argv)
    if a.cmd == "spiral":
        return _spiral(a)
    from onrung import flow
    return flow.main(a.step)


if __name__ == "__main__":
    sys.exit(main())
