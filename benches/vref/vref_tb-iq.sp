* vref_tb-iq: quiescent supply current at every supply and temperature of the spec, default trim code ({kit}, {corner})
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
  dc VDD {supplies_lo} {supplies_hi} {supplies_step}
  let i_vdd = -i(VDD)
  wrdata iq_t{{$t}}.txt i_vdd
  destroy all
end
.endc
.end
