* vref_tb-mc: fixed-seed Monte Carlo with local mismatch ({kit}, {corner}, {temp} C, VDD = {vdd} V)
* Every sample is read at every trim code (a DC sweep of the code: the sample's mismatch is kept
* while the code changes), so the code a tester would pick can be chosen per sample.
* out.txt: code, VREF, supply current; 16 rows per sample, samples in order.
{lib}
.include {dut}
XV VDD 0 VREF {trim_pins} vref
VDD VDD 0 {vdd}
{trim_sources}
{nodeset}
{options}
.control
set wr_singlescale
set appendwrite
setseed {seed}
let s = 0
while s < {samples}
  mc_source
  option temp={temp}
  dc VCODE 0 {last_code} 1
  let iq = -i(VDD)
  wrdata out.txt v(VREF) iq
  destroy all
  let s = s + 1
end
.endc
.end
