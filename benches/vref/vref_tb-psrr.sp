* vref_tb-psrr: small-signal supply rejection at the nominal supply, default trim code ({kit}, {corner}, {temp} C)
* DC PSRR is read at the lowest frequency; the sweep shows where rejection falls off.
{lib}
.include {dut}
XV VDD 0 VREF {trim_pins} vref
VDD VDD 0 dc {vdd} ac 1
{trim_sources}
{nodeset}
{options}
.control
set wr_singlescale
set wr_vecnames
option temp={temp}
ac dec 5 {f_min} {f_max}
let psrr_db = -db(v(VREF))
wrdata psrr.txt psrr_db
.endc
.end
