# Power-down switch (powerdown)

The cell powerdown makes the switched rail VSW, which feeds the comparator (its VDDS) and the clock circuits of both bootstrapped switches. A long-channel lv PMOS header connects VSW to VDDA while PD is low, and an lv NMOS clamp pulls VSW to VSSA while PD is high. The clamp gives every wake-up the same discharged start and keeps header leakage from lifting the rail in power-down. It also makes a header that is held on visible. Without a clamp, a stand-in run of the design review (row 4) drew 34 nA with the header off and 49 nA with it held on at ff_hot, both far under the 200 nA row. With the clamp, a held-on header fights it, and the leakage bench fails both powerdown_current and block_pd_rail_v (doc/leakage.md). The header's gate is driven from PD through an rhigh resistor, so the header turns on slowly enough that the rail never steps up faster than the bootstrap devices tolerate. The clamp's gate is on PD directly. Every size comes from the powerdown part of build/sar10/sizing.json, which rovsar/netlist/templates/powerdown.spice.j2 reads.

## Ports

| pin | direction | function |
|---|---|---|
| PD | in | high powers the rail down |
| VSW | supply out | switched rail, VDDS of the comparator and VSW of both bootstraps |
| VDDA | supply | header source and n-well |
| VSSA | supply | clamp source, bulk, and the substrate terminal of the resistor |

## Circuit

| device | nodes | size | set by |
|---|---|---|---|
| MHEADER (sg13_lv_pmos) | VSW PDH VDDA VDDA | 82.0 / 0.5 um, ng=11 | rail drop at most 30 mV while the comparator decides, every corner |
| XRGATE (rhigh) | PD to PDH | 0.5 x 5.9 um: 12.8 kOhm at ff_hot, 28.2 kOhm at ss_cold | rail to 90% no sooner than 2 ns after PD falls, ff_hot |
| MCLAMP (sg13_lv_nmos) | VSW PD VSSA VSSA | 0.15 / 0.13 um | rail to VDDA/10 within 20 ns of PD, ss_cold |
| decoupling MIM | VSW to VSSA | none | the header alone holds the drop within its leakage allowance |

## Sizing

rovsar.sizing.powerdown sizes the cell after the comparator, because the rail's load and the comparator's supply current are its inputs.

- Header length. PMOS leakage falls with length, but the width needed for a given on-conductance grows with it. The tool measures the on-conductance per um against length at ss_cold (|Vgs| = VDDA, 5 mV across it) and takes the length with the least off-current at ff_hot per unit of that conductance. The curve is flat from 0.4 to 0.7 um and the least is at 0.5 um.

| L (um) | 0.13 | 0.3 | 0.4 | 0.5 | 0.7 | 1.0 | 2.0 |
|---|---|---|---|---|---|---|---|
| off-current over conductance (uV) | 10.86 | 2.70 | 2.53 | 2.50 | 2.56 | 2.67 | 2.99 |

- Fingers. The kit's lv models stop scaling with the width of a single finger above about 16 um. At ss_cold and L = 0.5 um a PMOS carried 308 uA at 8 um, 596 uA at 16 um, 632 uA at 32 um, and 2465 uA at 64 um in eight fingers. The header is therefore drawn in fingers of at most 8 um (ng=11), and its facts are those of one finger times the count.
- Rail drop. The tool runs the comparator over one conversion at each corner with an ideal VDDS, at the logic's timing (each decision at its common mode with a quarter-LSB input, CKC high for the decision's delay plus 0.2 ns, then the bit's t_settle), and records the supply current on a 5 ps grid. That current is filtered through the header's triode resistance against the rail's capacitance to quiet nodes, with each boost capacitor behind its MCHG starting the hold short of its charge by the droop of the last track. The header's own share of that capacitance comes from an AC run at 10 GHz of a ten-finger header in triode with its gate floating behind an inductor, as the gate resistor leaves it during a decision: 1.15 to 1.20 fF per um of width. The quarter of the on gate capacitance that the device facts give was 1.7 times that, and with the double-tail comparator, whose reset draws its spike as CKC falls, it put the prediction 22% under ngspice at ff_hot. The drop counts only inside the decisions, from rising CKC to falling CKC. The reset after each decision draws a spike of about 1 mA for tens of ps, while the comparator holds its nodes. The header is the narrowest on a 0.1 um grid that keeps the drop within 30 mV at every corner. A MIM decoupling capacitor (20 um squares) is added only when that header would leak more than 50 nA at ff_hot.
- Rise. The rail's load is measured on the netlists of both bootstraps and the comparator: a ramp on VSW as PD falls gives the charge that they take against rail voltage. The ramp runs at the pace of the predicted rise, because a boost capacitor follows a fast rail only partly (90 fC over the swing at a 5.3 ns ramp, 227 fC at 300 ns). The edge is integrated with the header's gate falling through the resistor against its Miller charge: overlap (measured in ngspice), the channel coupling two thirds to the source in saturation and half to each end in triode, and the model's threshold from ngspice (the triode fit of the device facts is no threshold near turn-on). The resistor is the shortest on a 0.1 um grid that keeps the rise at ff_hot at 2 ns or more. The header must also meet the 300 ns budget at ss_cold with the load of a 300 ns ramp, which it does by far.
- Emptying. The same integration with PD rising, the header's gate rising through the resistor and the clamp turning on at once. As the rail falls, each Cb clamp empties its boost capacitor faster than the rail, so MCHG carries current from the rail into it. That path only helps the clamp and is left out, so the emptying time is a bound from above.
- Power-down. The clamp holds the rail against the header's off-current, so the rail sits at that current times the clamp's triode resistance. Nothing else on the rail has a voltage across it with PD high.

The least rise of 2 ns comes from the bootstrap's stress bench, run on the bootstrap of build/sar10 as it stood before this work. With the rail ramped in 0.14 ns (the first design, without the gate resistor) the largest device voltage at ff_hot rose from 1.59 to 1.65 V (MQGND gate to drain), at 0.5 ns it was 1.60 V, and at 1 ns and longer it stayed at 1.59 V. The resistor also cuts the predicted peak current that the wake draws from VDDA at ff_hot from 2.3 mA in the first design to 0.20 mA.

## Figures

The sizes and predictions in this note come from the sizing of commit ad9c2e9 (the ready NAND of two stacks), as its build/sar10/sizing.json records them. The ngspice column comes from the functions of rovsar.checks.powerdown that tests/test_powerdown_ngspice.py calls, run by a short uncommitted script on that sizing's record and netlists, with one thread per ngspice run. The rise, emptying and leakage runs took 0.2 to 0.8 s each and each drop run 4 to 6 s. The pytest file itself was not run on this sizing.

| figure | prediction | ngspice | tolerance | bench |
|---|---|---|---|---|
| rail to 90% after PD falls, ss_cold | 5.36 ns | 4.82 ns (-10.2%) | 15% | powerdown_rise.sp |
| rail to 90% after PD falls, ff_hot | 2.00 ns | 1.78 ns (-11.1%) | 15% | powerdown_rise.sp |
| rail to VDDA/10 after PD rises, ss_cold | 14.37 ns (bound) | 13.47 ns | between half the bound and the bound | powerdown_empty.sp |
| header current in power-down, ff_hot | 20.86 nA | 20.37 nA (-2.4%) | 10% | powerdown_leakage.sp |
| rail in power-down, ff_hot | 62.8 uV | 62.5 uV (-0.6%) | 10% | powerdown_leakage.sp |
| largest drop inside a decision, ff_hot | 29.98 mV | 33.64 mV (+12.2%) | 15% | conversion deck of rovsar.sizing.powerdown |
| the same, tt | 22.12 mV | 24.07 mV (+8.8%) | not in the tests | same |
| the same, ss_cold | 12.51 mV | 14.88 mV (+18.9%) | not in the tests | same |

Every bench carries both bootstraps and the comparator as netlists on the rail, and the drop run feeds the comparator through the powerdown and bootstrap netlists with each P node starting at VDDA minus the droop. The rail in power-down sits at 1.0 uV at tt and 0.04 uV at ss_cold (record). At ff_hot ngspice puts the rise under the 2 ns floor by 0.22 ns, so the floor holds for the prediction only. The drop in ngspice at ff_hot, 33.64 mV, lies above the 30 mV that the header is sized to, because ngspice lies 12% above the prediction there. It is 0.9 mV under the 34.5 mV (30 mV and the 15% tolerance) that the test allows. Each comparison also runs with the prediction doubled and halved and must then fail, a missing or non-finite figure fails its check, and a copy of the netlist with the header's gate on VSSA must show a header current more than a thousand times its leakage and the rail above 0.1 V.

The wake wait follows from the predicted rise: t_wake is 5.36 ns plus twice the Cb precharge of 11.47 ns, rounded up to 29 ns, where the 300 ns budget gave 323 ns. bootstrap.wake.t_wake_ns carries it, with the budget kept as rail_rise_budget_ns.

The comparator draws 749 fC per conversion at tt at the logic's timing, against 1689 fC in its own record, whose runs hold CKC high for 12 ns per decision.

## Power-down leakage of the macro

rovsar.sizing.budget sums the record's devices at ff_hot into sizing.json budget.powerdown_leakage.

| block | count | each | total | share |
|---|---|---|---|---|
| drivers | 2 | 6.84 nA | 13.69 nA | 37% |
| bootstrap | 2 | 1.23 nA | 2.47 nA | 7% |
| comparator | 1 | 0 | 0 | 0 |
| power-down switch | 1 | 20.86 nA | 20.86 nA | 56% |
| macro | | | 37.01 nA | against 200 nA |

The comparator's leakage is zero because with PD high the clamp holds VDDS at VSSA and the logic holds CKC low, so every node of the cell sits at VSSA and no device has a voltage across it. The logic's own leakage is not counted.

## Not run here

- The cell has no layout. The header's shared drains in eleven fingers will carry less junction capacitance than the single-finger facts that the tool uses.
- The drop is held against ngspice at ff_hot only in the tests, and with an ideal CKC rather than the logic. The drop's effect on the comparator's offset and delay has not been simulated.
- The crossings of process, supply and passives have not been run.
