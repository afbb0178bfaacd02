rows:
  - {name: a.x, block: a, bench: b, figure: x, unit: mS, kind: binding, brief: "x", min: 1, revised: {figure: 0.5}}
