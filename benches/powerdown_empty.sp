* power-down switch with both bootstraps and the comparator on the switched rail, power-down entry: PD rises and the clamp empties the switched rail

* INCLUDE
{header}
.include {powerdown}
.include {bootstrap}
.include {comparator}

* PARAMETERS
.param vdd={vdd_v}
.param edge_at=0.5n
.param edge=10p                 $ PD edge, far shorter than the empty
.param stop={stop_ns}n
.csparam vdd=vdd
.csparam edge_at=edge_at
.csparam edge=edge
.csparam stop=stop

* SOURCES
VDDA VDDA 0 'vdd'
VPD PD 0 pwl(0 0 'edge_at' 0 'edge_at+edge' 'vdd')
VIN VIN 0 'vdd/2'
VSAMPLE SAMPLE 0 0
VCKC CKC 0 0
VCM CM 0 'vdd/2'
CTOP1 TOP1 0 1p
CTOP2 TOP2 0 1p

* DUT
XPD PD VSW VDDA 0 powerdown
XB1 VIN TOP1 SAMPLE PD VSW VDDA 0 bootstrap
XB2 VIN TOP2 SAMPLE PD VSW VDDA 0 bootstrap
XCMP CM CM CKC OUTP OUTN RDY VSW 0 comparator

* CONTROL
.control
tran {step_ps}p $&stop
let level = {empty_to} * vdd
meas tran crossed when v(vsw)=$&level fall=1
let empty_ns = (crossed - edge_at - edge / 2) * 1e9
print empty_ns
.endc
.end
