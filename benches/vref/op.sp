* vref_tb-op: operating point of the chain ({kit}, {corner}, {temp} C, VDD = {vdd} V)
* Node voltages, supply current and each transistor's own vth/vdsat/id from the kit model.
{lib}
.include {dut}
XV VDD 0 VREF {trim_pins} vref
{trim_sources}
{nodeset}
{options}
VDD VDD 0 {vdd}
.control
set wr_singlescale
set wr_vecnames
option temp={temp}
op
let i_vdd = -vdd#branch
{probe_lets}
wrdata op.txt v(VREF) v(xv.v2) v(xv.v3) v(xv.v4) i_vdd {probe_vecs}
.endc
.end
