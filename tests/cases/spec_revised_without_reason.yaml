# a limit that differs from the brief without a written reason: must be refused
block: vref
conditions: {}
rows:
  - id: line_reg
    name: Line regulation
    unit: "%/V"
    kind: max
    brief: 2
    kits:
      sky130: {limit: 3}
      sg13g2: {limit: 2}
