"""Our own LVS step on top of the kit deck: fingers per device against the CDL's ng*m,
from the lvsdb's device records (no kit needed for the arithmetic)."""
from onrung.cells import gain_cell as gc
from onrung.signoff.lvs import cdl_mos, finger_diffs

P = gc.GainCellParams()


def _devices(parts_cs=24, parts_cg=24):
    nets_cs = {"S": "SRC", "G": "IN", "D": "MID", "B": "SUB"}
    nets_cg = {"S": "MID", "G": "VCAS", "D": "OUT", "B": "SUB"}
    return [{"class": "sg13_lv_nmos", "schematic": "MCS0", "schematic_nets": nets_cs,
             "layout_parts": parts_cs},
            {"class": "sg13_lv_nmos", "schematic": "MCG0", "schematic_nets": nets_cg,
             "layout_parts": parts_cg}]


def test_cdl_fingers_are_ng_times_m():
    devs = cdl_mos(gc.cdl_subckt(P), gc.CELL)
    assert len(devs) == 2 * P.n_inst and {d["fingers"] for d in devs} == {P.ng}


def test_fingers_agree_at_the_limit_and_fail_past_it():
    cdl = gc.cdl_subckt(P)
    assert finger_diffs(_devices(), cdl, gc.CELL) == {"MCS0": 0, "MCG0": 0}
    assert finger_diffs(_devices(parts_cs=25), cdl, gc.CELL)["MCS0"] == 1
    assert finger_diffs(_devices(parts_cg=23), cdl, gc.CELL)["MCG0"] == -1
    # the kit deck does not compare ng: a CDL with ng 4 -> 2 or 4 -> 8 must differ here
    assert finger_diffs(_devices(), gc.cdl_subckt(P.with_(ng=2)), gc.CELL)["MCS0"] == 12
    assert finger_diffs(_devices(), gc.cdl_subckt(P.with_(ng=8)), gc.CELL)["MCG0"] == -24


def test_cdl_pin_swap_renders_swapped_nets():
    c = gc.cdl_subckt(P, swap=("in", "vcas"))
    assert "MMcs0 mid vcas src sub" in c and "MMcg0 out in mid sub" in c
