* bootstrapped switch in power-down: current drawn from VDDA at an operating point

* INCLUDE
{header}
.include {bootstrap}

* SOURCES
VDDA VDDA 0 {vdd_v}
VSW VSW 0 0
VPD PD 0 {vdd_v}
VSAMPLE SAMPLE 0 0
VIN VIN 0 0
VTOP TOP 0 0

* DUT
X1 VIN TOP SAMPLE PD VSW VDDA 0 bootstrap

* CONTROL
.control
op
let vdda_current_na = -i(vdda) * 1e9
print vdda_current_na
.endc
.end
