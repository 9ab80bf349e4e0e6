* bootstrapped switch at the slow corner: Cb precharge from empty, Cb emptied in power-down, top-plate settling

* INCLUDE
{header}
.include {bootstrap}
.include {cdac}

* PARAMETERS
.param vdd={vdd_v}
.param error={error_v}          $ top plate within this of the input, one side
.param empty={precharge_error}  $ Cb within this share of VDDA counts as charged
.param sleep=60n                $ power-down of the first switch
.param track=40n                $ track of the other two, Cb precharged well before
.param edge=0.1n
.csparam vdd=vdd
.csparam error=error
.csparam empty=empty
.csparam sleep=sleep
.csparam track=track

* SOURCES
VDDA VDDA 0 'vdd'
VSW VSW 0 'vdd'
VSWPD VSWPD 0 pwl(0 'vdd' 'sleep' 'vdd' 'sleep+edge' 0)
VPD PD 0 pwl(0 0 'sleep' 0 'sleep+edge' 'vdd')
VNOPD NOPD 0 0
VHOLD HOLD 0 0
VSAMPLE SAMPLE 0 pwl(0 0 'track' 0 'track+edge' 'vdd')
VREF VREF 0 'vdd'
VZERO ZERO 0 0

* DUT
X1 ZERO TOP1 HOLD PD VSWPD VDDA 0 bootstrap
CTOP1 TOP1 0 1p
X2 VREF TOP2 SAMPLE NOPD VSW VDDA 0 bootstrap
XARRAY2 TOP2 {bottom_plates} 0 cdac
X3 ZERO TOP3 SAMPLE NOPD VSW VDDA 0 bootstrap
XARRAY3 TOP3 {bottom_plates} 0 cdac
.ic v(top2)=0 v(top3)='vdd'

* CONTROL
.control
tran 0.02n 100n uic
let cb = v(x1.p) - v(x1.q)
let full = (1 - empty) * vdd
let tenth = 0.1 * vdd
let near = vdd - error
meas tran charged when cb=$&full rise=1
meas tran emptied when cb=$&tenth fall=1
meas tran up when v(top2)=$&near cross=last
meas tran down when v(top3)=$&error cross=last
let precharge_ns = charged * 1e9
let pd_discharge_ns = (emptied - sleep) * 1e9
let settle_up_ns = (up - track) * 1e9
let settle_down_ns = (down - track) * 1e9
print precharge_ns pd_discharge_ns settle_up_ns settle_down_ns
.endc
.end
