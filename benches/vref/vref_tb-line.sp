* vref_tb-line: VREF and supply current against VDD at each temperature, default trim code ({kit}, {corner})
* Line regulation from the end points of the supply range; bounds from spec/vref.yaml.
{lib}
.include {dut}
XV VDD 0 VREF {trim_pins} vref
VDD VDD 0 {vdd}
{trim_sources}
{nodeset}
{options}
.control
set wr_singlescale
set wr_vecnames
foreach t {temps}
  option temp=$t
  dc VDD {vdd_lo} {vdd_hi} {vdd_step}
  let i_vdd = -i(VDD)
  wrdata line_t{{$t}}.txt v(VREF) i_vdd
  destroy all
end
.endc
.end
