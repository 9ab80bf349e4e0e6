# Bootstrapped switch (bootstrap)

The cell bootstrap is the sampling switch of one input. It is the classic bootstrapped NMOS switch: in hold the boost capacitor Cb is charged to the switched rail VSW while the switch gate sits at VSSA, and in track Cb is put between the input and the switch gate, so the gate rides at VIN plus nearly VDDA and the switch resistance barely moves with the input (Design of a 10-bit Asynchronous SAR ADC with Monotonic Switching, section 3.2.3). Every size comes from the bootstrap part of build/sar10/sizing.json, which rovsar/netlist/templates/bootstrap.spice.j2 reads.

The sizes and predictions below come from `make build` in a clean clone of commit 12053dd. Its sizing.json is the same bytes as the record of commit 7b592ea and of the `.ci/run` of commit f58c50e that doc/flow_times.md records. The ngspice figures are the runs of rovsar.checks.bootstrap that tests/test_bootstrap_ngspice.py makes, on that record, made by a short uncommitted script with the same calls (run_track at every corner, run_timing at ss_cold, run_leakage and run_stress at ff_hot), which printed each figure.

## Ports

| pin | direction | function |
|---|---|---|
| VIN | analog in | input, the switch's source |
| TOP | analog out | top plate of the array, the switch's drain |
| SAMPLE | in | high tracks |
| PD | in | high powers the switch down and empties Cb |
| VSW | supply | switched rail; charges Cb |
| VDDA | supply | cascode gates, the SAMPLE inverter, the lift of the Cb clamp |
| VSSA | supply | ground and the bulk of every NMOS; the switch's bulk is the substrate |

## Circuit

| device | nodes (d g s b) | job |
|---|---|---|
| MS | TOP G VIN VSSA | sampling switch |
| XRRISE (rhigh) | GF to G | gate-rise control: only the switch gate sits behind it |
| XCB (cap_cmim) | P, Q | boost capacitor, top plate on P |
| MCHG | P GF VSW P | charges Cb from VSW in hold |
| MPG | GF N P P | connects Cb to the fast gate GF in track |
| MQIN, MQGND | Q to VIN, Q to VSSA | bottom of Cb at VIN in track, at VSSA in hold |
| MNQ, MKICK, MNUP | node N | gate of MPG: at Q in track, at VSW in hold |
| MINVP, MINVN | SB | SAMPLE inverted, on VDDA so that the clamps also hold in power-down |
| MGCS, MGDS, MLS | G to VSSA through XS | cascoded clamp of the switch gate; MLS lifts XS to min(VSW, G - Vth) in track |
| MGCF, MGDF, MLF | GF to VSSA through XF | the same for the fast gate |
| MPC, MPD, MYL | P to VSSA through Y | cascoded Cb clamp, on in power-down; MYL lifts Y to VDDA otherwise |

Only the switch gate G sits behind the rise resistor. The loop node GF, which drives MQIN, MNQ and the gate of MCHG, rises at once, so MCHG is off before Cb is lifted above VSW and no charge flows back into the rail while the switch gate is still rising.

The gate clamps are cascoded with their gates at VDDA. At ff_hot with VIN = 1.32 V the boosted gate reaches 2.51 V, which a single lv clamp would see in every track (the design review, row 8). The middle nodes of the gate clamps are lifted by an NMOS whose gate is the node it protects, so each middle node stays a threshold below its own gate. A PMOS lift to VSW, tried first, fed charge from VSW into G through the cascode during the rise. In a design run it raised the boost by 5% at VIN = 0 in a way that depended on the race between the lift and the loop. The lift is drawn 1 um long. At the kit's shortest length it held its middle node up against the clamp's pull-down at the sampling edge, because its own gate is the node that the clamp must empty, and in the convert bench of the whole macro at tt the switch gate was still at 2.1 V when the first decision came, 1 ns after SAMPLE fell. The MSB step was then lost to VIN, and the codes of tests/test_convert_bench.py missed by up to 5 LSB. At ss_cold with VIN at VDDA the two held the gate at 1.88 V for good. With the long lift the gate falls below half the NMOS threshold in 0.75 ns at ss_cold, and `rovsar size` measures that time at every corner and sets the logic's hold gap from it (doc/sar10.md).

## Sizing

rovsar.sizing.kit_facts measures the lv devices in ngspice at every corner of the spec: the off-current per um against length (0.13 to 2 um), and, at the chosen lengths and over widths from 0.15 to 16 um, the triode conductance at 25 bias points (fitted to beta Vov/(1 + theta Vov) with Vth = Vth0 + gamma (sqrt(phi + Vsb) - sqrt(phi)), within 8%), the saturation current, the gate capacitance on and off, the junction capacitance and the off-current. The conductance per um at 0.15 um is 1.6 times that at 1 um in this kit, and the leakage per um 1.9 times, so every figure is taken at the device's own width (doc/drivers.md gives what scaling from 1 um cost). tests/test_kit_facts.py holds the triode conductance and the saturation current of an NMOS at W = 4 um against hand-run operating points within 10%. NMOS leakage rises with length here (1.9 nA/um at 0.13 um, 13 nA/um at 0.5 um at ff_hot), so every device keeps 0.13 um.

- Boost. The charge that Cb and every capacitance on P, GF and G hold in hold is shared in track. Each capacitance is counted with the potential of its other end in hold and in track, so the gate in track is a line in VIN: 1.116 V - 0.062 VIN above the input at tt. The plan's form VIN + VDDA Cb/(Cb + Cg) is its value at VIN = 0 with every load to ground; a switch gate that swings from off to on holds the mean of its off and on capacitance.
- Ron(VIN) is the fitted triode resistance at the boost of that input, with the source at VIN and the bulk at VSSA.
- Gate rise (R2.3). At the start of a track after a sample at 0 and an input at VREF, the top plate lags the gate, which rises to about 2.5 V at ff_hot (the design review, R2.3). The tool integrates the top plate through the switch (a triode slope near Vds = 0, the saturation current beyond) while the gate rises as 1 - exp(-t/tau), and takes the shortest tau that keeps the gate within VDDA - 0.05 V of the top plate at ff_hot. The rhigh length follows from tau and the gate capacitance, with the switch gate at its off value, because the switch passes through saturation while the top plate lags.
- Settling. The same integration at ss_cold, for full steps up and down, gives the time to LSB/8 per side.
- Loop devices. MQIN and MPG carry the current that charges the switch gate through the resistor with at most 0.05 V across them at every corner. The clamps discharge G and GF with a time constant under 0.2 ns at ss_cold.
- Search. Switch width against Cb, with Cb given as a ratio to the switch's gate capacitance: optuna's TPE sampler, seed 1, 120 trials, least area of the Cb MIM and the resistor, subject to droop at most 0.15 at every corner, the steady boost at most VDDA - 0.05 V at ff_hot, t_track at least 1.5 times the settling, and the Ron-variation SFDR at least the sampling row plus 10 dB. sizing.json keeps every trial. On the grids Cb then grows in 5 nm steps until the droop holds again.
- Wake and power-down. t_wake is the predicted rise of the switched rail (doc/powerdown.md) plus twice the precharge of an empty Cb to 1% of VDDA at ss_cold, rounded up to a whole ns. In power-down the clamp MPC, MPD and MCHG (whose source is then Cb and whose gate is at VSSA) empty Cb (R3.5). Leakage is budgeted device by device at ff_hot from the net levels in power-down.

## Sizes

| quantity | value | set by |
|---|---|---|
| switch MS | 2.45 / 0.13 um | search (trial 110 of 120; 39 trials feasible) |
| Cb | 10.53 um square, 168.0 fF at tt | search and the droop |
| rise resistor | rhigh 0.5 x 44.70 um: 95 kOhm at ff_hot, 145 at tt, 211 at ss_cold | 1.27 V at ff_hot |
| MQIN, MPG | 0.66 and 0.93 um | 0.05 V while the gate charges |
| every other device | 0.15 um wide; MLS and MLF 1 um long, the rest 0.13 um | minimum; the clamps meet 0.2 ns with it |
| area of Cb and resistor | 133.2 um2 | objective |

| corner | Cg on P, GF, G | boost at VIN = 0 / VREF | droop | rise tau | Ron at 0 / VREF/2 / VREF |
|---|---|---|---|---|---|
| tt | 14.4 fF | 1.116 / 1.041 V | 0.132 | 1.01 ns | 300 / 376 / 477 Ohm |
| ss_cold | 14.2 fF | 1.012 / 0.951 V | 0.120 | 1.45 ns | 376 / 508 / 701 Ohm |
| ff_hot | 14.6 fF | 1.217 / 1.125 V | 0.148 | 0.67 ns | 293 / 341 / 403 Ohm |

The top plate carries 1310 fF at tt (512 units, the extracted wiring of doc/cdac.md and the switch's drain). The settling to LSB/8 takes 10.5 ns at ss_cold against a track of 250 ns. The Ron-variation SFDR is 110 dB at ss_cold and higher at the other corners: at 48 kHz the first-order lag of a 1 ns time constant is far below the row, and it leaves out charge injection and the mismatch between the sides, which the sampling bench will hold. t_wake is 28 ns, the precharge 11.5 ns, the recharge after a track 4.2 ns and the emptying to VDDA/10 in power-down 6.9 ns. The leakage from VDDA in power-down is 1.23 nA (MINVN 0.53 nA and MYL 0.71 nA).

## Checks against ngspice

| check | bench | tolerance | result |
|---|---|---|---|
| Ron over VIN in track | bootstrap_track.sp, every corner | 15% | within 1.5% (ss_cold at VREF/2: 501 against 508 Ohm) |
| gate minus VIN in track | same runs | 10% | within 0.5% |
| Cb precharge from empty | bootstrap_timing.sp, ss_cold | 25% | 13.12 against 11.47 ns (+14%) |
| Cb emptied in power-down | same run | 25% | 7.93 against 6.91 ns (+15%) |
| top-plate settling | same run, cdac schematic | 25% | 9.87 ns (the step down) against 10.52 ns (-6%) |
| gate over top plate | bootstrap_stress.sp, ff_hot | 0.05 V of the prediction, at most VDDA | 1.284 against 1.270 V |
| the same without the rise resistor | same bench, resistor shorted | must overstress | 2.124 V from gate to top plate |
| device voltages | same bench | 1.32 V | missed: 1.816 V (listed) |
| power-down leakage | bootstrap_leakage.sp, ff_hot | 10% | 1.30 against 1.23 nA (+5%) |
| fault ron_without_vin | tests/faults/bootstrap_ron_without_vin.patch, `make ron` | must fail | the Ron test fails at every corner |

Each comparison also runs with the prediction doubled or halved and must then fail, and a missing, non-finite or negative figure from ngspice fails its check. The two wake rows are test_wake_figures_against_ngspice, the two gate rows test_gate_rise_holds_the_top_plate and test_without_the_gate_rise_control_the_switch_is_overstressed, and the device voltages test_device_voltages, all in tests/test_bootstrap_ngspice.py.

## Device voltages

The stress run takes the switch and one cdac side at ff_hot through a wake from an empty Cb and discharged top plates into a track at VREF, a track at 0, a track at VREF again, and power-down. The switch's gate-to-bulk voltage, 2.45 V, is printed apart (R3.3): its bulk is the substrate, its channel is inverted at VIN, and the oxide sees only Vgs. test_gate_to_bulk_is_apart_and_inherent keeps it out of the largest device voltage.

| device | largest | when |
|---|---|---|
| MGCS (Vds), MLS (Vgs) | 1.816 V | hold edge after a track at VREF |
| MGCF (Vds), MLF (Vgs) | 1.750 V | same |
| MGDF (Vgd, Vds) | 1.71 V | same |
| MKICK, MQIN, MQGND, MNQ, MNUP, MGDS | 1.42 to 1.57 V | start of track: Q dips below VSSA |
| MPD, MINVN, MINVP, MS and the rest | 1.32 to 1.34 V | logic edges and the top plate |

These are the figures of tests/test_bootstrap_ngspice.py::test_device_voltages with the lifts at 1 um (see above). With the lifts at the shortest length the first two rows were 1.586 and 1.500 V, but the switch then did not turn off at the sampling edge in time, or at all at ss_cold with VIN at VDDA.

The first two rows come from the clamp itself. A cascode with its gate at VDDA conducts only while its source is below VDDA - Vth, so when it starts to discharge a gate at VIN + 0.93 VDDA it carries a large part of that gate from drain to source, 1.82 V at ff_hot now that the middle node is pulled down at once. Both lifts that were tried at the shortest length gave 1.56 to 1.59 V. To stay under VDDA the gate must first come down with the bottom of Cb, or the cascode gate must itself be boosted. The third row is the bottom of Cb floating between the release of MQGND and the turn-on of MQIN: the charge drawn by the fast gate pulls the floating pair below VSSA. An asymmetric SAMPLE inverter that held MQGND until the fast gate had risen brought that row to 1.42 V but added 1.53 V on its own stack, so it was not kept. The last row is tens of mV of overshoot on nodes that switch between the rails; a bound equal to VDDA leaves no room for it. The row stays in signoff/pending as rovsar:miss:bootstrap_device_voltages with the figure reached.

## Clamp study

For the stress row we tried nine changes of the gate discharge and of the Cb bottom in a copy of the project at commit da5af04, each run through benches/bootstrap_stress.sp at ff_hot on the record of that build (MS 2.45 / 0.13 um, Cb 10.53 um square, the sizes of the table above). The study's scripts ran in that copy only and are not committed; the figures are the largest device voltage of each run.

| # | change | largest | what limited it |
|---|---|---|---|
| 0 | the design | 1.816 V, MGCS ds and MLS gs | the clamp pulls its middle node to 0.44 V while G is still at 2.26 V |
| 1 | transmission gate (SAMPLE and SB) in place of MQIN | 1.752 V | hold edge unchanged; MPG 1.617 V at the first track |
| 2 | transmission gate in series with MQIN | 1.786 V | the clamps still pull their middle nodes down before G falls |
| 3 | NMOS diode across the rise resistor, so that G falls fast | 2.031 V | the diode carries GF - G during the rise |
| 4 | 2 with the lifts at 0.13 um and the GF clamp returned to Q | 1.582 V, MKICK | Q at -0.26 V at the start of a track with VIN = 0 |
| 5 | 4 with MLS 1.0 / 0.13 um and MGDS 1 um long | 1.544 V, MKICK | hold edges down to 1.329 V; gate-off 1.98 ns at ss_cold |
| 6 | 5 with a PMOS MKICK on SB, MNUP stacked, MPD returned to Q | 1.464 V, MPD | Y at VDDA while Q dips |
| 7 | 6 with MPD to VSSA, MLF 1.0 um, MPD 2 um long | 1.463 V, MQGND | power-down entry: MCHG empties Cb into the falling rail through MQGND |
| 8 | 7 with MQGND 1.0 um wide and a 2.0 um transmission gate | 1.427 V, MQIN | Q floats to -0.10 V before MQIN conducts with VIN = VDDA |
| 9 | 8 with a slow-falling inverter holding MQGND, NMOS 0.5, 1 and 2 um long | 1.448 to 1.599 V | the inverter's own overshoot |

The transmission gate that cuts Cb from VIN at the sampling edge lets Q, P and GF fall by VIN first, and a strong short lift keeps the middle node near G - Vth until G has come down, so the hold edge drops to overshoot alone. Variant 8 was not taken into the design: its gate-off at ss_cold grows from 0.75 to 2.11 ns (a hold gap of about 3.2 ns), its settling at ss_cold (13.4 ns up, 20.7 ns down) passes the 10.5 ns prediction, and its power-down leakage (1.67 nA) passes the 1.23 nA budget.

Three causes remain in every variant. A minimum inverter with the load of SB alone, run at ff_hot, overshoots VDDA by 17.1, 6.0, 1.75 and 0.56 mV for input edges of 0.1, 0.3, 1 and 3 ns, so every device between the rails reads above 1.32 V there, where the limit equals VDDA. Charging the gate at the start of a track draws its charge through the bottom of Cb from an input at 0 V, so Q dips below VSSA. And on power-down entry MCHG empties Cb into the falling rail through MQGND. benches/bootstrap_stress.sp starts with VDDA already up under uic, which alone gives 1.321 to 1.331 V in the first ns.

## Open

- rovsar:miss:bootstrap_device_voltages, above; the stress bench of the whole macro misses the same way (doc/stress.md).
- The cell has no layout. The wells of MCHG and MPG sit at P, and their capacitance to the substrate will add to the droop once drawn.
- The sampling distortion on the whole macro is in doc/sampling.md: the third harmonic sets 93 dB at ss_cold, and it stays when the input is frozen in each slot, so it is static (charge injection and feedthrough as the switch opens).
