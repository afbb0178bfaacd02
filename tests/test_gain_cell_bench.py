"""Gain cell bench: figures at the corners, a repeatable Monte Carlo, and the planted
fault 'gain device width halved' caught by the gm row."""
import pytest

from onrung import spec
from onrung.benches import gain_cell as bench
from onrung.cells import gain_cell as gc

P = gc.GainCellParams()


def test_corners_give_sane_figures(need_kit, tmp_path):
    r = bench.run_corners(P, gc.spice_subckt(P), tmp_path)
    assert set(r) == {"tt", "ss", "ff"}
    assert r["ss"]["gm"] < r["tt"]["gm"] < r["ff"]["gm"]
    for f in r.values():
        assert 0.5 < f["vg"] < 1.0 and f["id"] > 0 and f["cin"] > f["cout"] > 0


def test_mc_is_repeatable_and_varies(need_kit, tmp_path):
    a = bench.run_mc(P, gc.spice_subckt(P), tmp_path / "a", n=3, seed0=11)
    b = bench.run_mc(P, gc.spice_subckt(P), tmp_path / "b", n=3, seed0=11)
    assert [s["id"] for s in a] == [s["id"] for s in b]
    assert len({round(s["id"], 6) for s in a}) == 3


def test_fault_halved_gain_device_fails_gm_row(need_kit, tmp_path):
    """Planted fault: the cell's gain device drawn at half width, biased as designed."""
    faulty = gc.spice_subckt(P.with_(w_cs=P.w_cs / 2))
    r = bench.run_corners(P, faulty, tmp_path, corners=("tt",))
    row = spec.load().row("gain_cell.gm")
    assert not row.passes(r["tt"]["gm"]), f"fault not caught: gm={r['tt']['gm']:.1f} mS"
