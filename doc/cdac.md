# Capacitor array (cdac)

The cell cdac is one side of the sar10 DAC. It holds 512 cap_cmim units with their top plates on the sampling node TOP, weights 256 to 1 plus one fixed unit whose bottom plate stays on VREF, and a full ring of 100 dummy units with both plates on VSSA. The bits of 256 and 128 units are split into groups of 64 units, each on its own bottom-plate net, so that LVS (which merges parallel devices and compares them within 1%) finds a missing unit in a group (1.6%). Every size comes from build/sar10/sizing.json, which both the netlist template and the layout generator read.

All figures below come from `make build`, `make weights` and `signoff run signoff/sar10.toml` on commit cd3e11a, unless a paragraph names another run.

## Ports

| pin | units | function |
|---|---|---|
| TOP | | top plate, the sampling node; on Metal4 at the right edge |
| B8_0, B8_1, B8_2, B8_3 | 64 each | bottom plates of bit 8 |
| B7_0, B7_1 | 64 each | bottom plates of bit 7 |
| B6, B5, B4, B3, B2, B1, B0 | 64 down to 1 | bottom plates of bits 6 to 0 |
| VREF | 1 | bottom plate of the fixed unit |
| VSSA | 100 dummies | dummy plates and the TopMetal2 shield |

The bottom-plate pins are Metal3 tracks on the left edge, where the drivers will sit. Every pin is labelled on its metal in the top cell.

## Unit capacitor

The tool computes three candidates and takes the largest.

| candidate | rule | area | unit |
|---|---|---|---|
| kT/C | 2kT/Ctot at most 0.25 of LSB^2/12, at 85 C, VREF = 1.08 V and the low MIM corner | 0.11 um2 | 0.23 fF |
| mismatch | predicted DNL and INL yield 0.99 (200 samples, seed 1), with the kit's 1 %um | 0.66 um2 | 1.11 fF |
| smallest MIM | MIM.a, MIM.f and the Vmim enclosure, on the 5 nm grid | 1.311 um2 (1.145 um square) | 2.150 fF |

The smallest MIM binds. The unit is 2.150 fF at typical, 1.953 fF at bcs and 2.346 fF at wcs, and one side holds 1100.7 fF of MIM. The formula C = 1.5 fF/um2 x area + 0.04 fF/um x perimeter, read from the kit's model files, agrees with an ngspice AC run of the kit's cap_cmim at all three corners within 0.1% (tests/test_cmim_ngspice.py). At this unit the relative sigma of a unit is 0.87%, and the behavioural loop predicts a yield of 1.0 over 200 samples against a design target of 0.99 and a limit of 0.95. kT/C would be met by a tenth of the capacitance. Mismatch is met with a factor of two in area, which is only a factor of 1.4 in sigma.

The average switching energy of the monotonic scheme is 255.5 C VREF^2, or 0.79 pJ per conversion at 1.2 V, against 1363.3 C VREF^2 (4.22 pJ) for a conventional differential array. Both are computed in closed form and by enumerating every code, and the two agree. The conventional figure is a differential pair of conventional arrays of 2^N C per side, with the N side switched as the complement of the P side, and a single-ended array of 2^N C gives half of it. Design of a 10-bit Asynchronous SAR ADC with Monotonic Switching prints 1365.3 C VREF^2 for it at N = 10 (section 3.2.1), and we use the enumerated 1363.3. tests/test_cdac_sizing.py holds 255.5 exactly and 1363.3 within 0.05 in test_energy, and test_energy_forms_agree finds the closed form equal to the enumeration for N = 6 to 12. tests/test_switching_energy.py holds the monotonic figure against ngspice (doc/drivers.md), and the fault conventional_energy_sum must fail it.

## Array plan

The 512 units are placed in 16 rows of 32 columns. Rows k and 15 - k form a pair, and each pair holds one 64-unit net, so every group and every bit has its centroid at the centre of the array. The MSB groups alternate with the other groups from the centre outward. The outermost pair holds the bits below 64 units, with the lower row point-symmetric to the upper row.

| rows | net |
|---|---|
| 7, 8 | B8_0 |
| 6, 9 | B7_0 |
| 5, 10 | B8_1 |
| 4, 11 | B7_1 |
| 3, 12 | B8_2 |
| 2, 13 | B6 |
| 1, 14 | B8_3 |
| 0 | B5 x16, B4 x8, B3 x4, B2 x2, B1, B0 |
| 15 | VREF, B1, B2 x2, B3 x4, B4 x8, B5 x16 |

B0 and the fixed unit are single units. They sit point-symmetric to each other, so their common centroid, not each one's own, is at the centre.

## Layout

The array is drawn by rovsar/layout/cdac.py with klayout.db, from the kit's layer table and design rule values. The cell is 115.7 um by 84.6 um (9787 um2).

- Units sit on a pitch of 2.95 um by 4.05 um. The column pitch leaves room for a dummy's TopMetal1 one TM1.b space from the top-plate strip, and the row pitch leaves 2.05 um between the TopMetal2 strips of the shield. Every unit, dummies included, sees the same spacing to its neighbours.
- Each run of one net in a row has one Metal5 bottom plate. Its connection is a tab into the row gap beside the run's first unit, with two Via4 down to Metal4. Rows 1 to 14 leave on Metal4 under the left dummy column to Metal3 tracks at 1.0 um pitch. The runs of the outer pair leave downward and upward under the dummy rows to Metal3 channels below and above the ring. Inside the array no bottom-plate wire runs under top-plate wiring; each unit's own Metal5 plate is the only bottom-plate metal under it.
- The top plate is a TopMetal1 strip over each row, joined by spines over the first and last column. The strips of the first and last row reach 0.45 um further over their own plates, toward the dummy rows (see Extracted weights). The top plate leaves through TopVia1 over Via4 in the gap between rows 7 and 8 at the right spine, then on Metal4 under the right dummy column.
- The shield is a TopMetal2 comb on VSSA: one 2.0 um strip over each top-plate strip and spine and an arm over the exit. Its strips are 2.05 um apart, so no part of it is a plate wider than 30 um that would need slits. It is tied to the dummy ring by TopVia2 at both ends of both spines.
- The dummy ring has a closed Metal5 ring under it and a closed TopMetal1 ring over its vias, joined by TopVia1 in the dummy rows, so every dummy has both plates on VSSA.

## Checks

| check | how | result |
|---|---|---|
| drc | signoff, the kit's KLayout main and extra rules | clean |
| lvs | signoff, Magic and netgen | 612 devices and 16 ports match |
| pex | signoff | 466 fF of wiring capacitance (`parasitics = "c"`) |
| shield | `make rules`: every TOP wire outside a MIM, on any metal, lies under TopMetal2 of VSSA | 1965.3 um2 of TOP wiring, all covered |
| weights | `make weights`: bench on the extracted netlist, against a hand sum of its capacitors | every net within 0.5%; systematic DNL 0.060 LSB, INL 0.083 LSB, against budgets of 0.1 and 0.2 LSB |
| loads | `make weights`: the wiring figures of `[cdac_extracted]` in specs/sar10.toml, which the bootstrap and driver sizing take as load, against the new extraction | each within 5% or 0.5 fF; the 30 figures agree to 0.19% on the extraction of commit 845cdfa |
| fault msb_unit_removed | patch leaves out one unit of B8_0 | lvs fails: B8_0 area 82.595 against 83.906 um2 |
| fault msb_unit_removed_linearity | the same patch against the linearity row | linearity_ok 0 in all 40 samples, \|DNL\| up to 1.000 LSB (doc/linearity.md) |
| fault top_plate_shield_deleted | patch draws no TopMetal2 | the shield rule fails |
| fault outer_strips_plain | patch sets the outer-strip extension to zero | the weights budget fails (DNL 0.46 LSB) |

The shield rule is tested on small layouts in tests/cases/shield.json: a top-plate wire 5 nm past the shield edge fails and one on the edge passes, on TopMetal1 and on Metal5, and a shield that is not on VSSA fails.

## Extracted parasitics

The extracted netlist of the signoff run gives the capacitance at the top plate.

| between | capacitance |
|---|---|
| TOP and VSSA (shield and dummy ring) | 65.8 fF |
| TOP and the substrate | 16.4 fF |
| TOP and each 64-unit group | 15.67 to 15.83 fF |
| TOP and B5, B4, B3, B2, B1, B0 | 7.88, 3.93, 1.97, 0.99, 0.51, 0.26 fF |
| TOP and VREF (fixed unit) | 0.24 fF |

The wiring between TOP and a bottom-plate net is mostly the TopMetal1 strip over the net's own Metal5 plate, and it adds about 0.245 fF to every unit. B8_0 carries 0.16 fF more than the other groups, because the exit via stack sits in its row gap; that is about 0.07 LSB on the MSB. The cell has no substrate tie. In the macro the substrate is VSSA, so the top-plate parasitic to ground is about 82 fF, against 1226 fF of array and wiring between TOP and the bottom plates, and the full scale is 0.937 of 2 VREF.

The bottom-plate nets see 16 to 41 fF of wiring each, and the long channel tracks of the small bits couple them to each other by up to 11.6 fF (B1 to B2). The driver sizing takes this as part of its load.

## Extracted weights

benches/cdac_weights.sp steps every bottom-plate net of the extracted netlist in turn, with the top plate floating, and reads the top-plate step. `python3 -m rovsar.model.weights` holds each weight within 0.5% of a hand sum of the netlist's capacitors and runs the behavioural loop on the weights alone, with both sides equal and no mismatch.

The first layout had every strip 1.64 um wide. Its 64-unit groups weighed 1.1139 units per unit and the units of the outer rows (B5 to B0 and the fixed unit) 1.099 to 1.108, because each inner row's plate also takes fringe from the strip of the row beside it, and the outer rows have a dummy row there instead. Bit 8 then outweighed all bits below it by 0.47 LSB, which gave 0.46 LSB of DNL from the layout alone. A grounded Metal5 line in every row gap was tried first and moved the weights by less than 0.1% in the extraction, while it took 1.3% off the full scale. Widening the strips of the outer rows over their own plates was then swept in a copy of the generator, each step extracted by `signoff extract` and weighed by the hand sum of rovsar.model.weights:

| outer-strip extension | B5 per unit | B0 per unit | max DNL | max INL |
|---|---|---|---|---|
| 0 | 1.1076 | 1.1058 | 0.46 LSB | 0.71 LSB |
| 0.20 um | 1.1101 | 1.1107 | 0.31 LSB | 0.44 LSB |
| 0.35 um | 1.1117 | 1.1142 | 0.21 LSB | 0.27 LSB |
| 0.40 um | 1.1131 | 1.1186 | 0.11 LSB | 0.14 LSB |
| 0.45 um | 1.1145 | 1.1229 | 0.060 LSB | 0.083 LSB |
| 0.50 um | 1.1159 | 1.1273 | 0.16 LSB | 0.23 LSB |
| 0.60 um | 1.1188 | 1.1361 | 0.34 LSB | 0.56 LSB |

The layout uses 0.45 um. The weights are then 256.01, 127.97, 63.99, 32.01, 16.00, 8.00, 4.00, 2.01, 1.01 LSB and 1.00 LSB for the fixed unit. The extension is a correction sized on Magic's extraction with the kit's coefficients, and a change of unit, pitch or row count needs the sweep again; `make weights` fails when the systematic DNL or INL leaves its budget in specs/sar10.toml.

## Open

- The linearity bench takes the extracted cdac with the kit's mismatch and the comparator's offset model (doc/linearity.md). The row is held on the extracted macro once it is laid out.
- The LEF view is written with the macro.
