mirror_1to20 output current ratio at the reference current
* reference current and ratio of the mirror_1to20 record
.param iref=0.25e-3
.csparam iref=0.25e-3
.csparam ratio=20

VDD VDD 0 {vdd}
VSS VSS 0 0
* reference current sunk into IBIAS from VDD
IREF VDD IBIAS {iref}
* output held at VDD by its own source
VOUT OUT 0 {vdd}
XDUT IBIAS OUT VDD VSS mirror_1to20

.control
set num_threads=1
op
let ratio_deviation_pct = (-i(vout) / (ratio * iref) - 1) * 100
let ratio_error_pct = abs(ratio_deviation_pct)
print ratio_error_pct
print ratio_deviation_pct
.endc
.end
