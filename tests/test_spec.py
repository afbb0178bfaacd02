"""The specification table: well formed, cell rows agree with the hand analysis,
malformed tables give a clear error."""
from pathlib import Path

import pytest

from onrung import sizing, spec

CASES = Path(__file__).parent / "cases" / "spec"


def test_table_loads():
    s = spec.load()
    names = {r.name for r in s.rows}
    for n in ("amplifier.s21_avg", "amplifier.s11", "amplifier.s22", "amplifier.p1db",
              "amplifier.pdc", "amplifier.enable_settle"):
        assert s.row(n).binding
    assert s.row("amplifier.pae").kind == "stretch"
    assert s.row("amplifier.flatness").kind == "stretch"
    assert {"gain_cell.gm", "gain_cell.id_max", "gain_cell.cin", "gain_cell.cout"} <= names


def test_brief_figures_unchanged():
    """The first milestone (docs/milestone1.md) confirmed every amplifier row at the brief's
    figure; the table is fixed from there on: no row revised, the brief's figures stand."""
    s = spec.load()
    brief = {"amplifier.s21_avg": ("min", 6.0), "amplifier.s11": ("max", -9.5),
             "amplifier.s22": ("max", -8.5), "amplifier.p1db": ("min", 3.6),
             "amplifier.pdc": ("max", 81.0), "amplifier.enable_settle": ("max", 100.0)}
    for n, (side, v) in brief.items():
        assert getattr(s.row(n), side) == v
        assert s.row(n).revised is None


@pytest.mark.parametrize("row,key,side", [
    ("gain_cell.gm", "gm", "min"), ("gain_cell.id_max", "id_max", "max"),
    ("gain_cell.id_min", "id_min", "min"), ("gain_cell.cin", "cin", "max"),
    ("gain_cell.cout", "cout", "max")])
def test_cell_rows_follow_hand_analysis(row, key, side):
    lim = getattr(spec.load().row(row), side)
    d = sizing.derived_limits()[key]
    assert abs(lim - d) <= 0.01 * d
    assert (lim >= d) if side == "min" else (lim <= d + 1e-9)


@pytest.mark.parametrize("case,msg", [
    ("no_limit", "needs min or max"), ("bad_kind", "binding or stretch"),
    ("text_limit", "not a number"), ("unknown_nym", "which is no row"),
    ("revised_no_reason", "written reason"), ("not_yaml", "not valid YAML"),
    ("missing_file", "not found"), ("unknown_block", "unknown block 'gian_cell'"),
    ("unknown_bench", "unknown bench 'gain_cel'"), ("undefined_corner", "corner 'ss_hot'"),
    ("bad_corner", "wrong type")])
def test_malformed_spec_is_a_clear_error(case, msg):
    with pytest.raises(spec.SpecError, match=msg):
        spec.load(CASES / f"{case}.yaml")


def test_corners_bound_each_row():
    """tt 27, and the slow and fast corners at both temperature extremes (issue 5)."""
    c = spec.load().corners()
    want = {("mos_tt", 27), ("mos_ss", -40), ("mos_ss", 85), ("mos_ff", -40), ("mos_ff", 85)}
    assert want <= {(v["mos"], v["temp"]) for v in c.values()}
    for block in ("gain_cell", "amplifier"):
        assert set(spec.load().block_conditions(block)["corners"]) == set(c)


def _with(tmp_path, edit):
    """The table with one edit, written beside the test (the real table is never touched)."""
    import yaml
    doc = yaml.safe_load(spec.SPEC.read_text())
    edit(doc)
    p = tmp_path / "onrung.yaml"
    p.write_text(yaml.safe_dump(doc, sort_keys=False))
    return p


def test_release_v01_cut_the_amplifier_rows():
    """v0.1 (issue 8): the 3-cell amplifier's six rows and every cell row, all binding;
    not_yet_met empty when it was cut."""
    s = spec.load()
    rel = s.releases[0]
    assert rel.tag == "v0.1" and rel.cells == 3 == s.block_conditions("amplifier")["cells"]
    amp = {r.name for r in s.block_rows("amplifier") if r.binding}
    assert len(amp) == 6 and amp <= set(rel.rows)
    assert all(s.row(n).binding for n in rel.rows)
    assert not set(rel.rows) & set(s.not_yet_met)
    assert s.released("amplifier.s22") is rel and s.released("amplifier.pae") is None


@pytest.mark.parametrize("edit,msg", [
    (lambda d: d.__setitem__("not_yet_met", ["amplifier.s11"]), "never goes back on the list"),
    (lambda d: d["releases"][0]["rows"].append("amplifier.pae"), "a stretch row"),
    (lambda d: d["releases"][0]["rows"].append("amplifier.gain"), "which is no row"),
    (lambda d: d["releases"][0].__setitem__("note", "docs/release-v9.md"), "not found"),
    (lambda d: d["releases"][0].pop("cells"), "exactly tag, note, cells, rows"),
    (lambda d: d["releases"].append(dict(d["releases"][0])), "duplicate tag"),
    (lambda d: d["releases"][0].__setitem__("rows", []), "names the rows it cut"),
    (lambda d: d["releases"][0].__setitem__("cells", "3"), "cells must be an integer"),
    (lambda d: d["releases"][0].__setitem__("cells", True), "cells must be an integer"),
    (lambda d: d.__setitem__("releases", {"tag": "v0.1"}), "'releases' must be a list"),
])
def test_release_is_kept(tmp_path, edit, msg):
    """From the first release on, a released row can not be waived by listing it again."""
    with pytest.raises(spec.SpecError, match=msg):
        spec.load(_with(tmp_path, edit))


def test_unreleased_row_may_be_listed(tmp_path):
    """A row the release did not cut (a new block's, say) may still go on the list."""
    def edit(d):
        d["releases"][0]["rows"].remove("dcblock.x_2ghz")
        d["not_yet_met"] = ["dcblock.x_2ghz"]
    s = spec.load(_with(tmp_path, edit))
    assert s.not_yet_met == ("dcblock.x_2ghz",) and s.released("dcblock.x_2ghz") is None
