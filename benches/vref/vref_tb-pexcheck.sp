* vref_tb-pexcheck: VREF at the default trim code ({kit}, {corner}, {temp} C, VDD = {vdd} V), one
* operating point: the full extracted network against its reduction (guardref/layout/reduce.py).
* KLU: the full network has thousands of resistor nodes, where the default sparse solver took minutes.
{lib}
.include {dut}
XV VDD 0 VREF {trim_pins} vref
VDD VDD 0 {vdd}
{trim_sources}
{nodeset}
{options}
.option klu
.control
set wr_singlescale
option temp={temp}
op
wrdata out.txt v(VREF)
.endc
.end
