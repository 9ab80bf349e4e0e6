# Bottom-plate drivers (drivers)

The cell drivers holds the bottom-plate drivers of one cdac side. Every bottom-plate net has its own inverter between VREF and VSSA: an sg13_lv_nmos pull-down with source and bulk on VSSA, and an sg13_lv_pmos pull-up with source and bulk on VREF. A high input switches its net from VREF to VSSA. The four 64-unit nets of bit 8 share the input D8 and the two of bit 7 share D7, so each bit has one input. The logic drives the inputs with a VDDA swing, so an on device sees Vgs = VDDA. The fixed unit's net VREF has no driver.

Every size comes from the drivers part of build/sar10/sizing.json, which rovsar/netlist/templates/drivers.spice.j2 reads. The port list is built from the nets of the record.

The sizes below come from `python3 -m rovsar size specs/sar10.toml --build <scratch folder>`. The check results come from rovsar.checks.drivers and rovsar.checks.energy, which the tests call, run by hand on that build's record and netlists, and the three test files named under Checks pass. All of it was run on the working tree of the repository, not on a commit.

## Ports

| pin | direction | function |
|---|---|---|
| D8, D7, ..., D0 | in | high switches every net of that bit from VREF to VSSA |
| B8_0, B8_1, B8_2, B8_3 | out | bottom plates of bit 8, 64 units each |
| B7_0, B7_1 | out | bottom plates of bit 7, 64 units each |
| B6, B5, ..., B0 | out | bottom plates of bits 6 to 0 |
| VREF | supply | pull-up source and PMOS bulk |
| VSSA | supply | pull-down source and NMOS bulk |

## Sizing

rovsar.sizing.drivers sizes each net at the slow corner (ss_cold, VDDA = VREF = 1.08 V, MIM at wcs) and budgets the leakage at the fast corner (ff_hot, 1.32 V).

- The NMOS takes the length that is least leaky at ff_hot (devices.lengths_um, 0.13 um here), and the PMOS the shortest length (0.13 um).
- While a net falls, the top plate floats. The load is the net's MIM (its units at the wcs unit of 2.346 fF plus its share of the top-plate wiring, in proportion to units) in series with the rest of the top plate, including the 82.23 fF from TOP to ground. The net's wiring to ground and to its neighbours (held by their drivers) and the drain junctions of both devices are added.
- The net must fall until its remaining error, seen at the top plate through the series divider, is LSB/8 (a quarter LSB split over both sides, LSB = 2 VREF / 1024). The fall time comes from devices.discharge_ns with the NMOS at Vgs = VDDA. The device facts are measured in ngspice over a grid of widths, so a 0.15 um device is not scaled from a wide one. Facts measured at 1 um and scaled mispredicted the drivers' settling by 40% and their leakage by a factor of 1.9, because at 0.15 um the kit's lv devices carry 1.6 times the triode conductance per um and leak 1.9 times as much (doc/bootstrap.md).
- The NMOS width is the smallest on a 0.01 um grid, from 0.15 um up, whose fall time times settle_margin (1.5) is at most settle_max_ns (20 ns).
- The PMOS width is the smallest that returns the net from VSSA to the same top-plate error within t_track / 2 (125 ns), with the top plate held by the sampling switch, so the full MIM is its load. Because each device's junction loads the other's net, the two widths are sized in turn until neither moves.
- t_settle of a bit is the slowest fall of its nets times settle_margin, rounded up to 0.1 ns, and at least the spec's t_reset_min_ns.
- In power-down every input is low, so every NMOS is off with VREF across it and every PMOS is on with no voltage across it. The budget lists each device with its width, length, Vds and current at ff_hot, and their sum.

## Sizes

| net | units | fall load | NMOS W/L | fall time | PMOS W/L | rise time |
|---|---|---|---|---|---|---|
| B8_0 | 64 | 162.1 fF | 0.15/0.13 um | 5.82 ns | 0.15/0.13 um | 13.74 ns |
| B8_1 | 64 | 169.6 fF | 0.15/0.13 um | 6.09 ns | 0.15/0.13 um | 14.31 ns |
| B8_2 | 64 | 171.4 fF | 0.15/0.13 um | 6.16 ns | 0.15/0.13 um | 14.45 ns |
| B8_3 | 64 | 171.9 fF | 0.15/0.13 um | 6.17 ns | 0.15/0.13 um | 14.49 ns |
| B7_0 | 64 | 168.5 fF | 0.15/0.13 um | 6.05 ns | 0.15/0.13 um | 14.23 ns |
| B7_1 | 64 | 170.1 fF | 0.15/0.13 um | 6.11 ns | 0.15/0.13 um | 14.35 ns |
| B6 | 64 | 171.3 fF | 0.15/0.13 um | 6.15 ns | 0.15/0.13 um | 14.44 ns |
| B5 | 32 | 105.1 fF | 0.15/0.13 um | 3.50 ns | 0.15/0.13 um | 7.64 ns |
| B4 | 16 | 69.1 fF | 0.15/0.13 um | 2.13 ns | 0.15/0.13 um | 4.45 ns |
| B3 | 8 | 48.9 fF | 0.15/0.13 um | 1.38 ns | 0.15/0.13 um | 2.81 ns |
| B2 | 4 | 38.2 fF | 0.15/0.13 um | 0.98 ns | 0.15/0.13 um | 1.95 ns |
| B1 | 2 | 31.5 fF | 0.15/0.13 um | 0.72 ns | 0.15/0.13 um | 1.41 ns |
| B0 | 1 | 18.9 fF | 0.15/0.13 um | 0.38 ns | 0.15/0.13 um | 0.72 ns |

Every device is at the 0.15 um minimum. The slowest net (B8_3) needs 9.3 ns with its margin against the 20 ns allowed, and the slowest reset needs 14.5 ns against 125 ns, so neither time binds at this spec. B8_3 is slower than B8_0 because it carries 25.4 fF of wiring to ground and to its neighbours against 15.6 fF.

| bit | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|---|---|
| t_settle | 9.3 ns | 9.2 ns | 9.3 ns | 5.3 ns | 3.2 ns | 2.1 ns | 1.5 ns | 1.1 ns | 1.1 ns |
| set by | B8_3 | B7_1 | B6 | B5 | B4 | B3 | B2 | B1 | t_reset_min_ns |

The nine waits add up to 42.1 ns per conversion. Bit 6 waits longer than bit 7 because B6 carries more wiring than either net of bit 7. B0 alone would give 0.6 ns, which is too short for the comparator to reset (t_reset_min_ns, 1.1 ns, doc/comparator.md).

The power-down leakage of one side is 6.84 nA at ff_hot, 0.526 nA for each of the 13 NMOS and nothing for the PMOS.

## Checks

| check | how | tolerance | result |
|---|---|---|---|
| switching energy | benches/switching_energy.sp, both sides of the cdac schematic with these drivers at tt, 32 random inputs (seed 1) | 10% of the tool's monotonic figure | 0.7939 pJ against 0.7909 pJ (+0.4%), 35 s of ngspice |
| settling of B8_0 | benches/drivers_settle.sp at ss_cold | 20% of the predicted fall time | 6.27 ns against 5.82 ns (+7.7%) |
| settling of B8_3, the slowest net | same bench | 20% | 6.65 ns against 6.17 ns (+7.7%) |
| settling of B0, the lightest net | same bench | 20% | 0.440 ns against 0.378 ns (+16.3%) |
| top-plate step | same runs, against VREF times the series divider | 1% | 127.12 mV against 127.12 mV (B8_0) |
| power-down leakage | benches/drivers_leakage.sp at ff_hot, operating point | 10% of the record's total | 6.92 nA against 6.84 nA (+1.2%) |
| fault conventional_energy_sum | tests/faults/cdac_conventional_energy.patch, then `make energy` | must fail | fails: 0.7939 pJ against 4.2204 pJ (-81.2%) |

The tests are tests/test_drivers_sizing.py (widths on the grid, each width the smallest that meets its time while one step less misses, t_settle, the leakage sum, the netlist, wrong corners and garbled inputs), tests/test_drivers_ngspice.py and tests/test_switching_energy.py. The sizing tests also size with settle_max_ns = 3 ns and t_track = 20 ns, where the widths rise above the minimum, because the real spec leaves every device at 0.15 um and would not exercise the search.

Note that ngspice settles 8% slower than predicted on the large nets and 16% slower on B0, so the prediction is optimistic and the margin of 1.5 must cover it. The prediction holds Vgs at VDDA from the middle of the 20 ps input edge and leaves out the gate-to-drain overlap charge of the devices. Which of these accounts for the difference has not been run apart.

The settle bench holds every other bottom-plate net at VREF with an ideal source (VHOLD), as the sizing takes them to be held. In the converter those nets hang on their own minimum PMOS pull-ups, so a falling bit drags them down through the top plate and they return to VREF afterwards. Neither the sizing nor the bench sees that return, so the margin of 1.5 does not cover the settling of the top plate at slow and hot corners. At ss, 1.08 V, 85 C bit 8 is not settled when its wait ends (rovsar:miss:carry_ss_low_supply_hot, doc/carry.md).

## Open

- The drivers have no layout yet. Their drain junctions and wiring will add to the bottom-plate loads once the cell is drawn and extracted.
- The energy check runs on the schematic array only, with no top-plate parasitic.
