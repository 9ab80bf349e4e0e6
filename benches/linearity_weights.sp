* sar10 linearity: bottom-plate weights of both cdac sides in one mismatch sample

* INCLUDE
.include {header}
.include {cdac}

* PARAMETERS
* Both sides share the bottom-plate sources, and each instance draws its own MIM mismatch.
.param vref={vref_v}
.param top_extra={top_extra_ff}f   $ switch junction and comparator gate on each top plate
.param slot=1n                     $ one net steps at the start of each slot
.param rise=0.1n
.param nets=14                     $ B8_0 to B0 and VREF
.param steps_per_slot=10           $ fixed step count, 150 in all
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
XP TOPP B8_0 B8_1 B8_2 B8_3 B7_0 B7_1 B6 B5 B4 B3 B2 B1 B0 VREF 0 cdac
XN TOPN B8_0 B8_1 B8_2 B8_3 B7_0 B7_1 B6 B5 B4 B3 B2 B1 B0 VREF 0 cdac
CEXTP TOPP 0 'top_extra'
CEXTN TOPN 0 'top_extra'
RHOLDP TOPP 0 1e15                 $ DC path only
RHOLDN TOPN 0 1e15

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
  let source = v($net)[after] - v($net)[before]
  let weight_p_$net = (v(topp)[after] - v(topp)[before]) / source
  let weight_n_$net = (v(topn)[after] - v(topn)[before]) / source
  print weight_p_$net weight_n_$net
  let index = index + 1
end
.endc
.end
