"""The checker judges every required run at the table's conditions, lists unmet binding
rows once, and fails CI on a cell row that misses, on NaN/inf/missing figures, on a
result measured at other conditions, and on a binding row nobody evaluated."""
import io
import math

import pytest

from onrung import checker, spec

S = spec.load()
GOOD = {"gm": 45.0, "id": 8.0, "cin": 210.0, "cout": 86.0}
#: a passing figure set for every other block the table measures today
OTHER = {
    "term_gate": {"r_dev": 1.0, "z_dev_2g": 1.0, "ph_2g": -6.0, "z_dev_14g": 0.0, "ph_14g": -2.0},
    "term_drain": {"r_dev": 1.0, "z_dev_2g": 1.0, "ph_2g": -6.0, "z_dev_14g": 0.0, "ph_14g": -2.0},
    "bias": {"id_cell_min_mA": 9.0, "id_cell_max_mA": 11.0, "gm_min_mS": 45.0, "i_vdd_on_mA": 2.0,
             "i_vdd_off_uA": 0.1, "i_cells_off_uA": 0.1, "t_settle_ns": 30.0, "vcas_V": 1.2,
             "t_off_ns": 2.0},
    "pad": {"c_sig_fF": 20.0},
    "dcblock": {"x_2g": 6.5},
    "amplifier": {"s21_avg": 10.0, "s11_max": -14.0, "s22_max": -11.0, "p1db_out": 5.0,
                  "pdc": 40.0, "t_settle": 30.0, "pae": 8.0, "s21_ripple": 1.5},
}


def _cond(run_corner, block="gain_cell", **over):
    """The conditions a run of ``block`` records: what the table asks of each of its rows."""
    c = {}
    for row in S.block_rows(block):
        c.update(checker.expected_conditions(S, row, run_corner))
    c.update(over)
    return c


def _recs(figs=GOOD, drop=(), cond=None, blocks=True):
    recs = []
    for block, bfigs in [("gain_cell", figs)] + (list(OTHER.items()) if blocks else []):
        for view, corner in S.required_runs(block):
            if (view, corner) in drop and block == "gain_cell":
                continue
            f = [dict(bfigs, seed=s) for s in (1, 2)] if corner.startswith("mc") else dict(bfigs)
            recs.append({"block": block, "view": view, "corner": corner, "figures": f,
                         "conditions": _cond(corner, block, **((cond or {}) if block == "gain_cell"
                                                              else {}))})
    return recs


def _run(recs, signoff=None, sp=S, **kw):
    out = io.StringIO()
    fails = checker.check(sp, recs, signoff, out=out, **kw)
    return fails, out.getvalue()


def test_required_runs_come_from_the_table():
    runs = S.required_runs("gain_cell")
    for c in ("tt", "ss_m40", "ss_85", "ff_m40", "ff_85"):
        assert ("schematic", c) in runs and ("extracted", c) in runs
    assert ("schematic", "mc_tt") in runs and len(runs) == 11


def test_all_rows_met_nothing_listed():
    """v0.1: the table's not_yet_met list is empty and every row is met: nothing listed."""
    assert S.not_yet_met == ()
    fails, text = _run(_recs())
    assert fails == []
    nym = text.split("not yet met")[1]
    assert "(none)" in nym.split("\n\n")[0]


def test_amplifier_row_miss_fails_now():
    """From the first release on, a miss of an amplifier row fails CI (not_yet_met is empty)."""
    recs = _recs()
    for r in recs:
        if r["block"] == "amplifier" and r["corner"] == "ss_85":
            r["figures"]["s22_max"] = -8.4          # just past the row's -8.5 dB
    fails, text = _run(recs)
    assert fails == ["amplifier.s22"] and "FAILS CI" in text


def test_cell_row_miss_fails():
    fails, text = _run(_recs(dict(GOOD, gm=20.0)))
    assert fails == ["gain_cell.gm"]
    assert "FAIL" in text and "FAILS CI" in text


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None])
def test_non_finite_or_missing_figure_fails(bad):
    figs = dict(GOOD, cout=bad)
    if bad is None:
        del figs["cout"]
    fails, text = _run(_recs(figs))
    assert fails == ["gain_cell.cout"]


def test_mc_worst_sample_is_judged():
    recs = _recs()
    mc = next(r for r in recs if r["corner"] == "mc_tt")
    mc["figures"].append(dict(GOOD, cout=99.0, seed=7))
    fails, text = _run(recs)
    assert fails == ["gain_cell.cout"]
    assert "seed 7" in text


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_mc_nan_sample_fails_with_its_seed(bad):
    recs = _recs()
    mc = next(r for r in recs if r["corner"] == "mc_tt")
    s = dict(GOOD, seed=13)
    if bad is None:
        del s["gm"]
    else:
        s["gm"] = bad
    mc["figures"].insert(1, s)
    fails, text = _run(recs)
    assert fails == ["gain_cell.gm"]
    assert "seed 13" in text


def test_missing_extracted_run_fails():
    fails, text = _run(_recs(drop={("extracted", "ss_m40")}))
    assert "gain_cell.gm" in fails and "extracted/ss_m40" in text


@pytest.mark.parametrize("over", [{"vdd_V": 1.8}, {"bias": "ideal mirror"}, {"f_gm_GHz": 1.0},
                                  {"f_cout_GHz": 10.0}, {"corner": {"mos": "mos_tt", "res": "res_typ",
                                                                     "cap": "cap_typ", "temp": 85}}])
def test_result_at_other_conditions_fails(over):
    fails, text = _run(_recs(cond=over))
    assert fails and "measured at other conditions" in text


@pytest.mark.parametrize("block,over", [("term_gate", {"r_ohm": 58}), ("term_drain", {"f_z_dev_14g_GHz": 10}),
                                        ("dcblock", {"x_max_ohm": 10}),
                                        ("bias", {"cells": 2}), ("pad", {"z0_ohm": 75})])
def test_other_block_at_other_conditions_fails(block, over):
    recs = _recs()
    rec = next(r for r in recs if r["block"] == block)
    rec["conditions"] = dict(rec["conditions"], **over)
    fails, text = _run(recs)
    assert fails and all(f.startswith(block + ".") for f in fails) and "other conditions" in text


@pytest.mark.parametrize("block", sorted(OTHER))
def test_other_block_row_miss_fails(block):
    """Each block's rows go through the checker: one figure pushed past its row fails it."""
    row = next(r for r in S.block_rows(block) if r.binding)
    bad = (row.min - 1.0) if row.min is not None else (row.max + 1.0)
    saved = OTHER[block]
    OTHER[block] = dict(saved, **{row.figure: bad})
    try:
        fails, _ = _run(_recs())
    finally:
        OTHER[block] = saved
    assert row.name in fails


def test_result_without_conditions_fails():
    recs = _recs()
    del recs[0]["conditions"]
    fails, text = _run(recs)
    assert fails and "no conditions recorded" in text


def test_binding_row_not_evaluated_fails(tmp_path):
    """A block whose conditions define no runs leaves its rows unevaluated: FAIL unless listed."""
    text = spec.SPEC.read_text()
    amp = text.index("  amplifier:\n")
    views = text.index("    views: [extracted, postlayout]\n", amp)
    y = text[:views] + "    views: []\n" + text[views + len("    views: [extracted, postlayout]\n"):]
    y = y.replace(", rows: [amplifier.s21_avg, amplifier.pdc]}", "}").replace(
        "    mc: {view: postlayout, corner: tt, samples: 20, seed: 1}\n", "", 1)
    # the table before v0.1 was cut (a released row may not be listed: test_spec)
    y = y[:y.index("\nreleases:")] + "\n"
    p = tmp_path / "s.yaml"
    p.write_text(y)
    sp = spec.load(p)
    assert sp.required_runs("amplifier") == []
    binding = [r.name for r in sp.block_rows("amplifier") if r.binding]
    fails, text = _run(_recs(), sp=sp)
    assert sorted(fails) == sorted(binding) and "not evaluated" in text
    listed = [n for n in binding if n != "amplifier.pdc"]      # listed rows pass, pdc does not
    p.write_text(y.replace("not_yet_met: []", "not_yet_met:\n" + "".join(f"  - {n}\n" for n in listed)))
    fails, text = _run(_recs(), sp=spec.load(p))
    assert fails == ["amplifier.pdc"]


def _signoff(**over):
    return [{"step": s, "result": over.get(s, "pass"), "detail": "", "seconds": 1.0}
            for s in checker.required_signoff() if over.get(s) != "absent"]


def test_all_signoff_passed():
    fails, text = _run(_recs(), _signoff())
    assert fails == [] and "gain_cell fault short caught" in text


def test_failed_signoff_fails():
    fails, _ = _run(_recs(), _signoff(**{"gain_cell drc": "FAIL"}))
    assert fails == ["gain_cell drc"]


def test_missing_signoff_step_fails():
    fails, text = _run(_recs(), _signoff(**{"gain_cell fault open caught": "absent"}))
    assert fails == ["gain_cell fault open caught"] and "MISSING" in text


def test_required_signoff_names_the_spiral_sweep():
    req = checker.required_signoff()
    assert sum(r.startswith("spiral signoff spiral_") for r in req) >= 6
    assert "spiral sweep finished" in req and "spiral model finished" in req


def test_released_row_miss_names_the_release():
    """A miss of a row v0.1 cut fails CI and says which release holds it."""
    recs = _recs()
    for r in recs:
        if r["block"] == "amplifier" and r["corner"] == "tt":
            r["figures"]["p1db_out"] = 3.59         # just under the row's 3.6 dBm
    fails, text = _run(recs)
    assert fails == ["amplifier.p1db"] and "[released in v0.1: FAILS CI]" in text
    assert "release v0.1 (N = 3" in text


def test_sizes_study_shows_a_figure_not_measured_as_a_dash():
    """The other sizes' printed table: what CI did not run (their P1dB, in make sweep) is "-",
    never a number; what it ran is printed as measured."""
    out = io.StringIO()
    checker.print_studies([{"block": "study", "view": "amplifier", "corner": "sizes",
                            "figures": {"n2": {"s21_avg": 9.0, "pdc": 26.9}}}], out=out)
    row = next(ln for ln in out.getvalue().splitlines() if ln.strip().startswith("n2"))
    cells = row.split()[1:]
    assert cells[0] == "9.00" and cells[4] == "26.90" and cells[5] == "-" and "nan" not in row
