* one rhigh, resistance at 1 V across
.lib {models}/cornerRES.lib res_{passives}
.temp {temp_c}

V1 a 0 1
XR1 a 0 0 rhigh w={w_um}u l={l_um}u

.control
op
let r_ohm = 1 / abs(i(v1))
echo r_ohm = $&r_ohm
.endc
.end
