# Major-carry bench of sar10

The array has no redundancy, so a weight error or a bit that has not settled shows up at the major carries, where the most bits change at once (codes 255/256, 511/512 and 767/768). The carry bench (benches/carry.py, with its decks and readings in rovsar/checks/carry.py) converts DC inputs a quarter LSB apart over one LSB either side of each of these transitions on the whole sar10 schematic with the d_cosim logic. The conversions run back to back, as the fft bench runs them, and each code is compared with the behavioural loop for the schematic's unit weights at that conversion's own attenuation. The row check_carry_error_lsb holds the largest difference, `carry_error_lsb`, to 1 LSB at tt.

## Inputs

Each transition gets nine inputs, at -1, -0.75, ..., +1 LSB from the loop's transition (convert.transition_inputs), 27 in all. They are named by transition and offset, for example `t256_m0p75` for 0.75 LSB below the transition into 256.

Where a transition lies depends on the array's attenuation, and the hand figure that the convert bench uses (the array over the array plus the switch junction and the pair's gate in reset) lies 0.3% above the MSB step of a run (0.99751 against 0.99450 at tt). At 256 LSB from mid-scale that would put the loop's transition about 0.8 LSB away from the middle of the inputs. The bench therefore first runs one conversion from wake on each outer carry (inputs at the hand transition into 256 and into 768, as convert.probe_inputs places them) and takes the attenuation from the MSB step of each (convert.measured_attenuation, from the top-plate difference 50 ps before the first and the second rising CKC). The inputs of each outer carry are placed at its own probe's attenuation. The 511/512 transition lies at zero input whatever the attenuation, so its inputs take the mean of the two probes, which only sets their spacing. The expected code of every conversion is then the loop's at the attenuation of that conversion's own MSB step, as in the convert bench, so the placement does not enter the figure. tests/test_carry_bench.py holds the placement: at one attenuation the loop gives code - 1 for every input below the transition and code above it.

## Schedule

| event | time | note |
|---|---|---|
| EN rises | 5 ns | the wake wait starts |
| first CLK | 35.1 ns | 1 ns after the 29 ns wake wait |
| CLK of conversion k | 35.1 ns + k x 357 ns | 20 ns high, 0.1 ns edges |
| input step before conversion k | 2 ns to 1 ns before its CLK | while the switch is open and the previous code is out |
| end of the run | where the next CLK would rise | |

The period is the slowest conversion of the sizing record rounded up with room for the input step: the hand sum of startup.hand_ns without the wake (track, hold gap, each decision at its own delay from comparator.decisions, the nine t_settle waits, t_setup and the bridges) is 333.68 ns at tt, 344.56 ns at ss_cold and 329.18 ns at ff_hot, and the period is ceil(344.56 + 10 + 1 + 1) = 357 ns at every corner. The record's delays are those at a quarter-LSB input, so a decision on a residue nearer zero can take longer, and the 10 ns between the slowest predicted DONE and the input step is kept for that. The bench does not trust the prediction. It reads every rising SAMPLE, the first two rising CKC and every rising DONE of each run, and fails when an edge is missing or out of order, when a track starts outside the period of its own CLK, when an input step does not lie after the rising DONE before it and before its own rising SAMPLE, or when the last DONE comes after the end of the run. A conversion that overran its period would leave the next CLK unaccepted, and the count of rising DONE would then fall short, which fails the reading too.

The 27 inputs run in ascending order in two transients side by side, one ngspice thread each: the lower 14 in part_0 and the upper 13 in part_1. Each transient starts from an operating point with every bottom plate at VREF, so its first period has no bottom-plate return. Each therefore converts its first input once more ahead of the others and drops that conversion. A conversion took about 5.5 s on one thread, so one transient of 28 conversions would take about 2.5 min, while two of 15 and 14 take about 1.5 min on two cores. The largest time step is 0.1 ns, the d_cosim output delay.

## Reading

DOUT is read at every rising DONE, and a level between 20% and 80% of VDD fails the run (convert.code_from_bits). The bench prints, for each input:

| figure | meaning |
|---|---|
| `input_<name>_mv` | the differential input |
| `code_<name>` | DOUT at the rising DONE |
| `expected_<name>` | the loop's code for unit weights at the conversion's own attenuation |

and then:

| figure | meaning |
|---|---|
| `carry_error_lsb` | the largest \|code - expected\| over the 27 inputs (row check_carry_error_lsb, at most 1 LSB) |
| `carry_error_sampled_lsb` | the same against the loop fed with the top-plate difference before the first decision instead of the input, which leaves out the gain of the sampling front end |
| `first_difference_error_pct` | the largest difference of that top-plate difference from the input over the outer carries |
| `shift_<code>_lsb`, `shift_sampled_<code>_lsb` | how far the schematic's transition lies from the loop's, in quarter-LSB steps, negative when the schematic's lies lower: the inputs that reach the code on the schematic minus those that reach it in the loop |
| `attenuation_<code>` | the mean attenuation of the transition's conversions; `attenuation_hand` and `attenuation_probe_<code>` beside it |
| `period_ns`, `conversion_hand_ns` | the schedule |
| `conversion_max_ns`, `done_to_step_min_ns` | the longest CLK to rising DONE of any conversion, and the least time from a rising DONE to the next input step |

The bench exits non-zero when a run fails as above, or when the loop's codes over a transition's inputs do not reach both sides of it, because then the carry would not be tried. The row alone judges `carry_error_lsb`.

## Results

The figures below are those of `taskset -c 6,7 signoff sim signoff/sar10.toml carry --schematic --corner CORNER --out /tmp/w20b_runs/CORNER`, on the build of commit ad9c2e9 in build/sar10 with this bench added (command.log of each run). The tt run is the last one, with the bench as committed. The ss_cold and ff_hot runs came before `shift_sampled_<code>_lsb` was added to the printout, with the same decks and the same reading otherwise.

Each cell gives the code and the loop's code.

| transition | offset (LSB) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 256 | -1 | 255, 254 | 255, 254 | 255, 255 |
| 256 | -0.75 | 255, 255 | 255, 255 | 255, 255 |
| 256 | -0.5 | 256, 255 | 255, 255 | 256, 255 |
| 256 | -0.25 | 256, 255 | 256, 255 | 256, 255 |
| 256 | 0 | 256, 255 | 256, 256 | 256, 256 |
| 256 | +0.25 | 256, 256 | 256, 256 | 256, 256 |
| 256 | +0.5 | 257, 256 | 256, 256 | 257, 256 |
| 256 | +0.75 | 257, 256 | 257, 256 | 257, 256 |
| 256 | +1 | 257, 256 | 257, 256 | 257, 257 |
| 512 | -1 to -0.25 | 511, 511 | 511, 511 | 511, 511 |
| 512 | 0 | 512, 511 | 512, 511 | 512, 511 |
| 512 | +0.25 to +0.75 | 512, 512 | 512, 512 | 512, 512 |
| 512 | +1 | 513, 512 | 513, 512 | 513, 512 |
| 768 | -1 | 766, 767 | 766, 766 | 766, 767 |
| 768 | -0.75 | 766, 767 | 766, 767 | 766, 767 |
| 768 | -0.5, -0.25 | 767, 767 | 767, 767 | 767, 767 |
| 768 | 0 | 767, 768 | 767, 768 | 767, 767 |
| 768 | +0.25 | 767, 768 | 767, 768 | 767, 768 |
| 768 | +0.5, +0.75 | 768, 768 | 768, 768 | 768, 768 |
| 768 | +1 | 768, 769 | 768, 768 | 768, 768 |

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| carry_error_lsb | 1 | 1 | 1 |
| carry_error_sampled_lsb | 1 | 1 | 1 |
| shift_256_lsb, shift_512_lsb, shift_768_lsb | -0.75, -0.25, +0.50 | -0.25, -0.25, +0.50 | -0.50, -0.25, +0.25 |
| shift_sampled (256, 512, 768) | -0.25, 0, 0 | not printed | not printed |
| first_difference_error_pct | 0.131 | 0.126 | 0.144 |
| attenuation_256, _512, _768 | 0.99449, 0.99495, 0.99448 | 0.99537, 0.99567, 0.99537 | 0.99337, 0.99417, 0.99337 |
| attenuation_hand | 0.99751 | 0.99796 | 0.99677 |
| conversion_max_ns | 331.31 | 340.14 | 327.50 |
| done_to_step_min_ns | 23.69 | 14.86 | 27.50 |
| wall time on cores 6 and 7 | 93.8 s | 100.0 s | 87.6 s |
| probes, part_0, part_1 (s, one thread each) | 7.4, 7.7, 85.0, 78.3 | 7.7, 7.8, 90.7, 84.2 | 5.5, 7.0, 78.9, 79.5 |

The row is met at every corner, but with no margin: the error is 1 LSB everywhere. The carries themselves are clean at this resolution. At every corner the codes 256, 512 and 767 each span four of the quarter-LSB steps, so their width is 1 LSB to within the step, and no code is missing or doubled. The differences of 1 LSB have two sources:

- The inputs at offsets 0 and +-1 lie on the loop's own transitions, where the loop's code is a tie that rounding or the last digits of the attenuation decide. At 512 the input of exactly zero gives 511 in the loop (the comparison is strictly greater than zero) and 512 on the schematic at every corner, and +1 LSB gives 512 against 513. The limit of 1 LSB is what lets such ties pass, so the row cannot tell a tie from a carry that is 1 LSB off. The shift figures place each transition to a quarter LSB.
- The outer transitions lie 0.25 to 0.75 LSB further from mid-scale than the loop's, 256 lower and 768 higher. About 0.33 LSB of this is the sampling front end: the top-plate difference at the first decision is 0.13% (0.78 mV at 0.6 V) smaller than the input at the outer carries, the figure that the convert bench holds at the ends. Fed with that difference, the loop puts the transitions within a quarter LSB of the schematic's at tt (`shift_sampled_<code>_lsb`).

The slowest conversion, 340.14 ns at ss_cold, came 4.4 ns under the hand sum, and the least time from a rising DONE to the next input step was 14.86 ns there.

## Not run

The bench has not run on an extracted netlist (sar10 is not laid out yet), with noise sources, with mismatch or at the corner crossings. One crossing has been converted on the whole schematic outside this bench, and it fails. At ss, VDDA = VREF = 1.08 V, 85 C, with MIM and resistors at wcs, DC inputs in LSB/8 steps across the carries 255/256 and 767/768 give a DNL above the 0.5 LSB of the linearity row. The top plate has not settled from bit 8's step when T_SETTLE_BIT8 ends, so the bit-7 decision sees the rest of the step. As the bit-8 nets fall, the top plate drags every other bottom-plate net down with it, and those nets return to VREF through their own minimum PMOS pull-ups, which the drivers' sizing leaves out (doc/drivers.md). The case stands in signoff/pending as rovsar:miss:carry_ss_low_supply_hot. The row runs at tt only, for the CI budget, and ss_cold and ff_hot ran once outside CI as above. No pytest test reruns the bench: tests/test_carry_bench.py holds the check code on the recorded tt runs (tests/cases/carry_tt.toml) without ngspice, and the row and the bench's exit code hold the rest.
