"""The checker judges every required run at the table's conditions, lists unmet binding
rows once, and fails CI on a cell row that misses, on NaN/inf/missing figures, on a
result measured at other conditions, and on a binding row nobody evaluated."""
import io
import math

import pytest

from onrung import checker, spec

S = spec.load()
GOOD = {"gm": 45.0, "id": 8.0, "cin": 210.0, "cout": 86.0}


def _cond(run_corner, **over):
    base = run_corner[3:] if run_corner.startswith("mc_") else run_corner
    bc = S.block_conditions("gain_cell")
    c = {"corner": S.corners()[base], "vdd_V": bc["vdd_V"], "vcas_V": bc["vcas_V"],
         "z0_ohm": bc["z0_ohm"], "f_gm_GHz": 0.1, "f_cin_GHz": 5.0, "f_cout_GHz": 5.0}
    c.update(over)
    return c


def _recs(figs=GOOD, drop=(), cond=None):
    recs = []
    for view, corner in S.required_runs("gain_cell"):
        if (view, corner) in drop:
            continue
        f = [dict(figs, seed=s) for s in (1, 2)] if corner.startswith("mc") else dict(figs)
        recs.append({"block": "gain_cell", "view": view, "corner": corner, "figures": f,
                     "conditions": _cond(corner, **(cond or {}))})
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


def test_all_cell_rows_met_amplifier_listed():
    fails, text = _run(_recs())
    assert fails == []
    nym = text.split("not yet met")[1]
    for n in S.not_yet_met:
        assert n in nym
    assert "gain_cell" not in nym
    assert "brief: S21 average >= 6 dB" in nym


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


@pytest.mark.parametrize("over", [{"vdd_V": 1.8}, {"vcas_V": 1.0}, {"f_gm_GHz": 1.0},
                                  {"f_cout_GHz": 10.0}, {"corner": {"mos": "mos_tt", "res": "res_typ",
                                                                     "cap": "cap_typ", "temp": 85}}])
def test_result_at_other_conditions_fails(over):
    fails, text = _run(_recs(cond=over))
    assert fails and "measured at other conditions" in text


def test_result_without_conditions_fails():
    recs = _recs()
    del recs[0]["conditions"]
    fails, text = _run(recs)
    assert fails and "no conditions recorded" in text


def test_binding_row_not_evaluated_fails(tmp_path):
    """A block whose conditions define no runs leaves its rows unevaluated: FAIL unless listed."""
    y = (spec.SPEC.read_text().replace("    views: [schematic]\n", "    views: []\n"))
    p = tmp_path / "s.yaml"
    p.write_text(y)
    sp = spec.load(p)
    assert sp.required_runs("amplifier") == []
    fails, text = _run(_recs(), sp=sp)
    assert fails == [] and "not evaluated" in text          # amplifier rows are on not_yet_met
    p.write_text(y.replace("  - amplifier.pdc\n", ""))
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
