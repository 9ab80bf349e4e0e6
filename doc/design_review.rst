Design review
=============

Rows 1 to 10 are the cases of the first review of the sar10 plan, R2.1 to R2.4 those of the second
review, R3.1 to R3.5 those of the review of the changed plan and R4.1 to R4.5 those of the review of
the comparator and fft changes (the design review, sections of the same names). B1 to B5 came up in
the ngspice runs of the bootstrap while it was built, and B6 in runs at a corner crossing and from a
source resistance. Each row names the test or run that covers the case and the figure that decides
it, and the design note that gives the account where there is one. A row whose part is not built yet
names the item that holds it in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - row
     - case
     - severity
     - fix
     - covered by
   * - 1
     - FFT short form too slow for CI (17 to 27 min per corner)
     - high
     - each conversion its own transient of about 1.5 us from idle, checked by one full 640 us run
       at tt outside CI within 0.5 dB and 5%
     - Not built: ``sar10:spec:sndr``, ``sar10:spec:analog_current`` and
       ``rovsar:bench:fft_full_length``.
   * - 2
     - ideal 10-bit quantiser reads only 64 to 72 dB SFDR on 64 points
     - high
     - sampling bench reads TOPP - TOPN at 16 bits before the first CKC
     - ``tests/test_sampling_bench.py::test_resistor_switches_read_at_least_90_db``, tt: 103.99 dB
       against 90 dB (doc/sampling.md). The Cb/4 fault leaves the row met:
       ``rovsar:fault:bootstrap_cap_quarter``.
   * - 3
     - 8x comparator tail cannot fail analog_current
     - high
     - judge the fault on block_comparator_charge, the tool's worst corner plus a margin
     - benches/comparator.py with tests/faults/comparator_tail_oversized.patch, ff_hot: 1853.2 fC
       against the row's 1170.5 fC; the design gives 964.6 fC (doc/comparator.md).
   * - 4
     - power-down header held on barely moves the current
     - high
     - long PMOS header with an NMOS clamp on the switched rail, and block_pd_rail_v at most 0.1 V
     - benches/leakage.py with tests/faults/powerdown_gate_opened.patch, ff_hot: 238 uA against
       200 nA (doc/leakage.md).
   * - 5
     - first code after a wake can be stale
     - high
     - SAMPLE held low for t_wake, and the bench times only a code within 2 LSB of the settled one
     - benches/startup.py, ss_cold: 0.364 us against 2 us, and ``no_wake_wait`` fails at every
       corner (doc/startup.md).
   * - 6
     - comparator noise coupled onto the top plate is frozen at sampling
     - medium
     - bench-only noise source, held and renewed at each rising CKC
     - Not built: ``sar10:spec:check_comparator_noise_rms_pct``. The hold is tested under R3.2
       (doc/comparator.md).
   * - 7
     - NMOS leakage rises with channel length in this kit
     - medium
     - long channels on PMOS only, NMOS at the least leaky length, leakage budgeted per device
     - ``tests/test_leakage_bench.py``, ff_hot: 36.81 nA against the 37.01 nA budget, within a
       factor of 1.2 (doc/leakage.md).
   * - 8
     - one lv clamp would see the whole boosted gate
     - medium
     - cascoded clamps, held by block_bootstrap_vmax_v at most 1.32 V
     - benches/stress.py, ff_hot: 1.793 V against 1.32 V, missed as
       ``rovsar:miss:bootstrap_device_voltages`` (doc/stress.md). The clamp fault:
       ``rovsar:fault:clamp_without_cascode``.
   * - 9
     - the thesis misprints the conventional switching energy
     - low
     - tests use the enumerated value
     - ``tests/test_cdac_sizing.py::test_energy``: 1363.3 C VREF^2 within 0.05 (doc/cdac.md).
   * - 10
     - CI time table was guessed
     - medium
     - the table is a set of targets, and each issue records measured times
     - doc/flow_times.md, whole ``.ci/run`` of commit 676f799 under a folder named with capitals,
       on two cores: 22 min 41 s.
   * - R2.1
     - comparator noise sized at VREF/2 only
     - high
     - noise from .noise at each decision's common mode, over the pair's own integration window
     - ``tests/test_comparator_ngspice.py::test_noise_near_ground``, ff_hot: 1.48 times the
       prediction against 25%, missed as ``rovsar:miss:comparator_noise_per_decision``
       (doc/comparator.md).
   * - R2.2
     - offset moves with the common mode under mismatch
     - high
     - each mismatch sample's offset at every decision enters the behavioural loop
     - ``tests/test_comparator_ngspice.py::test_linearity_yield_with_offsets``: 40 of 40 kit
       samples pass; the numpy prediction is under R4.5 (doc/comparator.md).
   * - R2.3
     - switch gate leads its top plate by nearly 2 VDDA at the start of a track
     - high
     - rhigh resistor before the switch gate, lead at most VDDA - 0.05 V at ff_hot
     - ``tests/test_bootstrap_ngspice.py::test_gate_rise_holds_the_top_plate``, ff_hot: 1.284 V
       against 1.270 V predicted (doc/bootstrap.md).
   * - R2.4
     - DONE undefined through sleep and wake
     - medium
     - DONE falls with EN and at every accepted CLK, and DOUT holds
     - ``tests/test_sar_logic.py::test_host_never_reads_the_old_code_after_wake``: no rising DONE
       shows the old code (doc/sar10.md).
   * - R3.1
     - ngspice puts no device noise into a transient
     - high
     - noisy comparator copy with a held source of 4kT gamma gm across each channel, following
       the device's current
     - ``tests/test_comparator_ngspice.py::test_noisy_copy_sees_noise``, ff_hot: 1.40 times the
       prediction at VREF/2, against at least 0.2 (doc/comparator.md).
   * - R3.2
     - trnoise read at an instant loses part of its rms
     - medium
     - every source read at an instant is a held trrandom source
     - ``tests/test_noise_sources_ngspice.py::test_trrandom_read_at_instants_keeps_its_rms``: 1.01
       of its rms, against 1 within 8% (doc/comparator.md).
   * - R3.3
     - a stress row over any two terminals can never pass
     - medium
     - the row holds Vgs, Vgd and Vds, and gate to bulk is printed apart
     - benches/stress.py, ff_hot: ``switch_gate_bulk_v`` 2.457 V, outside the row (doc/stress.md).
   * - R3.4
     - DOUT changes on the DONE edge
     - medium
     - DOUT loaded t_setup before DONE rises
     - ``tests/test_sar_logic.py::test_planted_timing_bug_is_caught``: DOUT stable for 20 ns
       before every rising DONE, and the planted patch is reported (doc/sar10.md).
   * - R3.5
     - Cb stays charged through power-down at ss_cold
     - medium
     - each Cb emptied by its own cascoded NMOS clamp in power-down
     - ``tests/test_bootstrap_ngspice.py::test_wake_figures_against_ngspice``, ss_cold: emptied to
       VDDA/10 in 7.93 ns against 6.91 ns predicted (doc/bootstrap.md).
   * - R4.1
     - pair's gate charge in track digitised with the input
     - high
     - gate charge against VIN measured in track, third harmonic predicted, at most -80 dBc
     - comparator sizing at every corner, tt: -80.5 dBc; ``tests/test_gate_charge.py::
       test_third_harmonic_of_the_pair`` holds it against a cubic fit within 1 dB
       (doc/comparator.md).
   * - R4.2
     - drains reach the latch threshold only with the pair in triode
     - high
     - long latch inputs; room at least 0.15 V and gds/gm at most 0.05 at the trip
     - ``tests/test_comparator_ngspice.py::test_sizing_bound``: room 0.183 V; gds/gm 0.1126 at
       ff_hot, missed as ``rovsar:miss:comparator_gds_over_gm`` (doc/comparator.md).
   * - R4.3
     - first decision at ss_cold with the tail in triode, checked only with an ideal supply
     - medium
     - check with floating plates, the released common source and the rail through the header
     - ``tests/test_comparator_ngspice.py::test_first_decision_in_place``, ss_cold: gm/Id spread
       2.00 against 2, missed as ``rovsar:miss:comparator_gm_over_id_in_place``
       (doc/comparator.md).
   * - R4.4
     - CI stages do not add up; each ns per decision lengthens the fft period
     - high
     - comparator delay at ss_cold at most 8 ns per decision; every bench's time recorded
     - ``tests/test_comparator_ngspice.py::test_sizing_bound``, ss_cold: 7.26 ns; whole
       ``.ci/run`` of 676f799 with the carry bench at tt (91 s): 22 min 41 s (doc/flow_times.md).
   * - R4.5
     - 40 samples cannot resolve a yield of 0.99
     - medium
     - 10^4 numpy draws through the sensitivities size the comparator; the 40 kit samples check
     - ``tests/test_comparator_ngspice.py::test_predicted_yield``: 0.9705 of 10000 draws against
       0.99, missed as ``rovsar:miss:comparator_predicted_yield``; 40 of 40 kit samples pass
       (doc/comparator.md).
   * - B1
     - clamp cascode carries the boosted gate at the hold edge
     - medium
     - none kept, after a study of nine variants
     - ``tests/test_bootstrap_ngspice.py::test_device_voltages``, ff_hot: 1.816 V against 1.32 V,
       missed as ``rovsar:miss:bootstrap_device_voltages`` (doc/bootstrap.md).
   * - B2
     - Cb bottom floats to -0.2 V at the start of a track, 1.45 to 1.55 V around Q
     - low
     - asymmetric SAMPLE inverter tried, not kept
     - Inside the B1 miss. ``test_device_voltages``, ff_hot: 1.42 to 1.57 V around Q
       (doc/bootstrap.md).
   * - B3
     - a bound equal to VDDA leaves no room for overshoot (1.33 to 1.36 V)
     - low
     - none, as the bound is the specification's
     - Inside the B1 miss. Clamp study, ff_hot: a minimum inverter overshoots VDDA by up to
       17.1 mV (doc/bootstrap.md).
   * - B4
     - device figures measured at 1 um and scaled to 0.15 um
     - medium
     - rovsar.sizing.kit_facts measures every figure over widths from 0.15 to 16 um
     - ``tests/test_drivers_ngspice.py``, ss_cold: B0 settles in 0.440 ns against 0.378 ns
       predicted, within 20% (doc/drivers.md).
   * - B5
     - lift of a gate clamp holds the switch on at the sampling edge
     - high
     - lifts MLS and MLF 1 um long, and a hold gap of 1.5 times the measured gate-off time
     - rovsar.sizing.hold (``tests/test_hold.py``), ss_cold: gate off in 0.75 ns, hold gap 1.2 ns
       (doc/sar10.md, doc/bootstrap.md).
   * - B6
     - 1: carries at ss, 1.08 V, 85 C. 2: sampling from a source resistance
     - high
     - documents only
     - 1: ``rovsar:miss:carry_ss_low_supply_hot``, DNL over 0.5 LSB (doc/carry.md). 2: sampling
       bench with 5 kohm per side, ss_cold: 65.37 dB against 70 dB (doc/sampling.md).
