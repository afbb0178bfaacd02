# Onrung

A distributed-amplifier (DA) compiler for the IHP SG13G2 open PDK, in Python.
It writes SPICE (Jinja2), Magic Tcl layout, and runs the kit's own sign-off
(KLayout DRC and LVS), Magic extraction and ngspice benches, and judges every
figure against one specification table (`spec/onrung.yaml`).

Today the spine is built on the central cell, the cascode gain cell; the amplifier
rows of the table stay on the `not yet met` list until the amplifier exists.

## Set-up on a fresh machine: two commands

```sh
make        # installs the Python packages (venv), builds and signs off the default design
make test   # what CI runs (.ci/run): flow + planted faults + pytest + the checker
```

Needs the tools of this machine kind on PATH (ngspice, magic, klayout) and the kit
at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`); `$PYTHON_EXE` must have the
`klayout` module (for the kit's run_drc.py / run_lvs.py). Without the kit every
kit-bound test and step says `nokit` and the rest still runs.

## Where things are

| concern | place |
|---|---|
| specification table (one) | `spec/onrung.yaml` (CACE-like rows; `not_yet_met` is the one list) |
| hand analysis | `onrung/sizing.py`, written out in `docs/gain_cell_derivation.md` |
| gain cell: parameters + schematic | `onrung/cells/gain_cell.py`, templates `onrung/templates/gain_cell.{spice,cdl}.j2` |
| gain cell: layout | `onrung/layout/gain_cell.py` (parameters → Magic Tcl), driver `onrung/layout/build.py` |
| gain cell: bench | `onrung/benches/gain_cell.py`, template `onrung/templates/gain_cell_ys.bench.j2` |
| ngspice runner, corners | `onrung/sim.py` |
| sign-off wrappers | `onrung/signoff/` (`drc.py`, `lvs.py`, `guard_ring.py`, `extract.py`, `pex_reduce.py`) |
| flow steps | `onrung/flow.py` (`python -m onrung.flow <step>`), chained by the `Makefile` |
| the checker | `onrung/checker.py` (`make check`) |
| kit paths, `nokit` | `onrung/kit.py` |

Make targets: `layout drc lvs guard extract sim mc sim-extracted faults check`.
Run folders: `build/gain_cell/{layout,pex,sim}/…`, `build/faults/<fault>/…`;
results: `build/results/`. Nothing in `build/` is committed.

## Planted faults (CI fails if one is not caught)

| fault | how it is planted | caught by |
|---|---|---|
| `mis_size` | the cell's gain device netlisted at half width, biased as designed | `gain_cell.gm` row |
| `short` | Metal1 bridge from a CS source strip to its drain strip | LVS |
| `open` | the `mid` Metal3 band cut between the rows | LVS |
| `spacing` | two Metal1 shapes 0.10 µm apart (M1.b) | DRC |
| `no_ring` | guard ring left out | guard-ring check |

Each fault is a generator parameter or a netlist built in its own run folder;
no broken file is committed.

## Notes

- Python packages come from `requirements.txt` into a venv that `make setup` makes
  outside the work tree, under `~/.cache/onrung/` (Python 3.11); all are served by
  PyPI as named.
- Extraction: see `docs/extraction.md` for what is extracted and how the
  extracted netlist is re-simulated.
