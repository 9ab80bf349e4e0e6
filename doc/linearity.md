# Linearity

The linearity row holds the share of mismatch samples whose largest |DNL| is at most 0.5 LSB and whose largest |INL| is at most 1 LSB, and that share must be at least 0.95 over 40 samples. Each sample is built from two parts. The capacitor weights of both cdac sides are drawn by the kit's own MIM mismatch model in ngspice, on the extracted array. The comparator's offset at each of the ten decisions comes from the tool's mismatch model, the same one that the comparator's sizing uses. The behavioural loop (rovsar.model.sar) takes both and finds every code transition. The bench is benches/linearity.py, with its deck benches/linearity_weights.sp and its code in rovsar/checks/linearity.py.

## One sample

signoff runs the command once for each sample, at tt only, because a row with samples draws them at the typical corner. It hands the command a header and a netlist:

- The header loads the kit's mismatch libraries (`cornerCAP.lib cap_typ_mismatch` among them) and sets `.option seed=N`, where N is the sample number. The bench stops when the header holds no `cap_*_mismatch` library or a seed other than SIGNOFF_SEED.
- The netlist holds the cells of the bench. The [[bench]] entry lists cdac beside sar10, so signoff puts its own extraction of the cdac layout first, ahead of the copy inside the sar10 schematic, and the bench takes the first `.subckt cdac`. Under `signoff sim --schematic` that is the schematic's array, and `cdac_wiring_ff` then prints 0.

The weights deck places two instances of that array, XP and XN, on shared bottom-plate sources. Each net steps from 0 to VREF in its own 1 ns slot, as in cdac_weights.sp, and both top plates are read in the middle of the slots before and after the edge. Every cap_cmim instance draws its own area factor (1 %um over the root of its area, 0.87% for the unit), so every unit of both sides differs. Each top plate also carries a capacitor for what the macro adds beyond the array, the switch junction and the comparator's gate of the sizing record (0.81 + 3.67 = 4.48 fF at tt). The weights are therefore those of the macro's top plates, and their sum is the attenuation (0.9339 to 0.9340 in the 40 samples).

The offsets of the sample come from rovsar.sizing.offset_yield.sample_offsets. It draws `delvto` and `factuo` of the six matched pairs from the kit's Pelgrom figures, each over the root of its device's area, and takes them through the sizing record's sensitivity table at the corner. This is the first row of the draw that the sizing's predicted yield makes for the same seed. In the loop each offset is added to the threshold of its decision.

The weights, offsets and seeds are written to sample.json in the run folder and read back with every field checked, so the figures are those of the file that stays beside the run. sar.transitions then gives the 1023 transitions, and DNL and INL follow from the end-point line.

| figure | meaning |
|---|---|
| `dnl_max_lsb`, `dnl_worst_code` | largest \|DNL\| and the code whose width it is |
| `inl_max_lsb`, `inl_worst_code` | largest \|INL\| and the code whose lower transition it is |
| `linearity_ok` | 1 when both lie within dnl_max_lsb and inl_max_lsb of specs/sar10.toml (0.5 and 1 LSB), else 0 (row linearity, mean of the samples) |
| `missing_codes` | codes of zero width |
| `sample`, `ngspice_seed`, `offset_seed` | the sample and the seeds that drew it |
| `attenuation_p`, `attenuation_n`, `top_extra_ff`, `cdac_wiring_ff`, `lsb_mv` | the sides' sums of weights, the capacitor added to each top plate, the array's wiring on TOP and the end-point LSB |
| `offset_first_mv`, `offset_drift_mv` | offset at the first decision, and its largest change at a later one |
| `histogram_error_lsb` | see Histogram check (row check_histogram_error_lsb) |

The run exits non-zero, and prints no figure, when anything cannot be read: no sample number, a header without the MIM mismatch library or with another seed, no cdac in the netlist, a netlist line that rovsar.model.weights does not understand, a weight that is missing, not finite or not a fraction, or a record without the sizing's seeds, sensitivities or top-plate load.

## Seeds

The ngspice seed of sample N is N. signoff numbers the samples 1 to 40 in CI, and 10^4 S + k + 1 for sample k of `--seed S`. The numpy seed of the offsets is 10^6 + N, so it lies above every seed that the sizing drew from: 11 for the devices and 12 for the weights of the predicted yield, 1 for the cdac's mismatch yield, and the kit's seed 7 of the 40 comparator copies. The bench reads those four seeds from the sizing record and stops if its own seed equals one of them. In this deck the ngspice seed draws only the MIM area factors. The sizing's seed 7 drew MOS parameters in another deck, so sample 7 shares nothing with it.

## What the row holds now

sar10 is not laid out, so signoff holds the row as linearity/schematic, and the item linearity stays failing and pending until the macro is drawn. On the schematic of sar10 the row is held with the extracted cdac (signoff's own extraction, 208 fF of wiring on each TOP) and the comparator of the sizing record, whose sensitivities come from the comparator's schematic. Once the macro is laid out, its extraction is flat, so the bench must then take the array's weights from the macro's netlist.

The figures below come from `taskset -c 4,5 signoff sim signoff/sar10.toml linearity --corner tt` on the working tree of commit ad9c2e9 with this bench added, the same 40 samples that `signoff run` draws (command.log and sample.json of each run).

| figure | value |
|---|---|
| mean of linearity_ok | 0.975 (39 of 40) |
| largest \|DNL\| | 0.650 LSB, sample 36 at code 511, the one sample out |
| largest \|INL\| | 0.434 LSB, sample 5 at code 559 |
| comparator offset at the first decision | 4.18 mV rms, largest drift 0.74 mV (sample 36) |
| wall time | 15.8 s on 2 cores, about 0.7 s for one run on one core (0.3 s of it in ngspice) |

With the offsets of the same sample.json files set to zero and the loop run again (rovsar.checks.linearity.figures), all 40 samples pass and the largest |DNL| is 0.336 LSB, so the one sample out is lost to the comparator's drift, as the sizing predicted (doc/comparator.md, 0.9705 against the array's 0.9995).

## Histogram check

The bench also drives the loop with a sine on the same weights and offsets. The sine has 2^18 points and 4099 cycles, so every phase of the period is taken once, and its amplitude is 1.05 times VREF times the mean attenuation, so both end codes are reached. With H_k the number of points below code k, the transition is T_k = -A cos(pi H_k / 2^18), and DNL and INL per code follow from the end-point line as before. `histogram_error_lsb` is the larger of the largest DNL difference and the largest INL difference between the histogram and the transition search over every code, and the row check_histogram_error_lsb holds it to 0.05 LSB in every sample. One point of the histogram moves a transition by at most pi A / 2^18, about 15 uV or 0.007 LSB, so the difference stays near 0.013 LSB: 0.0114 to 0.0128 LSB in the 40 samples above.

The check fails what it must. On the sample that tests/test_linearity_bench.py draws in numpy (seed 5), a cosine of the wrong sign gives falling transitions and an error, the mirrored codes of a swapped input give 0.47 LSB, and the codes of a ramp read as a sine give 95 LSB of INL difference, while the same codes read as a ramp agree within 0.004 LSB. The tests hold each of these against the row's 0.05 LSB.

## Fault

The fault msb_unit_removed_linearity plants tests/faults/cdac_msb_unit_removed.patch, which leaves out one unit of B8_0, rebuilds the views with `make views`, and must fail spec:linearity. signoff extracts the patched array itself, so the fault needs no `make extract`. With the patch and `make views` in a copy of the working tree, `signoff sim signoff/sar10.toml linearity --corner tt --samples 40` gave linearity_ok = 0 in every sample, |DNL| of 0.569 to 1.000 LSB at code 511 or 512 and up to one missing code. The faults check of `signoff run --only spec,faults` on a copy whose configuration held only the linearity bench and this fault reported it caught by spec:linearity/schematic (0 against 0.95) in 17 s. The lvs half stays the fault msb_unit_removed.

## 500 samples

`make mc` runs the bench on 500 samples outside CI, two ngspice runs at a time, and replaces the block below with the yield, the 95th percentiles of the largest |DNL| and |INL|, and its wall time. With the offsets of its 500 sample files set to zero the array alone passes in every sample (largest |DNL| 0.476 LSB).

<!-- written by make mc (python3 -m rovsar.checks.linearity); each run replaces this block -->

| figure | value |
|---|---|
| samples | 500 (ngspice seeds 1 to 500, offset seeds 1000001 to 1000500) |
| linearity yield | 0.9780 |
| 95th percentile of the largest \|DNL\| | 0.427 LSB |
| 95th percentile of the largest \|INL\| | 0.372 LSB |
| largest \|DNL\| and \|INL\| | 0.717 and 0.524 LSB |
| largest histogram difference | 0.0128 LSB |
| wall time | 2 min 30 s on 2 cores |

Run of `signoff sim signoff/sar10.toml linearity --corner tt --samples 500 -j 2 --out build/mc` on commit 676f799.

<!-- end of the block of make mc -->

## Tests

tests/test_linearity_bench.py holds the loop's figures without ngspice: exact weights give DNL and INL under 0.01 LSB with and without a constant offset, an MSB one LSB heavy gives 1 LSB of DNL at code 512 (P side) or 511 (N side), a DNL of 0.51 LSB is not ok and 0.49 LSB is, an INL of 1.01 LSB is not ok and 0.99 LSB is, and two unequal code widths in either order give the larger. A missing or garbled sample file, weight, offset, header or record fails. One sample's offsets equal the first row of the sizing's draw for the same seed, and no offset seed equals one of the sizing's. Three short runs of the weights deck on a 512-unit array show that the mismatch header draws each side apart, repeats with its seed and changes with another, and that without mismatch both sides equal the hand fraction within 0.1%. The whole file ran in 1.9 s (81 tests, `taskset -c 4,5 python3 -m pytest -q tests/test_linearity_bench.py`).

## Not run here

- The figures above come from runs of the bench on the build of commit ad9c2e9 with the bench added. The clean `.ci/run` of commit 676f799 (doc/flow_times.md) ran the whole pytest and `signoff run` with it and gave the same row figures: 0.975 of 40 samples, a largest histogram difference of 0.0128 LSB (sample 4), and linearity 0 of 40 under msb_unit_removed_linearity.
- The comparator's offsets come from the sizing record's sensitivities and the kit's Pelgrom figures, not from an ngspice run of each sample's comparator.
- The row is drawn at tt alone, as signoff draws samples at the typical corner.
