* resistor into a capacitor driven by a trnoise source sized from .noise

* PARAMETERS
.param resistance={resistor_ohm}
.param capacitance={capacitor_f}
.param na={na_v}                    $ rms of each trnoise value
.param nt={nt_s}                    $ time between trnoise values
.param settle={settle_s}            $ start of the rms window, 20 RC after the capacitor starts at zero
.param stop={stop_s}
.csparam nt=nt
.csparam settle=settle
.csparam stop=stop

* ngspice 45 fills the Gaussian pool of trnoise from the process id at start-up, and neither
* .options seed nor set rndseed nor setseed reaches it, so every run draws other values.
* The seed below fixes trrandom only. The run is long enough to keep the check far from its tolerance.
.options seed={seed}

* SOURCES
VN IN 0 dc 0 trnoise('na' 'nt' 0 0)

* DUT
* ngspice adds no resistor noise to a transient, so RNOISE is the noiseless copy.
RNOISE IN OUT 'resistance'
CLOAD OUT 0 'capacitance'

* CONTROL
.control
set numdgt=10
save v(out)
tran $&nt $&stop 0 $&nt
meas tran rms_v rms v(out) from=$&settle to=$&stop
let points = length(time)
print rms_v points
.endc
.end
