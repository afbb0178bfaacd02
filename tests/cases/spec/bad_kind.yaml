rows:
  - {name: a.x, block: a, bench: b, figure: x, unit: mS, kind: must, brief: "x", min: 1}
