# Start-up bench of sar10

A sensor node wakes sar10, asks for a code at once and takes the first DONE as valid. The start-up bench (benches/startup.py, with its deck text and arithmetic in rovsar/checks/startup.py) shows on the sar10 schematic with the d_cosim logic that the first code after a sleep is that of the new input, and it gives the time from the rising EN to that code for the `startup` row (at most 2 us).

## Sequence

The main run converts, sleeps and wakes. A second run, started at the same time on its own thread, gives the settled code.

| step | main run, tt | what happens |
|---|---|---|
| EN and CLK rise | 5 ns | wake from the operating point, conversion of -0.9 FS |
| DONE rises | 364.0 ns | code before the sleep, 80 |
| EN falls | 466 ns | power-down, then the input steps to +0.9 FS (467 to 468 ns) |
| EN and CLK rise | 524 ns | both Cb and the switched rail are read as EN starts to rise |
| DONE rises | 883.0 ns | DOUT is read, 944 |

The settled run holds EN high and converts +0.9 FS twice, with the second CLK at 466 ns, after the first DONE. Its second code is the settled code. Each run checks that its edges come in this order, so a DONE that falls outside its slot voids the bench.

We take the full-scale amplitude as VREF times the array's attenuation in the sizing record (comparator.attenuation, 0.934 at tt with the extracted wiring), so +0.9 FS is 1.009 V differential at tt about a common mode of VREF/2. The schematic has no top-plate wiring and attenuates less (0.995, doc/sar10.md), so the inputs land near codes 80 and 944 rather than 51 and 972. Each conversion has a slot of the hand sum below with every decision at twice the record's slowest delay (comparator.delay_worst_ns), plus 50 ns (461 ns at tt).

The power-down lasts 4 times the slower of the two emptying times in the record, both to VDDA/10 at ss_cold: the switched rail's bound of 14.37 ns (powerdown.empty.empty_ns) and Cb's 6.91 ns (bootstrap.wake.pd_discharge_to_tenth_ns). Rounded up to whole nanoseconds this gives 58 ns. The factor keeps the wake well clear of the predicted crossing of the check's own limit, so a modest error in either prediction cannot decide the check.

The bench exits non-zero with its reason on stderr when either Cb (v(P) - v(Q) of xdut.xswp and xdut.xswn) or the switched rail holds more than VDDA/10 as EN rises, because a wake from a charged Cb passes whatever t_wake is (R3.5). Left to leakage, Cb would stay charged, since at ss_cold the off-current of about 0.1 pA/um holds its charge for seconds (the design review, R3.5). It fails in the same way when the code before the sleep lies within 2 LSB of the settled code, since the bench could not then tell a stale sample from a valid one. `enable_to_code_us` runs from the rising EN of the wake to the first rising DONE after it, and it is printed only when the code at that edge lies within 2 LSB of the settled code. Otherwise the bench prints the codes, no `enable_to_code_us`, and exits 0, so the row fails as not measured. The bench times the code and not the first DONE, because a wrong first code can come in time. In a stand-in run of the design review (row 5), Cb leaked empty in about 130 us of power-down, and the first track left the top plate 45 LSB low while DONE still came within 1 us.

The run ends shortly after that DONE. A host at 100 kS/s gives its next CLK 10 us after EN, so any later DONE lies far past the 2 us row anyway.

The largest time step is 0.1 ns, equal to the d_cosim output delay. With the earlier comparator, a run of both decks at tt with 0.05 ns gave the same codes and an enable-to-DONE time of 359.32 ns against 359.45 ns, and took 87 s per run against about 50 s.

## Results

The figures come from the clean `.ci/run` of commit 461173f, in a clone under a folder named with capitals, with HOME empty and pinned to two cores (build/signoff/sar10/spec/startup/CORNER/command.log), on the sizing record and d_cosim library of that run:

| corner | Cb at the sleep | Cb at the wake, larger | rail at the wake | code before sleep | code after wake | settled code | enable_to_code_us | hand sum | error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.200 V | 1.9 uV | 44 uV | 80 | 944 | 944 | 0.35890 | 0.36268 us | 1.04% |
| ss_cold | 1.080 V | 0.4 uV | 37 uV | 77 | 946 | 946 | 0.36445 | 0.37356 us | 2.44% |
| ff_hot | 1.320 V | 4.6 uV | 111 uV | 82 | 941 | 941 | 0.35588 | 0.35818 us | 0.64% |

The first code after the wake is the settled code at every corner, and so is the first code of the settled run. The row holds 0.364 us at ss_cold against 2 us. The Cb voltages at the wake are a few microvolts or less below zero.

In that run signoff ran two corners at a time, and each corner's two runs ran together on one thread each, so up to four ngspice runs shared the two cores. The bench took 62 s from the first corner's start to the last corner's end:

| corner | bench | main run | settled run |
|---|---|---|---|
| tt | 36 s | 31.2 s | 35.4 s |
| ss_cold | 38 s | 37.6 s | 32.1 s |
| ff_hot | 26 s | 22.1 s | 25.8 s |

The bench column runs from signoff's command line to the last line of the bench's log. An earlier run of tt alone on the shared 8-core machine, before commit 4465c13, took 60 s (49.4 s and 56.4 s per run).

## Hand comparison

The bench prints `startup_hand_us` and `startup_hand_error_pct` at every corner. The hand sum is t_wake + t_track + the hold gap + the ten decisions + the nine t_settle waits + t_setup, with the logic's delays as sar_timing.vh rounds them, plus the bridges of benches/sar_logic.spice. Each decision takes its own delay from the record for the corner (comparator.decisions, read by decision_delays_ns in rovsar/checks/startup.py). Before commit 4465c13 the sum took the slowest delay (comparator.delay_worst_ns) ten times. Each logic output leaves 100 ps after its event and crosses VDD/2 50 ps later, and each input is seen 1 ps after it crosses. At tt this is 29 + 250 + 1.2 + 18.7 + 42.1 + 20 + 1.7 = 362.7 ns. The error is taken against the time to the first DONE after the wake, which is printed as `enable_to_done_us` even when its code is wrong.

We hold the error to 10%. The record gives each decision's delay at a quarter-LSB input, and most decisions here see large inputs, so the hand sum lies above the run by 9.1 ns (2.4%) at ss_cold. The first decision there takes 7.3 ns and the others 2.4 to 3.0 ns, so the slowest delay taken ten times would give 416.5 ns and an error of 12.5%, which fails the row. A figure off by a factor of 2 reads 50% or 100%, and a track of twice or half its length reads 69% or 34%. A t_wake of twice its 29 ns moves the figure by only 8.0%. A missing wake is caught by the start-up row instead (see the fault below).

## Fault

tests/faults/no_wake_wait.patch removes the wake wait from rtl/sar_logic.v, so the first track starts as soon as EN rises. signoff/sar10.toml runs it as the fault entry no_wake_wait. In the same `.ci/run` of commit 461173f that entry applied the patch in a copy of the project, ran `make logic` (7 s) and then the start-up bench at every corner with `-j 1` (72 s), which gave:

| corner | code before sleep | code after wake | settled code | enable_to_done_us | hand error |
|---|---|---|---|---|---|
| tt | 79 | 83 | 944 | 0.32993 | 9.03% |
| ss_cold | 77 | 77 | 946 | 0.33547 | 10.20% |
| ff_hot | 82 | 695 | 941 | 0.32687 | 8.74% |

At ss_cold the code from before the sleep comes back. At tt the code after the wake lies 4 LSB from it and 861 LSB short of the settled code, and at ff_hot the code falls 246 LSB short. No corner printed `enable_to_code_us`, and signoff reported the row as not measured in 3 of 3 runs, so it fails.

## Not run

The bench has not run on an extracted netlist (sar10 is not laid out yet), with noise sources, with mismatch or at the crossings. No pytest test reruns the bench, because the signoff row and the bench's exit code hold all that it checks. tests/test_startup_check.py holds the check module: the 2 LSB window just inside and just past, Cb just past a tenth of VDDA in both orders, the hand sum with one delay and with each decision's own, and missing or garbled figures, delays and record entries, which must fail.
