"""Sign-off of the pad cells: kit DRC (full deck, no density) and Onrung's pad LVS judgment.

``SIGNOFF``: the signed-off cells: both kinds at the defaults and at the ends of every
parameter range ``PadParams`` allows (smallest pad at its minimum pitch, narrowest and shortest
feed; largest pad at its minimum pitch, widest feed; largest inset, pitch and feed length).
``signoff(run_root)`` runs DRC and the pad LVS of each in parallel, one folder per cell
(``<run_root>/<cell_name>/{drc,lvs}``), and returns a :class:`SignoffResult` (ok, detail,
seconds) like the spiral sweep's records.  ``fault_no_dfpad(run_root)``: the planted fault (dfpad
marker left out) must make the kit DRC fail.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from onrung.cells.pad import layout as L
from onrung.cells.pad.limits import pad_gate
from onrung.cells.pad.params import (FEED_LEN_MAX, FEED_W_MAX, PITCH_MAX, PadParams)

#: (kind, params, label) of every signed-off cell
SIGNOFF = (
    ("gsg", PadParams(), None),                                   # defaults: 60 um, GSG-100
    ("dc", PadParams(), "vdd"),
    ("gsg", PadParams.smallest(), None),                          # 34.2 um (opening 30), pitch 39.2
    ("gsg", PadParams.largest(), None),                           # 150 um, pitch 155, feed 30
    ("gsg", PadParams(size=60.0, inset=15.0, pitch=PITCH_MAX, feed_w=FEED_W_MAX,
                      feed_len=FEED_LEN_MAX), None),              # largest inset (opening 30), pitch 250
    ("dc", PadParams.smallest(), "en"),
    ("dc", PadParams(size=150.0, pitch=PITCH_MAX, feed_w=FEED_W_MAX, feed_len=FEED_LEN_MAX),
     "gnd"),
)


def drc(kind: str, p=None, run_dir=None, label: str | None = None, faults=(), gds=None):
    """Write the GDS into ``run_dir`` (unless ``gds`` is given) and run the kit DRC deck."""
    from onrung.signoff.drc import run_drc
    c = L.cell(kind, p, label, faults)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if gds is None:
        gds = L.write_gds(kind, c.params, run_dir / f"{c.name}.gds", label, faults)
    return run_drc(gds, c.name, run_dir)


@dataclass
class PadRecord:
    kind: str
    label: str | None
    params: dict
    cell_name: str
    drc_count: int | None = None
    drc_per_rule: dict = field(default_factory=dict)
    drc_clean: bool = False
    lvs_match: bool = False
    lvs_reasons: list = field(default_factory=list)
    kit_deck_says: str = ""
    kit_compared: bool = False
    seconds: float = 0.0
    error: str = ""

    @property
    def ok(self) -> bool:
        return self.drc_clean and self.lvs_match and not self.error

    def as_dict(self) -> dict:
        d = asdict(self)
        d["ok"] = self.ok
        return d


def check_one(kind: str, p: PadParams, label, run_root) -> PadRecord:
    c = L.cell(kind, p, label)
    rec = PadRecord(kind=kind, label=label, params=p.as_dict(), cell_name=c.name)
    t0 = time.monotonic()
    base = Path(run_root) / c.name
    try:
        gds = L.write_gds(kind, p, base / f"{c.name}.gds", label)
        d = drc(kind, p, base / "drc", label, gds=gds)
        rec.drc_count, rec.drc_per_rule = d.count, dict(d.per_rule)
        rec.drc_clean = pad_gate("drc.violations").passes(d.count)
        from onrung.cells.pad.lvs import pad_lvs
        r = pad_lvs(kind, p, base / "lvs", label, gds=gds)
        rec.lvs_match, rec.lvs_reasons = r.match, list(r.reasons)
        rec.kit_deck_says, rec.kit_compared = r.deck_says, r.kit_compared
    except Exception as e:               # recorded as a failure, never as a pass
        rec.error = f"{type(e).__name__}: {e}"
    rec.seconds = time.monotonic() - t0
    return rec


@dataclass
class SignoffResult:
    ok: bool
    detail: str
    seconds: float
    records: list = field(default_factory=list)

    def as_dict(self) -> dict:
        return {"ok": self.ok, "detail": self.detail, "seconds": round(self.seconds, 2),
                "records": [r.as_dict() for r in self.records]}


def signoff(run_root, jobs: int | None = None, cells=SIGNOFF) -> SignoffResult:
    """DRC + pad LVS of every cell in ``cells``, ``jobs`` at a time."""
    if jobs is None:
        from onrung.sim import workers
        jobs = workers()
    cells = list(cells)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, min(int(jobs), len(cells)))) as ex:
        recs = list(ex.map(lambda a: check_one(a[0], a[1], a[2], run_root), cells))
    bad = [r for r in recs if not r.ok]
    detail = (f"{len(recs)} pad cells: DRC " + ", ".join(str(r.drc_count) for r in recs)
              + " violations; pad LVS " + ("all match" if all(r.lvs_match for r in recs) else
                                           "MISMATCH in " + ", ".join(r.cell_name for r in recs
                                                                      if not r.lvs_match)))
    for r in bad:
        detail += (f"; {r.cell_name}: " + (r.error or
                   (f"DRC {r.drc_per_rule}" if not r.drc_clean else "")
                   + ("" if r.lvs_match else " LVS " + "; ".join(r.lvs_reasons[:2]))))
    return SignoffResult(ok=not bad, detail=detail, seconds=time.monotonic() - t0, records=recs)


def fault_no_dfpad(run_root, kind: str = "gsg") -> tuple[bool, str]:
    """(caught, detail): the default cell without its dfpad marker must fail the kit DRC."""
    r = drc(kind, PadParams(), Path(run_root) / f"no_dfpad_{kind}", "vdd" if kind == "dc" else None,
            faults={"no_dfpad"})
    caught = not pad_gate("drc.violations").passes(r.count)
    return caught, f"dfpad removed -> DRC {r.count} violations {r.per_rule}"


def table(records: list) -> str:
    rows = [f"{'cell':44s} {'size':>6s} {'pitch':>6s} {'DRC':>4s} {'LVS':>5s} {'sec':>6s}"]
    for r in records:
        rows.append(f"{r.cell_name:44s} {r.params['size']:6.1f} "
                    f"{(r.params['pitch'] if r.kind == 'gsg' else float('nan')):6.1f} "
                    f"{'-' if r.drc_count is None else r.drc_count:>4} "
                    f"{'ok' if r.lvs_match else 'FAIL':>5s} {r.seconds:6.1f}"
                    + (f"  {r.error}" if r.error else ""))
    return "\n".join(rows)


if __name__ == "__main__":          # python -m onrung.cells.pad.signoff [run_root]
    import json
    import sys
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/pad/signoff")
    res = signoff(root)
    print(table(res.records))
    print(res.detail)
    root.mkdir(parents=True, exist_ok=True)
    (root / "signoff.json").write_text(json.dumps(res.as_dict(), indent=1))
    sys.exit(0 if res.ok else 1)
