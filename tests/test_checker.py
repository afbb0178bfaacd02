"""The checker judges every required run, lists unmet binding rows once, and fails CI
on a cell row that misses."""
import io

from onrung import checker, spec

GOOD = {"gm": 45.0, "id": 8.0, "cin": 210.0, "cout": 86.0}


def _recs(figs=GOOD, drop=()):
    recs = []
    for view, corner in checker.REQUIRED_RUNS["gain_cell"]:
        if (view, corner) in drop:
            continue
        f = [dict(figs, seed=s) for s in (1, 2)] if corner.startswith("mc") else dict(figs)
        recs.append({"block": "gain_cell", "view": view, "corner": corner, "figures": f})
    return recs


def _run(recs, signoff=None):
    out = io.StringIO()
    fails = checker.check(spec.load(), recs, signoff, out=out)
    return fails, out.getvalue()


def test_all_cell_rows_met_amplifier_listed():
    fails, text = _run(_recs())
    assert fails == []
    nym = text.split("not yet met")[1]
    for n in spec.load().not_yet_met:
        assert n in nym
    assert "gain_cell" not in nym
    assert "brief: S21 average >= 6 dB" in nym


def test_cell_row_miss_fails():
    fails, text = _run(_recs(dict(GOOD, gm=20.0)))
    assert fails == ["gain_cell.gm"]
    assert "FAIL" in text and "FAILS CI" in text


def test_mc_worst_sample_is_judged():
    recs = _recs()
    mc = next(r for r in recs if r["corner"] == "mc_tt")
    mc["figures"].append(dict(GOOD, cout=99.0, seed=7))
    fails, text = _run(recs)
    assert fails == ["gain_cell.cout"]
    assert "seed 7" in text


def test_missing_extracted_run_fails():
    fails, text = _run(_recs(drop={("extracted", "ss")}))
    assert "gain_cell.gm" in fails and "extracted/ss" in text


def _signoff(**over):
    return [{"step": s, "result": over.get(s, "pass"), "detail": "", "seconds": 1.0}
            for s in checker.REQUIRED_SIGNOFF if over.get(s) != "absent"]


def test_all_signoff_passed():
    fails, text = _run(_recs(), _signoff())
    assert fails == [] and "gain_cell fault short caught" in text


def test_failed_signoff_fails():
    fails, _ = _run(_recs(), _signoff(**{"gain_cell drc": "FAIL"}))
    assert fails == ["gain_cell drc"]


def test_missing_signoff_step_fails():
    fails, text = _run(_recs(), _signoff(**{"gain_cell fault open caught": "absent"}))
    assert fails == ["gain_cell fault open caught"] and "MISSING" in text
