# Spec rows the committed designs (designs/vref/<kit>/design.yaml) do not meet yet, in the short
# form that CI runs, with the figure measured when the row was listed. Issue 3 stays open while a
# row is here. tests/test_vref_signoff.py fails if a row fails that is not listed, or if a listed
# row passes (then it must be taken off this list). Limits are not touched: spec/vref.yaml holds them.
sky130:
  tc: "421 ppm/C at fs, 1.62 V (limit 200): the cross corners pull T7/T8 out of weak inversion (fs) and starve branch 4 (sf)"
  line_reg: "8.99 %/V at tt, -20 C (limit 3.5): the optimiser traded line regulation for TC"
  psrr_dc: "25.3 dB at fs (limit 28): follows from line regulation"
  vref_trimmed: "1.60 % (limit 1.5): the trim steps are too large"
  trim_step_max: "3.73 % at fs (limit 2.2): T7/T8 elements off their binary weights, T7 moderate at the high codes"
  startup: "VREF not settled 500 us after a 1 us ramp at tt, -20 C (limit 100 us): picoampere branch 4 charging T8's gate"
  mc_3sigma: "3.11 % (limit 3)"
  mc_3sigma_trimmed: "2.60 % (limit 1.5): quantisation of the too-large steps"
sg13g2:
  tc: "3066 ppm/C at mos_ff, 1.32 V (limit 3000)"
  line_reg: "38.2 %/V at mos_ss, 80 C (limit 30)"
  psrr_dc: "14.8 dB at mos_ss (limit 15)"
  trim_range: "26.5 % at mos_ss (limit 28)"
  trim_step_max: "5.27 % at mos_ff (limit 2.8): T7/T8 in strong inversion, steps grow with sqrt(K)"
