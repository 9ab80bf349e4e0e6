# Benches

Each bench is a plain ngspice deck, or a Python command that writes and runs such decks where signoff calls it. The rovsar module that runs it fills in the kit's model folder and the netlist, runs the deck in its own folder with one thread, and reads the `name = value` lines that the deck prints.

| bench | what it shows | how long it runs | how its result is read |
|---|---|---|---|
| cdac_weights.sp | the weight of every bottom-plate net of the extracted cdac at the floating top plate, with every other net held | 150 fixed steps, well under a second | `weight_<net>` is the top-plate step over the source step, which is C_k / C_sigma; their sum is the attenuation Ctot/(Ctot + Cp). `make weights` extracts the array with `signoff extract` and runs `python3 -m rovsar.model.weights --budget`, which holds each net within 0.5% of the hand estimate from the netlist, turns the weights into the systematic DNL and INL, and holds those to the budgets in specs/sar10.toml |
| switching_energy.sp | the energy that VREF delivers per conversion to both cdac sides (schematic) with their drivers at tt, over 32 random differential inputs (seed 1) taking the monotonic sequence of their codes | 32 conversions of 292.6 ns, about 35 s | `energy_pj` is the VREF charge from each release of the top plates to the end of its conversion, times VREF, averaged over the conversions. rovsar.checks.energy writes the sources, and tests/test_switching_energy.py (`make energy`) holds the figure within 10% of the tool's monotonic figure |
| drivers_settle.sp | one bottom-plate net falling through its driver at ss_cold, on the cdac schematic with TOP floating, the extracted wiring of specs/sar10.toml added as capacitors and every other net held at VREF | 5 ps fixed steps over four times the predicted settling, under a second | `top_settle_ns` is the time from the middle of the input edge until the top plate stays within LSB/8 of its final value, and `top_step_v` is the whole top-plate step. rovsar.checks.drivers runs it, and tests/test_drivers_ngspice.py holds the settling within 20% of the sizing record |
| bootstrap_track.sp | three bootstrapped switches in track at VIN = 0, VREF/2 and VREF, each with its top plate held 5 mV above its input | 300 ns, about 1.5 s at each corner | `ron_<n>` is 5 mV over the current into the top plate and `boost_<n>` the switch gate minus VIN, read 200 ns into track. tests/test_bootstrap_ngspice.py holds them within 15% and 10% of the sizing record at tt, ss_cold and ff_hot (`make ron`) |
| bootstrap_timing.sp | at ss_cold: one switch whose Cb charges from empty and is then emptied in power-down, and two switches on cdac schematics that settle full steps up and down | 100 ns, about 3.5 s | `precharge_ns` to 99% of VDDA, `pd_discharge_ns` from PD to VDDA/10, `settle_up_ns` and `settle_down_ns` from the SAMPLE edge to the last crossing of LSB/8 from the input; held within 25% of the record |
| bootstrap_stress.sp | one switch on a cdac schematic at ff_hot: wake from an empty Cb and discharged top plate, tracks at VREF, 0 and VREF, then power-down | about 2 us, 9 s | rovsar.checks.bootstrap writes one `vecmax(abs(...))` per device and pair of terminals (`vgs_ms`, `vgd_ms`, `vds_ms`, ...), `vgb_ms` for the switch's gate to bulk apart, and `gate_over_top` for the largest lead of the switch gate over the top plate |
| bootstrap_leakage.sp | one switch in power-down at ff_hot, operating point | 0.1 s | `vdda_current_na`, held within 10% of the record's device-by-device budget |
| drivers_leakage.sp | the drivers of one side in power-down at ff_hot, every input low, operating point | 0.1 s | `vref_current_na` is held within 10% of the record's leakage total, and `net_drop_max_v` (the largest drop of a net below VREF) must stay under 1 mV |
| convert.py | signoff command bench: the sar10 schematic with the d_cosim logic converts DC inputs from wake at transistor level, each its own transient: near both ends, on each major-carry transition, and a quarter LSB below and above each | one conversion of about 0.36 us each, 11 conversions on two threads, 2 min 45 s (doc/flow_times.md) | DOUT is read at the rising DONE. `code_<input>` and `expected_<input>` are the code and the behavioural loop's code for unit weights at the attenuation of the run's own MSB step, `code_error_max_lsb` their largest difference. `first_difference_error_pct` holds the top-plate difference before the first decision against the input at both ends, and `attenuation_error_pct` the MSB step of the mid-scale run against the array over the array plus the switch junction and the pair's gate in reset (`gate_reset_ff`, an operating point of the comparator alone). tests/test_convert_bench.py runs it through `signoff sim --schematic` at tt |
| comparator.py | signoff command bench: the comparator of the sar10 netlist alone on an ideal VDDS, clocked by the d_cosim logic through one conversion from wake, its inputs at each decision's common mode of the sizing record with a quarter-LSB difference; and a trip-point search of one decision at the first and the last common mode | one run of about 0.4 us and two searches of 14 short runs, 8 to 11 s a corner on two cores (doc/comparator.md) | `charge_per_conversion_fc` from VDDS, from 1 ns before the first rising CKC to the rising DONE (row block_comparator_charge, whose limit signoff/sar10.blocks.toml holds), `delay_<k>_ns` from rising CKC to rising RDY and `delay_worst_ns`, `charge_error_pct` and `delay_error_pct` against the sizing record (rows check_comparator_charge_error_pct and check_comparator_delay_error_pct), and `offset_first_mv` and `offset_last_mv` of the nominal cell |
| sampling.py | signoff command bench: the sar10 schematic samples a full-scale differential sine at 48.44 kHz (31 cycles in 64 samples), one slot per sample (a track of t_track and a 13 ns hold), 32 slots in each of two transients from wake, each with one leading slot not counted; `.options reltol=1e-5` | two transients of 8.7 us, 30 to 36 s each on one thread, side by side (doc/sampling.md) | TOPP - TOPN at SAMPLE's fall plus the logic's hold gap, with both switch gates checked off there, quantised at 16 bits over +-VREF; `sfdr_db` and `thd_db` (row sfdr_sampling). tests/test_sampling_bench.py runs the same code with 100 ohm resistors for the switches (at least 90 dB) and holds a track-mode run at 100 times the rate against the tool's Ron-variation estimate within 3 dB |
| stress.py | signoff command bench: the whole sar10 schematic with the d_cosim logic from power-down with discharged top plates, a wake and a conversion with VINP at 0 and VINN at VREF, the inputs swapped and a second conversion, power-down, and a wake with the inputs swapped back and a third conversion | one run of about 1.2 us, 37 to 60 s on one thread (doc/stress.md) | `bootstrap_vmax_v`, the largest |Vgs|, |Vgd| or |Vds| of every MOS of XSWP, XSWN and XPD read from the netlist (row block_bootstrap_vmax_v), one `vmax_<instance>_<device>` each, `switch_gate_bulk_v` apart with its reason, and `gate_peak_error_pct`, the switch gate's peak at VIN = VREF against VIN + VDDA Cb/(Cb + Cg) (row check_gate_peak_error_pct) |
| leakage.py | signoff command bench: the sar10 schematic with PD high and the logic's power-down state (SAMPLE, CKC, every DP and DN low), inputs at VREF/2, operating point | 1 to 3.5 s at each corner (doc/leakage.md) | `powerdown_current_na`, the current drawn from VDDA and VREF together (row powerdown_current), each pin apart, and `pd_rail_v`, VSW (row block_pd_rail_v). A run that ngspice solves only by its transient fallback fails. tests/test_leakage_bench.py holds the ff_hot figure within a factor of 1.2 of the record's device-by-device budget |
| startup.py | signoff command bench: the sar10 schematic with the d_cosim logic converts -0.9 FS, sleeps 43 ns (four times the slower emptying to VDDA/10 at ss_cold), then wakes with EN and CLK together at +0.9 FS; a second run converts +0.9 FS twice without sleep for the settled code | two runs of about 0.9 us, 33 to 55 s each on one thread, side by side (doc/startup.md) | `enable_to_code_us` from the rising EN of the wake to the first rising DONE whose code lies within 2 LSB of the settled code, and no figure when it does not (row startup); the run fails when a Cb or the rail holds more than VDDA/10 as EN rises. `startup_hand_error_pct` against t_wake + t_track + the conversion time of the record (row check_startup_hand_error_pct) |
| kickback.py | signoff command bench: the sar10 schematic with the d_cosim logic converts +0.25 LSB from wake, each plate read 0.1 ns before every rising CKC and at every rising RDY; a second run on bench sources holds the comparator in reset while the P side's MSB falls, with operating points for the pair's coupling into CS and the resistances of the hold and of the N drivers | a conversion of about 0.36 us and a fall run of 20 ns at 5 ps steps, side by side, 11 to 13 s a corner (doc/kickback.md) | `kickback_lsb`, the largest change of the plate that stays from the reset before a decision to the reset after it (row block_kickback_lsb), `decision_kick_p_lsb`, `decision_kick_n_lsb` and `decision_kick_diff_lsb` from the reset read to the rising RDY, and the code. `cs_charge_ratio` (charge through the hold against the falling step times the gate's mean coupling) and `kickback_hand_ratio` (TOPN's peak in the fall run against the N drivers' resistance times MINB's coupling times the largest dCS/dt) must lie within a factor of 1.5, or the bench exits non-zero. tests/test_kickback_bench.py runs it through `signoff sim --schematic` at tt |
| linearity.py | signoff command bench, one run per mismatch sample at tt: the capacitor weights of both cdac sides from linearity_weights.sp on the extracted array with signoff's mismatch header, the comparator's offset at each decision from the sizing record's sensitivities (numpy seed 10^6 + the sample), and the behavioural loop on both | about 0.7 s a sample on one core, 40 samples in 15.8 s and 500 in 2 min 29 s on two cores (doc/linearity.md) | `dnl_max_lsb`, `inl_max_lsb` and `linearity_ok` from the loop's transition search (row linearity, the mean of linearity_ok over 40 samples), and `histogram_error_lsb`, the largest difference of DNL or INL per code between a 2^18-point sine histogram of the loop and that search (row check_histogram_error_lsb). Each run leaves its weights, offsets and seeds in sample.json; `make mc` runs 500 samples |
| linearity_weights.sp | two instances of the cdac on shared bottom-plate sources, each drawing its own MIM mismatch, with the switch junction and the comparator's gate on each top plate | 150 fixed steps, 0.3 s | `weight_p_<net>` and `weight_n_<net>` as in cdac_weights.sp, one per side |
| carry.py | signoff command bench: the sar10 schematic with the d_cosim logic converts DC inputs a quarter LSB apart over one LSB either side of the major carries (255/256, 511/512, 767/768), 27 in all, back to back on a CLK period of 357 ns (the record's slowest conversion, 344.6 ns at ss_cold, with room for the input step), in two transients side by side that each drop a leading conversion; the inputs step between DONE and the next CLK. One conversion from wake on each outer carry first gives the attenuation that places its inputs | two transients of 5.0 and 5.4 us, 78 to 91 s each on one thread, side by side, and two probes of 6 to 8 s; 88 to 100 s a corner on two cores (doc/carry.md) | DOUT is read at each rising DONE. `code_<name>` and `expected_<name>`, the behavioural loop's code for unit weights at the attenuation of the conversion's own MSB step, and `carry_error_lsb`, their largest difference (row check_carry_error_lsb, at tt only). The bench exits non-zero when an edge or a DOUT level is missing, garbled or out of order, when an input step does not lie between the DONE before it and its own rising SAMPLE, or when the inputs do not straddle a transition in the loop. tests/test_carry_bench.py holds the reading on the recorded tt runs |
| powerdown_rise.sp | the power-down switch with both bootstraps and the comparator on the switched rail: PD falls and the header charges VSW | about 2.3 s at each of ss_cold and ff_hot | `rise_ns` from PD falling to VSW at 90% of VDDA. tests/test_powerdown_ngspice.py holds it within 15% of the record's rise |
| powerdown_empty.sp | the same cells with the rail up: PD rises and the clamp empties VSW | 1.6 s at ss_cold | `empty_ns` to VDDA/10, between half the record's upper bound and the bound |
| powerdown_leakage.sp | the power-down switch in power-down at ff_hot, operating point | 1 s | `header_na`, the header's off-current, and `rail_uv`, VSW against the clamp, each within 10% of the record |
| noise_rc_noise.sp | .noise of a 50 kOhm resistor into 1 pF | 241 frequencies, milliseconds | `density_v2_hz` is the input-referred density at 1 Hz (4kTR) and `total_v` the output noise from 1 Hz to 1 THz (kT/C). rovsar.checks.noise_sources sizes the trnoise source of noise_rc_tran.sp from the density |
| noise_rc_tran.sp | the same RC without resistor noise, driven by trnoise(NA, NT) with NT = RC/25 = 2 ns and NA = sqrt(S/(2 NT)) from the one-sided density S | 2520 RC (126 us), about 282000 time points, 0.7 s | `rms_v` is the capacitor voltage over the last 2500 RC. tests/test_noise_sources_ngspice.py holds it within 10% of `total_v`, and a run with NT doubled must miss |
| noise_read.sp | trnoise(NA, NT) as sized above and a Gaussian trrandom with the same NA and step, each read through noise_hold.spice once inside every decision of 200 irregular conversions (2000 reads) | 10 us, about 212000 time points, 2 s | rovsar reads both outputs from the raw file at the read instants. The rms over NA must lie within 8% of sqrt(2/3) = 0.82 for trnoise and of 1 for trrandom |
| noise_hold.sp | noise_hold.spice over 1000 conversions with irregular SAMPLE and CKC, each decision scaled to its own rms (a list of ten, in volts) | 33 us, about 625000 time points, 6 s | rovsar reads OUT and SAMPLE from the raw file. The rms of every decision at one instant inside it must lie within 10% of its target, neighbouring decisions must correlate by less than 0.2, OUT must move by less than 0.3 uV inside a hold and stay below 1 nV while SAMPLE is high |

In cdac_weights.sp each net steps from 0 to VREF in its own 1 ns slot, and the step is read in the middle of the slots before and after the edge. The array is purely capacitive, so it settles in well under a picosecond. The slots are kept short because with the 55 mOhm in series with every MIM the floating top plate drifts in ngspice by about 1e-5 of its voltage per 100 ns, which gave 0.46% on the LSB nets with 100 ns slots.

switching_energy.sp needs no comparator. The codes come from the behavioural loop on ideal weights, and each decision raises DP or DN of its bit at its place in the sequence, with one t_settle wait of the sizing record after each. Bench-only ideal switches hold the top plates on the inputs during the track phase and open 1 ns before the first switching. The charge that resets the bottom plates in track is not counted. With a largest step of 0.2 ns the figure moves by 0.1% when the step is halved, and by 1% with a 1 ns step.

The times of the noise benches are the setup times that `pytest --durations` gave for tests/test_noise_sources_ngspice.py on commit 61d02b1 with these files added, unpinned on the shared 8-core machine.

noise_hold.spice is the bench-only sample-and-hold for the comparator noise. Its input is a Gaussian trrandom source of unit rms. A 50 ps take pulse after each rising CKC connects the input to a 1 pF capacitor through 1 Ohm, so the capacitor takes the value of that instant and holds it exactly until the next take. A synchronous counter of XSPICE flip-flops counts the rising CKC and is cleared while SAMPLE is high, and the output is the held value times the rms of the decision that the count selects. With SAMPLE high the capacitor is shorted and the count is zero, so the output sits at ground. The step of the trrandom source must be shorter than the shortest spacing of rising CKC, or two decisions can take the same value (1.5 ns against 2 ns in noise_hold.sp). The value is held at volt level and scaled only at the output, because values of a few hundred microvolts inside the hold would sit close to vntol.

A trnoise source is joined by straight lines between its values, so read at a uniform instant it gives sqrt(2/3) of its rms. Every source that is read at an instant is therefore a held trrandom source. `.options seed` fixes trrandom in ngspice 45, but no seed setting reaches trnoise: its Gaussian pool is filled from the process id when ngspice starts, and `.options seed`, `set rndseed` and `setseed` all leave it alone. The trnoise benches are therefore sized so that 10% and 8% lie more than five standard errors away. Breakpoints of two sources that nearly coincide cost ngspice dozens of steps each, so the trrandom grid of noise_read.sp sits NT/2 off the trnoise grid.

sar_logic.spice wraps the d_cosim model of rtl/sar_logic.v for any deck: adc_bridge inputs at VDD/2, the library built by `make logic`, and dac_bridge outputs from 0 to VDD with 100 ps edges. The d_cosim ports follow the Verilator model, which lists the one-bit ports before the vectors. A deck's largest time step must stay at or below the model's delay (100 ps), because d_cosim can otherwise schedule an output late and prints "output scheduled with impossible delay".
