* switching energy of both array sides with their drivers, monotonic sequence

* INCLUDE
{header}
.include {cdac}
.include {drivers}

* PARAMETERS
.param vref={vref_v}
.param vdda={vdda_v}
.param track={track_ns}n            $ top plates on the inputs, every bottom plate reset to VREF
.param convert={convert_ns}n        $ release, then one t_settle wait per switched bit
.param period='track+convert'
.param conversions={conversions}
.param step=0.01n
.param max_step=0.2n                $ halving it moves the energy by 0.1%, 1n moves it by 1%
.csparam vref_v=vref                $ a vector named vref would be the node
.csparam track=track
.csparam period=period
.csparam conversions=conversions
.csparam step=step
.csparam max_step=max_step
.options reltol=1e-4

* SOURCES
* The sampling switches are bench-only ideal switches. The inputs, SAMPLE and the DP and DN
* inputs of the drivers are piecewise linear, one conversion per period, written by rovsar.
VVREF VREF 0 'vref'
{sources}
.model sampler sw(vt={switch_vt_v} vh=0.1 ron=10 roff=1e15)

* DUT
XP TOPP {p_nets} VREF 0 cdac
XN TOPN {n_nets} VREF 0 cdac
XDP {p_inputs} {p_nets} VREF 0 drivers
XDN {n_inputs} {n_nets} VREF 0 drivers
SP TOPP INP SAMPLE 0 sampler
SN TOPN INN SAMPLE 0 sampler

* CONTROL
.control
set numdgt=10
let stop = conversions * period
tran $&step $&stop 0 $&max_step

* VREF charge from each release to the end of its conversion; the resets in track are left out
let index = 0
let charge = 0
while index < conversions
  let start = index * period + track
  let end = (index + 1) * period
  meas tran window integ i(vvref) from=$&start to=$&end
  let charge = charge - window
  let index = index + 1
end
let energy_pj = charge * vref_v / conversions * 1e12
print energy_pj
print conversions
.endc
.end
