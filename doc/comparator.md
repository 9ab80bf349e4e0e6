# Comparator

The comparator is a clocked PMOS-input latch (a StrongARM turned upside down) on the switched rail VDDS. While CKC is low, four NMOS reset devices hold the integration nodes DA and DB and the latch nodes LA and LB at VSSA, so OUTP, OUTN and RDY are low. When CKC rises, the tail MTAIL turns on and the input pair MINA and MINB charges DA and DB. The cross-coupled PMOS MCRA and MCRB, whose sources sit on DA and DB, turn on once those nodes pass their threshold, and together with the NMOS pair MLTA and MLTB they regenerate. LB wins when INP (TOPP) is above INN (TOPN). Two inverters take each latch node to OUTP and OUTN, and a NAND of the first inverters gives RDY, high as soon as either output is. `rovsar size` writes the cell from sizing.json into build/sar10/comparator.spice; rovsar.sizing.comparator holds the device table.

| device | W/L (um) | set by |
|---|---|---|
| MINA, MINB | 18.87 / 0.59 | offset budget (1 mV sigma at the first decision), then noise |
| MTAIL | 1.0 / 0.3 | evaluation current at the lowest common mode |
| MCRA, MCRB | 0.15 / 0.13 | smallest offset share at the lowest common modes |
| MLTA, MLTB | 1.0 / 0.13 | regeneration |
| MRDA, MRDB, MRLA, MRLB | 0.5 / 0.13 | reset within the low half of CKC |
| clock inverter, buffers, NAND | 0.3 to 1.0 / 0.13 | drive |

The pair's n-well is tied to VDDS, so its source rides a body-effect step above the common mode, and each cross-coupled PMOS has its own well on its source. Both choices give the integration nodes room at the lowest common modes. In power-down the header holds VDDS at VSSA and the logic holds CKC low, so every node of the cell sits at VSSA and no current flows (`test_power_down_state`).

## Common mode and pair type

Each switching drops one side by VREF times the bit's share of the top plate, so the common mode starts at VREF/2 and falls by VREF/4, VREF/8 and so on, scaled by the attenuation. The attenuation counts the array, its wiring, the top plate's ground capacitance and the sampling switch (from the bootstrap record) and, in a second pass, the pair's own gate (91 fF). At tt the common mode runs from 0.600 V to 0.076 V (attenuation 0.875). The tool reads the model's threshold of each device kind at every corner and keeps the type with gate drive left over the whole range. PMOS keeps 92 mV at its worst (ss_cold, first decision), while NMOS lacks 327 mV at the last decision.

## Noise

A .noise run holds the integration phase still (tail on, DA and DB at half the PMOS threshold, LA and LB at ground) at the common mode of each decision and gives the input-referred density. A transient of ten decisions at a quarter of the LSB seen at the comparator (the LSB times the attenuation of the array) gives, for each decision, the integration window (CKC rising to DA and DB reaching the cross pair's threshold), the delay to RDY and the charge drawn from VDDS. The noise of a decision is the density through a sinc of that window. We take it at every decision's own common mode because the last decisions, which set most of the noise in the code, run near 0 V, where the PMOS pair has more overdrive and more input noise. In the design review (R2.1), 0.5 mV injected read about 59 dB, while 1.1 mV near 0 V would give about 55.3 dB, under the 56 dB row. The budget (rovsar.sizing.budget) is half the noise power that the 56 dB SNDR row leaves after quantisation, kT/C at its design fraction and a sampling spur at the 70 dB SFDR row: 0.61 to 0.73 mV over the corners.

| corner | noise, decision 0 to 9 (uV) | delay (ns) | charge per conversion (fC) |
|---|---|---|---|
| tt | 296 to 305 | 2.0 to 2.5 | 2270 |
| ss_cold | 216 to 239 | 3.5 to 5.0 | 1733 |
| ff_hot | 350 to 360 | 1.3 to 1.6 | 2889 |

These are the figures of `make build` run on 2026-12-25 with the power-down switch and the 1 um clamp lifts of the bootstrap (3 min 9 s on the shared 8-core machine). The charge per conversion, 2.3 pC at tt, is 0.23 uA at 100 kS/s.

The check runs a noisy copy at ff_hot, the corner with the most predicted noise: every device gets a held Gaussian current (trrandom, seeded, because ngspice puts no device noise into a transient and ngspice 45 takes no seed for trnoise) across its channel, sized as 4kT gamma gm from its gm at the same held operating point, with gamma taken from the pair's .noise density. A fit of the decision probability over 1000 decisions at 11 input levels gives the sigma. In the whole pytest run of that build (13 min 23 s on the shared 8-core machine) it comes out 1.44 times the prediction at VREF/2 and 2.04 times near 0 V. tests/test_comparator_ngspice.py allows 25% in test_noise_at_half_vref and test_noise_near_ground, so both cases stand as `rovsar:miss:comparator_noise_first_decision` and `rovsar:miss:comparator_noise_per_decision`. test_noisy_copy_sees_noise requires a fitted sigma above 0.2 of the prediction, which a copy without its sources cannot give. A diagnostic run near 0 V, with an earlier timing of the check (2 ns reset, ten held values per window), gave 0.76 mV with sources on the input pair alone against 0.67 mV with every source, so the excess is the pair's own noise and the window is too long: the pair nears triode before DA and DB reach the cross pair's threshold, and the noise that comes late weighs more than a flat window gives. The next step is to take the window from the pair's impulse response to the latch, as the sensitivity runs below already do for the offset.

In the fft bench, which is not built yet, the comparator noise will enter as a bench-only held source, grounded while SAMPLE is high and renewed at each rising CKC with the rms of that decision. A coupling capacitor onto the top plate would store the noise of the sampling instant, so each decision would see the difference of two values (1.36 mV rms against 0.97 mV in a stand-in run of the design review, row 6). Every source that is read at an instant is a held trrandom source, because trnoise is interpolated linearly between its points. In the design review (R3.2), a trnoise value held at an asynchronous CKC edge kept 0.82 of its rms, and 64 values per decision would give an 8.8% standard error, so the rms of each decision is held in a static run of 1000 values. tests/test_noise_sources_ngspice.py holds this. trnoise into an RC agrees with .noise within 10%, but read at instants it gives 0.80 to 0.83 of its rms, against 1.01 for trrandom. The held source gives every decision its own rms within 10% over 1000 values per decision, for a list of test targets and for the comparator's own per-decision noise. The bench's row, check_comparator_noise_rms_pct, stays in signoff/pending until the bench is built.

## Offset

The kit's statistical model draws `delvto` and `factuo` for every device (σ 2.2 mV um and 0.33 % um for PMOS). A Monte Carlo of 120 pairs (11.32 x 0.36 um, tt, seed 7), each device's current read at two gate drives, gives A_vt = 2.36 mV um and A_beta = 1.0 % um per device; the larger current-factor figure includes the drawn width and length. The pair's area follows from 1 mV of offset at the first decision.

For the offset at each decision the tool steps `delvto` and `factuo` of one device of each matched pair (MINA, MCRA, MLTA, MRDA, MRLA) and reads the latch difference at the instant where a 0.2 mV input has grown it to 20 mV; the mirror device gives the opposite sign. The kit's mismatch run of 40 comparator copies (seed 7) supplies each sample's draws, and the offsets follow by superposition. The check decides one sample (copy 0, whose draws a single-copy run reproduces exactly) by bisection over transients at the first and the last decision's common mode. Both agree with the tool within the check's 20% or 0.3 mV in that run (test_offset_at_the_first_decision and test_offset_at_the_last_decision of tests/test_comparator_ngspice.py).

The behavioural loop takes an offset per decision, because an offset that moves with the common mode is held by no other row. In the design review (R2.2), 2% current-factor mismatch moved it by about 3.5 mV from the first decision to the last. tests/test_sar_model.py holds the loop: a common offset shifts every transition and leaves the DNL unchanged, and a step of 1 LSB after the first decision gives 1 LSB of DNL at mid-scale.

The input pair's threshold passes to the input at 1.01 to 1.02 at every decision. The cross pair's passes at 0.09 at VREF/2 and at 0.39 at 0.08 V, because there DA and DB cannot rise far past the pair's source before the cross pair turns on, and the pair's gain collapses. With the cross pair's area, this drifts the offset by up to 8.2 mV (sigma over 40 samples) between the first decision and the last, and the behavioural loop with each sample's drawn capacitors and offsets gives a linearity yield of 0.10 against the target of 0.99 (test_linearity_yield_with_offsets). It stands as `rovsar:miss:comparator_offset_yield`.

Attempts recorded on the way, each with the sensitivity of the cross pair's threshold at tt from the first to the last decision:

| attempt | cross pair share | drift |
|---|---|---|
| pair well on the tail, cross pair 2/0.13, tail 2/0.13 | 0.16 to 1.8 | |
| pair well on VDDS, cross pair on its source | 0.16 to 1.35 | |
| weak tail 0.5/0.5, pair 16/0.5, cross pair 0.3/0.5 | 0.07 to 1.06 | |
| cross pair 0.15/0.13 (kept) | 0.09 to 0.39 | 8.2 mV |
| cross pair 0.5/0.5 | | 6.6 mV |
| cross pair 0.3/1, latch 1/0.5 | 0.11 to 1.31, latch NMOS 0.19 to 1.43 | 12.4 mV |
| cross pair 1/1, latch 2/0.5 | no decision within 12 ns | |

The cause is the topology at a common mode near ground, not a size. A latch whose devices do not sit on the integration nodes (a double-tail stage with its own supply-referred latch, or a level shift between the top plates and the pair) is the way out, and it is left to the next comparator issue.

## Not run here

The checks run at one corner each (noise at ff_hot, offsets at tt). The delay and charge figures come from the tool's own transients and are not compared with a second simulation yet; the comparator bench on the extracted cell carries them with the block rows. That includes the fault of a tail eight times too wide, which moves the charge per decision by about 19% (the design review, row 3), far inside the 10 uA of analog_current. It will be judged on block_comparator_charge, whose limit is the tool's worst-corner prediction plus a stated margin, and it stays in signoff/pending as `rovsar:fault:comparator_tail_oversized` until then.
