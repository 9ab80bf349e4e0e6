* drivers of one side in power-down: every input low, every net held at VREF by its PMOS

* INCLUDE
{header}
.include {drivers}

* PARAMETERS
.param vref={vref_v}
.csparam vref_v=vref

* SOURCES
VVREF VREF 0 'vref'

* DUT
XDRIVERS {inputs} {nets} VREF 0 drivers

* CONTROL
.control
set numdgt=10
op
let vref_current_na = -i(vvref) * 1e9
let net_drop_max_v = 0
foreach net {nets}
  let drop = abs(vref_v - v($net))
  if drop > net_drop_max_v
    let net_drop_max_v = drop
  end
end
print vref_current_na net_drop_max_v
.endc
.end
