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

FAULTS = frozenset({"short", "open", "spacing", "no_ring", "ring_gap", "ring_bare", "pin_swap"})

GRID = 0.005          # manufacturing grid, um
RING_W = 0.70         # guard ring width (Activ+pSD, two contact columns), um
MARGIN = 1.00         # ring inner edge to the nearest bus / device, um
BUS_W = 1.00          # in / vcas gate bus width, um
ROW_GAP = 0.60        # poly end of CS row to poly end of CG row, um
INST_GAP = 0.31       # Activ to Activ between neighbouring instances, um
BAND_GAP = 0.60       # Metal3 band to band (>= Mn.f wide-metal space), um
RING_CONT_INSET = 0.10  # ring contact area inset: Cnt.c 0.07 (Activ), Cnt.g2 0.09 (pSD)
VIA_INSET = 0.05      # via area inset from a metal edge (endcap rules V*.c1), um


def snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 4)


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise ValueError(f"empty rectangle {self}")

    def tcl(self) -> str:
        return (f"box values {snap(self.x0):.3f}um {snap(self.y0):.3f}um "
                f"{snap(self.x1):.3f}um {snap(self.y1):.3f}um")

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0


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
    ring_outer: Rect = None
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
    pl.size = (snap(rx1 - rx0), snap(ry1 - ry0))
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
    L(("src", "metal3", Rect(src_band.x0, src_band.y0, src_band.x0 + 0.5, src_band.y0 + 0.5)))
    L(("out", "metal3", Rect(out_band.x0, out_band.y1 - 0.5, out_band.x0 + 0.5, out_band.y1)))
    if "no_ring" not in faults:
        L(("sub", "metal1", Rect(rx0 + 0.1, ry0 + 0.1, rx0 + 0.6, ry0 + 0.6)))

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


def _tcl_str(s) -> str:
    return "{" + str(s) + "}"


def magic_tcl(p: GainCellParams, out_dir, faults=frozenset()) -> str:
    """Magic Tcl script drawing the gain cell; it writes ``<out_dir>/gain_cell.gds``.

    Run it in ``out_dir`` (the .mag files land in Magic's working folder) with
    ``magic -dnull -noconsole -rcfile <kit magicrc> script.tcl``.  The script prints
    ``ONRUNG_DONE`` at its end and ``ONRUNG_ERROR ...`` on any check that fails.
    """
    pl = plan(p, faults)
    out_dir = Path(out_dir)
    gds = out_dir / f"{CELL}.gds"
    lines = [
        f"# {CELL}: generated by onrung.cells.gain_cell.layout; do not edit",
        f"# params: {p}",
        f"# faults: {sorted(pl.faults)}",
        "drc off",
        "crashbackups stop",
        "snap internal",
        "proc onrung_fail {msg} { puts stderr \"ONRUNG_ERROR $msg\"; puts \"ONRUNG_ERROR $msg\"; quit -noprompt }",
        "proc onrung_near {a b} { expr {abs($a - $b) < 0.003} }",
        "proc onrung_place {g x y orient ew eh} {",
        "    box values ${x}um ${y}um ${x}um ${y}um",
        "    if {$orient eq \"\"} { set i [getcell $g] } else { set i [getcell $g $orient] }",
        "    if {$i eq \"\"} { onrung_fail \"getcell $g failed\" }",
        "    select cell $i",
        "    lassign [box values] bx0 by0 bx1 by1",
        "    select clear",
        "    if {![onrung_near $bx0 $x] || ![onrung_near $by0 $y] ||"
        " ![onrung_near [expr {$bx1-$bx0}] $ew] || ![onrung_near [expr {$by1-$by0}] $eh]} {",
        "        onrung_fail \"instance $i of $g at ($bx0 $by0 $bx1 $by1), expected $x $y size $ew x $eh\"",
        "    }",
        "    return $i",
        "}",
        f"load {CELL} -force",
        "box values 0 0 0 0",
    ]
    for name, d in (("cs", pl.cs), ("cg", pl.cg)):
        side = "topc 0 botc 1"      # gate contacts at the bottom; the CG row is placed flipped
        lines.append(
            f"set g_{name} [magic::gencell_makecell sg13g2::sg13_lv_nmos w {d.wf} l {p.l} m 1 "
            f"nf {p.ng} {side} conn_gates 1 guard 0 doports 0 full_metal 1]")
    lines.append(f"load {CELL}")
    lines.append("box values 0 0 0 0")
    for x in pl.x_inst:
        lines.append(f"onrung_place $g_cs {x:.3f} {pl.y_cs:.3f} {{}} {pl.cs.width} {pl.cs.height}")
        lines.append(f"onrung_place $g_cg {x:.3f} {pl.y_cg:.3f} v {pl.cg.width} {pl.cg.height}")
    for t, r in pl.paint:
        lines.append(r.tcl())
        lines.append(f"paint {t}")
    for t, r in pl.erase:
        lines.append(r.tcl())
        lines.append(f"erase {t}")
    for idx, (name, layer, r) in enumerate(pl.labels, start=1):
        lines += [r.tcl(), f"label {name} c {layer}", "select area label",
                  f"port make {idx}", "select clear"]
    lines += [
        "box values 0 0 0 0",
        "writeall force",
        f"gds write {_tcl_str(gds)}",
        f"puts \"ONRUNG_SIZE {pl.size[0]:.3f} {pl.size[1]:.3f}\"",
        "puts ONRUNG_DONE",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def cell_size(p: GainCellParams) -> tuple[float, float]:
    """Outer size (width, height) of the cell in um, guard ring included."""
    return plan(p).size
