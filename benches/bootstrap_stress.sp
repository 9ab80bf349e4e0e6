* bootstrapped switch on one cdac side: device voltages through wake, three tracks and power-down

* INCLUDE
{header}
.include {bootstrap}
.include {cdac}

* PARAMETERS
.param vdd={vdd_v}
.param wake=50n                 $ power-down ends
.param rail={rail_ns}n          $ switched rail ramps up over this
.param twake={t_wake_ns}n       $ SAMPLE held low after wake
.param track={t_track_ns}n
.param hold=100n
.param t1='wake+twake'          $ first track, input at VREF, from an empty Cb and a discharged top plate
.param t2='t1+track+hold'       $ second track, input at 0
.param t3='t2+track+hold'       $ third track, input at VREF again
.param sleep='t3+track+hold'    $ power-down entry
.param edge=0.1n                $ logic edges
.param slew=10n                 $ input steps
.param stop='sleep+2*rail'
.csparam stop=stop

* SOURCES
VDDA VDDA 0 'vdd'
VREF VREF 0 'vdd'
VSW VSW 0 pwl(0 0 'wake' 0 'wake+rail' 'vdd' 'sleep' 'vdd' 'sleep+rail' 0)
VPD PD 0 pwl(0 'vdd' 'wake' 'vdd' 'wake+edge' 0 'sleep' 0 'sleep+edge' 'vdd')
VSAMPLE SAMPLE 0 pwl(0 0 't1' 0 't1+edge' 'vdd' 't1+track' 'vdd' 't1+track+edge' 0
+ 't2' 0 't2+edge' 'vdd' 't2+track' 'vdd' 't2+track+edge' 0
+ 't3' 0 't3+edge' 'vdd' 't3+track' 'vdd' 't3+track+edge' 0)
VIN VIN 0 pwl(0 'vdd' 't2-hold/2' 'vdd' 't2-hold/2+slew' 0 't3-hold/2' 0 't3-hold/2+slew' 'vdd')

* DUT
X1 VIN TOP SAMPLE PD VSW VDDA 0 bootstrap
XARRAY TOP {bottom_plates} 0 cdac
.ic v(top)=0

* CONTROL
.control
tran 0.05n $&stop uic
{measures}
.endc
.end
