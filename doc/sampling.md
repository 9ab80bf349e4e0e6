# Sampling distortion (sampling bench)

The sampling bench measures the distortion that the two bootstrapped switches and the arrays add to a full-scale input near Nyquist, with an ideal 16-bit quantiser in place of the comparator and the SAR loop. Its figure sfdr_db is held by the spec row sfdr_sampling (at least 70 dB at every corner). benches/sampling.py is a signoff command bench, and the deck text and the arithmetic are in rovsar/checks/sampling.py.

## Method

The bench drives the sar10 schematic with PD, CKC and every DP and DN from sources. The input is a differential sine, each pin swinging from 0 to VREF around VREF/2 in opposite phase, at 31 cycles in 64 samples of 100 kS/s (48.44 kHz). Every sample gets one slot, in which SAMPLE is high for the record's t_track (250 ns) and then low for a hold of 13 ns, which is three times the record's recharge of Cb after a track at ss_cold (4.2 ns). TOPP - TOPN is read in each hold at the instant the logic would raise the first CKC, which is the record's hold gap (1.2 ns) after SAMPLE starts to fall. Both switch gates are read at the same instant, and the run fails if either is not below the level that the hold gap was sized to (half the NMOS threshold, 0.137 V at tt). The 64 differences are quantised at 16 bits over +-VREF, and the bench prints the SFDR and the THD of harmonics 2 to 9, each at its folded bin. Both input pins are driven by ideal sources, so the row is held only for a source of low impedance. A source of 5 kohm per side fails it at every corner: with the resistors added to a copy of the deck, on the build of commit 1c2976a, the bench gave 66.87, 65.37 and 67.14 dB at tt, ss_cold and ff_hot. With 1 kohm per side it gave 71.40 and 70.53 dB at ss_cold and ff_hot, and the tt run found no operating point, so no largest source resistance is given yet.

In each slot the input is the true sine around its own sample's instant, so the slope during the track and the edge is the real one. The input source is a continuous sine whose phase offset steps from slot to slot, which gives the exact waveform with two breakpoints per slot in place of a fine PWL. The offset moves to the next slot's value over 0.5 ns just after the read, while the switch is open. The slots follow each other without a conversion in between, so each track starts from the previous sample, as it does in the converter once the bottom plates return to VREF.

The 64 samples are split over two transients that run at the same time, one thread each. Each starts with PD high, lowers PD at 1 ns and holds SAMPLE low for t_wake (29 ns), then takes one leading slot at the previous sample's input, which is not counted, and 32 counted slots. Each transient covers 8.7 us. The largest time step is 10 ns, and the edges set the steps around each sample. The decks carry `.options reltol=1e-5 rshunt=1e14`. The shunt puts 100 TOhm from every node to ground (12 fA at 1.2 V). It is there because the top plates float in power-down, held only by junction leakage, and the first operating point needs it to have a solution. In a comparison run the figures at ss_cold did not move with it, and at ff_hot the unquantised SFDR moved by 0.12 dB. Before the shunt, with the earlier comparator, step limits of 25, 5 and 1 ns gave the same reads within 0.1 uV in a short run of two slots at tt, and 0.1 ns moved the difference by 0.8 uV (0.02 of the quantiser's LSB). The whole bench at ss_cold with reltol=1e-6, run by a short script with the decks of that time, gave 92.99 dB against 93.07 dB.

We quantise at 16 bits because an ideal 10-bit quantiser alone reads only 64 to 72 dB of SFDR on 64 points (the design review, row 2), so the 70 dB row would fail with a perfect switch and a fault would fail it for the wrong reason. A 16-bit quantiser alone gives 100 to 107 dB of SFDR on this record, depending on the gain and phase of the sine (numpy, ideal samples). A figure in that range therefore says only that the sampling network lies below the quantiser. The bench also prints the SFDR of the unquantised differences as sfdr_unquantised_db.

## Results

The figures come from the clean `.ci/run` of commit 461173f, in a clone under a folder named with capitals, with HOME empty and pinned to two cores (build/signoff/sar10/spec/sampling/CORNER/command.log):

| corner | sfdr_db | thd_db | unquantised SFDR | largest spur | highest gate at a read | longest transient |
|---|---|---|---|---|---|---|
| tt | 103.66 dB | -106.95 dB | 112.52 dB | bin 15 | 27 uV | 27.2 s |
| ss_cold | 93.34 dB | -92.64 dB | 94.46 dB | bin 29, the third harmonic | 82 uV | 26.9 s |
| ff_hot | 103.81 dB | -101.67 dB | 114.23 dB | bin 23 | 27 uV | 28.8 s |

The row holds at every corner with at least 23.3 dB to spare. Each transient ran on one thread, two at a time, and signoff ran two corners at once, so up to four transients shared the two cores. A corner took 28 to 35 s from signoff's command line to the last line of its log, and the three corners took 64 s. Earlier runs with the earlier comparator, under a heavier load, took up to 59 s for one transient.

At ss_cold the third harmonic sets the SFDR. It is a static error. With the earlier comparator we ran the same decks once by a short script with the input frozen in each slot at its sample's value (the phase steps alone, with a sample rate of 1 mHz in the deck), and they gave 93.56 dB, the bench's unquantised figure of that time, with the same third harmonic (22.6 uV against a fundamental of 1.0786 V). The distortion therefore does not come from the Ron variation or from an input-dependent sampling instant. We take it to come from the switch opening, through the channel charge and the gate feedthrough that depend on the input, whose odd part survives the differential read, because the resistor case below has no such error. The frozen-input run has not been repeated with the double-tail comparator. The tool's Ron-variation estimate is 109.9 dB at ss_cold and higher elsewhere, and charge injection is not part of it. At tt and ff_hot the unquantised SFDR lies 8.9 and 10.4 dB above sfdr_db, so the largest spurs there (bins 15 and 23) lie at the floor of the quantiser. With the earlier comparator the third harmonic also led at ff_hot (102.48 dB unquantised).

## Check case with resistors

tests/test_sampling_bench.py runs the same bench code at tt on a copy of the netlist in which both bootstrapped switch instances are replaced by 100 Ohm resistors. Resistors never open, so the read falls at the same instant of every slot and no gate is read. The case must read at least 90 dB. With the earlier comparator and before the shunt, the test's code, run once by a short script, gave 103.99 dB (139.2 dB unquantised), and the test took 13.2 s on two threads. So the slots, the phase steps, the reads and the quantiser add no distortion of their own above the quantiser. A second test reads 0.1 ns after SAMPLE starts to fall and must find the switch gates still on, which fails the run.

## Hand comparison with the tool's estimate

rovsar.sizing.bootstrap.sfdr_db estimates the distortion from the Ron variation alone, as a first-order lag per side. At 100 kS/s the estimate lies far below what the bench can resolve, so we compare it where the Ron variation is large enough to read. Both switches are held in track after wake, the input runs 100 times faster (4.84 MHz), and TOPP - TOPN is read at 64 instants spaced evenly over one input period, starting 60 ns after SAMPLE rises. Because 31 is prime to 64, these are the phases of the coherent record in another order. The estimate is taken with the switch, the boost line and the NMOS facts of the sizing record at sample_rate_hz = 100 x 100 kS/s, and with the record's top plate less the extracted wiring that the schematic lacks (1101.5 fF at tt in place of 1309.4 fF). The comparator's gate in reset is left out. With the earlier comparator it added about 20 fF, which was worth 0.15 dB, and the pair of the double-tail comparator adds 1.9 fF at tt (doc/sar10.md).

| case at tt | ngspice | estimate |
|---|---|---|
| input 100 times faster | 79.26 dB | 79.25 dB |
| estimate with Ron doubled | | 73.23 dB |
| estimate with Ron halved | | 85.27 dB |

The ngspice figure comes from the test's deck on the earlier comparator, before the shunt, run once by a short script (5.0 s on one thread). The test allows 3 dB, and it also requires the doubled and the halved estimate to miss by more than that. While choosing the factor we ran the same deck at other rates: 89.88 against 89.71 dB at 30 times, 67.59 against 69.72 dB at 300 times and 50.62 against 59.32 dB at 1000 times. Above about 300 times the switch gate, which sits behind the rise resistor with a time constant of about 1 ns, no longer follows the input, so that effect is added to the Ron variation.

## Fault: boost capacitor at a quarter

tests/faults/bootstrap_cap_quarter.patch makes `rovsar views` halve the side of the Cb MIM on the kit grid (10.53 to 5.265 um) and divide its capacitance figures by 4 before it writes the record and the views again. We applied it with `patch -p1` in a copy of the project, ran `make views` (5.4 s) and then the bench at each corner (30 to 41 s each). Both columns below come from the runs made for commit ee4ead3, with the earlier comparator, and the fault has not been run again on the double-tail comparator:

| corner | sfdr_db with Cb at a quarter | without the fault |
|---|---|---|
| tt | 92.51 dB | 104.46 dB |
| ss_cold | 82.12 dB | 93.07 dB |
| ff_hot | 92.13 dB | 100.17 dB |

The row does not fail at any corner, so the fault is not caught by sfdr_sampling, and it stands in signoff/pending as rovsar:fault:bootstrap_cap_quarter with these figures. The boost does collapse. bootstrap_track.sp on the faulted record, run through rovsar.checks.bootstrap.run_track by a short script, gives a Ron of 5.8 kOhm at VIN = VREF at ss_cold (698 Ohm without the fault) and a gate 0.684 V above the input (0.955 V). The time constant of 7 ns still settles within the 250 ns track, and the largest Ron falls at the peaks of the sine, where the slope is zero. In those runs the third harmonic at 100 kS/s grew by about 11 dB but stayed 12 dB inside the row.

## Not run

The bench has run on the schematic only. No extracted netlist, no kT/C or comparator noise, no mismatch between the two sides and no corner crossing has been run. The fault entry itself has not been run by `signoff run`.
