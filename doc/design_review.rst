Design review
=============

The plan of sar10 was read by three reviewers before any cell existed, and a second review added
the cases at the end of this table. Each row gives the failing case, its severity, the fix taken
into the plan (or the reason for none) and the test or signoff item that covers it. A row whose
part is not built yet names the part that will carry its test, and its signoff item stays in
signoff/pending until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The FFT short form does not fit CI. trnoise sets about 2.3 time points per NT, and 64
       conversions of 10 us on a stand-in macro took 17 to 27 min per corner.
     - high
     - Each of the 64 conversions is its own transient of about 1.5 us from the idle state at its
       coherent phase. The analog current comes from the charge per conversion plus the idle
       current. One full 640 us run at tt, outside CI, must agree within 0.5 dB and 5%.
     - fft bench (``sar10:spec:sndr``, ``sar10:spec:analog_current``) and the recorded full run
       (``rovsar:bench:fft_full_length``). Not built; the fft bench carries both.
   * - 2
     - An ideal 10-bit quantiser gives 64 to 72 dB SFDR on 64 points, so the 70 dB row fails with a
       perfect switch and the Cb/4 fault fails for the wrong reason.
     - high
     - The sampling bench reads TOPP - TOPN at 16 bits after the boosted gates are off and before
       the first CKC, with reltol 1e-5.
     - benches/sampling.py reads TOPP - TOPN of the sar10 schematic at 16 bits, one slot per
       sample, with the switch gates checked off at each read: 104.46, 93.07 and 100.17 dB at tt,
       ss_cold and ff_hot, so ``sfdr_sampling/schematic`` is met and only the extracted half is
       pending (doc/sampling.md). ``tests/test_sampling_bench.py::test_resistor_switches_read_at_least_90_db``
       reads 103.99 dB with 100 ohm resistors for the switches. The Cb/4 fault is not caught by the
       row (82.12 dB at ss_cold), so it stands in signoff/pending as
       ``rovsar:fault:bootstrap_cap_quarter`` with its figures.
   * - 3
     - A comparator tail eight times too wide moves the charge per decision by about 19%, far inside
       the 10 uA analog_current row, so that fault cannot fail it.
     - high
     - The fault is judged on block_comparator_charge, whose limit is the tool's worst-corner
       prediction plus a stated margin, written once and compared by ``[[rebuilt]]``.
     - ``[[fault]]`` comparator_tail_oversized (``rovsar:fault:comparator_tail_oversized``). Not
       built; the comparator carries it.
   * - 4
     - A power-down header held on moved a stand-in's leakage from 34 to 49 nA at ff_hot, both far
       under 200 nA.
     - high
     - Long-channel PMOS header plus an NMOS clamp of the switched rail; a held-on header then
       fights the clamp. block_pd_rail_v is at most 0.1 V.
     - benches/leakage.py: 26.96 nA at ff_hot against 200 nA and the rail at 32 uV, both rows met on
       the schematic at every corner (doc/leakage.md). The ``[[fault]]`` entries
       powerdown_gate_opened_current and powerdown_gate_opened_rail tie the header's gate to VSSA;
       in a patched copy the bench read 236 uA and 1.279 V at ff_hot, and every corner fails both
       rows.
   * - 5
     - The boost capacitor leaks empty in about 130 us of power-down, so a first track left the
       top plate 45 LSB low while DONE still came within 1 us.
     - high
     - SAMPLE is held low for t_wake after PD falls, sized at ss_cold. The start-up bench starts
       discharged, steps the input from -0.9 to +0.9 FS and times the first DONE whose code is
       within 2 LSB of a settled conversion.
     - benches/startup.py: 0.359, 0.369 and 0.355 us at tt, ss_cold and ff_hot, each code within
       2 LSB of the settled conversion, both Cb and the rail under VDDA/10 as EN rises
       (doc/startup.md). ``[[fault]]`` no_wake_wait removes the wake wait from rtl/sar_logic.v; in a
       patched copy the first code after the wake kept the code from before the sleep at tt and
       ss_cold (96 for 927) and gave 631 for 923 at ff_hot, so no figure was printed and the row
       failed at every corner.
   * - 6
     - A coupling capacitor onto the top plate stores the comparator noise of the sampling
       instant, so each decision sees the difference of two values (1.36 mV rms against 0.97 mV).
     - medium
     - A bench-only sample-and-hold of the trnoise source, grounded during track and renewed at
       each rising CKC.
     - signoff row ``check_comparator_noise_rms_pct`` (written, pending). Not built; the fft bench
       carries it.
   * - 7
     - NMOS leakage rises with channel length in this kit (1.9 nA/um at 0.13 um, about 13 nA/um at
       0.5 um, ff_hot), so drivers at L = 1 um drew 203 nA.
     - medium
     - Long channels on PMOS only; NMOS at the least-leaking length of a sweep, stacked where
       needed; leakage budgeted device by device.
     - The leakage bench on the sar10 schematic reads 26.964 nA at ff_hot against the tool's
       device-by-device budget of 26.94 nA (``tests/test_leakage_bench.py``, within a factor of 1.2
       either way). rovsar.sizing.kit_facts measures the off-current per um against length at every corner
       and the sizing takes the least leaky NMOS length, 0.13 um. ``tests/test_kit_facts.py`` holds one point of
       the curve against a hand-run operating point within 10%, and the leakage budgets of the
       drivers and the bootstrap are held against ngspice within 10%
       (``tests/test_drivers_ngspice.py``, ``tests/test_bootstrap_ngspice.py``).
   * - 8
     - With VIN = 1.32 V at ff_hot the boosted gate reaches 2.51 V, so a single lv clamp sees
       2.51 V in every track, and signoff does not judge device voltages.
     - medium
     - Clamps cascoded with gate at VDDA; the stress bench gives block_bootstrap_vmax_v, at most
       1.32 V.
     - The clamps are built cascoded with their gates at VDDA and their middle nodes lifted.
       ``tests/test_bootstrap_ngspice.py::test_device_voltages`` runs the switch on one cdac side at
       ff_hot and misses: 1.816 V at the hold edge (1.586 V before design review B5), listed as
       ``rovsar:miss:bootstrap_device_voltages`` (see B1 below). benches/stress.py holds the row on
       the whole sar10 schematic and misses at every corner: 1.725, 1.575 and 1.793 V at tt, ss_cold
       and ff_hot, on MGCS and MLS at the hold edge (doc/stress.md). A study of nine variants in a copy
       reached 1.427 V at best (doc/bootstrap.md). The clamp fault gives 2.493 V at ff_hot but cannot
       fail a row that already misses, so it stands in signoff/pending as
       ``rovsar:fault:clamp_without_cascode`` with that figure.
   * - 9
     - The thesis prints 1365.3 C VREF^2 for the conventional average energy at N = 10, where
       enumeration gives 1363.3.
     - low
     - The tests use the enumerated value. The enumerated array is a differential pair of
       conventional arrays of 2^N C per side, the N side switched as the complement of the P side;
       a single-ended array of 2^N C gives half of it.
     - ``tests/test_cdac_sizing.py::test_energy`` (1363.3 within 0.05, 255.5 for the monotonic
       scheme) and ``test_energy_forms_agree`` (closed form equals enumeration for N = 6 to 12).
       ``tests/test_switching_energy.py`` holds the monotonic figure against ngspice on both
       schematic arrays with their drivers, 32 random inputs, within 10% (0.4% on commit 845cdfa),
       and ``[[fault]]`` conventional_energy_sum must fail it.
   * - 10
     - The CI time table was a set of guesses; four faults change the layout and each needs its
       own extraction.
     - medium
     - The table is a set of targets; each layout issue records measured times.
     - doc/flow_times.md, first written for cdac (drc, lvs, pex and both cdac faults).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - The comparator noise source is sized from .noise at one bias (VREF/2), but the last
       decisions, which set most of the noise in the code, run with the common mode near 0 V, where
       the PMOS pair has more overdrive and more input noise. With 0.5 mV injected the bench reads
       about 59 dB; if the noise near 0 V is 1.1 mV the converter gives about 55.3 dB, under the
       56 dB row, while the row passes. The decision-probability check names no common mode, so it
       can agree at VREF/2 alone.
     - high
     - Rule for the comparator and the fft bench: input-referred noise is measured at the common
       mode of each decision; the decision-probability check runs at VREF/2 and near 0 V; the
       bench's sample-and-hold gives each decision its own rms, each held to its own target.
     - rovsar.sizing.comparator holds the noise of every decision at every corner from .noise at
       that decision's common mode, and the worst sizes the pair.
       ``tests/test_comparator_ngspice.py::test_noise_near_ground`` and ``test_noise_at_half_vref``
       run the noisy copy at ff_hot; both miss their 25% (2.04 and 1.44 times the prediction) and
       stand as ``rovsar:miss:comparator_noise_per_decision`` and
       ``rovsar:miss:comparator_noise_first_decision``. The fft bench's per-decision source is not
       built yet.
   * - R2.2
     - An offset that moves with the common mode under mismatch is held by no row. 2% current-factor
       mismatch moves it by about 3.5 mV from the first decision to the last, and linearity uses
       capacitor weights only.
     - high
     - The behavioural loop takes an offset per decision; the tool gives each of 40 mismatch samples
       its offset at every decision's common mode and predicts the DNL and INL yield with drawn
       capacitor weights.
     - ``tests/test_sar_model.py`` (a common offset leaves DNL unchanged; a 1 LSB step after the first
       decision gives 1 LSB of DNL at mid-scale); ``tests/test_comparator_ngspice.py``:
       ``test_offset_at_the_first_decision`` and ``test_offset_at_the_last_decision`` hold the tool's
       offsets of one sample against a trip-point search, and ``test_linearity_yield_with_offsets``
       misses: yield 0.10 against 0.99, ``rovsar:miss:comparator_offset_yield``. In this kit the drift
       comes from the latch's cross-coupled PMOS, not the pair (doc/comparator.md).
   * - R2.3
     - The sampling switch sees nearly 2 VDDA from gate to drain at the start of a track that
       follows a sample at 0 with an input at VREF: the gate rises to about 2.5 V while the top
       plate lags.
     - high
     - Only the switch gate sits behind a rhigh resistor, sized so that the gate never leads the
       top plate by more than VDDA - 0.05 V at ff_hot; the tool integrates the top plate through the
       switch while the gate rises. sizing.json records the rise time constant at every corner, the
       predicted peak and its margin.
     - ``tests/test_bootstrap_ngspice.py::test_gate_rise_holds_the_top_plate``: 1.265 V in ngspice
       against 1.270 V predicted at ff_hot, and
       ``test_without_the_gate_rise_control_the_switch_is_overstressed``: 2.148 V with the resistor
       shorted. In the stress bench on the whole macro the gate led its top plate by at most
       1.219 V at ff_hot (one extra run of the bench's deck, doc/stress.md).
   * - R2.4
     - DONE is undefined through sleep and wake, so a host can take the code from before the sleep
       as its first result.
     - medium
     - DONE falls when EN falls and at every accepted CLK, before any wake wait; DOUT holds until the
       next result is loaded.
     - ``tests/test_sar_logic.py::test_host_never_reads_the_old_code_after_wake`` (CLK with EN and
       inside the wake wait: no rising DONE shows the old code, and DONE stays low from EN until
       the new code) and ``test_en_falls_during_a_conversion`` (EN falling in each phase: DONE low,
       DOUT kept). benches/startup.py starts with the code of a -0.9 FS conversion held, sleeps,
       wakes at +0.9 FS and accepts the first rising DONE only with a code within 2 LSB of a
       settled conversion, and it fails when the code before the sleep is itself within 2 LSB.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R3.1
     - The comparator noise check reads zero noise: ngspice puts no device noise into a transient.
     - high
     - A noisy copy of the comparator with a held Gaussian current across each channel, 4kT gamma gm
       from each device's gm at the decision's common mode, and the decision probability over 1000
       decisions at VREF/2 and near 0 V.
     - ``tests/test_comparator_ngspice.py::test_noisy_copy_sees_noise`` and the two noise cases of
       R2.1, which miss by 1.44 and 2.04 times. The sources are trrandom, because ngspice 45 takes
       no seed for trnoise.
   * - R3.2
     - trnoise is interpolated linearly, so a value held at an asynchronous CKC edge has 0.82 of its
       rms, and 64 values per decision give an 8.8% standard error.
     - medium
     - Every source read at an instant is a held trrandom source; the per-decision sample-and-hold is
       held in a static run of 1000 values per decision.
     - ``tests/test_noise_sources_ngspice.py``: trnoise into an RC against .noise within 10%, trnoise
       read at instants at 0.80 to 0.83 of its rms against trrandom at 1.01, and the bench-only
       sample-and-hold within 10% at every decision, for a test list and for the comparator's own
       per-decision noise.
   * - R3.3
     - A stress row over any two terminals can never pass: the sampling switch's gate stands about
       2.5 V above its substrate bulk in every track with VIN near VREF.
     - medium
     - The row holds gate to source, gate to drain and drain to source; the switch's gate-to-bulk
       voltage is printed apart with its reason.
     - ``tests/test_bootstrap_ngspice.py::test_device_voltages`` prints the gate-to-bulk voltage apart
       (2.45 V at ff_hot) and ``test_gate_to_bulk_is_apart_and_inherent`` keeps it out of the
       largest device voltage. benches/stress.py prints ``switch_gate_bulk_v`` apart with its reason
       (2.458 V at ff_hot on the whole macro).
   * - R3.4
     - DOUT changes on the same edge as DONE, so a host that latches on the rising DONE can capture
       the code from before the sleep or a mix of bits.
     - medium
     - DOUT is loaded first and DONE rises t_setup (20 ns, logic.t_setup_ns of the spec) later; the
       benches read DOUT at the rising DONE.
     - The trace checker of ``tests/test_sar_logic.py`` holds DOUT stable for t_setup before every
       rising DONE in every case, and ``test_planted_timing_bug_is_caught`` applies
       tests/cases/sar_logic_done_with_dout.patch (DONE on the DOUT edge) to a copy, which the
       checker must report. benches/convert.py reads DOUT at the rising DONE.
   * - R3.5
     - Left to leakage, Cb holds its charge for seconds at ss_cold, so a start-up bench would wake
       with Cb still charged and pass whatever t_wake is.
     - medium
     - In power-down each Cb is emptied by its own cascoded NMOS clamp (MPC, MPD, gate of MPC at
       VDDA), helped by MCHG once the rail is at VSSA; t_wake is the precharge from empty at
       ss_cold plus the rail's budget.
     - ``tests/test_bootstrap_ngspice.py::test_wake_figures_against_ngspice``: emptied to VDDA/10 in
       6.95 ns against 6.07 ns predicted, precharged from empty in 11.50 against 10.07 ns, both at
       ss_cold. benches/startup.py fails when either Cb or the switched rail holds more than
       VDDA/10 as EN rises; after a 43 ns power-down both Cb read under 6 uV at every corner.

Found while building
--------------------

These cases came up in the ngspice runs of the bootstrap, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - A clamp cascode with its gate at VDDA conducts only while its source is below VDDA - Vth, so
       when it starts to discharge a gate at VIN + 0.93 VDDA it carries 1.59 V from drain to source (1.82 V since B5)
       at ff_hot, and the lift device of its middle node the same from gate to source.
     - medium
     - None kept. A study of nine variants in a copy (doc/bootstrap.md) removed the hold-edge
       stress with a transmission gate that cuts Cb from VIN and a strong short lift, but its best
       (1.427 V) slowed the gate-off at ss_cold from 0.75 to 2.11 ns and the settling past its
       prediction, and raised the leakage over its budget.
     - ``rovsar:miss:bootstrap_device_voltages`` with the figure reached.
   * - B2
     - Between the release of MQGND and the turn-on of MQIN the bottom of Cb floats, and the charge
       drawn by the fast gate pulls it to -0.2 V, which puts 1.45 to 1.55 V on the devices around Q.
     - low
     - An asymmetric SAMPLE inverter that held MQGND until the fast gate had risen was tried: 1.42 V
       there, but 1.53 V on its own stack, so it was not kept.
     - Same listed miss.
   * - B3
     - A device-voltage bound equal to VDDA leaves no room for the tens of mV by which switching
       nodes overshoot the rails (1.33 to 1.36 V on the inverter and clamp devices).
     - low
     - None in the design; the bound is the specification's.
     - Same listed miss.
   * - B4
     - The kit's lv devices carry 1.6 times the triode conductance per um at 0.15 um that they carry
       at 1 um, and leak 1.9 times as much, so figures measured at 1 um and scaled mispredicted the
       drivers' settling by 40% and their leakage by a factor of 1.9.
     - medium
     - rovsar.sizing.kit_facts measures every figure over widths from 0.15 to 16 um and blends per-um values in
       log width.
     - ``tests/test_kit_facts.py`` (hand-run points at W = 4 um) and the drivers' settling and
       leakage checks.
   * - B5
     - The lift of a gate clamp's middle node has the boosted gate as its own gate, so at the
       sampling edge it holds the middle node up against the clamp's pull-down and the switch stays
       on. Seen in the convert bench of the whole macro at tt (gate at 2.1 V 1 ns after SAMPLE fell,
       the MSB step lost to VIN) and at ss_cold with VIN at VDDA (gate held at 1.88 V for good).
     - high
     - The lifts MLS and MLF are drawn 1 um long, and the logic's hold gap is 1.5 times the gate-off
       time that ``rovsar size`` measures at every corner with VIN at VDDA (0.75 ns at ss_cold).
     - rovsar.sizing.hold (``tests/test_hold.py`` for the reading and the rounding) and
       ``tests/test_convert_bench.py``, whose codes missed by up to 5 LSB before the change.
