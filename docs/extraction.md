# Extraction and re-simulation

`make extract` (onrung/signoff/extract.py) runs two Magic passes on the layout
step's own .mag files, each in its own run folder:

1. **Capacitance** (`build/gain_cell/pex/c/`): `extract do capacitance`,
   `coupling`, `adjust`; `ext2spice lvs` with `cthresh 0`. Magic writes one
   `sg13_lv_nmos` line per gate finger, with as/ad/ps/pd.
2. **Resistance** (`build/gain_cell/pex/r/`): `extresist` on a flattened copy
   (KITNOTES: it crashes on nets with no devices in a hierarchy). For each pin we
   solve the resistor network (nodal analysis) for the resistance from the pin to
   all device terminals of its net in parallel ("effective") and to the worst
   single terminal.

The re-simulated netlist (`gain_cell_pex.spice`, same name and pins as the
schematic) is made by `pex_reduce.py`:

- fingers are merged back into the drawn device instances, as LVS does
  (per device-cell instance, same gate and drain/source nets): the kit's
  `rfmode=1` model charges its gate resistance per instance (measured here: at
  10 GHz a 20 µm ng=4 device shows 57 Ω input resistance, four 5 µm ng=1
  devices 27 Ω), so finger-by-finger simulation would flatter the layout; the
  merged devices carry the summed extracted as/ad/ps/pd;
- every parasitic capacitor is kept (both ends on one net: dropped);
- the effective metal resistance of `out` and `src` is added as a lumped
  series resistor at the pin. `in` and `vcas` get none: their extracted path is
  mostly gate poly, which `rfmode=1` already models — adding it would count it twice.

The flow checks that the extracted devices are the schematic's instances
(w, ng), since the kit's LVS compares parallel devices merged.
