"""Sign-off of Onrung spirals with the kit's KLayout decks: DRC (full, no density) and LVS.

``drc(p, run_dir)`` and ``lvs(p, run_dir, cdl_text=None)`` write the GDS (and CDL) into the run
folder and wrap ``onrung.signoff.drc.run_drc`` / ``onrung.signoff.lvs.run_lvs``.

LVS parameters: the kit deck extracts the inductor's w, s, d, nr_r from the drawn TopMetal2
(custom_extractor.lvs calc_ind_params) and compares w, s, d with a 5 % tolerance
(custom_devices.lvs DeviceCustomInd); a wrong nr_r also came out as a device mismatch here.
On top of the deck, :func:`param_diffs` compares every paired inductor's layout parameters with
its schematic parameters through the project gates (``spiral.lvs_d_rel`` ±5 %,
``spiral.lvs_ws_diff`` ±0.005 µm, ``spiral.lvs_nr_diff`` exact), so the verdict does not rest on
the deck's tolerance alone; and :func:`extract_vs_params` checks that what the deck measured is
exactly what the generator was asked for (w, s, d within 0.005 µm, nr equal).

``SWEEP``: the signed-off geometries (kit minimum to 320 µm outer, 1-3 turns, w 2-25 µm,
all port sides).
``sweep(run_root, jobs)`` runs DRC and LVS for each in parallel, one folder per geometry:
``<run_root>/<cell_name>/{drc,lvs}``.
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from onrung.cells.spiral.layout import cdl, write_gds
from onrung.cells.spiral.params import SpiralParams
from onrung.gates import gate

#: Signed-off geometries (µm).  Approximate inductance (modified Wheeler) in the comments.
SWEEP = (
    SpiralParams(w=2.0, s=2.1, d=15.48, nr=1, port_side="south"),   # kit default inductor2, 35 pH
    SpiralParams(w=5.0, s=2.1, d=40.0, nr=1, port_side="west"),     # ~90 pH
    SpiralParams(w=8.0, s=2.1, d=84.0, nr=1, port_side="north"),    # outer 100, ~200 pH
    SpiralParams(w=2.0, s=2.1, d=25.84, nr=2, port_side="east"),    # smallest 2-turn, ~215 pH
    SpiralParams(w=6.0, s=2.5, d=64.0, nr=2, port_side="south"),    # ~540 pH
    SpiralParams(w=3.0, s=2.1, d=58.61, nr=3, port_side="west"),    # smallest 3-turn at w=3
    SpiralParams(w=25.0, s=2.1, d=216.0, nr=2, port_side="east"),   # W_MAX, outer 320.2
)

INDUCTOR_CLASS = "inductor"


def _paths(p: SpiralParams, run_dir) -> tuple[Path, Path]:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir / f"{p.cell_name}.gds", run_dir / f"{p.cell_name}.cdl"


def drc(p: SpiralParams, run_dir, gds=None):
    """Write the GDS into ``run_dir`` (unless ``gds`` is given) and run the kit DRC deck."""
    from onrung.signoff.drc import run_drc
    g, _ = _paths(p, run_dir)
    if gds is None:
        write_gds(p, g)
    else:
        g = Path(gds)
    return run_drc(g, p.cell_name, run_dir)


def lvs(p: SpiralParams, run_dir, cdl_text: str | None = None, gds=None):
    """LVS of spiral ``p`` against ``cdl_text`` (default: ``layout.cdl(p)``).

    Returns the LvsResult of run_lvs with ``params_ok`` / ``param_reasons`` / ``extracted``
    attributes added; ``match`` is False when the deck fails or a parameter gate fails."""
    from onrung.signoff.lvs import run_lvs
    g, c = _paths(p, run_dir)
    if gds is None:
        write_gds(p, g)
    else:
        g = Path(gds)
    c.write_text(cdl(p) if cdl_text is None else cdl_text)
    r = run_lvs(g, c, p.cell_name, run_dir)
    devs = list(getattr(r, "devices", []) or [])
    reasons = param_diffs(devs)
    r.param_reasons = reasons
    r.extracted_params = layout_params(devs)
    r.exact = not extract_vs_params(p, r.extracted_params)
    r.exact_reasons = extract_vs_params(p, r.extracted_params)
    r.params_ok = not reasons
    if reasons:
        r.match = False
        r.reasons = list(r.reasons) + reasons
    return r


def _is_ind(dev: dict) -> bool:
    return str(dev.get("class", "")).lower() == INDUCTOR_CLASS


def layout_params(devices: list) -> dict | None:
    """The extracted (layout) parameters of the one inductor, or None."""
    inds = [d for d in devices if _is_ind(d) and d.get("layout_params")]
    if len(inds) != 1:
        return None
    lp = inds[0]["layout_params"]
    return {k: lp.get(k) for k in ("w", "s", "d", "nr_r")}


def _num(v):
    if v is None or isinstance(v, bool):
        return None
    try:
        v = float(v)
    except (TypeError, ValueError):
        return None
    return v if math.isfinite(v) else None


def param_diffs(devices: list) -> list[str]:
    """Reasons an inductor pair fails the project's parameter gates ([] when all pass).

    Every inductor device must be paired (both sides present) and pass:
    spiral.lvs_ws_diff on w and s, spiral.lvs_d_rel on d, spiral.lvs_nr_diff on nr_r.
    No inductor at all is a failure too."""
    inds = [d for d in devices if _is_ind(d)]
    if not inds:
        return ["no inductor device in the LVS result"]
    out = []
    for d in inds:
        lp, sp = d.get("layout_params"), d.get("schematic_params")
        name = f"inductor {d.get('layout', '-')}/{d.get('schematic', '-')}"
        if not lp or not sp:
            out.append(f"{name}: not paired (layout {'yes' if lp else 'no'}, "
                       f"schematic {'yes' if sp else 'no'})")
            continue
        vals = {k: (_num(lp.get(k)), _num(sp.get(k))) for k in ("w", "s", "d", "nr_r")}
        for k in ("w", "s"):
            a, b = vals[k]
            diff = None if a is None or b is None else round(a - b, 9)
            if not gate("spiral.lvs_ws_diff").passes(diff):
                out.append(f"{name}: {k} layout {a} vs CDL {b} (gate spiral.lvs_ws_diff "
                           f"{gate('spiral.lvs_ws_diff').limit_text()})")
        a, b = vals["d"]
        rel = None if a is None or b is None or b == 0 else round(a / b - 1, 9)
        if not gate("spiral.lvs_d_rel").passes(rel):
            out.append(f"{name}: d layout {a} vs CDL {b} (gate spiral.lvs_d_rel "
                       f"{gate('spiral.lvs_d_rel').limit_text()})")
        a, b = vals["nr_r"]
        diff = None if a is None or b is None else round(a - b, 9)
        if not gate("spiral.lvs_nr_diff").passes(diff):
            out.append(f"{name}: nr layout {a} vs CDL {b} (gate spiral.lvs_nr_diff "
                       f"{gate('spiral.lvs_nr_diff').limit_text()})")
    return out


EXACT_TOL = gate("spiral.extracted_vs_drawn").max   # µm: one grid step (exact dbu numbers)


def extract_vs_params(p: SpiralParams, lp: dict | None) -> list[str]:
    """Reasons the deck's measurement of the layout differs from ``p`` ([] when equal)."""
    if not lp:
        return ["no extracted inductor parameters"]
    out = []
    g = gate("spiral.extracted_vs_drawn")
    for k, want in (("w", p.w), ("s", p.s), ("d", p.d)):
        v = _num(lp.get(k))
        if v is None or not g.passes(round(v - want, 9)):
            out.append(f"extracted {k} = {v} but the generator drew {want}")
    v = _num(lp.get("nr_r"))
    if v is None or v != p.nr:
        out.append(f"extracted nr = {v} but the generator drew {p.nr}")
    return out


@dataclass
class SweepRecord:
    params: dict
    cell_name: str
    drc_count: int | None = None
    drc_per_rule: dict = field(default_factory=dict)
    drc_clean: bool = False
    lvs_match: bool = False
    lvs_reasons: list = field(default_factory=list)
    extracted: dict | None = None
    exact: bool = False
    exact_reasons: list = field(default_factory=list)
    seconds: float = 0.0
    drc_seconds: float = 0.0
    lvs_seconds: float = 0.0
    error: str = ""

    @property
    def ok(self) -> bool:
        return self.drc_clean and self.lvs_match and self.exact and not self.error

    def as_dict(self) -> dict:
        d = asdict(self)
        d["ok"] = self.ok
        return d


def check_one(p: SpiralParams, run_root) -> SweepRecord:
    """DRC and LVS of one geometry in ``<run_root>/<cell_name>/{drc,lvs}``."""
    rec = SweepRecord(params=p.as_dict(), cell_name=p.cell_name)
    t0 = time.monotonic()
    base = Path(run_root) / p.cell_name
    try:
        gds = base / f"{p.cell_name}.gds"
        write_gds(p, gds)
        d = drc(p, base / "drc", gds=gds)
        rec.drc_count, rec.drc_per_rule, rec.drc_seconds = d.count, dict(d.per_rule), d.seconds
        rec.drc_clean = gate("drc.violations").passes(d.count)
        r = lvs(p, base / "lvs", gds=gds)
        rec.lvs_match, rec.lvs_reasons, rec.lvs_seconds = bool(r.match), list(r.reasons), r.seconds
        rec.extracted = r.extracted_params
        rec.exact, rec.exact_reasons = r.exact, r.exact_reasons
    except Exception as e:          # recorded as a failure, never as a pass
        rec.error = f"{type(e).__name__}: {e}"
    rec.seconds = time.monotonic() - t0
    return rec


def sweep(run_root, jobs: int | None = None, geometries=SWEEP) -> list[SweepRecord]:
    """DRC + LVS of every geometry, ``jobs`` at a time (default: onrung.sim.workers())."""
    if jobs is None:
        from onrung.sim import workers
        jobs = workers()
    geometries = list(geometries)
    jobs = max(1, min(int(jobs), len(geometries)))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(lambda q: check_one(q, run_root), geometries))


def table(records: list[SweepRecord]) -> str:
    """Plain-text table of sweep results."""
    rows = [f"{'cell':36s} {'outer':>7s} {'DRC':>4s} {'LVS':>5s} {'w':>6s} {'s':>6s} {'d':>8s} "
            f"{'nr':>3s} {'sec':>6s}"]
    for r in records:
        e = r.extracted or {}
        rows.append(f"{r.cell_name:36s} {r.params['outer']:7.2f} "
                    f"{'-' if r.drc_count is None else r.drc_count:>4} "
                    f"{'ok' if r.lvs_match else 'FAIL':>5s} {e.get('w', '-')!s:>6} "
                    f"{e.get('s', '-')!s:>6} {e.get('d', '-')!s:>8} {e.get('nr_r', '-')!s:>3} "
                    f"{r.seconds:6.1f}" + (f"  {r.error}" if r.error else ""))
    return "\n".join(rows)


if __name__ == "__main__":          # python -m onrung.cells.spiral.signoff [run_root]
    import json
    import sys
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/spiral")
    recs = sweep(root)
    print(table(recs))
    (root / "sweep.json").write_text(json.dumps([r.as_dict() for r in recs], indent=1))
    sys.exit(0 if all(r.ok for r in recs) else 1)
