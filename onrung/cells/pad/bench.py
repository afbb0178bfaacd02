"""The pad bench: capacitances of the pad cells, for the flow to call.

``measure(run_root, p=None)`` writes the GSG cell (and the dc cell) into
``<run_root>/{gsg,gsg_halo,dc}/`` and returns the figures (fF, µm):

  c_sig_fF            Magic: the S net (pad + feed) to ground = to the substrate + to the two
                      G pads (default extraction, Magic's 8 µm side halo)
  c_sig_sub_fF        Magic: the S net to the substrate alone
  c_sig_formula_fF    parallel plate + Sakurai–Tamaru fringe, isolated pad (capacitance.c_formula)
  c_sig_sakurai_full_fF  Sakurai–Tamaru's whole formula (printed, not gated)
  c_sig_fieldsolve_fF 2-D field solve of the kit's stack: area and edge C x A, P (printed)
  c_sig_model_fF      the SPICE view's S total (views.model_values)
  c_sig_max_fF / c_sig_min_fF  the isolated value at Magic's max / min capacitance corners
  c_sg_fF             S to ONE G pad: 2-D field solve (the SPICE view's value)
  c_sg_formula_fF     S to ONE G pad: Sakurai–Tamaru coupling formula
  c_sg_magic_fF       S to ONE G pad: Magic with its halo raised past the gap (its sidewall model)
  c_sg_magic_default_fF  S to ONE G pad as Magic extracts by default (0 beyond its 8 µm halo)
  c_gnd_fF            Magic: one G pad to the substrate
  c_dc_fF             Magic: the dc pad (+ feed) to the substrate
  formula_rel, model_rel  the two gated ratios (limits: pad.c_formula_rel, pad.c_model_rel)
  s11_pad_dB_14GHz    the S net's own reflection at 14 GHz, 50 ohm (shunt C)
  size_um, opening_um, pitch_um, gap_um, area_um2, perimeter_um
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from onrung.cells.pad import capacitance as C
from onrung.cells.pad import layout as L
from onrung.cells.pad.limits import pad_gate, s11_of_c_db
from onrung.cells.pad.params import PadParams


def _extract(kind, p, label, run_dir, halo=None):
    c = L.cell(kind, p, label)
    run_dir = Path(run_dir)
    gds = L.write_gds(kind, p, run_dir.parent / f"{run_dir.name}_gds" / f"{c.name}.gds", label)
    return C.extract(gds, c.name, run_dir, halo_um=halo)


def measure(run_root, p: PadParams | None = None, dc_label: str = "vdd") -> dict:
    """Figures of the pad cells at ``p`` (default PadParams()); see the module doc."""
    t0 = time.monotonic()
    p = p or PadParams()
    run_root = Path(run_root)
    g = L.cell("gsg", p)
    gap = p.pitch - p.size
    with ThreadPoolExecutor(max_workers=3) as ex:
        f_def = ex.submit(_extract, "gsg", p, None, run_root / "gsg")
        f_halo = ex.submit(_extract, "gsg", p, None, run_root / "gsg_halo",
                           float(math.ceil(p.pitch)))
        f_dc = ex.submit(_extract, "dc", p, dc_label, run_root / "dc")
        m, mh, md = f_def.result(), f_halo.result(), f_dc.result()
    a, per = C.net_area_perimeter(g, "sig")
    ag, pg = C.net_area_perimeter(g, "gnd", "one")
    c_sub = m.to_sub("sig")
    c_sig = c_sub + m.between("sig", "gnd")
    c_formula = C.c_formula(a, per)
    from onrung.cells.pad.fieldsolve import edge_fringe
    from onrung.cells.pad.views import model_values
    fs = edge_fringe(p.size, "itf")
    mv = model_values("gsg", p)
    c_model = mv["c_sig_total_fF"]
    fig = {
        "c_sig_fF": c_sig,
        "c_sig_sub_fF": c_sub,
        "c_sig_formula_fF": c_formula,
        "c_sig_sakurai_full_fF": C.c_sakurai_full(a, per),
        "c_sig_fieldsolve_fF": (fs["c_area_aF_um2"] * a + fs["fringe_per_edge_aF_um"] * per) * 1e-3,
        "c_sig_model_fF": c_model,
        "c_sig_max_fF": C.c_model(a, per, "max"),
        "c_sig_min_fF": C.c_model(a, per, "min"),
        "c_sg_fF": mv["c_sg_one_fF"],
        "c_sg_formula_fF": C.c_coupling_formula(p.size, gap),
        "c_sg_magic_fF": mh.between("sig", "gnd") / 2,
        "c_sg_magic_default_fF": m.between("sig", "gnd") / 2,
        "c_sig_sub_magic_halo_fF": mh.to_sub("sig"),
        "c_gnd_fF": m.to_sub("gnd") / 2,
        "c_gnd_model_fF": C.c_model(ag, pg),
        "c_dc_fF": md.to_sub(dc_label),
        "formula_rel": (c_sig / c_formula - 1) if c_formula else float("nan"),
        "model_rel": (c_model / c_sig - 1) if c_sig else float("nan"),
        "s11_pad_dB_14GHz": s11_of_c_db(c_sig) if c_sig > 0 else float("nan"),
        "size_um": p.size, "opening_um": p.opening, "pitch_um": p.pitch, "gap_um": gap,
        "area_um2": a, "perimeter_um": per,
        "magic_substrate_node": m.substrate,
        "magic_warnings": m.warnings,
        "fieldsolve": fs,
        "formula_validity": C.formula_validity(p.size, gap),
        "constants": C.sakurai_constants_check(),
        "cell": g.name,
    }
    fig["formula_ok"] = pad_gate("pad.c_formula_rel").passes(fig["formula_rel"])
    fig["model_ok"] = pad_gate("pad.c_model_rel").passes(fig["model_rel"])
    fig["seconds"] = round(time.monotonic() - t0, 2)
    return fig


def report(fig: dict) -> str:
    """Printed lines of the figures."""
    f = fig
    return "\n".join([
        f"pad {f['cell']}: size {f['size_um']} um (opening {f['opening_um']}), pitch "
        f"{f['pitch_um']} um, S net A={f['area_um2']:g} um2 P={f['perimeter_um']:g} um",
        f"  C(S to ground)  Magic {f['c_sig_fF']:.3f} fF (substrate {f['c_sig_sub_fF']:.3f}) | "
        f"formula (plate + Sakurai-Tamaru fringe) {f['c_sig_formula_fF']:.3f} fF "
        f"({f['formula_rel']:+.1%} Magic vs formula, {'ok' if f['formula_ok'] else 'FAIL'}) | "
        f"SPICE view {f['c_sig_model_fF']:.3f} fF ({f['model_rel']:+.2%}, "
        f"{'ok' if f['model_ok'] else 'FAIL'})",
        f"      for the record: Sakurai-Tamaru full {f['c_sig_sakurai_full_fF']:.3f} fF | 2-D field "
        f"solve (itf stack) {f['c_sig_fieldsolve_fF']:.3f} fF | Magic corners "
        f"{f['c_sig_min_fF']:.2f}..{f['c_sig_max_fF']:.2f} fF",
        f"  C(S to one G pad, gap {f['gap_um']:g} um)  field solve {f['c_sg_fF']:.3f} fF | "
        f"Sakurai-Tamaru {f['c_sg_formula_fF']:.3f} fF | Magic, halo raised "
        f"{f['c_sg_magic_fF']:.3f} fF | Magic default (8 um halo) "
        f"{f['c_sg_magic_default_fF']:.3f} fF",
        f"  C(one G pad to substrate) Magic {f['c_gnd_fF']:.3f} fF; dc pad {f['c_dc_fF']:.3f} fF; "
        f"S net alone S11 at 14 GHz {f['s11_pad_dB_14GHz']:.1f} dB ({f['seconds']:.1f} s)",
    ])


if __name__ == "__main__":          # python -m onrung.cells.pad.bench [run_root]
    import json
    import sys
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/pad/bench")
    fig = measure(root)
    print(report(fig))
    (root / "figures.json").write_text(json.dumps(fig, indent=1, default=str))
    sys.exit(0 if fig["formula_ok"] and fig["model_ok"] else 1)
