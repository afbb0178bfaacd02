"""The specification table (spec/onrung.yaml): load, validate, judge a value."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from onrung.gates import finite, limits_text, within

SPEC = Path(__file__).resolve().parent.parent / "spec" / "onrung.yaml"
KINDS = ("binding", "stretch")
REQUIRED = ("name", "block", "bench", "figure", "unit", "kind", "brief")

#: the blocks the table may name, and the benches that measure each.  A row naming
#: anything else is an error (a typo would otherwise drop the row silently).
BENCHES = {
    "gain_cell": ("gain_cell",),
    "term_gate": ("termination",),
    "term_drain": ("termination",),
    "bias": ("bias",),
    "dcblock": ("dcblock",),
    "pad": ("pad",),
    "amplifier": ("amplifier_sp", "amplifier_pss", "amplifier_op", "amplifier_tran"),
}
CORNER_KEYS = {"mos": str, "res": str, "cap": str, "temp": (int, float)}


class SpecError(ValueError):
    """The specification table is malformed."""


@dataclass(frozen=True)
class Row:
    name: str
    block: str
    bench: str
    figure: str
    unit: str
    kind: str
    brief: str
    min: float | None = None
    max: float | None = None
    revised: dict | None = None
    conditions: dict = field(default_factory=dict)
    derivation: str | None = None

    @property
    def binding(self) -> bool:
        return self.kind == "binding"

    def limit_text(self) -> str:
        return (limits_text(self.min, self.max) or "printed") + f" {self.unit}"

    def passes(self, value) -> bool:
        """A finite number inside the limits; None, NaN and inf fail (onrung.gates.within)."""
        return within(value, self.min, self.max)

    def worst(self, values: list):
        """The sample furthest toward failing this row (a missing or non-finite one first)."""
        for v in values:
            if not finite(v):
                return v
        if self.min is not None and self.max is None:
            return min(values)
        if self.max is not None and self.min is None:
            return max(values)
        if self.min is not None:   # both: the one with least margin
            return min(values, key=lambda v: min(v - self.min, self.max - v))
        return values[0]


@dataclass(frozen=True)
class Release:
    tag: str
    note: str
    cells: int
    rows: tuple[str, ...]


@dataclass(frozen=True)
class Spec:
    rows: tuple[Row, ...]
    not_yet_met: tuple[str, ...]
    conditions: dict
    releases: tuple[Release, ...] = ()

    def released(self, name: str) -> Release | None:
        """The first release that cut row ``name`` (from it on, a miss fails CI)."""
        return next((r for r in self.releases if name in r.rows), None)

    def row(self, name: str) -> Row:
        for r in self.rows:
            if r.name == name:
                return r
        raise KeyError(name)

    def block_rows(self, block: str) -> list[Row]:
        return [r for r in self.rows if r.block == block]

    def corners(self) -> dict[str, dict]:
        """Corner name -> {mos, res, cap, temp} (the table's one definition)."""
        return dict(self.conditions.get("corners") or {})

    def block_conditions(self, block: str) -> dict:
        return dict(self.conditions.get(block) or {})

    def required_runs(self, block: str, row: str | None = None) -> list[tuple[str, str]]:
        """(view, corner) runs a block's rows (or the one ``row``) must be measured in, from
        its conditions; the Monte Carlo run applies to the rows its ``rows`` list names (all
        of the block's when it has none)."""
        c = self.block_conditions(block)
        runs = [(v, k) for v in c.get("views", []) for k in c.get("corners", [])]
        mc = c.get("mc")
        if mc and (row is None or "rows" not in mc or row in mc["rows"]):
            runs.append((mc["view"], f"mc_{mc['corner']}"))
        return runs


def _num(v, where):
    if v is None:
        return None
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(f"{where}: limit {v!r} is not a number")
    return float(v)


def load(path: Path | str = SPEC) -> Spec:
    path = Path(path)
    try:
        doc = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"specification table {path} not found") from None
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {e}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list):
        raise SpecError(f"{path}: needs a top-level 'rows' list")
    rows, seen = [], set()
    for i, r in enumerate(doc["rows"]):
        where = f"{path.name} row {i} ({r.get('name', '?') if isinstance(r, dict) else '?'})"
        if not isinstance(r, dict):
            raise SpecError(f"{where}: a row must be a mapping")
        missing = [k for k in REQUIRED if k not in r]
        if missing:
            raise SpecError(f"{where}: missing field(s) {', '.join(missing)}")
        unknown = set(r) - set(Row.__dataclass_fields__)
        if unknown:
            raise SpecError(f"{where}: unknown field(s) {', '.join(sorted(unknown))}")
        if r["kind"] not in KINDS:
            raise SpecError(f"{where}: kind must be binding or stretch, not {r['kind']!r}")
        if r["block"] not in BENCHES:
            raise SpecError(f"{where}: unknown block {r['block']!r}; known: {', '.join(BENCHES)}")
        if r["bench"] not in BENCHES[r["block"]]:
            raise SpecError(f"{where}: unknown bench {r['bench']!r} for block {r['block']!r}; "
                            f"known: {', '.join(BENCHES[r['block']])}")
        if r["name"] in seen:
            raise SpecError(f"{where}: duplicate row name")
        seen.add(r["name"])
        lo, hi = _num(r.get("min"), where), _num(r.get("max"), where)
        if r["kind"] == "binding" and lo is None and hi is None:
            raise SpecError(f"{where}: a binding row needs min or max")
        if lo is not None and hi is not None and lo > hi:
            raise SpecError(f"{where}: min {lo} > max {hi}")
        rev = r.get("revised")
        if rev is not None and (not isinstance(rev, dict) or not rev.get("reason")):
            raise SpecError(f"{where}: 'revised' needs a figure and a written reason")
        rows.append(Row(**{**r, "min": lo, "max": hi, "conditions": r.get("conditions") or {}}))
    nym = tuple(doc.get("not_yet_met") or ())
    for n in nym:
        if n not in seen:
            raise SpecError(f"not_yet_met names {n!r}, which is no row")
        if not next(r for r in rows if r.name == n).binding:
            raise SpecError(f"not_yet_met names {n!r}, a stretch row (the list holds binding rows)")
    conds = doc.get("conditions") or {}
    _check_conditions(conds, path.name)
    for block in BENCHES:
        mc_rows = ((conds.get(block) or {}).get("mc") or {}).get("rows") or []
        for n in mc_rows:
            if n not in seen or next(r for r in rows if r.name == n).block != block:
                raise SpecError(f"{path.name}: {block}.mc.rows names {n!r}, not a row of {block}")
    rels = _releases(doc.get("releases"), rows, nym, path)
    return Spec(tuple(rows), nym, conds, rels)


def _releases(doc, rows, nym, path: Path) -> tuple[Release, ...]:
    """The releases cut so far.  Each names binding rows of the table, a release note that
    exists, and the size it released; no released row may be on not_yet_met again."""
    if doc is None:
        return ()
    if not isinstance(doc, list):
        raise SpecError(f"{path.name}: 'releases' must be a list")
    by = {r.name: r for r in rows}
    out, tags = [], set()
    for i, rel in enumerate(doc):
        where = f"{path.name} release {i}"
        if not isinstance(rel, dict) or set(rel) != {"tag", "note", "cells", "rows"}:
            raise SpecError(f"{where}: needs exactly tag, note, cells, rows")
        if rel["tag"] in tags:
            raise SpecError(f"{where}: duplicate tag {rel['tag']!r}")
        tags.add(rel["tag"])
        if not (SPEC.parent.parent / rel["note"]).is_file():
            raise SpecError(f"{where}: release note {rel['note']} not found")
        if isinstance(rel["cells"], bool) or not isinstance(rel["cells"], int):
            raise SpecError(f"{where}: cells must be an integer")
        names = tuple(rel["rows"] or ())
        if not names:
            raise SpecError(f"{where}: a release names the rows it cut")
        for n in names:
            if n not in by:
                raise SpecError(f"{where}: names {n!r}, which is no row")
            if not by[n].binding:
                raise SpecError(f"{where}: names {n!r}, a stretch row (a release cuts binding rows)")
            if n in nym:
                raise SpecError(f"{where}: {n!r} is on not_yet_met, but from {rel['tag']} on a miss "
                                "of it fails CI (a released row never goes back on the list)")
        out.append(Release(rel["tag"], rel["note"], rel["cells"], names))
    return tuple(out)


def _check_conditions(conds: dict, where: str) -> None:
    if not isinstance(conds, dict):
        raise SpecError(f"{where}: 'conditions' must be a mapping")
    corners = conds.get("corners") or {}
    if not isinstance(corners, dict):
        raise SpecError(f"{where}: conditions.corners must be a mapping of corner names")
    for name, c in corners.items():
        if not isinstance(c, dict) or set(c) != set(CORNER_KEYS):
            raise SpecError(f"{where}: corner {name!r} needs exactly {', '.join(CORNER_KEYS)}")
        for k, typ in CORNER_KEYS.items():
            if isinstance(c[k], bool) or not isinstance(c[k], typ):
                raise SpecError(f"{where}: corner {name!r}: {k}={c[k]!r} has the wrong type")
    for block in BENCHES:
        bc = conds.get(block) or {}
        for k in bc.get("corners", []):
            if k not in corners:
                raise SpecError(f"{where}: {block} runs corner {k!r}, which conditions.corners "
                                "does not define")
        mc = bc.get("mc")
        if mc is not None:
            if not isinstance(mc, dict) or not {"view", "corner", "samples", "seed"} <= set(mc) \
                    or not set(mc) <= {"view", "corner", "samples", "seed", "rows"}:
                raise SpecError(f"{where}: {block}.mc needs view, corner, samples, seed "
                                "(and may name its rows)")
            if mc["corner"] not in corners:
                raise SpecError(f"{where}: {block}.mc corner {mc['corner']!r} is not defined")
