* cdac bottom-plate weights at the floating top plate

* INCLUDE
.lib {models}/cornerCAP.lib cap_typ
.include {netlist}

* PARAMETERS
* With the 55 mOhm in series with every MIM, ngspice lets the floating TOP drift by about
* 1e-5 of its voltage per 100 ns, so the slots are kept short.
.param vref={vref_v}
.param slot=1n                  $ one net steps at the start of each slot
.param rise=0.1n                $ the array settles in under 1 ps
.param nets=14                  $ B8_0 to B0 and VREF
.param steps_per_slot=10        $ fixed step count, 150 in all
.csparam slot=slot
.csparam nets=nets
.csparam steps_per_slot=steps_per_slot

* SOURCES
VB8_0 B8_0 0 pwl(0 0 '1*slot' 0 '1*slot+rise' 'vref')
VB8_1 B8_1 0 pwl(0 0 '2*slot' 0 '2*slot+rise' 'vref')
VB8_2 B8_2 0 pwl(0 0 '3*slot' 0 '3*slot+rise' 'vref')
VB8_3 B8_3 0 pwl(0 0 '4*slot' 0 '4*slot+rise' 'vref')
VB7_0 B7_0 0 pwl(0 0 '5*slot' 0 '5*slot+rise' 'vref')
VB7_1 B7_1 0 pwl(0 0 '6*slot' 0 '6*slot+rise' 'vref')
VB6 B6 0 pwl(0 0 '7*slot' 0 '7*slot+rise' 'vref')
VB5 B5 0 pwl(0 0 '8*slot' 0 '8*slot+rise' 'vref')
VB4 B4 0 pwl(0 0 '9*slot' 0 '9*slot+rise' 'vref')
VB3 B3 0 pwl(0 0 '10*slot' 0 '10*slot+rise' 'vref')
VB2 B2 0 pwl(0 0 '11*slot' 0 '11*slot+rise' 'vref')
VB1 B1 0 pwl(0 0 '12*slot' 0 '12*slot+rise' 'vref')
VB0 B0 0 pwl(0 0 '13*slot' 0 '13*slot+rise' 'vref')
VVREF VREF 0 pwl(0 0 '14*slot' 0 '14*slot+rise' 'vref')

* DUT
XDUT TOP B8_0 B8_1 B8_2 B8_3 B7_0 B7_1 B6 B5 B4 B3 B2 B1 B0 VREF 0 cdac
RHOLD TOP 0 1e15                $ DC path only, 1200 s with 1.2 pF at TOP against a 15 ns run

* CONTROL
.control
set numdgt=10
let step = slot / steps_per_slot
let stop = (nets + 1) * slot
tran $&step $&stop 0 $&step
linearize

* each step is read at the middle of the slots before and after it
let index = 1
foreach net B8_0 B8_1 B8_2 B8_3 B7_0 B7_1 B6 B5 B4 B3 B2 B1 B0 VREF
  let before = (index - 0.5) * steps_per_slot
  let after = (index + 0.5) * steps_per_slot
  let weight_$net = (v(top)[after] - v(top)[before]) / (v($net)[after] - v($net)[before])
  print weight_$net
  let index = index + 1
end
.endc
.end
