* vref_tb-trimgrid: VREF at every trim code at several (temperature, supply) points ({kit}, {corner})
* The optimiser's bench: one deck per corner (the kit's models load once), a DC sweep of the code
* (0..15, bench-only sources drive the TRIM pins) at each point.
{lib}
.include {dut}
XV VDD 0 VREF {trim_pins} vref
VDD VDD 0 {vdd}
{trim_sources}
{nodeset}
{options}
.control
set wr_singlescale
{point_loop}
.endc
.end
