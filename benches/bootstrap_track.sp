* bootstrapped switch in track: switch resistance and boosted gate at three inputs

* INCLUDE
{header}
.include {bootstrap}

* PARAMETERS
.param vdd={vdd_v}
.param delta=5m                 $ top plate held this far above the input; read 200 ns into track
.param hold=100n                $ Cb precharges from the rail

* SOURCES
VDDA VDDA 0 'vdd'
VSW VSW 0 'vdd'
VPD PD 0 0
VSAMPLE SAMPLE 0 pwl(0 0 'hold' 0 'hold+0.1n' 'vdd')
VIN0 VIN0 0 {vin0_v}
VIN1 VIN1 0 {vin1_v}
VIN2 VIN2 0 {vin2_v}
VTOP0 TOP0 0 '{vin0_v}+delta'
VTOP1 TOP1 0 '{vin1_v}+delta'
VTOP2 TOP2 0 '{vin2_v}+delta'

* DUT
X0 VIN0 TOP0 SAMPLE PD VSW VDDA 0 bootstrap
X1 VIN1 TOP1 SAMPLE PD VSW VDDA 0 bootstrap
X2 VIN2 TOP2 SAMPLE PD VSW VDDA 0 bootstrap

* CONTROL
.control
tran 0.1n 300n
let ron_0 = 5m / abs(i(vtop0)[length(time) - 1])
let ron_1 = 5m / abs(i(vtop1)[length(time) - 1])
let ron_2 = 5m / abs(i(vtop2)[length(time) - 1])
let boost_0 = v(x0.g)[length(time) - 1] - v(vin0)[length(time) - 1]
let boost_1 = v(x1.g)[length(time) - 1] - v(vin1)[length(time) - 1]
let boost_2 = v(x2.g)[length(time) - 1] - v(vin2)[length(time) - 1]
print ron_0 ron_1 ron_2 boost_0 boost_1 boost_2
.endc
.end
