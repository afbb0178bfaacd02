rows: [
  - name: a
