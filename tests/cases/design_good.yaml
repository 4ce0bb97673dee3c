# a well-formed design (not a sized one): the trim arithmetic is checked on it
devices:
  T1: {w: 1, l: 8, ns: 2, m: 1}
  T2: {w: 1, l: 8, ns: 1, m: 1}
  T3: {w: 1, l: 8, ns: 1, m: 1}
  T4: {w: 1, l: 8, ns: 1, m: 1}
  T5: {w: 2, l: 2, ns: 1, m: 1}
  T6: {w: 2, l: 2, ns: 1, m: 1}
  T7: {w: 1, l: 2, ns: 3, m: 1}
  T8: {w: 1, l: 2, ns: 3, m: 10}
trim:
  switch: {w: 0.5, l: 2}
  bits:
    - {bit: 0, device: T8, mode: series, units: 1}
    - {bit: 1, device: T8, mode: parallel, units: 8}
    - {bit: 2, device: T7, mode: series, units: 7}
    - {bit: 3, device: T7, mode: parallel, units: 9}
