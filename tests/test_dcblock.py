"""The on-chip input DC block: sizing from its reactance target, netlists, the drawing as a
pure function, the bench's conditions from the table, and (kit) DRC/LVS with its fault."""
import math

import pytest

from onrung import magic, spec
from onrung.cells import dcblock as D
from onrung.cells.dcblock import bench
from onrung.cells.dcblock.layout import FAULTS, drawing
from onrung.cells.termination import CAP_BCS
from tests.conftest import require_kit

S = spec.load()


def test_sizing_meets_the_reactance_target_at_the_low_corner():
    p = D.DcBlockParams()
    x_bcs = 1 / (2 * math.pi * p.f_lo_GHz * 1e9 * p.c_drawn * CAP_BCS)
    assert x_bcs <= p.x_max_ohm
    assert p.n_mim == p.nx * p.ny == 9
    # the table's row sits above the design target (the row is the limit, x_max the design)
    assert S.row("dcblock.x_2ghz").max >= S.block_conditions("dcblock")["x_max_ohm"]


@pytest.mark.parametrize("kw,msg", [(dict(x_max_ohm=0.5), "x_max_ohm"), (dict(f_lo_GHz=0), "f_lo_GHz"),
                                    (dict(x_max_ohm=1.0, f_lo_GHz=0.5), "4 x 4")])
def test_unsupported_values_are_clear_errors(kw, msg):
    with pytest.raises(D.DcBlockError, match=msg):
        D.DcBlockParams(**kw)


def test_netlists_agree():
    p = D.DcBlockParams()
    for text in (D.spice_subckt(p), D.cdl_subckt(p)):
        assert f"b a cap_cmim w=30.0u l=30.0u m={p.n_mim}" in text
    assert ".subckt dcblock a b sub" in D.spice_subckt(p)


def test_drawing_is_pure_and_faults_change_it():
    p = D.DcBlockParams()
    a = magic.script(drawing(p), "x.gds")
    assert a == magic.script(drawing(p), "x.gds")
    for pin in D.PINS:
        assert f"label {pin} c " in a
    for f in FAULTS:
        assert magic.script(drawing(p, {f}), "x.gds") != a
    with pytest.raises(ValueError, match="unknown faults"):
        drawing(p, {"melted"})


def test_deck_applies_the_tables_conditions():
    cond = bench.Conditions.from_spec()
    for corner in S.block_conditions("dcblock")["corners"]:
        c = S.corners()[corner]
        d = bench.deck(D.spice_subckt(cond.params()), corner, cond)
        assert f".lib cornerCAP.lib {c['cap']}" in d and f".temp {c['temp']}" in d and "z0 50" in d
    from onrung.checker import expected_conditions
    rec = cond.record("tt")
    for row in S.block_rows("dcblock"):
        for k, v in expected_conditions(S, row, "tt").items():
            assert rec[k] == v, (row.name, k)


def test_kit_clean_and_short_caught(tmp_path):
    require_kit("magic", "klayout-python")
    from onrung.cells.dcblock.steps import build_gds
    from onrung.signoff.drc import run_drc
    from onrung.signoff.lvs import run_lvs
    p = D.DcBlockParams()
    lay = build_gds(p, tmp_path / "ok")
    assert run_drc(lay.gds, lay.cell, tmp_path / "drc").clean
    assert run_lvs(lay.gds, lay.cdl, lay.cell, tmp_path / "lvs").match
    bad = tmp_path / "bad.cdl"
    bad.write_text(D.cdl_subckt(p, n_mim=p.n_mim - 1))
    assert not run_lvs(lay.gds, bad, lay.cell, tmp_path / "lvs_bad").match
