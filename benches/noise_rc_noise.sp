* output noise of a resistor into a capacitor, .noise

* PARAMETERS
.param resistance={resistor_ohm}
.param capacitance={capacitor_f}
.param fstart=1                     $ density read here, far below the corner
.param fstop=1e12                   $ well above the corner, so the total is the whole kT/C
.csparam fstart=fstart
.csparam fstop=fstop

* SOURCES
VN IN 0 dc 0 ac 1

* DUT
RNOISE IN OUT 'resistance'
CLOAD OUT 0 'capacitance'

* CONTROL
.control
set numdgt=10
noise v(out) vn dec 20 $&fstart $&fstop
setplot noise1
let density = inoise_spectrum[0] * inoise_spectrum[0]
setplot noise2
let density_v2_hz = noise1.density
let total_v = onoise_total
print density_v2_hz total_v
.endc
.end
