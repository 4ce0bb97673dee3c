* vref_tb-startup: supply ramp from 0 to VDD in {ramp} s, no start-up circuit ({kit}, {corner}, {temp} C, default code)
* The trim pins follow the supply (a code bit at 1 is tied to VDD).
{lib}
.include {dut}
XV VDD 0 VREF {trim_pins} vref
VDD VDD 0 pwl(0 0 {ramp} {vdd})
{trim_sources}
{options}
.control
set wr_singlescale
set wr_vecnames
option temp={temp}
tran {tstep} {tstop} 0 {tmax}
wrdata startup.txt v(VDD) v(VREF)
.endc
.end
