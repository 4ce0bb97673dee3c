# a malformed limit (text where a number belongs)
block: vref
conditions: {}
rows:
  - id: iq
    name: Quiescent current
    unit: uA
    kind: max
    brief: 5
    kits:
      sky130: {limit: five}
      sg13g2: {limit: 5}
