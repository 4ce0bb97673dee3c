# a spec row without a limit for one kit: must be refused with a message naming the row
block: vref
conditions: {}
rows:
  - id: tc
    name: Temperature coefficient
    unit: ppm/C
    kind: max
    brief: 150
    kits:
      sky130: {limit: 150}
