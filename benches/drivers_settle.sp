* one bottom-plate net falling through its driver, top plate floating

* INCLUDE
{header}
.include {cdac}

* PARAMETERS
.param vref={vref_v}
.param vdda={vdda_v}
.param delay=1n
.param edge=20p                     $ the middle of the input edge is time zero of the settling
.param stop={stop_ns}n
.param step=5p
.csparam start='delay+edge/2'
.csparam stop=stop
.csparam step=step
.csparam top_error={top_error_v}
.options reltol=1e-5

* SOURCES
* HOLD holds the other nets at VREF, leaving out their return through their own pull-ups after the top plate moves.
VVREF VREF 0 'vref'
VHOLD HOLD 0 'vref'
VD D 0 pwl(0 0 'delay' 0 'delay+edge' 'vdda')

* DUT
XARRAY TOP {array_nets} VREF 0 cdac
XN {net} D 0 0 sg13_lv_nmos w={nmos_w_um}u l={nmos_l_um}u
XP {net} D VREF VREF sg13_lv_pmos w={pmos_w_um}u l={pmos_l_um}u

* extracted wiring from the spec, which the prediction counts as load
CTOPGROUND TOP 0 {top_ground_ff}f
CTOPNET TOP {net} {top_wiring_net_ff}f      $ the net's share of the top-plate wiring
CTOPREST TOP HOLD {top_wiring_rest_ff}f
CGROUND {net} 0 {net_ground_ff}f
CCOUPLING {net} HOLD {net_coupling_ff}f
RHOLD TOP 0 1e15                    $ DC path only

* CONTROL
.control
set numdgt=10
tran $&step $&stop 0 $&step
let top_final = v(top)[length(v(top)) - 1]
let top_left = v(top) - top_final
meas tran top_cross when top_left=$&top_error fall=last
let top_settle_ns = (top_cross - start) * 1e9
let top_step_v = v(top)[0] - top_final
print top_settle_ns top_step_v
.endc
.end
