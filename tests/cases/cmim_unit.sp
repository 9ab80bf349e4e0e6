* one cap_cmim unit, charge per volt at 1 MHz
.lib {models}/cornerCAP.lib {corner}
XC1 top 0 cap_cmim w={w_um}u l={l_um}u
V1 top 0 dc 0 ac 1
.ac lin 1 1meg 1meg
.control
run
let unit_c = abs(imag(i(v1))) / (2 * pi * 1e6)
echo unit_c_f = $&unit_c
.endc
.end
