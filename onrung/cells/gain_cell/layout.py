"""Layout of the cascode gain cell as a Magic Tcl script (pure function of the parameters).

Floor plan (bottom to top, all inside one contacted p+ guard ring tied to ``sub``)::

    ring ─────────────────────────────────────────────── (Activ+pSD, Cont, Metal1; pin sub)
    vcas bus      Metal1+Metal2 (+Via1), merged with the CG gate bars
    CG row        n_inst x sg13_lv_nmos (flipped, gate contacts on top)
                  ├ upper half: 'out' band  Metal3+Metal4+Metal5 on CG inner strips
                  └ lower half: 'mid' band  Metal3 (continues down) on CG outer strips
    CS row        n_inst x sg13_lv_nmos (gate contacts at the bottom)
                  ├ upper half: 'mid' band  on CS inner strips
                  └ lower half: 'src' band  Metal3+Metal4+Metal5 on CS outer strips
    in bus        Metal1+Metal2 (+Via1), merged with the CS gate bars
    ring

Each instance has ``ng`` fingers, i.e. ng+1 source/drain strips (Metal1 and Metal2
drawn by the kit's generator).  Even strips (0, 2, .., the instance edges) are the
"outer" ones: CS source (src) and CG source (mid); odd strips are the drains: CS
drain (mid) and CG drain (out), so the RF output sees the fewer (ng/2) drain strips.
Strips are tied to the Metal3 bands by Via2 columns on the strip's Metal2.

Geometry offsets of the generated device (w per finger, gate contacts on one side,
``conn_gates 1``) are those of the kit's Magic generator (ihp-sg13g2-fet.tcl); the
script checks each placed instance's bounding box against them and prints
``ONRUNG_ERROR`` when the kit draws something else.

Faults (for proving the sign-off catches them; never written to the repository):
``short``   Metal1 bridge between a CS source strip and the next (drain, 'mid') strip
``open``    the 'mid' band cut between the rows (CS drains and CG sources apart)
``spacing`` two Metal1 shapes 0.10 um apart (rule M1.b: 0.18 um)
``no_ring`` guard ring (and the sub pin) left out
``ring_gap`` a 1 um gap cut into the right side of the ring
``ring_bare`` the ring's tap drawn without contacts and Metal1
``pin_swap`` the ``in`` and ``vcas`` labels swapped (same topology, wrong names)
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from onrung.cells.gain_cell import CELL, GainCellParams
from onrung.magic import GRID, Drawing, Place, Rect, Stub, script, snap  # noqa: F401 (re-exported)

FAULTS = frozenset({"short", "open", "spacing", "no_ring", "ring_gap", "ring_bare", "pin_swap"})

RING_W = 0.70         # guard ring width (Activ+pSD, two contact columns), um
MARGIN = 1.00         # ring inner edge to the nearest bus / device, um
BUS_W = 1.00          # in / vcas gate bus width, um
ROW_GAP = 0.60        # poly end of CS row to poly end of CG row, um
INST_GAP = 0.31       # Activ to Activ between neighbouring instances, um
BAND_GAP = 0.60       # Metal3 band to band (>= Mn.f wide-metal space), um
RING_CONT_INSET = 0.10  # ring contact area inset: Cnt.c 0.07 (Activ), Cnt.g2 0.09 (pSD)
VIA_INSET = 0.05      # via area inset from a metal edge (endcap rules V*.c1), um
TV_INSET = 0.50       # TopVia1 / TopVia2 area inset (TopMetal enclosure of TopVia2: TV2.c/d 0.5)
# source inductor placement (see _source_inductor)
LS_CLEAR = 1.0        # transistors' ring to the LA stack
LS_STACK_W = 4.0      # LA stack width
LS_STACK_H = 3.6      # LA stack height (TM1.b / TM2.b to the LB stack, 5.1 um lead pitch)
LS_STACK_GAP = 2.5    # LA stack to LB stack (TM2.b 2.0)
LS_STACK_B = 3.0      # LB stack width (its height is the lead width)
LS_LEAD_IN = 1.5      # LB stack to the spiral's edge
LS_OVERLAP = 0.5      # route TopMetal2 overlap onto the spiral's lead end
LS_PORT = 1.0         # length of a lead end in the stub


@dataclass
class Device:
    """Geometry of one generated sg13_lv_nmos instance (gate contacts on one side)."""
    wf: float       # finger width
    l: float
    nf: int

    @property
    def strip_pitch(self) -> float:       # S/D strip to S/D strip
        return snap(self.l + 0.38)

    @property
    def width(self) -> float:             # Activ width = bbox width
        return snap(0.30 + self.nf * self.strip_pitch)

    @property
    def height(self) -> float:            # poly end to gate bar end
        return snap(self.wf + 0.55)

    def strip_x(self, k: int) -> float:   # centre of S/D strip k (0..nf), from left edge
        return snap(0.15 + k * self.strip_pitch)

    # vertical offsets, gate bar at the bottom (unflipped); flipped: y -> height - y
    ACT0 = 0.37        # Activ bottom
    BAR_M1 = (0.045, 0.255)
    BAR_M2 = (0.005, 0.295)

    def m2_strip(self) -> tuple[float, float]:
        return (0.505, snap(0.37 + self.wf - 0.135))


@dataclass
class Plan:
    """Every shape of the cell, in um (lower-left of the ring at 0,0)."""
    p: GainCellParams
    faults: frozenset
    cs: Device = None
    cg: Device = None
    x_inst: list = field(default_factory=list)
    y_cs: float = 0.0
    y_cg: float = 0.0
    paint: list = field(default_factory=list)    # (magic type, Rect)
    erase: list = field(default_factory=list)    # (magic type, Rect)
    labels: list = field(default_factory=list)   # (name, magic layer, Rect)
    texts: list = field(default_factory=list)    # internal net names (name, magic layer, Rect)
    ring_outer: Rect = None
    core_size: tuple = (0.0, 0.0)
    stub: Stub = None                            # the source inductor, as Magic sees it
    spiral_at: tuple = (0.0, 0.0)                # its centre (cell origin)
    bbox: Rect = None                            # the whole cell (the spiral reaches below y = 0)
    size: tuple = (0.0, 0.0)


def plan(p: GainCellParams, faults=frozenset()) -> Plan:
    faults = frozenset(faults)
    bad = faults - FAULTS
    if bad:
        raise ValueError(f"unknown faults {sorted(bad)}; known: {sorted(FAULTS)}")
    cs = Device(p.w_finger("cs"), p.l, p.ng)
    cg = Device(p.w_finger("cg"), p.l, p.ng)
    for name, d in (("cs", cs), ("cg", cg)):
        if d.wf < 1.0:
            raise ValueError(f"layout needs a finger width >= 1.0 um ({name}: {d.wf} um); "
                             "use fewer instances or fingers")
        if d.wf != snap(d.wf):
            raise ValueError(f"{name} finger width {d.wf} um is off the {GRID} um grid")
    pl = Plan(p, faults, cs, cg)
    n = p.n_inst
    wI = cs.width
    pitch = snap(wI + INST_GAP)
    xL = RING_W + MARGIN
    pl.x_inst = [snap(xL + i * pitch) for i in range(n)]
    xR = snap(pl.x_inst[-1] + wI)

    y_in0 = RING_W + MARGIN                       # in bus bottom
    pl.y_cs = y_cs = snap(y_in0 + BUS_W - 0.15)    # CS row origin (bus overlaps gate bar by 0.15)
    y_cs_top = y_cs + cs.height
    pl.y_cg = y_cg = snap(y_cs_top + ROW_GAP)
    y_cg_top = y_cg + cg.height
    y_vc1 = snap(y_cg_top - 0.15 + BUS_W)          # vcas bus top

    P = pl.paint.append

    # --- gate buses (Metal1 + Metal2 + Via1), merged with the generator's gate bars
    in_bus = Rect(xL + 0.15, y_in0, xR - 0.15, y_cs + 0.15)
    vc_bus = Rect(xL + 0.15, y_cg_top - 0.15, xR - 0.15, y_vc1)
    # Via1 arrays kept >= 0.25 um off the gate bars (their own Via1 row: V1.b)
    for bus, via in ((in_bus, Rect(in_bus.x0 + VIA_INSET, in_bus.y0 + VIA_INSET,
                                   in_bus.x1 - VIA_INSET, y_cs - 0.25)),
                     (vc_bus, Rect(vc_bus.x0 + VIA_INSET, y_cg_top + 0.25,
                                   vc_bus.x1 - VIA_INSET, vc_bus.y1 - VIA_INSET))):
        P(("m1", bus))
        P(("m2", bus))
        P(("via1", via))

    # --- Metal3 bands
    cs_m2 = tuple(y_cs + v for v in cs.m2_strip())
    cg_m2 = tuple(y_cg + cg.height - v for v in reversed(cg.m2_strip()))  # flipped
    cs_mid = y_cs + Device.ACT0 + cs.wf / 2
    cg_mid = y_cg + cg.height - Device.ACT0 - cg.wf / 2
    h = BAND_GAP / 2
    src_band = Rect(xL, cs_m2[0], xR, snap(cs_mid - h))
    mid_band = Rect(xL, snap(cs_mid + h), xR, snap(cg_mid - h))
    out_band = Rect(xL, snap(cg_mid + h), xR, cg_m2[1])
    for b in (src_band, out_band):          # low-R stack for the DC-carrying nets
        for t in ("m3", "m4", "m5"):
            P((t, b))
        inner = Rect(b.x0 + VIA_INSET, b.y0 + VIA_INSET, b.x1 - VIA_INSET, b.y1 - VIA_INSET)
        P(("via3", inner))
        P(("via4", inner))
    P(("m3", mid_band))

    # --- Via2 columns on the strips' Metal2
    def via2_col(x_inst: float, dev: Device, k: int, band: Rect, m2: tuple) -> None:
        xc = x_inst + dev.strip_x(k)
        y0 = max(band.y0, m2[0]) + VIA_INSET
        y1 = min(band.y1, m2[1]) - VIA_INSET
        P(("via2", Rect(xc - 0.10, y0, xc + 0.10, y1)))

    for x in pl.x_inst:
        for k in range(p.ng + 1):
            if k % 2 == 0:
                via2_col(x, cs, k, src_band, cs_m2)   # CS source -> src
                via2_col(x, cg, k, mid_band, cg_m2)   # CG source -> mid
            else:
                via2_col(x, cs, k, mid_band, cs_m2)   # CS drain  -> mid
                via2_col(x, cg, k, out_band, cg_m2)   # CG drain  -> out

    # --- guard ring: contacted p+ tap (ptapc = Activ + pSD + Cont + Metal1)
    rx0, ry0 = 0.0, 0.0
    rx1 = snap(xR + MARGIN + RING_W)
    ry1 = snap(y_vc1 + MARGIN + RING_W)
    pl.ring_outer = Rect(rx0, ry0, rx1, ry1)
    pl.core_size = (snap(rx1 - rx0), snap(ry1 - ry0))
    ring = [Rect(rx0, ry0, rx1, ry0 + RING_W), Rect(rx0, ry1 - RING_W, rx1, ry1),
            Rect(rx0, ry0, rx0 + RING_W, ry1), Rect(rx1 - RING_W, ry0, rx1, ry1)]
    if "no_ring" not in faults:
        for r in ring:          # tap (Activ+pSD) ring, then contacts inset, then Metal1 over all
            P(("ptap", r))
        for r in ([] if "ring_bare" in faults else ring):
            P(("ptapc", Rect(r.x0 + RING_CONT_INSET,
                             r.y0 + RING_CONT_INSET, r.x1 - RING_CONT_INSET,
                             r.y1 - RING_CONT_INSET)))
        for r in ([] if "ring_bare" in faults else ring):
            P(("m1", r))
        if "ring_gap" in faults:
            ym = snap((ry0 + ry1) / 2)
            gap = Rect(rx1 - RING_W - 0.1, ym - 0.5, rx1 + 0.1, ym + 0.5)
            for t in ("ptapc", "ptap", "m1", "psd"):
                pl.erase.append((t, gap))

    # --- pins (Magic port labels -> <layer>/2 pin shape + <layer>/25 text)
    L = pl.labels.append
    n_in, n_vcas = ("vcas", "in") if "pin_swap" in faults else ("in", "vcas")
    L((n_in, "metal2", Rect(in_bus.x0, in_bus.y0, in_bus.x0 + 0.5, in_bus.y0 + 0.5)))
    L((n_vcas, "metal2", Rect(vc_bus.x0, vc_bus.y1 - 0.5, vc_bus.x0 + 0.5, vc_bus.y1)))
    L(("out", "metal3", Rect(out_band.x0, out_band.y1 - 0.5, out_band.x0 + 0.5, out_band.y1)))
    if "no_ring" not in faults:
        L(("sub", "metal1", Rect(rx0 + 0.1, ry0 + 0.1, rx0 + 0.6, ry0 + 0.6)))

    _source_inductor(pl, src_band, xR, rx1)

    # --- planted faults
    if "short" in faults:      # Metal1 bridge: CS instance 0, strip 0 (src) to strip 1 (mid)
        x0 = pl.x_inst[0] + cs.strip_x(0)
        x1 = pl.x_inst[0] + cs.strip_x(1)
        P(("m1", Rect(x0, snap(cs_mid) - 0.15, x1, snap(cs_mid) + 0.15)))
    if "open" in faults:       # cut 'mid' between the rows
        yg = snap((y_cs_top + y_cg) / 2)
        pl.erase.append(("m3", Rect(xL - 0.1, yg - 0.3, xR + 0.1, yg + 0.3)))
    if "spacing" in faults:    # two Metal1 shapes 0.10 um apart (M1.b = 0.18 um)
        xa = snap(RING_W + 0.25)
        ym = snap((y_cs + y_cs_top) / 2)
        P(("m1", Rect(xa, ym - 0.5, xa + 0.16, ym + 0.5)))
        P(("m1", Rect(xa + 0.26, ym - 0.5, xa + 0.42, ym + 0.5)))
    return pl


def _source_inductor(pl: Plan, src_band: Rect, xR: float, rx1: float) -> None:
    """Place the source inductor right of the transistors' ring, ports facing them, and
    route it: LA to the src band, LB down to Metal1 and into both substrate rings.

        ring | LA stack (M3..TM2) | LB stack (M1..TM2) | spiral (west ports: LA north, LB south)
    The src band's Metal3..Metal5 run right across the ring to the LA stack, TopMetal2 from
    there to LA; LB's TopMetal2 drops through its stack to Metal1, which joins the spiral's
    substrate tie ring (west side) and the transistors' ring (bottom right corner).
    The spiral is a stub to Magic (its lead ends and a piece of its tie ring, as ports); the
    drawn spiral replaces it in the GDS."""
    from onrung.cells.spiral import spiral
    from onrung.cells.spiral.geometry import TAP_W
    p = pl.p
    g = spiral(p.ls)
    H = g.bbox[2]
    w = p.ls.w
    la, lb = g.ports["LA"], g.ports["LB"]
    P = pl.paint.append
    la_st = Rect(rx1 + LS_CLEAR, 0, rx1 + LS_CLEAR + LS_STACK_W, 1)    # x only, y below
    lb_x0 = snap(la_st.x1 + LS_STACK_GAP)
    sl = snap(lb_x0 + LS_STACK_B + LS_LEAD_IN)                          # spiral's left edge
    y_src = (src_band.y0 + src_band.y1) / 2
    xs, ys = snap(sl + H), snap(y_src - la[1])
    pl.spiral_at = (xs, ys)
    y_la, y_lb = ys + la[1], ys + lb[1]
    la_st = Rect(la_st.x0, snap(y_la - LS_STACK_H / 2), la_st.x1, snap(y_la + LS_STACK_H / 2))
    lb_st = Rect(lb_x0, snap(y_lb - w / 2), snap(lb_x0 + LS_STACK_B), snap(y_lb + w / 2))
    # src band -> LA stack (Metal3..Metal5 across the ring), stack up to TopMetal2, on to LA
    ext = Rect(xR - 0.5, src_band.y0, la_st.x0 + 1.0, src_band.y1)
    for t in ("m3", "m4", "m5"):
        P((t, ext))
    P(("via3", ext.inset(VIA_INSET)))
    P(("via4", ext.inset(VIA_INSET)))
    _stack(P, la_st, 3, 7)
    # the internal net src, named at the spiral's side: the extraction's src resistance is
    # then the wiring from the spiral's port to the transistors' sources
    pl.texts.append(("src", "metal3", Rect(la_st.x0, la_st.y0, la_st.x0 + 0.5, la_st.y0 + 0.5)))
    P(("metal7", Rect(la_st.x0, snap(y_la - w / 2), sl + LS_OVERLAP, snap(y_la + w / 2))))
    # LB: TopMetal2 to its stack, down to Metal1
    _stack(P, lb_st, 1, 7)
    P(("metal7", Rect(lb_st.x0, snap(y_lb - w / 2), sl + LS_OVERLAP, snap(y_lb + w / 2))))
    # Metal1 ground: the transistors' ring (bottom right corner) -> LB stack -> spiral tie ring
    m1 = [sh for sh in g.tap if sh.layer == "Metal1"]
    west = min(m1, key=lambda sh: min(x for x, _ in sh.poly))
    wx0 = min(x for x, _ in west.poly)
    wx1 = wx0 + TAP_W
    P(("m1", Rect(rx1 - RING_W, min(snap(y_lb - w / 2), 0.0), snap(xs + wx1),
                  max(snap(y_lb + w / 2), RING_W))))
    # the stub: what Magic sees of the spiral (cell coordinates: centred on the spiral)
    pl.stub = Stub(p.ls.cell_name, xs, ys, paint=(
        ("metal7", Rect(-H, la[1] - w / 2, -H + LS_PORT, la[1] + w / 2)),
        ("metal7", Rect(-H, lb[1] - w / 2, -H + LS_PORT, lb[1] + w / 2)),
        ("m1", Rect(wx0, lb[1] - w / 2, wx1, lb[1] + w / 2))),
        labels=(("LA", "metal7", Rect(-H, la[1] - w / 2, -H + LS_PORT, la[1] + w / 2)),
                ("LB", "metal7", Rect(-H, lb[1] - w / 2, -H + LS_PORT, lb[1] + w / 2)),
                ("sub", "metal1", Rect(wx0, lb[1] - w / 2, wx1, lb[1] + w / 2))))
    x1 = snap(xs + H)
    y0 = min(0.0, snap(ys - H))
    y1 = max(pl.core_size[1], snap(ys + H))
    pl.size = (x1, snap(y1 - y0))
    pl.bbox = Rect(0.0, y0, x1, y1)


def _stack(P, r: Rect, lo: int, hi: int) -> None:
    """Metals lo..hi over r with their vias (Magic cuts the arrays)."""
    names = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5", 6: "metal6", 7: "metal7"}
    for m in range(lo, hi + 1):
        P((names[m], r))
    for v in range(lo, hi):
        P((f"via{v}", r.inset(VIA_INSET if v < 5 else TV_INSET)))


def drawing(p: GainCellParams, faults=frozenset()) -> Drawing:
    """The cell as a :class:`onrung.magic.Drawing` (pure function of the parameters)."""
    pl = plan(p, faults)
    d = Drawing(CELL, size=pl.size, notes=[f"params: {p}", f"faults: {sorted(pl.faults)}"])
    for name, dev in (("cs", pl.cs), ("cg", pl.cg)):
        side = "topc 0 botc 1"      # gate contacts at the bottom; the CG row is placed flipped
        d.gencells.append((f"g_{name}", f"sg13g2::sg13_lv_nmos w {dev.wf} l {p.l} m 1 "
                           f"nf {p.ng} {side} conn_gates 1 guard 0 doports 0 full_metal 1"))
    for x in pl.x_inst:
        d.places.append(Place("g_cs", x, pl.y_cs, pl.cs.width, pl.cs.height))
        d.places.append(Place("g_cg", x, pl.y_cg, pl.cg.width, pl.cg.height, "v"))
    d.paint, d.erase, d.labels = list(pl.paint), list(pl.erase), list(pl.labels)
    d.texts = list(pl.texts)
    d.stubs = [pl.stub]
    return d


def magic_tcl(p: GainCellParams, out_dir, faults=frozenset()) -> str:
    """Magic Tcl script drawing the gain cell; it writes ``<out_dir>/gain_cell.gds``.

    Run it in ``out_dir`` (the .mag files land in Magic's working folder) with
    ``magic -dnull -noconsole -rcfile <kit magicrc> script.tcl``.  The script prints
    ``ONRUNG_DONE`` at its end and ``ONRUNG_ERROR ...`` on any check that fails.
    """
    return script(drawing(p, faults), Path(out_dir) / f"{CELL}.gds")


def cell_size(p: GainCellParams) -> tuple[float, float]:
    """Outer size (width, height) of the cell in um, guard ring included."""
    return plan(p).size
