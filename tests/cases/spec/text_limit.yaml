rows:
  - {name: a.x, block: a, bench: b, figure: x, unit: mS, kind: binding, brief: "x", min: "six"}
