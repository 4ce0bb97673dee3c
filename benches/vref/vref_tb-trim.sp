* vref_tb-trim: VREF at every trim code ({kit}, {corner}, {temp} C, VDD = {vdd} V)
* A DC sweep of the code (0..15) drives the four TRIM pins through bench-only sources (bit k of
* the code, at 0 or VDD): each code's solution starts from the previous one.
{lib}
.include {dut}
XV VDD 0 VREF {trim_pins} vref
VDD VDD 0 {vdd}
{trim_sources}
{nodeset}
{options}
.control
set wr_singlescale
option temp={temp}
dc VCODE 0 {last_code} 1
let iq = -i(VDD)
wrdata out.txt v(VREF) iq
.endc
.end
