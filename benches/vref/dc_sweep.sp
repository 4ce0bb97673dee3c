* vref_tb-dc: VREF, V2, V3, V4 and supply current against VDD, at each temperature
* ({kit}, {corner}); sweep bounds come from the spec file.
{lib}
.include {dut}
XV VDD 0 VREF vref
VDD VDD 0 {vdd}
.control
set wr_singlescale
set wr_vecnames
foreach t {temps}
  option temp=$t
  dc VDD {vdd_lo} {vdd_hi} {vdd_step}
  let i_vdd = -i(VDD)
  wrdata dc_t{{$t}}.txt v(VREF) v(xv.v2) v(xv.v3) v(xv.v4) i_vdd
  destroy all
end
.endc
.end
