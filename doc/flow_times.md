# Flow times

The stage times in the first table were measured on this machine (`nproc` gives 8) in a clean clone of commit f158460, with every command pinned to two cores by `taskset -c 0,1`, as the CI budget assumes, and HOME empty. The whole `.ci/run` of commit 396bb13 in a clean clone, pinned the same way with an empty HOME, took 4 min 43 s including the pip installs (728 tests in 107.7 s, the five faults in 132 s).

| stage | command | wall time | budget on 2 cores |
|---|---|---|---|
| install of the package (dependencies already present) | `python3 -m pip install -e .` | 5.7 s | 3 min for all installs |
| build: kit facts in ngspice, sizing, optuna search, netlists, cdac layout | `make build` | 23.5 s | 2 min |
| pytest, with ngspice | `python3 -m pytest -q` (640 tests) | 119.5 s | 6 min |
| own layout rules | `make rules` | 1.4 s | |
| weights and wiring of the extracted cdac | `make weights` (signoff extract and one ngspice run) | 2.7 s | |
| signoff drc of cdac | `signoff run signoff/sar10.toml` | 8 s | 8 min for drc, lvs and pex |
| signoff lvs and pex of cdac | same run | 1 s each | |
| signoff faults (five) | same run | 148 s | 16 min |
| whole signoff run | same run | 156.7 s | |

Most of the build is the ngspice runs of rovsar.sizing.kit_facts (three corners: leakage against length, the on-state facts over eight widths, rhigh) and the bootstrap search (120 trials). In unpinned runs while designing they took 8 to 12 s and about 7 s; they were not timed apart in this run.

The ngspice checks in pytest, from `--durations` of the same run (one thread each):

| check | bench | time |
|---|---|---|
| the sizing shared by every ngspice test (session fixture) | `cli.sizing` | about 19 s |
| switching energy, 32 conversions on both arrays with drivers | switching_energy.sp | 40.9 s |
| bootstrap device voltages at ff_hot | bootstrap_stress.sp | 12.2 s |
| the same with the rise resistor shorted | bootstrap_stress.sp | 11.7 s |
| bootstrap precharge, power-down emptying and settling at ss_cold | bootstrap_timing.sp | 4.8 s |
| bootstrap Ron and boost, one corner | bootstrap_track.sp | 1.8 s |
| driver settling, one net | drivers_settle.sp | 1.9 s |

The five faults are run by signoff in copies of the project, each with `make build` first. msb_unit_removed is judged by lvs, top_plate_shield_deleted by `make rules`, outer_strips_plain by `make weights`, ron_without_vin by `make ron` and conventional_energy_sum by `make energy`; the report gives only their total. The build in every fault copy now includes the kit's ngspice runs and the search, which is most of the growth from 12 s for three faults at commit cd3e11a.

No signoff bench runs in `signoff run` yet, so the bench stage of the budget has no figure.

## Later runs

The whole `.ci/run` of commit 0b253b7 (the comparator) in a clean clone with HOME empty, pinned by `taskset -c 6,7` while other work ran on the six other cores, took 26 min 58 s: 901 tests in 750 s and the five faults in 684 s. Each fault copy runs `make build` or a pytest module with the session's sizing, and the sizing now holds the comparator's ngspice runs, so the faults take about five times as long as at commit 396bb13.

The whole `.ci/run` of commit da5af04 (the SAR logic and the sar10 schematic) in a clean clone with HOME empty, pinned by `taskset` to two cores while other work ran on the others, took 33 min 52 s: 1144 tests in 833 s and the five faults in 954 s. The convert bench runs inside pytest at tt (no spec row uses it yet).

The times below were measured unpinned on the shared 8-core machine while other runs were going, for the work of the SAR logic and the macro schematic.

| stage | command | wall time |
|---|---|---|
| sizing with the comparator, the power-down switch and the hold gap | `python3 -m rovsar size specs/sar10.toml` | 3 min 21 s |
| d_cosim library of the SAR logic (Verilator, two jobs) | `make logic` | about 14 s |
| the logic's tests in Icarus and Verilator and through d_cosim, with the session's sizing (105 s of it) | `pytest tests/test_spec.py tests/test_timing_view.py tests/test_sar_logic.py tests/test_sar_logic_dcosim.py` | 134 s |
| one d_cosim run with a behavioural array, 4.9 us | tests/test_sar_logic_dcosim.py | 2.3 s |
| the convert bench at tt, 11 conversions of the sar10 schematic on two threads | `signoff sim signoff/sar10.toml convert --schematic --corner tt` | 2 min 45 s |
| one conversion of the sar10 schematic from wake, about 0.35 us, on one thread | the same bench | 30 to 51 s |


## Benches of the specification's rows

The whole `.ci/run` of commit ee4ead3 (the sampling, stress, leakage and start-up benches) in a clean clone with HOME empty, pinned by `taskset -c 6,7` while other work ran on the others, took 21 min 16 s: 1334 tests in 499 s, the spec check with the four benches at three corners in 247 s and the eight faults in 372 s. It ended in SIGNOFF FAIL on four pending rows (sar10:drc:sar10, lvs, pex and lef) under which nothing failed any more, because a macro with no layout is only noted there; the next commit drops them. Three changes made it shorter than the run of da5af04 although it runs more:

- `rovsar size` leaves the sizing and a digest of the spec and of the package's sources in build/sar10/sized.pickle, and the tests' session fixture takes it while the digest matches, so the tests and the clean runs of `make ron` and `make energy` no longer size again (the fault copies of those two, whose sources differ, still do);
- the faults that change only a generator (msb_unit_removed, top_plate_shield_deleted, outer_strips_plain and the new power-down faults) build with `make views`, which writes the views again from the record in about 5 s, in place of `make build`;
- no_wake_wait builds with `make logic` alone.

The bench times of that run, from signoff's logs (build/signoff/sar10/spec/BENCH/CORNER/): signoff ran two corners at a time, and the sampling and start-up benches each run two ngspice at once, so up to four runs shared the two cores.

| bench | corner | wall time of the corner | ngspice runs, one thread each |
|---|---|---|---|
| sampling | tt | 65 s | 54.3 and 55.6 s |
| sampling | ss_cold | 64 s | 53.0 and 58.8 s |
| sampling | ff_hot | 52 s | 37.6 and 48.5 s |
| stress | tt | 32 s | 31.5 s |
| stress | ss_cold | 38 s | 37.7 s |
| stress | ff_hot | 29 s | 28.6 s |
| leakage | tt | 17 s | 1.5 s |
| leakage | ss_cold | 5 s | 3.1 s |
| leakage | ff_hot | 3 s | 1.3 s |
| startup | tt | 56 s | 44.7 and 54.0 s |
| startup | ss_cold | 69 s | 67.0 and 52.0 s |
| startup | ff_hot | 48 s | 45.5 and 36.9 s |

The wall time of a corner runs from signoff's command line to the last line of the bench's log; the leakage time at tt includes signoff's start of the first leakage run.

## Runs under a folder named with capitals

The whole `.ci/run` of commit f58c50e in a clean clone at /tmp/CapsFinal/Rovsar, with HOME empty and pinned by `taskset -c 2,3`, took 12 min 23 s: `rovsar size` and the views, 1364 tests in 292 s, the spec check with the four benches at three corners in 153 s and the eight faults in 200 s. It ended in SIGNOFF OPEN on the spec and rebuilt rows of signoff/pending, as before. Two other clean runs went at the same time on other cores: the same commit at /tmp/lowfinal/rovsar (13 min 15 s on cores 4 and 5, which a test helper shared for its last minutes) and commit 7b592ea at /tmp/before/rovsar (12 min 44 s on cores 0 and 1), while short ngspice runs took cores 6 and 7. All three sized the same sizing.json, byte for byte, and printed the same 231 figures of the sampling, stress, leakage and start-up benches at tt, ss_cold and ff_hot (every line of the form `name = number` in build/signoff/sar10/spec/BENCH/CORNER/command.log, other than run times).

## The double-tail comparator

The whole `.ci/run` of commit 4465c13 (the double-tail comparator) in a clean clone at /tmp/Caps17/Rovsar, with HOME empty and pinned by `taskset -c 2,3`, took 20 min 31 s: 1523 tests in 318 s, the spec check with the four benches at three corners in 171 s and the eight faults in 502 s; the rest (install, `rovsar size`, the views, the logic, the array's rules and weights) took about 3.5 min. It ended in SIGNOFF OPEN on the spec and rebuilt rows of signoff/pending. The same commit at /tmp/low17/rovsar on cores 4 and 5 at the same time took 20 min 12 s and printed the same bench figures. Against the run of f58c50e the faults take 5 min more, because the two faults that change a source (ron_without_vin and conventional_energy_sum) size afresh, and the comparator's search now runs five trials at three corners, each with its sensitivity runs and 10^4 numpy draws.

| bench | corner | ngspice runs, one thread each |
|---|---|---|
| sampling | tt, ss_cold, ff_hot | 32.2 and 26.6 s, 33.1 and 26.3 s, 27.2 and 32.4 s |
| stress | tt, ss_cold, ff_hot | 20.6 s, 27.7 s, 21.3 s |
| leakage | tt, ss_cold, ff_hot | 2.3 s, 2.1 s, 1.4 s |
| startup | tt, ss_cold, ff_hot | 37.5 and 37.7 s, 53.9 and 54.1 s, 39.2 and 37.6 s |

The convert bench, outside the spec check, ran at ss_cold and ff_hot once on the build of the same commit in /work/main, each its 11 conversions on two threads: 68 s and 88 s (`signoff sim signoff/sar10.toml convert --schematic --corner CORNER --out DIR`). `make build` of that commit took 3 min 7 s on four cores of the shared machine.


## Comparator and kickback benches

The whole `.ci/run` of commit 461173f (the comparator and kickback benches, the comparator's charge row and its tail fault, the ready NAND of two stacks) in a clean clone at /tmp/Caps18b/Rovsar, with HOME empty and pinned by `taskset -c 2,3`, took 20 min 52 s: 1625 tests in 327 s, the spec check with six benches at three corners in 187 s and the nine faults in 491 s. It ended in SIGNOFF OPEN on the spec and rebuilt rows of signoff/pending. The run of ad9c2e9 before it (/tmp/Caps18/Rovsar, 20 min 57 s) failed, because the leakage bench's operating point at tt fell back to a transient; 461173f gives that deck 5000 Newton iterations. The fault comparator_tail_oversized took 47 s from its patch to the end of its run, with `make views` and the comparator bench at three corners.

Signoff ran two corners at a time, so the runs of two corners shared the two cores. The wall time of a corner runs from signoff's command line to the last line of the bench's log.

| bench | corner | wall time of the corner | ngspice runs, one thread each |
|---|---|---|---|
| sampling | tt, ss_cold, ff_hot | 32 s, 28 s, 35 s | 26.1 and 27.2 s, 25.0 and 26.9 s, 28.8 and 28.0 s |
| stress | tt, ss_cold, ff_hot | 19 s, 23 s, 18 s | 18.8 s, 22.3 s, 17.4 s |
| leakage | tt, ss_cold, ff_hot | 9 s, 1 s, 2 s | one operating point |
| startup | tt, ss_cold, ff_hot | 36 s, 39 s, 26 s | 31.2 and 35.4 s, 37.6 and 32.1 s, 22.1 and 25.8 s |
| comparator | tt, ss_cold, ff_hot | 10 s, 15 s, 11 s | the conversion 2.1 s, 5.0 s, 3.4 s beside two trip-point searches of 14 short runs |
| kickback | tt, ss_cold, ff_hot | 19 s, 25 s, 10 s | the conversion 18.4 s, 24.2 s, 10.3 s beside the fall run 11.9 s, 11.0 s, 10.0 s |

## The carry bench

The carry bench (doc/carry.md) ran alone on cores 6 and 7 of the shared machine, on the build of commit ad9c2e9 in build/sar10 with the bench added, with `taskset -c 6,7 signoff sim signoff/sar10.toml carry --schematic --corner CORNER --out /tmp/w20b_runs/CORNER`, one corner after the other. The wall time is that of the whole command.

| corner | wall time on 2 cores | probes, one thread each | two back-to-back transients, one thread each |
|---|---|---|---|
| tt | 93.8 s | 7.4 and 7.7 s | 85.0 and 78.3 s |
| ss_cold | 100.0 s | 7.7 and 7.8 s | 90.7 and 84.2 s |
| ff_hot | 87.6 s | 5.5 and 7.0 s | 78.9 and 79.5 s |

CI runs the row at tt only, so the bench adds about 1.5 min to the spec stage on two cores of its own. The transients hold 15 and 14 conversions of 357 ns, about 5.5 s of one thread per conversion at a largest step of 0.1 ns.

`taskset -c 6,7 signoff run signoff/sar10.toml --only spec` on the same build took 4 min 34 s with every bench of the spec rows, the others at three corners. The carry bench at tt took 87 s of it, from its command line to the last line of its log, with the other benches sharing the two cores. That run ended in SIGNOFF FAIL because the leakage bench at tt exited with 1 (its operating point did not converge and ngspice fell back to a transient), which it did again when run alone; the carry row's schematic item passed, and its extracted item stood on signoff/pending. Commit 461173f gives the leakage deck the Newton iterations that it needed.

## Linearity and carry benches in CI

The whole `.ci/run` of commit 676f799 (the linearity bench with its histogram row, the carry bench at tt and the MSB fault's linearity entry) in a clean clone at /tmp/CapsD/Rovsar, with HOME empty and pinned by `taskset -c 2,3`, took 22 min 41 s: 1747 tests in 308 s, the spec check with eight benches in 290 s and the ten faults in 527 s. It ended in SIGNOFF OPEN on the spec and rebuilt rows of signoff/pending. Against the run of 461173f the spec check took 103 s more and the faults 36 s more.

| bench | corner | wall time | ngspice runs, one thread each |
|---|---|---|---|
| linearity | tt, 40 samples | 19 s from the first sample's command line to the last sample's log | one weights run of about 0.3 s a sample |
| carry | tt | 91 s | probes 6.2 and 9.6 s, then the two back-to-back transients 80.2 and 73.9 s |

The fault msb_unit_removed_linearity took 30 s from its patch to the end of its run, with `make views`, signoff's extraction of the patched array and the linearity bench on 40 samples, and comparator_tail_oversized 35 s. The same commit's tree as 8e305a1, before the notes of eb9b492 were merged, took 22 min 34 s in a clean run at /tmp/Caps20/Rovsar on cores 4 and 5 and printed the same linearity, histogram and carry figures.
