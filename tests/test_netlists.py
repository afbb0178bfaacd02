"""Simulation and LVS netlists come from the same parameters and agree."""
import re

import pytest

from onrung.cells import gain_cell as gc


def _devices(text, prefix):
    devs = []
    for line in text.splitlines():
        if line.startswith(prefix):
            tok = line.split()
            kv = dict(t.lower().split("=") for t in tok[6:] if "=" in t)
            devs.append((tuple(tok[1:5]), tok[5], kv["w"], kv["l"], kv["ng"]))
    return sorted(devs)


@pytest.mark.parametrize("p", [gc.GainCellParams(), gc.GainCellParams(w_cs=60, w_cg=40, n_inst=4, ng=2)])
def test_sim_and_cdl_agree(p):
    sim_d = _devices(gc.spice_subckt(p), "XM")
    cdl_d = _devices(gc.cdl_subckt(p), "MM")
    assert sim_d == cdl_d
    assert len(sim_d) == 2 * p.n_inst
    w_cs = sum(float(d[2].rstrip("u")) for d in sim_d if d[0][1] == "in")
    assert w_cs == pytest.approx(p.w_cs)
    head = re.search(r"^\.subckt (\S+) (.*)$", gc.spice_subckt(p), re.M | re.I)
    assert head.group(1) == gc.CELL and tuple(head.group(2).split()) == gc.PINS


def test_rfmode_in_simulation_only():
    p = gc.GainCellParams()
    assert gc.spice_subckt(p).count("rfmode=1") == 2 * p.n_inst
    assert "rfmode" not in gc.cdl_subckt(p)


@pytest.mark.parametrize("kw,msg", [({"l": 0.1}, "below the kit minimum"),
                                     ({"w_cs": 2.0}, "finger width"),
                                     ({"w_cg": -1}, "must be positive")])
def test_bad_parameters_are_clear_errors(kw, msg):
    with pytest.raises(ValueError, match=msg):
        gc.GainCellParams(**kw)
