# Power-down leakage bench (leakage)

The leakage bench holds the sar10 macro in power-down and reads what it draws from its supply and reference pins. It is a signoff command bench: benches/leakage.py runs one operating point, and rovsar/checks/leakage.py writes the deck and turns the printed values into figures. Signoff supplies the models, the temperature and the netlist of every cell.

## Testbench

The deck instantiates the sar10 schematic as XDUT with every input held by a source, as the logic holds them with PD high.

| pin | source |
|---|---|
| VDDA | VDDA of the corner |
| VREF | its own source, at the value of VDDA |
| PD | VDDA |
| SAMPLE, CKC, DP8 to DP0, DN8 to DN0 | 0 V |
| VINP, VINN | VREF/2 |
| VSSA | ground |

The analysis is an `op` with abstol at 1e-15 A, so that the picoampere currents of ss_cold are resolved. The current of each pin is taken from its source with the sign turned, so that a drawn current is positive, and a current of more than 1 pA flowing into a pin fails the run.

A run whose operating point falls back to ngspice's transient operating point also fails. That fallback stops at the end of its ramp while the floating top plates and boost capacitors are still moving. A first version of the deck (abstol 1e-16, vntol 1e-12, reltol 1e-6), on the record before commit 4465c13, did not converge at ff_hot, and the fallback gave 28.16 nA. With vntol 1e-9 and reltol 1e-5 it gave 273 nA, of which 181 nA came from VDDA. The direct solution of that record gave 26.96 nA. With the header held on (see below) Newton needs more than the default 100 iterations at tt. In the `.ci/run` of commit ad9c2e9, with the 82.0 um header, the direct operating point at tt fell back and the restart below did not converge within 1000 iterations either, so the bench failed at tt. The deck therefore sets itl1 to 5000 (rovsar/checks/leakage.py).

The comparator's nodes and the pair's n-well float in power-down, held only by leakage, so the direct solution can fail from ngspice's own starting point. When the first run falls back, benches/leakage.py runs the deck again with 10 TOhm from every node to ground (`rshunt=1e13`) and `print all`. rovsar/checks/leakage.py writes every node voltage of that run as a `.nodeset` line of a third run without the shunt, and the figures come from that run. Only a fallback in the third run fails the bench. With itl1 at 5000 the direct run converged at every corner in the `.ci/run` of commit 461173f, in the bench and in both fault entries below, and no corner's folder holds a restart run.

## Figures

| figure | meaning | row |
|---|---|---|
| powerdown_current_na | current drawn from VDDA and VREF together | powerdown_current, at most 200 nA |
| vdda_na | current drawn from VDDA | none |
| vref_na | current drawn from VREF | none |
| pd_rail_v | switched rail xdut.vsw | block_pd_rail_v, at most 0.1 V |
| op_seconds | wall time of the script | none |

The figures below come from the clean `.ci/run` of commit 461173f, in a clone under a folder named with capitals, with HOME empty and pinned to two cores (build/signoff/sar10/spec/leakage/CORNER/command.log).

| corner | powerdown_current_na | vdda_na | vref_na | pd_rail_v |
|---|---|---|---|---|
| tt | 0.42382 | 0.30950 | 0.11431 | 1.04e-6 |
| ss_cold | 0.0054529 | 0.0017956 | 0.0036572 | 3.47e-8 |
| ff_hot | 36.810 | 22.964 | 13.846 | 6.25e-5 |

Both rows are met at every corner on the schematic. The direct operating point converged at every corner, so no run needed the restart. The script took 4.0 s (tt), 0.9 s (ss_cold) and 0.7 s (ff_hot), and each corner 8.1, 1.5 and 1.3 s from signoff's command line to the last line of its log. The three corners ran one after the other in 11.1 s, while signoff ran the sampling bench at ff_hot beside them.

## Against the budget

The sizing tool sums the leakage of the record's devices at ff_hot into build/sar10/sizing.json (budget.powerdown_leakage, 37.01 nA). tests/test_leakage_bench.py runs the bench at ff_hot through signoff and holds the total within a factor of 1.2 of the budget either way, so that a budget off by a factor of 2 in either direction fails.

| pin | budget | bench | difference |
|---|---|---|---|
| VDDA (header 20.86 nA, two bootstraps 2.47 nA) | 23.33 nA | 22.96 nA | -1.6% |
| VREF (two driver sides) | 13.69 nA | 13.85 nA | +1.2% |
| total | 37.01 nA | 36.81 nA | -0.6% |

The budget and the bench agree within 0.6% on the total. The header (82.0 um) now draws more than half of the budget. We did not trace the per-pin differences of 1.2 to 1.6% to single devices.

The budget rests on the kit's off-current curves, which rovsar.sizing.kit_facts measures against length at every corner. NMOS leakage rises with length in this kit (doc/bootstrap.md), so every NMOS keeps the least leaky length of its curve, 0.13 um, and only PMOS take long channels, as the header does (doc/powerdown.md). In a stand-in run of the design review (row 7), drivers drawn at L = 1 um drew 203 nA at ff_hot. tests/test_kit_facts.py holds one point of each curve (W = 1 um, L = 0.5 um, ff_hot) against a hand-run operating point within 10%. The budgets of the drivers and the bootstrap are held against ngspice within 10% in tests/test_drivers_ngspice.py and tests/test_bootstrap_ngspice.py (doc/drivers.md, doc/bootstrap.md).

## Header held on

tests/faults/powerdown_gate_opened.patch ties the header's gate to VSSA in rovsar/netlist/templates/powerdown.spice.j2. The header then fights the clamp and the rail rises close to VDDA. In the same `.ci/run` of commit 461173f, each of the two fault entries below applied the patch in a copy of the project, ran `make views` (1 s and 2 s) and then the leakage bench at every corner with `-j 1` (5 s each). Both printed these figures:

| corner | powerdown_current_na | vdda_na | vref_na | pd_rail_v |
|---|---|---|---|---|
| tt | 170921 | 170921 | 0.114315 | 1.18431 |
| ss_cold | 99561 | 99561 | 0.0036572 | 1.07092 |
| ff_hot | 237924 | 237910 | 13.8463 | 1.29888 |

Both rows fail at every corner, by a factor of about 500 to 1200 on the current and 11 to 13 on the rail. At tt the direct operating point converged in both entries after ngspice's gmin stepping, so neither entry took the restart.

signoff/sar10.toml runs the patch as two fault entries, powerdown_gate_opened_current against powerdown_current and powerdown_gate_opened_rail against block_pd_rail_v.

## Not run here

- The macro has no layout yet, so the bench has run on the schematic only.
- The logic's own leakage is not counted. It is drawn from the digital supply.
- The current of VINP and VINN is not counted, because they are no supply pins.
- The crossings of process, supply and passives have not been run.
