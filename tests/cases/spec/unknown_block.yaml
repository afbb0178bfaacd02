rows:
  - {name: a.x, block: gian_cell, bench: gain_cell, figure: x, unit: mS, kind: binding, brief: "x", min: 1}
