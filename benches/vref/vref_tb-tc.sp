* vref_tb-tc: VREF against temperature at each supply, default trim code ({kit}, {corner})
* TC by the box method: (max - min) / (VREF at the reference temperature x span). Bounds from spec/vref.yaml.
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
foreach v {supplies}
  alter VDD dc = $v
  dc temp {temp_min} {temp_max} {temp_step}
  let i_vdd = -i(VDD)
  wrdata tc_v{{$v}}.txt v(VREF) i_vdd
  destroy all
end
.endc
.end
