# Views of a finished block

Views written from a block's finished GDS, for the tools that place Onrung's blocks.
Code: `onrung/views/`; tests: `tests/test_lef.py`.

## LEF

`onrung.views.lef.lef_text(gds, top, pins, *, site=None, cls="BLOCK", outline="auto",
obs="boxes", ignore=())` returns a LEF 5.8 library with one MACRO for cell `top`;
`write_lef(gds, top, pins, out, **kw)` writes it (nothing is written on an error).
`pins` maps each pin name to `{"direction": INPUT|OUTPUT|INOUT|FEEDTHRU, "use":
SIGNAL|POWER|GROUND|ANALOG|CLOCK}`; the GDS says where the pins are.

The GDS is read with KLayout in `$PYTHON_EXE` (`onrung/views/lef_geom.py`, a subprocess; the
project venv has no klayout).  What is written:

| statement | from |
|---|---|
| `CLASS`, `FOREIGN`, `SITE` | `cls` (BLOCK), the cell name, `site` (only when given) |
| `SIZE`, `ORIGIN` | the outline.  `outline="auto"`: the top cell's own prBoundary shapes (189/4, the kit's DIEAREA layer, else 189/0) when it has any, else the bounding box of every shape of the hierarchy, texts excluded; `"bbox"`: always the bounding box; `(layer, datatype)`: that layer of the top cell.  A subcell's prBoundary (e.g. the kit MIM's) is not the block's.  The LEF comment line names the source used. |
| coordinates | the GDS cell's own; `ORIGIN` is minus the outline's lower-left corner, so the shifted outline is `0 0 .. SIZE` (the LEF reference's ORIGIN; KLayout's LEF reader places the outline back on the GDS bbox, which the tests check) |
| `PIN` | one per name of `pins`, from the top cell's texts on the kit's text datatype 25 of the routing metals: Metal1 8, Metal2 10, Metal3 30, Metal4 50, Metal5 67, TopMetal1 126, TopMetal2 134 (names and numbers from the kit's `sg13g2.map` and `sg13g2_tech.lef`; a kit-bound test reads both) |
| `PORT` | per label: the merged metal of its layer (drawing + fill − slit, the whole hierarchy: the kit LVS deck's `metalN`) that the label point touches, so a pad's port is the whole pad metal.  Labels of one name on separate shapes give separate PORTs of one PIN (the G-S-G pad's two `gnd` pads). |
| `OBS` | per routing layer, all other metal of the block: the merged metal less the pin ports; the metal of ignored labels (internal nets) is OBS.  Cut layers are not written. |

Shapes as rectangles: `obs="boxes"` (default) writes every rectilinear polygon decomposed
exactly into boxes (KLayout's trapezoid decomposition, boxes of one x span stacked on each
other joined; a ring is four RECTs); a non-rectilinear polygon (a 45° spiral) is cut into convex
pieces written as LEF `POLYGON`s, also exact.  `obs="bbox"` writes each OBS polygon's bounding
box instead (their union less the pin ports: it covers all the metal, never a pin).  Fill
(x/22) is metal and goes into OBS shape by shape: a filled tile has many OBS rectangles.

Refused, with a `LefError` naming the label, layer and point: a name of `pins` with no label;
a top-cell label that is neither in `pins` nor in `ignore`; a pin label that touches no metal
of its layer (a label off its shape); two pin names on one metal shape; metal outside an
explicit outline; an unknown direction, use or class.

### How it is checked (`tests/test_lef.py`)

Three computations meet:

1. the writer (`lef_geom.py` measures, `format_lef` writes);
2. `read_lef(text)` (a parser of what we write: macro, class, origin, size, site, pins with
   direction, use, ports and rects per layer, OBS) and `check_lef(lef, bbox=, labels=, pins=)`
   against facts known another way — the test block's own drawing, the DC block's `Drawing`
   (its label rectangles) and KLayout's bbox: SIZE and ORIGIN equal the bbox to the 5 nm grid,
   pin names and count equal the spec's, DIRECTION and USE equal the spec's, each label point
   lies in a rect of its pin on its layer, no OBS rect overlaps a pin rect of its layer, every
   rect lies in the outline;
3. `compare_with_gds(gds, top, lef)` (`lef_compare.py`): KLayout's own LEF reader (with the
   kit's tech LEF) reads the LEF back; per pin, the area of (labelled GDS metal) XOR (LEF
   port) is 0; the GDS metal outside the pins not under an OBS, and OBS not on GDS metal, are
   0 µm² (OBS extra > 0 only with `obs="bbox"`); no pin shape lies under an OBS.

Each check is shown failing on a planted fault: in the LEF text (SIZE, ORIGIN, a pin removed
or added, DIRECTION swapped, USE changed, a pin rect moved off its label, an OBS over a pin,
a rect outside the outline; a pin rect shifted 1 µm, an OBS rect deleted, an OBS over the pad
for KLayout's reading), in the spec (a swapped direction), and in the GDS (a label moved off
its metal, a pin label removed, a pin with no label, two pin labels on one pad, a stray
label, an internal label not ignored: all refused by the writer).

Cells: a test block drawn in the test (Metal1 L, 60 µm TopMetal2 pad over TopMetal1, abutting
Metal3 boxes, Metal5 fill and a slit plate, a 45° TopMetal1 octagon, pSD beyond the metal, a
subcell with its own prBoundary and label), the DC block built by its flow function
(`onrung.cells.dcblock.steps.build_gds`, pins a, b, sub) and the G-S-G pad
(`onrung.cells.pad.layout.write_gds`), each in the test's temporary folder.
