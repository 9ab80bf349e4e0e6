* power-down switch in power-down with both bootstraps and the comparator on the switched rail, operating point

* INCLUDE
{header}
.include {powerdown}
.include {bootstrap}
.include {comparator}
.options abstol=1e-16 vntol=1e-12 reltol=1e-6

* SOURCES
* VHEAD feeds the header alone, so its current is the header's leakage
VDDA VDDA 0 {vdd_v}
VHEAD VHEAD 0 {vdd_v}
VPD PD 0 {vdd_v}
VZERO ZERO 0 0

* DUT
XPD PD VSW VHEAD 0 powerdown
XB1 ZERO ZERO ZERO PD VSW VDDA 0 bootstrap
XB2 ZERO ZERO ZERO PD VSW VDDA 0 bootstrap
XCMP ZERO ZERO ZERO OUTP OUTN RDY VSW 0 comparator

* CONTROL
.control
set numdgt=10
op
let header_na = -i(vhead) * 1e9
let rail_uv = v(vsw) * 1e6
print header_na rail_uv
.endc
.end
