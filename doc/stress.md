# Device stress bench (stress)

The stress bench takes the whole sar10 schematic with the d_cosim logic through the events that stress the bootstrapped switches and the power-down switch. It prints the largest |Vgs|, |Vgd| or |Vds| over the run of every MOS device of XSWP, XSWN and XPD (40 devices), and the row block_bootstrap_vmax_v holds the largest of them, `bootstrap_vmax_v`, to at most 1.32 V at tt, ss_cold and ff_hot. benches/stress.py drives the run and rovsar/checks/stress.py writes the deck and reads the figures.

The devices and their terminals are read from the netlist that signoff hands the bench, not from the sizing record, so a changed template is held as drawn. A device in those cells whose model is neither an lv MOS nor rhigh or cap_cmim stops the bench, and so does a netlist line that cannot be read.

## Sequence

The bench runs one transient with a largest step of 0.1 ns. The times below are those of ff_hot.

| step | start (ns) | what happens |
|---|---|---|
| power-down | 0 | both top plates start at 0 V (`.ic`), PD high |
| wake and first conversion | 43.1 | EN and CLK rise together with VINP at 0 and VINN at VREF, so XSWN tracks a full step from a discharged top plate |
| input swap | 438.6 | VINP goes to VREF and VINN to 0 in 5 ns while both switches are off |
| second conversion | 448.6 | CLK rises; each top plate returns to its previous input, so XSWP steps from 0 to VREF and XSWN from VREF to 0 |
| power-down | 815.0 | EN falls, and the inputs swap back halfway through the wait |
| wake and third conversion | 858.1 | EN and CLK rise together; the run ends at 1253.6 ns |

ngspice's operating point has the logic's outputs low, so the rail is up and both Cb are charged at t = 0. The first wake therefore waits as long as the later one, and the start is a second power-down entry. Each conversion slot is the predicted time from CLK to DONE, with the decisions at twice comparator.delay_worst_ns, plus 10 ns. The power-down wait is three times the slower of powerdown.empty.empty_ns and bootstrap.wake.pd_discharge_to_tenth_ns, which both give the time to a tenth of VDDA at ss_cold. The rail's 14.37 ns is the slower, so the wait is 43.1 ns. If a DONE is missing or falls outside its slot, the bench fails, because the sequence was then not the one planned. At ff_hot each of the three DONE came 40 ns before the end of its slot.

In the runs below, the switched rail at both rising EN (`rail_at_wake_v`) was 0.1 mV and the larger Cb voltage (`cb_at_wake_v`) was under 0.1 mV at every corner. The top plates were within 0.3 mV of 0 V when the first track began.

## Results

The figures come from the clean `.ci/run` of commit 461173f, in a clone under a folder named with capitals, with HOME empty and pinned to two cores (build/signoff/sar10/spec/stress/CORNER/command.log). The switch is unchanged (MS 2.45 / 0.13 um, Cb 10.53 um square). The run time is `stress_seconds`, one ngspice run on one thread, with signoff running two corners at once on the two cores. The three corners took 37 s.

| corner | bootstrap_vmax_v | worst device | switch_gate_bulk_v | gate peak / hand / record line | gate_peak_error_pct | run time |
|---|---|---|---|---|---|---|
| tt | 1.725 V | XSWN MGCS (Vds) and MLS (Vgs) | 2.255 V | 2.255 / 2.305 / 2.241 V | 2.23 | 18.8 s |
| ss_cold | 1.575 V | XSWP MGCS (Vds) and MLS (Vgs) | 2.044 V | 2.044 / 2.083 / 2.031 V | 1.88 | 22.3 s |
| ff_hot | 1.793 V | XSWP MGCS (Vds) and MLS (Vgs) | 2.457 V | 2.457 / 2.524 / 2.445 V | 2.66 | 17.4 s |

The row misses at every corner. MGCS and MLS share the nodes G and XS, so their figures are equal, and the bench names the later of the two (`worst device xswp_mls, vgs`). Every device's figure is printed as `vmax_<instance>_<device>`, and the worst device's three pairs as `vgs_`, `vgd_` and `vds_<instance>_<device>`.

## Worst devices

The times in this table come from one extra run at ff_hot (15 s on one thread). It was a copy of the ff_hot deck of the 4465c13 run with a `meas tran ... max` for every pair, which also gives the time of the maximum, and it gave the same maxima. The 461173f run gives the same maxima except for the header (see below).

| devices | largest | when |
|---|---|---|
| MGCS (Vds), MLS (Vgs) | 1.793 V | SAMPLE falls after a track at VREF |
| MGCF (Vds), MLF (Vgs) | 1.730 V | same |
| MGDF (Vds) | 1.720 V | SAMPLE rises |
| MKICK, MNUP, MQIN | 1.50 to 1.62 V | SAMPLE rises |
| XPD MHEADER (Vds) | 1.486 V | EN rises |
| MQGND, MNQ | 1.46 to 1.47 V | power-down entry with Cb charged |
| MGDS | 1.415 V | SAMPLE rises |
| MCHG, MPG, MINVP, MINVN, MS, MPD, MPC, MYL and XPD MCLAMP | 1.32 to 1.38 V | edges of SAMPLE and EN |

Apart from the header, these are the groups that the cell alone gives in doc/bootstrap.md (1.816 V there), and the causes are explained there. The clamp cascode conducts only with its source below VDDA - Vth, so at the hold edge it carries a large part of the boosted gate from drain to source. At the start of track the floating bottom of Cb dips below VSSA. The last row is overshoot of tens of mV on nodes that switch between the rails. In the same extra run the switch gate never led its top plate by more than 1.219 V at ff_hot, so the gate-rise control of R2.3 holds in the macro.

The header has a row of its own since it was widened from 42.2 um (at 42.2 um it read 1.369 V at ff_hot, in the last row). At 82.0 um it reads 1.484 V at ff_hot. At the wake PD falls at once and the header's gate follows through its resistor. The clamp is then already off and the header not yet on, and the switched rail, held by neither, dips below VSSA. In the extra run, with the 87.2 um header of that time, the rail fell to -0.166 V 0.6 ns after EN rose at ff_hot and reached 1.29 V about 3 ns after EN rose. We take the dip to come through the gate capacitance of the two devices, which grows with the header. The header then sees VDDA plus the dip from source to drain, so the 1.484 V of the 461173f run puts the rail at -0.164 V.

## Gate to bulk

`switch_gate_bulk_v` is the larger |Vgb| of the two sampling switches, 2.457 V at ff_hot. It is printed apart from the row, with a line that gives the reason (R3.3). The switch's bulk is the substrate, and with VIN near VREF its channel is inverted at VIN, so the oxide sees only the gate-to-source voltage. The row therefore holds Vgs, Vgd and Vds only.

## Hand comparison

`gate_peak_error_pct` compares the peak switch gate in the tracks whose input is at VREF against VIN + VDDA Cb/(Cb + Cg) at VIN = VREF. Cb is bootstrap.cb.c_ff and Cg is bootstrap.boost.CORNER.cg_ff of the record. The figure is the larger error of the two switches. The record's own line, gate_v constant + per_vin VIN, is printed as `gate_line_v` and lies within 0.7% of the peak. The plain form is the boost at VIN = 0 with every load to ground, and at VIN = VREF it reads 1.9 to 2.7% high.

We propose a tolerance of 10% for the check_ row. A peak whose boost is half or twice the hand boost lies 23.8% or 47.7% from the hand figure at ff_hot, and 24.0% or more (half) at the other corners. tests/test_stress_check.py holds that arithmetic.

## Clamp fault

tests/faults/bootstrap_clamp_without_cascode.patch removes MGCS, MLS, MGCF and MLF from rovsar/netlist/templates/bootstrap.spice.j2, so that MGDS and MGDF pull G and GF to VSSA directly. We applied it with `patch -p1` in a copy of the working tree, ran `make views`, and then ran `signoff sim signoff/sar10.toml stress --schematic --corner ff_hot`. Both columns below come from the runs made for commit ee4ead3, with the earlier comparator, and the fault has not been run again. The 461173f run gives the same design figures at ff_hot, in 17.4 s.

| figure at ff_hot | design | clamp without cascode |
|---|---|---|
| bootstrap_vmax_v | 1.793 V | 2.493 V |
| worst device | XSWP MGCS (Vds) and MLS (Vgs) | XSWP MGDS: Vgd 2.493 V, Vds 2.493 V |
| vmax of MGDS | 1.415 V | 2.493 V |
| run time | 37.2 s | 30.5 s |

The design and the fault both miss the row. Until the design meets 1.32 V, the row alone cannot tell the fault from the design. The fault therefore stands in signoff/pending as rovsar:fault:clamp_without_cascode with its figure, and no fault entry runs it.

## Open

- block_bootstrap_vmax_v misses at every corner, with 1.725, 1.575 and 1.793 V, for the reasons of rovsar:miss:bootstrap_device_voltages.
- The bench reads device terminals by their schematic names. With an extracted netlist, signoff renumbers the devices and only the nets labelled in the top cell can be reached, so the bench holds the schematic (`--schematic`) only.
