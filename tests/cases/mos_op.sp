* one lv mos at a fixed bias, drain current
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp_c}

* BIAS
VD d 0 {vd}
VG g 0 {vg}
VS s 0 {vs}
VB b 0 {vb}

* DUT
XM1 d g s b {model} w={w_um}u l={l_um}u

* CONTROL
.control
op
let drain_a = abs(i(vd))
echo drain_a = $&drain_a
.endc
.end
