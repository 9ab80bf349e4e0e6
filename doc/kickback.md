# Kickback bench of sar10

While the comparator is in reset, one side's bottom plates fall and the other side's top plate should stay where it is. Whatever that plate carries into the next decision acts as a DAC error of the same size, so the row block_kickback_lsb holds it to 0.25 LSB at every corner. The kickback bench (benches/kickback.py, with its decks and readings in rovsar/checks/kickback.py) measures it on the sar10 schematic with the d_cosim logic. It also prints how far each top plate moves at the latch's decision, and it compares the coupling through the comparator's common source CS with a hand figure from operating points of the same netlist.

## Conversion run

The conversion run converts one DC input from wake, like the convert bench: EN and CLK rise together at 5 ns, and DOUT is read at the rising DONE. The differential input is +0.25 LSB, with the LSB taken at the corner's attenuation from the sizing record (comparator.attenuation, 0.934 at tt), as convert.lsb_v gives it. The schematic has no top-plate wiring and attenuates less (0.995 at tt, doc/sar10.md), so its own LSB is about 6% larger and every figure in LSB below errs on the high side by that much. The largest time step is 50 ps.

At this input the first decision is high, so the P side's MSB falls and TOPN stays. The next eight decisions are low, so the N side falls bit by bit and TOPP stays. The code is 512 at every corner, as the behavioural loop gives.

Each plate is read at two instants of every decision:

| read | instant | why |
|---|---|---|
| reset | 0.1 ns before CKC crosses VDD/2 | the bridge's 100 ps edge starts 50 ps before the crossing, so nothing of the next decision has begun |
| decision | RDY crosses VDD/2 | the latch has decided, and the plate still carries the kick of the evaluation |

When CKC rises, MHOLD releases CS and the tail lifts it from VSSA to near the rail. Both gates of the pair couple that step onto the floating plates (about 1.2 LSB each at tt). When CKC falls, the hold pulls CS back to VSSA and the kick is undone. A read at the same phase of two successive resets therefore cancels this reversible kick, and what is left is the change that the plate takes into the next decision. For every decision after which one side falls, the side is taken from DP and DN of the switched bit at the next reset, and exactly one of them must be high.

| figure | definition |
|---|---|
| `stay_change_<k>_lsb` | the plate that stays, at the reset after decision k minus at the reset before it |
| `kickback_lsb` | the largest magnitude of those nine changes (row block_kickback_lsb), `kickback_decision` its k |
| `decision_kick_p_lsb`, `decision_kick_n_lsb` | the largest magnitude over the ten decisions of each plate's change from its reset read to the rising RDY |
| `decision_kick_diff_<k>_lsb`, `decision_kick_diff_lsb` | TOPP's kick minus TOPN's at each decision, and its largest magnitude |
| `stay_peak_<k>_lsb`, `stay_peak_lsb` | the largest departure of the plate that stays from its level at the next reset, between RDY and that reset |
| `falling_side_<k>` | +1 when the P side fell after decision k, -1 for N |

Every change is the later reading minus the earlier one. The common part of the decision kick moves both plates alike, and only the differential part enters the comparison. It matters where it nears the input at the comparator. The input is +0.25 LSB at decision 0, -255.75 to -1.75 LSB at decisions 1 to 8 and -0.75 LSB at decision 9. The differential kick is largest at decisions 1 and 2 (up to 0.71 LSB), where the input is hundreds of LSB, and at most 0.17 LSB (ss_cold) at decisions 6 to 8. At decision 0 it is -0.042 to -0.061 LSB, against the input. At decision 9 it is -0.019 and -0.066 LSB at tt and ss_cold, with the input, and +0.049 LSB at ff_hot, against it but well short of its 0.75 LSB.

The reading fails the bench when a measure is missing or not finite, when the edges are out of order (a reset read must follow the previous RDY), when both or neither of DP and DN of a switched bit are high, when a DOUT level lies between the rails, or when a reset read lies outside the plate's own extremes.

## Results

The figures below come from the clean `.ci/run` of commit 461173f, in a clone under a folder named with capitals, with HOME empty and pinned to two cores (build/signoff/sar10/spec/kickback/CORNER/command.log).

| corner | LSB (mV) | code | kickback_lsb | at decision | decision_kick_p_lsb | decision_kick_n_lsb | decision_kick_diff_lsb | diff at decisions 0 and 9 | stay_peak_lsb |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.189 | 512 | 0.0244 | 0 | 1.276 | 1.242 | 0.644 | -0.052, -0.019 | 15.6 |
| ss_cold | 1.980 | 512 | 0.0580 | 0 | 1.287 | 1.187 | 0.659 | -0.042, -0.066 | 13.5 |
| ff_hot | 2.393 | 512 | 0.0141 | 1 | 1.365 | 1.351 | 0.707 | -0.061, +0.049 | 16.1 |

The row holds with a wide margin at every corner. The largest change is not all kickback, because the two reads also take in whatever the plate is still settling from:

- Decision 0 at tt and ss_cold. CKC first rises 1.2 ns after SAMPLE falls, and both plates are still rising together then, as the bottom plates recover through their drivers from the switch's turn-off (at ss_cold by about 0.15 mV in the last 0.25 ns before the read, in the earlier runs on the build of commit 55be7e8). This common motion ends up in TOPN's change (0.058 LSB at ss_cold), though it moves both plates alike and so does not change the code.
- Decision 1 at ss_cold (0.048 LSB). TOPP, which stays now, is still settling from its own MSB fall after decision 0 (0.74 mV at the first read, 0.84 mV at the second), well inside the drivers' budget of LSB/8 at the reset.

The other changes are at most 0.015 LSB. On the build of commit 55be7e8, where the bench gave 0.0243 LSB at tt, a tt run with `.options reltol=1e-4` gave 0.0235 LSB, and one with a 20 ps largest step gave 0.0242 LSB, and the smaller entries moved by up to 0.005 LSB, which is therefore the floor of the reading.

When CKC falls, the hold pulls CS from 0.6 to 1 V down to VSSA in about 50 ps, and the plate that stays dips by 21 to 39 mV (10 to 16 LSB, `stay_peak_<k>_lsb`) for a few tens of picoseconds. It is back long before the next reset, since the reset-to-reset changes above are three orders smaller. The section below explains why a plate that sits on 1.1 pF moves that far.

A diagnostic run at tt in a copy of the netlist, with the gate of MHOLD tied to VSSA so that CS floats in reset, gave a `kickback_lsb` of 0.126 LSB, at decision 0. The hold removes most of the kickback, but the row would not catch a missing hold on the schematic at tt. That run is not part of the bench.

## Hand comparison

On the reset-to-reset figure a hand figure has nothing to hold on to: the hold brings CS back to VSSA, so the charge that the falling plate pushes through the pair's gates comes back out, and the plate that stays keeps 0.0002 LSB in the fall run below. The hand figure is therefore compared with the peak of the plate that stays while the other side falls. That peak is set by two resistances, not only by the capacitance ratio:

- In reset, CS sits on MHOLD (1.48 kohm at tt). The falling plate pushes the charge of its gate's coupling into CS (gate to n-well and gate to source overlap, Cc = 2.8 fF at tt) through the hold, and CS dips by about R_hold Cc dV/dt (26 mV at tt), far less than the 0.2 V that the capacitance ratio would give with CS floating.
- The plate that stays does not sit on its array's capacitance on that time scale. Its 13 bottom-plate nets hang on their drivers' PMOS (7.4 kohm each at tt, 569 ohm together), and the larger nets' R C is about a nanosecond, much longer than the CS dip (about 100 ps). The current that CS drives through the other gate's Cc therefore meets about 569 ohm, and the plate moves by R_drivers Cc dCS/dt.

The fall run separates this from the reset edge of the conversion, where CS falls back from the rail at the same instant as the plates. It runs the sar10 schematic on bench sources: SAMPLE high until 5 ns, CKC held low, and DP8 rising at 10 ns with the bridge's 100 ps edge, so TOPP falls by about 273 LSB while TOPN stays. The largest step is 5 ps. An operating point in track gives Cc of both pair devices (`@n...[cgb]` and `[cgsol]`), 1/gds of MHOLD and of every N driver PMOS. After the transient, two more operating points with VINP at the middle and at the end of the measured fall give the falling gate's coupling there, because the gate leaves accumulation as it falls (2.80, 2.25 and 2.07 fF at tt).

| comparison | bench figure | hand figure |
|---|---|---|
| charge through the hold, `cs_charge_ratio` | integral of CS over the run divided by R_hold (`cs_charge_fc`) | the step of the falling plate times its gate's mean coupling over the swing, by Simpson's rule from the three operating points (`cs_charge_hand_fc`) |
| peak of the plate that stays, `kickback_hand_ratio` | largest departure of TOPN from its level before the edge (`fall_peak_lsb`) | R_drivers times Cc of MINB times the largest dCS/dt of the run (`fall_peak_hand_lsb`) |

| corner | fall_step_lsb | hold_ohm | stay_drivers_ohm | cs_low_mv | cs_charge_fc | hand | cs_charge_ratio | fall_peak_lsb | hand | kickback_hand_ratio | fall_after_lsb |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -272.7 | 1476.5 | 568.6 | -26.2 | -1.365 | -1.382 | 0.988 | 0.448 | 0.412 | 1.087 | 0.0002 |
| ss_cold | -271.5 | 1851.7 | 675.5 | -22.7 | -1.153 | -1.166 | 0.989 | 0.584 | 0.613 | 0.952 | 0.0002 |
| ff_hot | -274.2 | 1439.9 | 486.8 | -30.1 | -1.627 | -1.647 | 0.987 | 0.504 | 0.437 | 1.153 | -0.0001 |

Both ratios must lie within a factor of 1.5 either way (HAND_FACTOR in rovsar/checks/kickback.py), and the bench exits non-zero when one does not, or when either cannot be formed. The ratios lie between 0.95 and 1.15, so a factor of 2 in R_hold, in R_drivers or in either coupling breaks one of them, and tests/test_kickback_bench.py shows each case on the recorded tt run. The charge ratio needs the couplings along the fall: with the coupling at the start alone it was 0.74 at ff_hot, where a hand figure twice too small would still have passed. The peak needs the small step, because at 50 ps the CS dip is barely resolved and the peak ratio at tt rose to 1.49. Steps of 10, 5 and 2 ps gave 1.17, 1.09 and 1.07.

## Times

In the CI run signoff ran two corners at a time, and each corner's two ngspice runs ran side by side on one thread each, so up to four runs shared the two cores. The three corners took 29 s, and each corner took:

| corner | bench, wall | conversion run | fall run |
|---|---|---|---|
| tt | 18.9 s | 18.4 s | 11.9 s |
| ss_cold | 24.8 s | 24.2 s | 11.0 s |
| ff_hot | 10.5 s | 10.3 s | 10.0 s |

tests/test_kickback_bench.py runs the bench at tt through `signoff sim --schematic` (about 13 s) and holds the hand ratios, the code against the behavioural loop's, the fall run's settled TOPN within 0.01 LSB of its start and `kickback_lsb` against the row. Its other tests read the recorded tt measures in tests/cases/kickback_tt.toml without ngspice.

## Not run here

- The extracted macro: sar10 is not laid out yet, so signoff holds the row on the schematic. The fall run reads device parameters by their schematic names (`@n.xdut.xcmp.xmhold...`), which an extracted netlist renumbers, so the bench will need those names mapped before it runs on the extracted macro.
- Other inputs. A plate near 0 V, as TOPP is from decision 1 on here, dips below VSSA by the 21 to 39 mV of the reset edge without any visible effect on the reset reads. An input that keeps both plates high until late in the conversion was not run.
- Mismatch samples and the corner crossings.
