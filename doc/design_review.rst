Design review
=============

The plan was reviewed before design work by reading it against the specification, the locked rows and the kit's model files. Nothing was simulated in the review. The table keeps each failing case that was found, its severity, the fix taken into the plan and what covers it now. "Not yet" names a part that is still on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A latch tau of 40 ps is out of reach with 2.5 kohm rsil loads and about 30 fF per output node (gm R near 1.8 gives 90 to 112 ps). Shrinking L1 to chase it raises the offset.
     - serious
     - Tau budget of 100 ps at tt and 110 ps at every corner, swing 0.3 to 0.5 V, L1 devices of at least 0.5 um2.
     - Slice block bench (benches/slice.sp) prints L1 tau: 71, 64 and 85 ps at tt, ss_cold and ff_hot (schematic). The latch bench of the model, at every corner, is not yet built.
   * - 2
     - Thresholds read from L1's output at the sampling edge miss the cross-coupled pair's offset, so a comparator of 5.3 mV sigma can read 3 to 5 mV.
     - serious
     - Offset from a DC bisection of VIN on t[k]. Ramp thresholds from the decision flip, refined a fixed time into regeneration and never moved outside the decision's bracket.
     - Offset bench (bisection on the decision), 4.01 mV sigma over 40 seeds at tt. The ramp estimator times the first latch's regeneration through two levels, which leaves out the cross-coupled pair's own offset (test ``test_imbalance_ignores_the_cross_pair_offset``), and falls back to the bracket's middle when the latch disagrees with the decision (``test_latch_zero_outside_the_bracket_falls_back_and_is_counted``). ``make calibration`` compares it with a DC bisection of all 17 comparators of both ripple seeds at tt, and the same command was run on seed 1 at ff_hot (see Threshold calibration). Not yet: the calibration at ss_cold.
   * - 3
     - A fit over all samples of a ramp under a two-period ripple averages +7 / -7 mV to nothing and passes a failing seed.
     - serious
     - Thresholds on even and odd sampling edges apart, for the clean and each rippled ramp; the figure is the largest shift over parities, alignments and comparators.
     - Tests ``test_parity_shifts_read_the_larger_in_either_order`` (unequal shifts on even and odd samples, +7 and +2 mV, +2 and +7 mV, -7 and -2 mV, -2 and +7 mV, each read as 7 mV) and ``test_command_prints_the_worse_alignment_and_parity`` (the command's shift_mv with the worse alignment first and second).
   * - 4
     - At ff_hot a start-up that fights the PD clamps, or a clock first stage left switching, each draws 10 to 19 uA of a 20 uA budget.
     - serious
     - Start-up switched off in PD. The first gate of CLKP and CLKN is the PD gate. The pd bench keeps the clock and VIN running.
     - pd bench at ff_hot with the clock and a full-scale input running.
   * - 5
     - DATA_VALID rises 15 to 18 samples into a ramp that starts at t = 0, so UNR and code 0 are never judged, or the reset state reads as a reversal.
     - serious
     - PD released at t = 0, VIN held at 0.78 V for 20 cycles, the 128-cycle ramp after DATA_VALID, 4 cycles past 1.14 V, only DATA_VALID-high codes judged.
     - Ramp bench. Test ``test_codes_before_data_valid_are_not_judged``.
   * - 6
     - The slice bias legs charge 130 to 430 fF of tail gate from ib alone, 8 to 26 ns after the core settles at ss_cold, so DATA_VALID can rise over unbiased comparators or pass 40 ns.
     - serious
     - ib = 40 uA with short tails. The startup bench loads the core with all 17 legs and measures the far slice.
     - Startup bench at every corner; wake-up bench.
   * - 7
     - A 120 ps PD pulse can drop the core into its zero state, yet is shorter than the slow library's 170 ps reset pulse, so DATA_VALID stays high over bad codes.
     - serious
     - One conditioned PD net from a Schmitt input and a stretcher of at least 1 ns feeds every PD consumer.
     - Wake-up bench with PD pulses of 50, 120 and 300 ps 40 ns apart, so that each finds DATA_VALID high, and bad_codes while DATA_VALID is high. The measurement refuses a record in which a pulse finds DATA_VALID low (``test_pulse_while_data_valid_is_low_is_refused``). At tt every pulse dropped DATA_VALID and no code was bad.
   * - 8
     - The extracted core is about 1,000 devices. Three ramps per ripple run pass a 30-minute run limit, and CI comes to about 50 minutes before faults.
     - serious
     - One ripple run per sample; minutes = 45 on the ripple bench; dummies only where matching needs them; the core timed on a 10-cycle run.
     - The cycles bench: 4.8 s per cycle at tt. The ripple bench runs its three ramps (see case B) as three single-thread processes of one mismatch draw, about 40 minutes under load. The whole run took 43 minutes on 8 cores. The ripple ramps now take 137 cycles after a 12 ns lead-in, 12.7 CPU-minutes each at tt against 13.6 before, so the bench is still about 230 CPU-minutes against its budget of 150. Not yet: a ripple bench within that budget.
   * - 9
     - Faults run after every other check on a share of the cores. A fault aimed at a long row passes the CI limit.
     - serious
     - Every fault aims at a short row: offset_sigma, bias_startup, pd_current, the slice's LVS or logic_bench.
     - Not yet: no fault is planted. The four faults are on the pending list.
   * - 10
     - The d_cosim encoder draws no DVDD current, so the ripple bench never simulates the encoder switching (about 0.3 pC per edge, 2 mV on the shared ground).
     - minor
     - Kit cells clocked by ckd on DVDD, sized to the routed encoder's switched charge, stated as a proxy.
     - Not yet: the proxy waits for the flow's switched-charge figure and is on the pending list.
   * - A
     - ngspice applies alterparam only after a reset, and a reset draws the mismatch again, so each bisection step tests another comparator and 40 seeds of 7 mV read about 4.5 mV.
     - serious
     - VIN is stepped by ``alter`` on its source, without a reset. The whole search now runs inside one transient, paused by ``stop`` at each step to move VIN and resumed, so every step sees the draw that the transient started with.
     - Offset bench and its measurement, which refuses a log with other than 12 steps (``test_wrong_step_count_fails``) or with an input that differs from the search's (``test_logged_input_against_the_search``). The earlier deck, with a transient for each step, repeated its first input after the last step and every one of 40 seeds gave the same preamp output to 1 uV.
   * - B
     - With the ripple edges at the falling clock edges the preamp has settled for nine time constants before each sample, so the coupling of a supply step into the taps just before sampling is never seen.
     - serious
     - Each ripple run holds a clean ramp and two rippled ramps, one with the edges at the falling clock edges and one with them 100 ps before the rising sampling edges. The figure is the worst over both alignments and both parities.
     - Ripple bench; test ``test_ripple_reports_the_worse_alignment``. The edges before the sampling edges give the larger shift: 5.9 mV worst against 3.9 mV at the falling edges.
