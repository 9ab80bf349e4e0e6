# sar10 schematic and SAR logic

The macro is netlisted as build/sar10/sar10.spice by `rovsar size`, from the same sizing record as its cells. The file holds every cell's subcircuit ahead of the top, so a deck needs nothing else from build/.

| instance | cell | nets |
|---|---|---|
| XPD | powerdown | PD, the switched rail VSW, VDDA, VSSA |
| XSWP, XSWN | bootstrap | VINP to TOPP and VINN to TOPN, SAMPLE, PD, VSW |
| XCDACP, XCDACN | cdac | TOPP or TOPN, the bottom plates PB8_0 ... PB0 or NB8_0 ... NB0, VREF for the fixed unit |
| XDRVP, XDRVN | drivers | DP8 ... DP0 or DN8 ... DN0 to their side's bottom plates, between VREF and VSSA |
| XCMP | comparator | TOPP to INP and TOPN to INN, CKC, OUTP, OUTN, RDY, supplied from VSW |

The ports are those of the plan, with DP[8:0] and DN[8:0] written out as DP8 ... DP0 and DN8 ... DN0. OUTP rises when TOPP is the higher top plate, so a high OUTP is a 1 of the code and switches DP of that decision's bit.

## Logic

rtl/sar_logic.v is self-timed. A rising CLK with EN high and no conversion under way is accepted: DONE falls, every DP and DN returns low, SAMPLE is high for t_track, and after a hold gap CKC rises for the first decision. Each decision waits for RDY, stores OUTP as the next bit, lowers CKC and raises DP or DN of its bit. CKC rises again when t_settle of that bit has passed and RDY has fallen. After the tenth decision DOUT takes the code, and DONE rises t_setup later. DOUT holds until the next result.

EN low holds PD high. PD high abandons a conversion, holds SAMPLE, CKC, DP and DN low, drops DONE and keeps DOUT. After EN rises, the logic waits t_wake before any track, and a CLK that comes with EN or during the wait is taken when it ends. So a host that waits for DONE after a wake-up never reads the code from before the sleep.

The delays come from build/sar10/sar_timing.vh, which `rovsar size` writes from the sizing record, each rounded up to whole picoseconds:

| delay | source in the sizing record | value |
|---|---|---|
| t_wake | bootstrap.wake.t_wake_ns (rail rise of the power-down switch plus the Cb precharge) | 29 ns |
| t_track | bootstrap.timing.t_track_ns | 250 ns |
| hold gap | logic.hold_gap_ns: 1.5 times the slowest fall of the switch gate below half the NMOS threshold, VIN at VDDA (0.75 ns at ss_cold) | 1.2 ns |
| t_settle, bits 8 to 0 | drivers.bits: 1.5 times the fall of the bit's slowest net at ss_cold, with every other net held at VREF, and for bit 0 the comparator's shortest reset (t_reset_min_ns). The top plate settles later, because the other nets return through their own pull-ups | 9.3, 9.2, 9.3, 5.3, 3.2, 2.1, 1.5, 1.1, 1.1 ns |
| t_setup | logic.t_setup_ns of the spec | 20 ns |

The logic runs in Icarus Verilog for its own tests and in ngspice through d_cosim. `make logic` builds build/sar10/sar_logic.so with ngspice's vlnggen script, run from the command line with Verilator's `--timing`, so the delays act inside ngspice. ngspice 45's verilator_shim.cpp frees the Verilator context at the end of its setup call and reads it at every step afterwards (valgrind counted 8182 invalid reads and writes in a short deck). The Makefile therefore builds from a copy of the shim that keeps the context, and the same deck then shows no invalid read or write. benches/sar_logic.spice wraps the library with bridges for any deck. ngspice folds netlist text, and the values that `set` gives in .spiceinit, to lower case. Under a folder with capitals the absolute path of the library in a deck named no file, and the absolute sourcepath of the shim copy named none either, so vlnggen silently took the stock shim. Every deck therefore names the library as ./sar_logic.so, a link that the run folder holds to build/sar10/sar_logic.so, and the build's .spiceinit puts the shim copy on the sourcepath as ./shim; the Makefile stops when the build's dependency file names any other verilator_shim.cpp. tests/test_sar_logic_dcosim.py converts through a copy of the build in a folder named Build_Copy, and shows that a deck naming the library by its path there fails.

The logic tests (tests/test_sar_logic.py) run full conversions of the codes 0, 1, 255, 256, 511, 512, 767, 768, 1022 and 1023 against a behavioural comparator and array, a CLK edge during a conversion, EN falling in each phase of a conversion, and a convert, sleep and wake sequence. A checker reads the trace and holds every wait against the record: the wake, the track, each t_settle and the setup time of DOUT before every rising DONE. In test_host_never_reads_the_old_code_after_wake a CLK comes with EN or inside the wake wait, and no rising DONE may show the code from before the sleep, with DONE low from EN until the new code. In test_en_falls_during_a_conversion EN falls in each phase, and DONE must fall while DOUT keeps its code. Two planted patches, a t_settle 1 ps short and DONE on the same edge as DOUT (tests/cases/sar_logic_done_with_dout.patch), must each be reported by the checker in test_planted_timing_bug_is_caught. Verilator runs the same bench and gives the same trace. tests/test_sar_logic_dcosim.py converts three inputs through d_cosim with a behavioural array.

## Conversion at transistor level

benches/convert.py is a signoff command bench. Each input is its own transient of the sar10 schematic with the d_cosim logic, from EN and CLK rising together to the rising DONE, where DOUT is read. The first runs take the two ends (codes 16 and 1007) and one input on each major-carry transition (255/256, 511/512 and 767/768). The attenuation of each run follows from its MSB step, the move of the top-plate difference between the first and the second decision. The runs that follow sit a quarter LSB below and above each transition, at the attenuation found there. Every code is compared with the behavioural loop for unit weights at the run's own attenuation.

With the double-tail comparator every input at every corner lies within 1 LSB of the loop, the ends included. The tt run is the one in the whole pytest run of the build that brings the comparator; ss_cold and ff_hot ran once outside CI on the same build with `signoff sim signoff/sar10.toml convert --schematic --corner CORNER --out DIR` (68 s and 88 s on two threads of the shared machine):

| input | tt | ss_cold | ff_hot | behavioural loop |
|---|---|---|---|---|
| end_16 | 15 | 15 | 15 | 14 |
| at_256, below_256, above_256 | 255, 256, 256 | 255, 256, 256 | 255, 256, 256 | 255, 255, 256 |
| at_512, below_512, above_512 | 512, 511, 512 | 512, 511, 512 | 512, 511, 512 | 511, 511, 512 |
| at_768, below_768, above_768 | 768, 767, 767 | 768, 767, 767 | 768, 766, 767 | 768, 767, 768 |
| end_1007 | 1008 | 1008 | 1008 | 1009 |

The loop, at each run's own attenuation, gives the same codes at all three corners. The first comparator, whose latch sat on its integration nodes, gave codes 4 LSB off at both ends at tt (12 for 8, 1011 for 1015), because near 0 V common mode it took -8.7 mV as positive; a first sizing of the double-tail comparator whose latch did not reset within the logic's 0.6 ns wait gave 2 LSB at the carries at ss_cold. The first difference lies within 0.15% of the input at both ends at every corner. The MSB step of the mid-scale run gives an attenuation of 0.9950 against 0.9975 by hand at tt (0.25%).

The top plates hold the input at the first decision, because no bottom plate has moved yet. The array's attenuation first acts on the MSB step, and it is set by the load on the top plate while the bottom plates switch. The comparator is then in reset, with its common source held at VSSA, so the pair's gate adds only 1.9 fF at tt (an operating point of the comparator alone in reset). The bench's hand check therefore holds the first difference against the input, and the MSB step against the array over the array plus the switch's junction and the pair's gate in reset. The code needs only the step, because each decision compares the sign of the difference.

Not run yet: the bench on an extracted netlist, with noise sources or with mismatch.

## Benches of the specification's rows

Until the macro is laid out, signoff/sar10.toml gives sar10 no layout, so `signoff run` holds each row on the schematic (the item ROW/schematic) and the extracted half stays failing and pending. Four benches run at tt, ss_cold and ff_hot in every CI run:

| bench | rows | note |
|---|---|---|
| benches/sampling.py | sfdr_sampling | doc/sampling.md |
| benches/stress.py | block_bootstrap_vmax_v, check_gate_peak_error_pct | doc/stress.md |
| benches/leakage.py | powerdown_current, block_pd_rail_v | doc/leakage.md |
| benches/startup.py | startup, check_startup_hand_error_pct | doc/startup.md |

The stress row misses at every corner (rovsar:miss:bootstrap_device_voltages); the others are met on the schematic. Two of the four design faults are caught by their rows (powerdown_gate_opened, twice, and no_wake_wait); bootstrap_cap_quarter leaves the sampling row met and clamp_without_cascode cannot fail a row that already misses, so both stand in signoff/pending with their figures.
