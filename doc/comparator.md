# Comparator

The comparator is a double-tail dynamic comparator on the switched rail VDDS. The first stage is a PMOS pair (MINA, MINB) that integrates onto its own drain nodes DA and DB. The second stage is a latch with its own clocked tail, driven by DA and DB through NMOS inputs, and none of its devices sits on DA or DB. `rovsar size` writes the cell from sizing.json into build/sar10/comparator.spice and prints the table of build/sar10/comparator.txt. rovsar.sizing.comparator holds the device table and the search.

While CKC is low the cell is in reset. MHOLD holds the pair's common source CS, and with it the pair's n-well, at VSSA, and MRDA and MRDB hold DA and DB at VSSA. MRLA, MRLB, MRXA and MRXB hold the latch nodes LA and LB and the nodes XA and XB under them at VDDS, so OUTP, OUTN and RDY are low. When CKC rises, MHOLD lets go of CS and the tail MTAIL feeds it from VDDS. The pair charges DA and DB, the side with the lower input faster. DA and DB drive the latch inputs MLIA and MLIB, which sit under the cross-coupled NMOS of the latch (MCNA, MCNB) on the latch's tail MLTAIL. The side whose drain rises first pulls its latch node down, and the cross-coupled PMOS and NMOS regenerate. LB falls when INP (TOPP) is above INN (TOPN). OUTP and OUTN are the inverted latch nodes, and RDY is the NAND of LA and LB, high as soon as either falls. The NAND's pull-down is two stacks in parallel, LA over LB (MRYA, MRYB) and LB over LA (MRYE, MRYF), so that both latch nodes carry the same load. In reset no path runs from VDDS to VSSA, because DA and DB are low and the latch inputs are off. In power-down the header holds VDDS at VSSA and the logic holds CKC low, so every node of the cell sits at VSSA and no current flows (`test_power_down_state`).

| device | W/L (um) | set by |
|---|---|---|
| MINA, MINB | 2.0 / 0.3 | search: the gate charge's third harmonic, the room at the last decision and gds/gm at the trip |
| MTAIL | 0.4 / 0.8 | search: the first decision at ss_cold against the current of the later ones |
| MLIA, MLIB | 5.0 / 0.5 | search: long for a low input threshold, wide so that the latch fires before the pair leaves saturation |
| MCNA, MCNB | 0.5 / 0.4 | search: regeneration against the share of their threshold in the drift, which their area sets |
| MHOLD | 0.5 / 0.13 | holds CS and the n-well at VSSA while the bottom plates switch |
| MRDA, MRDB | 1.0 / 0.13 | empty DA and DB, with the latch inputs' gates on them, within the logic's shortest wait |
| MRLA, MRLB, MRXA, MRXB | 0.3 / 0.13 | lift the latch nodes and the nodes under them within the logic's shortest wait |
| MLTAIL | 2.0 / 0.13 | switch of the latch's tail, wide so that it does not limit the latch |
| MCPA, MCPB | 0.15 / 0.13 | regeneration, narrow so that the latch nodes stay light |
| clock inverter, output inverters, NAND pull-up | 0.3 to 1.0 / 0.13 | drive |
| MRYA, MRYB, MRYE, MRYF | 0.15 / 0.13 | the NAND's two pull-down stacks in opposite order, so that LA and LB see the same load |

The logic waits between two decisions for the settling of the bit it has just switched, and the last of those waits (0.6 ns for bit 0) is too short for the drains and the latch to reset. The spec therefore gives the logic a shortest wait of 1.1 ns (`t_reset_min_ns`), which the drivers' record applies to bit 0 and which every view of the timing reads from there. In the sizing's transient each decision follows the reset that the logic gives it, with the input's sign alternating, and the latch nodes and the drains are read at each rising CKC: at every corner both latch nodes are back at the rail and DA - DB is below 4 uV. Without MRXA and MRXB, or with the logic's 0.6 ns wait, a quarter-LSB input after a decision of the other sign came out wrong at decision 7 to 9 at tt and ss_cold, and the convert bench at ss_cold was 2 LSB off at the carries of codes 256 and 768.

## Common mode and pair type

Each switching drops one side by VREF times the bit's share of the top plate, so the common mode starts at VREF/2 and falls by VREF/4, VREF/8 and so on, scaled by the attenuation. The attenuation counts the array, its wiring, the top plate's ground capacitance, the sampling switch (from the bootstrap record) and the pair's gate in reset, read from the gate charge curve below (3.3 to 4.2 fF at VREF/2). At tt the common mode runs from 0.600 V to 0.041 V (attenuation 0.934). The tool reads the model's threshold of each device kind at every corner and keeps the type with gate drive left over the whole range, which is PMOS.

## First stage at the instant the latch fires

A transient of ten decisions at a quarter of the LSB seen at the comparator gives, for each decision, the instant at which the latch nodes are 50 mV apart. At that instant it reads the common source, the mean of DA and DB (the latch's trip level), their difference over the input (the first stage's gain), and the pair's current, gm and gds. The figures below are those of `make build` of the working tree of this change, with the NAND of two stacks and the budget's charge at the logic's timing, on four cores of the shared machine. The sizing has fixed seeds, and the clean `.ci/run` of commit 461173f built the same sizing.json, byte for byte.

| corner | current (uA), first to last | gm/Id | gain | room at the last decision (V) | largest gds/gm | delay (ns) | charge per conversion, 12 ns windows (fC) | charge at the logic's timing (fC) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.86 to 7.67 | 15.3 to 9.7 | 8.7 to 9.8 | 0.206 | 0.088 | 1.65 to 3.30 | 1689 | 749 |
| ss_cold | 1.13 to 5.80 | 24.6 to 12.4 | 9.4 to 13.2 | 0.183 | 0.075 | 2.38 to 7.26 | 1301 | 677 |
| ff_hot | 4.81 to 9.84 | 11.6 to 8.1 | 7.5 to 8.0 | 0.218 | 0.113 | 1.30 to 2.16 | 2162 | 975 |

The first decision at ss_cold is the slowest. There the common mode is 0.54 V on a 1.08 V rail, so the tail is in triode and the pair runs on about 1 uA. In the later decisions the tail limits the current. The pair leaves weak inversion there, so its gm/Id falls from 25 to 12 at ss_cold, a spread of 1.99 against the bound of 2 in specs/sar10.toml. The gain at the trip stays within 7.5 to 13.2 at every decision and corner, and the share of each latch device's mismatch at the input moves little (below). The room between the common source and the trip level at the last decision is 0.183 V at its least, above the 0.15 V of R4.2. gds/gm at the trip reaches 0.113 at ff_hot against 0.05, so that bound is missed (`rovsar:miss:comparator_gds_over_gm`). The latch with the larger cross-coupled NMOS fires later, so the drains climb to the edge of the pair's saturation before it does; the trials below show the trade against the delay and the yield.

`test_first_decision_in_place` runs the first decision at ss_cold with the plates floating on their capacitance (the bootstrap record's top-plate load), CS released from its hold and VDDS fed through the power-down switch with both bootstraps in hold, and holds the spread of gm/Id with that decision's figure in place of the sizing's. In place the pair runs at a gm/Id of 24.8 against 24.6 with an ideal supply, which puts the spread at 2.00 against the bound of 2 (`rovsar:miss:comparator_gm_over_id_in_place`).

## Gate charge in track

In track the pair's gates are part of the sampled node, and the hold puts CS and the n-well at VSSA, so each gate runs from depletion toward accumulation over 0 to VREF. rovsar.sizing.gate_charge ramps INP slowly with the cell in reset and reads the charge into it. The converter digitises the sampled charge, so the difference of the two plates' charges over a differential sine at 0.9 of full scale (0.9 VREF times the attenuation, peak) gives the third harmonic by a 64-point coherent FFT. A cubic fit over the same swing gives the hand figure.

| corner | gate at 0.05 VREF, VREF/2, 0.95 VREF (fF) | third harmonic (dBc) | cubic fit (dBc) |
|---|---|---|---|
| tt | 3.06, 3.67, 6.96 | -80.5 | -80.0 |
| ss_cold | 2.98, 3.31, 6.16 | -82.6 | -82.6 |
| ff_hot | 3.15, 4.24, 7.54 | -81.6 | -80.9 |

The bound is -80 dBc at every corner (R4.1), so the pair's gate area is capped near 0.6 um2. `test_third_harmonic_of_the_pair` runs the charge curve again and holds the FFT against the cubic figure within 1 dB and against the record within 0.01 dB. The fft bench will compare its SFDR with this prediction.

## Noise

A .noise run holds the first stage still (tail on, DA and DB at half the pair's threshold, LA and LB at the rail) at each decision's common mode and gives the pair's input-referred density. The noise of a decision is that density through a sinc whose length is the pair's gm integrated from the clock edge to the latch's decision, divided by its gm in the .noise run, so a pair that speeds up or nears triode during the integration is weighted as it is. The worst decision gives 524, 421 and 635 uV at tt, ss_cold and ff_hot, against budgets of 713, 645 and 779 uV from rovsar.sizing.budget (half the noise power that the 56 dB SNDR row leaves after quantisation, kT/C at its design fraction and a sampling spur at the 70 dB SFDR row).

The check runs a noisy copy at ff_hot, the corner with the most predicted noise. Every device gets a held Gaussian source (trrandom, seeded) across its channel, sized as 4kT gamma gm from its gm at the same held operating point, with gamma taken from the pair's .noise density. The source's variance follows the device's own drain current through a sense source in the copied cell, as gm does in weak inversion, so a device that is off (the latch before it fires, the pair before CS has risen) adds no noise. A fit of the decision probability over 1000 decisions at 11 input levels gives the sigma, which tests/test_comparator_ngspice.py holds within 25% of the prediction at VREF/2 (`test_noise_at_half_vref`) and near 0 V (`test_noise_near_ground`). In the whole pytest run of this build the copy gives 1.40 and 1.48 times the prediction, so both stand in signoff/pending. In diagnostic runs on an earlier sizing of the same topology (pair 2.0/0.3, latch inputs 8.0/0.5), the pair's sources alone gave 1.57 and 1.33 times the prediction, and the copy with sources of constant rms gave 4.18 and 3.00 times. The remainder is the latch's own noise while it fires, which the prediction leaves out, and the pair's noise while its drains near the common source.

In the fft bench, which is not built yet, the comparator noise will enter as a bench-only held source, grounded while SAMPLE is high and renewed at each rising CKC with the rms of that decision. A coupling capacitor onto the top plate would store the noise of the sampling instant, so each decision would see the difference of two values (1.36 mV rms against 0.97 mV in a stand-in run of the design review, row 6). Every source that is read at an instant is a held trrandom source, because trnoise is interpolated linearly between its points. In the design review (R3.2), a trnoise value held at an asynchronous CKC edge kept 0.82 of its rms, and 64 values per decision would give an 8.8% standard error, so the rms of each decision is held in a static run of 1000 values (tests/test_noise_sources_ngspice.py). The bench's row, check_comparator_noise_rms_pct, stays in signoff/pending until the bench is built.

## Offset and linearity yield

The kit's statistical model draws `delvto` and `factuo` for every device, with sigmas over the root of the device's area that rovsar.kit.mos_mismatch reads from the kit (3.9 mV um and 0.5 % um for NMOS, 2.2 mV um and 0.33 % um for PMOS). A Monte Carlo of 120 reference pairs (11.32 x 0.36 um, tt, seed 7), each device's current read at two gate drives, gives A_vt = 2.36 mV um and A_beta = 1.0 % um for the PMOS; the larger current-factor figure includes the drawn width and length.

For the offset at each decision the tool steps `delvto` and `factuo` of one device of each matched pair (MINA, MLIA, MCNA, MCPA, MRDA, MRLA) and reads the latch difference at the instant where a 0.2 mV input has grown it to 20 mV; the mirror device gives the opposite sign. This runs at every corner. The pair's threshold reaches the input at 1.00 to 1.01 at every decision and corner. A latch input's threshold reaches it at 0.17 to 0.22 at tt, 0.10 to 0.16 at ss_cold and 0.27 to 0.30 at ff_hot from the first decision to the last, and a cross-coupled NMOS's at 0.046 to 0.059 at tt. The pair's current factor moves most: 0.65 to 0.96 mV per % at tt, as gm/Id falls.

The sizing draws 10^4 samples in numpy from the kit's sigmas through these sensitivities at tt (seed 11) and takes the capacitor weights of each sample from the next seed (12). Those offsets give a largest drift of 0.33 mV (sigma, first decision to last) and a predicted linearity yield of 0.9705 against the design target of 0.99 (`rovsar:miss:comparator_predicted_yield`). The array alone gives 0.9995 on the same draws of weights, so the drift costs the yield, and most of it is the pair's current factor through the falling gm/Id. The kit's mismatch run of 40 comparator copies (seed 7, which the sizing never draws from) supplies each sample's own draws, and through the same sensitivities all 40 pass (`test_linearity_yield_with_offsets`). The check decides one of those samples by bisection over transients at the first and the last decision's common mode (`test_offset_at_the_first_decision`, `test_offset_at_the_last_decision`). `test_latch_step_against_the_sensitivity` moves MLIA's threshold by 10 mV on the nominal cell and holds the change of the trip point at the first and the last decision against the sensitivity times the step within 30%.

The tool tries five sets of the searched sizes in a fixed order, each with its figures at every corner and its predicted yield, and keeps the one with the fewest misses, then the best predicted yield, because the bounds on gain and drift serve that yield. sizing.json keeps every trial. The pair is 2.0/0.3 um in all of them.

| trial | tail | latch inputs | cross-coupled NMOS | delay at ss_cold (ns) | gds/gm | gm/Id spread | predicted yield | result |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.4/0.8 | 5.0/0.5 | 0.3/0.13 | 7.40 | 0.084 | 1.98 | 0.9063 | gds/gm and yield missed |
| 2 | 0.4/0.8 | 5.0/0.5 | 1.0/0.13 | 7.60 | 0.104 | 1.99 | 0.9634 | gds/gm and yield missed |
| 3 | 0.35/0.8 | 6.0/0.5 | 0.5/0.3 | 8.56 | 0.067 | 1.92 | 0.9820 | delay, gds/gm and yield missed |
| 4 | 0.4/0.8 | 5.0/0.5 | 0.5/0.4 | 7.26 | 0.113 | 1.99 | 0.9705 | gds/gm and yield missed, kept |
| 5 | 0.45/0.8 | 6.0/0.5 | 0.5/0.4 | 7.66 | 0.088 | 2.02 | 0.9702 | gds/gm, spread and yield missed |

The narrow cross-coupled NMOS of trial 1 (19.7 mV of threshold sigma) carries most of its drift. Every trial gives -80.5 dBc of third harmonic at tt, so a longer pair leaves the gate-charge bound (1.6/0.35 gave -80.7 dBc and 2.0/0.35 -78.7 dBc in runs outside the record). A lower current in the later decisions would bring gds/gm and the pair's share of the drift down but lengthens the first decision at ss_cold past 8 ns, because the tail is in triode there whatever its length.

## Not run here

The offsets of the mismatch samples and both yields are taken at tt.

## Comparator bench

benches/comparator.py runs the comparator of the sar10 netlist alone, on an ideal VDDS at the corner's supply, with the d_cosim logic clocking it as in the macro: EN and CLK rise together, and after the wake and the track the logic raises CKC, takes RDY, raises DP or DN and waits its t_settle before the next CKC. Bench-only behavioural sources hold INP and INN at the common mode of each decision from the sizing record, stepping to the next one as the logic raises a DP or DN, with a differential input of a quarter LSB at the corner's attenuation. The charge from VDDS is counted from 1 ns before the first rising CKC to the rising DONE, so it includes the reset after the tenth decision. The offset of the nominal cell is the trip point of one decision after a 1.5 ns reset, found by the bisection of the comparator checks (12 steps over +-30 mV, 15 uV) at the first and the last decision's common mode.

Two figures go against the sizing record. The charge goes against the power-down sizing's conversion (powerdown.drop, which the budget now carries as comparator_charge_fc), whose CKC stays high for each decision's recorded delay plus 0.2 ns. The comparator's own runs hold CKC high for 12 ns a decision and gave 1689 fC at tt, more than twice what the macro draws, so that figure is not used for the row. The longest delay goes against comparator.delay_worst_ns. The check rows hold them within 15% and 25%, so a factor of 2 fails both.

| corner | charge per conversion (fC) | sizing (fC) | error | longest delay (ns), decision | sizing (ns) | offset at first and last common mode (mV) |
|---|---|---|---|---|---|---|
| tt | 733.4 | 749.1 | 2.10% | 3.277, first | 3.303 | -0.007, -0.007 |
| ss_cold | 667.9 | 677.0 | 1.35% | 7.314, first | 7.256 | -0.007, -0.007 |
| ff_hot | 964.6 | 975.4 | 1.11% | 2.147, first | 2.158 | -0.007, -0.007 |

These come from `signoff sim signoff/sar10.toml comparator --schematic --corner CORNER` on the build of this change in a scratch copy of the working tree, and the clean `.ci/run` of commit 461173f (doc/flow_times.md) printed the same figures. Every decision took the input as positive, and the offsets are half a bisection step, so the nominal cell has none that the search resolves.

The first runs of the bench, on the same sizing with the NAND of one stack (LA on the upper NMOS, LB on the lower), gave offsets of -0.081 and -0.256 mV at tt and -0.139 and -0.461 mV at ff_hot at the first and the last common mode. That NAND loads LA and LB unequally. At ff_hot the same search with its inputs swapped gave the same offsets with the opposite sign, and without the NAND +-7 uV. A nominal offset that moves by 0.32 mV (0.13 LSB at ff_hot) over the conversion acts on the code like the drift of a mismatch sample, so the NAND's pull-down is now two stacks in opposite order of half the width. The sizing kept the same trial. Against the NAND of one stack, the delay at ss_cold went from 7.27 to 7.26 ns, gds/gm at the trip from 0.190 to 0.113, the predicted yield from 0.9773 to 0.9705 (the drift of the mismatch draws from 0.31 to 0.33 mV sigma, which does not count the nominal offset) and the charge at the logic's timing at ff_hot from 896 to 975 fC. Those bench runs took 7.8 s, 10.7 s and 8.4 s a corner, pinned to two cores.

block_comparator_charge holds the charge at every corner to the sizing's worst corner plus charge_margin_pct of the spec (20%): 975.4 fC at ff_hot gives 1170.5 fC. `make build` writes that row into build/sar10/sar10.blocks.toml (rovsar.views.blocks), `make blocks` copies it to signoff/sar10.blocks.toml, which signoff/sar10.toml includes, and signoff's rebuilt check holds the two equal. `make views` does not write it, so a fault that rebuilds the views keeps the limit of the design.

The fault comparator_tail_oversized (tests/faults/comparator_tail_oversized.patch) widens MTAIL eight times in the record before `rovsar views` writes the netlists. In a patched copy the bench gave 1526.3, 1448.9 and 1853.2 fC at tt, ss_cold and ff_hot (the same in the fault run of that `.ci/run`), about twice the design's, so the row fails at every corner. The wide tail's gate loads CKB, and the stronger tail charges DA and DB nearly to VDDS within each decision, where the design's tail leaves them lower when CKC falls. A fixed-timing probe of the same change on the NAND of one stack (the power-down sizing's conversion with the recorded delays) gave 2108 fC at tt against 731 fC, more than the bench gives, because there CKC does not fall sooner when the comparator decides sooner.
