# Benches

Each bench is a plain ngspice deck. The rovsar module that runs it fills in the kit's model folder and the netlist, runs the deck in its own folder with one thread, and reads the `name = value` lines that the deck prints.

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

In cdac_weights.sp each net steps from 0 to VREF in its own 1 ns slot, and the step is read in the middle of the slots before and after the edge. The array is purely capacitive, so it settles in well under a picosecond. The slots are kept short because with the 55 mOhm in series with every MIM the floating top plate drifts in ngspice by about 1e-5 of its voltage per 100 ns, which gave 0.46% on the LSB nets with 100 ns slots.

switching_energy.sp needs no comparator. The codes come from the behavioural loop on ideal weights, and each decision raises DP or DN of its bit at its place in the sequence, with one t_settle wait of the sizing record after each. Bench-only ideal switches hold the top plates on the inputs during the track phase and open 1 ns before the first switching. The charge that resets the bottom plates in track is not counted. With a largest step of 0.2 ns the figure moves by 0.1% when the step is halved, and by 1% with a 1 ns step.
