"""The VREF block: eight-transistor threshold-difference reference T1..T8."""
