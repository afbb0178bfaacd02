"""``bin/onrung pad gds|cdl|spice --kind gsg|dc ...``: the pad's flags and a direct call.

``add_arguments(parser)`` adds the flags to the CLI's sub-parser (onrung/cli.py, which
writes the file atomically: a forbidden geometry prints the rule, returns 2 and leaves no
file).  ``cli_main(view, kind, out, ...)`` is the same call without argparse.
"""
from __future__ import annotations

import argparse

VIEWS = ("gds", "cdl", "spice")
KINDS = ("gsg", "dc")


def add_arguments(sp) -> None:
    """The flags of ``onrung pad`` on an argparse (sub)parser."""
    sp.add_argument("view", choices=VIEWS)
    sp.add_argument("--kind", required=True, choices=KINDS, help="gsg: G-S-G row; dc: one pad")
    sp.add_argument("--size", type=float, default=60.0, help="TopMetal2 pad side, um")
    sp.add_argument("--inset", type=float, default=2.1, help="passivation opening inset, um")
    sp.add_argument("--pitch", type=float, default=100.0, help="probe / row pitch, um")
    sp.add_argument("--feed-w", type=float, default=10.0, help="feed stub width, um")
    sp.add_argument("--feed-len", type=float, default=10.0, help="feed stub length, um")
    sp.add_argument("--label", default=None, help="dc pad net name (vdd, en, gnd, ...)")
    sp.add_argument("--corner", default="typ", choices=("typ", "max", "min"),
                    help="spice: Magic capacitance corner")
    sp.add_argument("-o", "--output", required=True)


def cli_main(view: str, kind: str, out, size: float = 60.0, inset: float = 2.1,
             pitch: float = 100.0, feed_w: float = 10.0, feed_len: float = 10.0,
             label: str | None = None, corner: str = "typ") -> int:
    from onrung.cli import _pad, _refuse
    if view not in VIEWS or kind not in KINDS or corner not in ("typ", "max", "min"):
        return _refuse("onrung pad", ValueError(f"view {view!r} / kind {kind!r} / corner "
                                                f"{corner!r} not one of {VIEWS} / {KINDS} / typ max min"))
    a = argparse.Namespace(view=view, kind=kind, output=str(out), size=size, inset=inset,
                           pitch=pitch, feed_w=feed_w, feed_len=feed_len, label=label, corner=corner)
    return _pad(a)
