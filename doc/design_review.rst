Design review
=============

The plan was reviewed before design work by reading it against the specification, the locked rows and the kit's model files. Nothing was simulated in that review. Its cases are numbered 1 to 10. Cases found later, by simulation, by reading the benches and measurement code, or by the review of the changed plan described below, are lettered. The table keeps each failing case, its severity, the fix taken and what covers it now. "Not yet" names a part that is still on the pending list.

The changes to the plan's slice and ladder (lower ladder impedance, midpoint capacitor returned to REFB_F, longer tails than the bias reference, larger first-latch and preamp pairs) were reviewed by one reviewer who was given only the specification and the changed plan. The review worked by hand calculation and ran no simulation. Its cases are M to R, each with the run that answers it.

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
     - Slice block bench (benches/slice.sp) prints L1 tau: 62.2, 58.6 and 73.3 ps at tt, ss_cold and ff_hot (schematic), and the slice's decision bench 75.4, 73.8 and 84.4 ps (extracted, ``make crossings``). The model's block deck (benches/model_slice.sp) gives each latch's small-signal tau in its own phase: 74.3, 122.7 and 76.8 ps for L1, L2 and L3 at tt, 84.1, 129.0 and 79.1 ps at ff_hot (extracted, clean-clone run).
   * - 2
     - Thresholds read from L1's output at the sampling edge miss the cross-coupled pair's offset, so a comparator of 5.3 mV sigma can read 3 to 5 mV.
     - serious
     - Offset from a DC bisection of VIN on t[k]. Ramp thresholds from the decision flip, refined a fixed time into regeneration and never moved outside the decision's bracket.
     - Offset bench (bisection on the decision), 2.19 mV sigma over 40 seeds at tt in the clean-clone run (4.01 mV before the slice's first resize, 2.99 mV before its first latch's second). The ramp estimator times the first latch's regeneration through two levels, which leaves out the cross-coupled pair's own offset (test ``test_imbalance_ignores_the_cross_pair_offset``), and falls back to the bracket's middle when the latch disagrees with the decision (``test_latch_zero_outside_the_bracket_falls_back_and_is_counted``). ``make calibration`` compares it with DC bisections of seven comparators of both ripple seeds at tt, ss_cold and ff_hot (see Threshold calibration). Not yet: seed 1 at ss_cold, where the bisections stop on a hold-latch output between logic levels.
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
     - The ripple bench runs its three ramps (see case B) as three single-thread processes of one mismatch draw, on a ramp of 5.6 mV per sample. In the clean-clone run of the README, with the model bench, the flow and the encoder's current proxy added, the ripple bench took 101 run-minutes and the whole ``.ci/run`` 46.6 minutes on 8 cores, 309 CPU-minutes busy. The offset search spans 40 mV in 8 steps (156 uV) instead of 80 mV in 10 (78 uV), which shortens each run from 114 to 94 ns of simulated time.
   * - 9
     - Faults run after every other check on a share of the cores. A fault aimed at a long row passes the CI limit.
     - serious
     - Every fault aims at a short row: offset_sigma, bias_startup, pd_current, the slice's LVS or logic_bench.
     - In the clean-clone run startup_disconnected is caught by bias_startup, short_load by the slice's LVS, majority_bypassed by logic_bench and kelvin_sense_misplaced by model_agreement. The last reruns the model bench at three corners, 12.2 run-minutes, which the two halves of its transistor ramp keep short.
   * - 10
     - The d_cosim encoder draws no DVDD current, so the ripple bench never simulates the encoder switching (about 0.3 pC per edge, 2 mV on the shared ground).
     - minor
     - Kit cells clocked by ckd on DVDD, sized to the routed encoder's switched charge, stated as a proxy.
     - The routed encoder switches 3.29 pC per cycle, not 0.3 pC (case W). ip/locfa_encoder_proxy.sp carries it in the ripple bench.
   * - A
     - ngspice applies alterparam only after a reset, and a reset draws the mismatch again, so each bisection step tests another comparator and 40 seeds of 7 mV read about 4.5 mV.
     - serious
     - VIN is stepped by ``alter`` on its source, without a reset. The whole search now runs inside one transient, paused by ``stop`` at each step to move VIN and resumed, so every step sees the draw that the transient started with.
     - Offset bench and its measurement, which refuses a log with other than 12 steps (``test_wrong_step_count_fails``) or with an input that differs from the search's (``test_logged_input_against_the_search``). The earlier deck, with a transient for each step, repeated its first input after the last step and every one of 40 seeds gave the same preamp output to 1 uV.
   * - B
     - With the ripple edges at the falling clock edges the preamp has settled for nine time constants before each sample, so the coupling of a supply step into the taps just before sampling is never seen.
     - serious
     - Each ripple run holds a clean ramp and two rippled ramps, one with the edges at the falling clock edges and one with them 100 ps before the rising sampling edges. The figure is the worst over both alignments and both parities.
     - Ripple bench; test ``test_ripple_reports_the_worse_alignment``. The edges before the sampling edges give the larger shift: 1.79 mV worst against 0.76 mV at the falling edges in the clean-clone run.
   * - C
     - A review of the measurement code planted 28 small mutations in a copy (a sign, a factor, an index, a read edge), and 22 of them left the test suite passing.
     - serious
     - Tests with known answers for each class: the record generator changes CODE, UNR, OVR and DATA_VALID after the falling ckd edge, every printed ``name = number`` line of the ramp, ripple, offset and wake-up commands is parsed and checked, unequal parity shifts in both orders, refused fall-back brackets, the last of several PD releases, a code 1.25 LSB off, impossible flag combinations, UNR with a nonzero code, aborted transients and tolerances tried at twice their value on both sides.
     - The tests in tests/. A second pass of 75 single mutations of locfa/ against the suite left one surviving.
   * - D
     - The ripple estimator put clean even and odd thresholds up to 2.9 mV apart against a margin of 0.14 mV, so the ripple row was shown neither met nor missed.
     - serious
     - The first latch's regeneration is timed instead of read at a fixed instant, and the estimator is compared with a DC bisection of the same comparators and seed.
     - Threshold calibration on the extracted slice as it is now: errors within 0.40 mV of a common +0.69 to +0.83 mV, which is the ramp's slope times the comparators' lag, and at most 0.47 mV when referred to the converter's aperture instant. Not yet: the error of 0.86 to 1.12 mV as the ripple bench reads it at the edge and the square wave's readback error of up to 0.82 mV against the bound of 0.5 mV, and seed 1 at ss_cold. The case stands on the pending list as threshold_calibration.
   * - E
     - Under the 50 mV square wave on AVDD, tap minus VIN moved by about 2 mV at taps 4 and 12 and 3.2 mV at tap 8 at every sampling edge, at tt and ff_hot. The preamp outputs follow AVDD through the rsil loads and couple through the input devices' gate-drain overlap into the taps, which recovered slowly through the ladder and the midpoint capacitor on AVSS.
     - serious
     - Ladder half-segments of 12.5 ohm (0.8 mA through the ladder) and the midpoint capacitor returned to REFB_F.
     - benches/ripple_taps.sp (schematic): worst tap minus VIN shift 0.80 mV at tt and 1.05 mV at ff_hot, from 3.5 mV. The ripple bench at every corner and seed.
   * - F
     - The constant-gm core on rsil holds gm times R, so the preamp load drop rises at ff_hot and can push the top comparator's input pair out of saturation, and the latch swings spread from 0.33 to 0.57 V with the real bias current. The slice bench fed an ideal 40 uA and saw neither.
     - serious
     - The slice bench is fed from locfa_bias and prints the input pair's margin to saturation at the top tap and every latch swing. Tails longer than the bias reference narrow their current spread, and the loads are centred in the swing budget.
     - benches/slice.sp at every corner (schematic): top-tap pair inside saturation at balance at every corner (30 mV at ff_hot), swings 0.37 to 0.48 V. The decision bench of signoff/slice.toml is also fed from locfa_bias.
   * - G
     - An offset of 4.01 mV over 40 seeds has an upper 95% bound near 5.15 mV, above the specification's 5 mV.
     - serious
     - Larger and longer first-latch track and cross pairs and preamp pair, which cut each pair's share of the offset, at the same tau budget.
     - Offset bench, 40 seeds at tt: 2.73 mV on the schematic and 3.00 mV on the extracted slice with the first latch as first resized, and 2.19 mV with its present sizes in the clean-clone run of the README.
   * - H
     - The converter fixture left t0 to t16 unloaded, though the output NOR is sized for 25 fF, and had no clock tree on ckd and no wire load on the ib lines, pd and pdb.
     - minor
     - 25 fF on each t[k], 100 fF on ckd, 2.5 fF per slice pitch on each ib line and 45 fF on pd and pdb, estimated from the planned floorplan.
     - benches/converter.inc and ip/locfa_core.sp, in every converter bench.
   * - I
     - The 120 and 300 ps PD pulses of the wake-up bench arrived while DATA_VALID was still low from the 50 ps pulse, so none tested a valid DATA_VALID being dropped.
     - serious
     - Pulses 40 ns apart, each after DATA_VALID has risen, and the codes around each judged.
     - Wake-up bench, and the test that refuses a record in which a pulse finds DATA_VALID low (see case 7).
   * - J
     - The extracted slice made the converter benches 70% slower than the schematic, which the CI budget cannot carry.
     - serious
     - layout/reduce.py writes alike fingers once with a multiplier, joins the rsil segments of each load, drops couplings under 0.1 fF and removes the resistor bodies that Magic extracts as loose nets. Fingers joined into one multi-finger device of their summed width were tried first and gave the first latch a time constant 11% shorter than Magic's netlist.
     - tests/test_reduce.py, and the decision bench at tt: 75.1 ps on the reduced netlist against 75.4 ps on Magic's. The run time section of the README gives the cost of each bench in the whole run.
   * - K
     - Drawn on the old wiring, the resized first latch regenerated with 105.8 to 113.5 ps (extracted), above the plan's 100 ps at tt and 110 ps at every corner, because its output tracks crossed the pairs' contact columns and ran beside each other.
     - serious
     - The first latch redrawn with contact columns over the middle of each finger, separated output tracks and mirrored cross-pair islands (Design failures, "First latch slow on its old wiring at the new sizes").
     - The slice's own row l1_regeneration, at most 110 ps at every corner in signoff/slice.toml: 75.4, 73.8 and 84.4 ps at tt, ss_cold and ff_hot (extracted, clean-clone run).
   * - L
     - On the extracted slice, trapezoidal integration stopped the ramp and the wake-up at ss_cold and five of six ripple runs with 'timestep too small', and the schematic never did.
     - serious
     - Trapezoidal integration with xmu 0.4, which damps its ringing, in every converter bench, and the loose resistor-body nets removed from the extraction.
     - The whole run at every corner. Design failures, "Trapezoidal ringing on the extracted slice".
   * - M
     - Longer tails do not reduce the current spread across corners, because the constant-gm reference moves with the same process (changed-plan review).
     - serious
     - None taken. The spread was measured rather than estimated.
     - benches/slice.sp from locfa_bias (schematic): latch tail current spread of -16% to +18% from tt with 0.35 um tails, against -28% to +38% before, and swings of 0.37 to 0.48 V.
   * - N
     - Wider tails scaled with the longer length put active power near 25 mW, above the specification's 22 mW (changed-plan review).
     - serious
     - None needed.
     - Power bench at tt: 17.2 mW on the schematic before the first latch and CML-to-CMOS stage were enlarged, 18.9 mW on the extracted slice in the clean-clone run.
   * - O
     - The larger preamp pair loads the preamp with more gate capacitance, so its bandwidth falls below the plan's 1.5 GHz (changed-plan review).
     - minor
     - None needed.
     - benches/slice.sp (schematic, ``make crossings``): 1.79, 1.78 and 1.76 GHz at tt, ss_cold and ff_hot, but 1.38 GHz at the ff_wcs_hot crossing, which stands in signoff/pending with the gain and saturation margin at ff_hot_low, shown out of reach together in doc/crossings.md, Preamp budgets.
   * - P
     - The supply kick into VIN peaks 0.19 to 0.28 ns after a supply edge, so edges 100 ps before the sampling edge may not be the worst alignment (changed-plan review).
     - minor
     - The ripple bench keeps 100 ps before the rising CLKP edge. The datasheet gives its figure for the two alignments run only, because an edge just ahead of the aperture instant moves the top comparator further.
     - benches/ripple_taps.sp at tt (schematic) with the supply edges 100, 200 and 300 ps before the sampling edge: worst tap minus VIN 0.68, 0.50 and 0.34 mV. A sweep of the alignment on the ripple bench itself was not run.
   * - Q
     - With 12.5 ohm half-segments the ladder draws 0.8 mA, so its drops in the force lines put REFT_F and REFB_F about 10 mV inside the sensed references, and a bench that sets the force pins misses the thresholds (changed-plan review).
     - minor
     - The references are driven through their force pins and regulated on the sense pins, as the Kelvin connection intends.
     - benches/converter.inc closes each reference loop on its sense pin. Ramp bench.
   * - R
     - The longer bias mirror slows the start-up, so the far slice's tail may settle after the specification's 20 ns at ss_cold (changed-plan review).
     - minor
     - Only the PMOS mirror and the outputs were lengthened, the NMOS side kept short.
     - Startup bench: 13.7 ns at ss_cold in the clean-clone run (schematic of the bias core).
   * - S
     - At ss_cold the first decisions after PD release are not yet the comparators' own, and one wrong early decision of comparator 0 put its ripple shift at 16.3 mV in a clean-clone run.
     - serious
     - The ripple estimator leaves out the sampling edges before 12 ns, in whole pairs, and the ripple deck holds VIN at 0.78 V until 16 ns.
     - Tests ``test_samples_before_the_start_are_left_out`` (a wrong early decision that ties the best step) and ``test_a_start_keeps_each_parity_on_its_edges``. The ripple bench at ss_cold in the clean-clone run.
   * - T
     - The first latch regenerated with 125.6 ps at ff_hot_low and 115.2 ps at ff_wcs_hot (extracted), above the slice's 110 ps, at crossings of the specification's ranges that the locked corners do not reach. The bias current falls 12% at 1.14 V, and more current through the same cross pair lowers its gm/Id.
     - minor
     - L1 tail 1.6 times the L2 and L3 tails with its power-down foot scaled alike, cross pair 9.8 um wide, loads 7.5 um, about 87 uA more per slice at tt (Design failures, "First latch slow at ff, 1.14 V and 105 C").
     - Decision bench at the crossings (extracted, ``make crossings``): 101.0 ps at ff_hot_low and 92.1 ps at ff_wcs_hot, first-latch swing 0.41 to 0.47 V on the slice bench. doc/crossings.md, First latch, with five attempts.
   * - U
     - Two wrong comparators near the thermometer edge leave two one-to-zero lines, and the OR-ROM names the OR of their codes: level 8 with comparators 7 and 10 wrong reads 15.
     - serious
     - Gray read-out of the corrected bits, each bit feeding one Gray bit, then Gray to binary. The error of such a pattern is at most the farther wrong comparator's distance from the edge.
     - Logic bench (``logic.failures``): every pattern of up to two wrong comparators within three places of the edge at every level, the bound checked on the RTL's own codes, and the RTL against the model cycle by cycle. tb/locfa_encoder_tb.sv (test_double_bubbles), tests/test_encoder.py. The planted fault majority_bypassed fails the logic bench.
   * - V
     - A slip in the core's wiring that moves the thresholds by less than 1 LSB passes every conversion row, and a model fitted to the converter's own taps would follow it.
     - serious
     - The model builds its thresholds from the ladder as drawn and from block runs of one slice, never from the converter's taps, and is held to the transistor ramp within 0.15 LSB at every corner.
     - Model bench (``model.threshold_error_lsb``). The planted fault kelvin_sense_misplaced joins REFB_S to the first ladder node instead of tap 0, pulls the lower taps down by up to 9.7 mV and reads 0.42 to 0.60 LSB at the three corners in the clean-clone run, while every conversion row passes.
   * - W
     - The routed encoder switches 3.3 pC per cycle, ten times the 0.3 pC assumed, with 10 to 13 mA peaks after the falling ckd edge, about 5 to 6 mV across the shared 0.5 ohm ground.
     - serious
     - A DVDD current proxy of kit devices, sized to the flow's switched charge, clocked by ckd and returned through the shared ground, runs in every ripple ramp.
     - Flow bench (``flow.switched_charge_pc``), benches/encoder_proxy.sp (3.30, 3.37 and 3.19 pC per cycle at tt, ss and ff against 3.29 pC), ripple bench with the proxy: 1.49 to 2.21 mV in the clean-clone run.
   * - X
     - A model of static thresholds misses the converter's ramp by up to 0.147 LSB at ff_hot, where the thresholds read 1.1 to 2.9 mV above the taps, against the 0.15 LSB of model_agreement.
     - serious
     - The model adds the shift that one slice shows on the same ramp through 850 ohm, read at three input levels by the same estimator.
     - Model bench at every corner: 0.076, 0.094 and 0.125 LSB at tt, ss_cold and ff_hot in the clean-clone run. The part of the ramp's shift that one slice does not show, up to 2.2 mV at the bottom of the range at ff_hot in an earlier run, is not traced (Design failures, "A static model behind the ramp's thresholds").
   * - Y
     - The capture of a late decision is slow: t reaches 0.7 of the supply about 1 ns after L3 passes 20 mV, so L3 adds little regeneration, and the unresolved window is near 1e-10 V.
     - minor
     - None. The metastability row is a stretch row. The model counts a decision as resolved only when L3 starts its phase at 20 mV or more.
     - Model bench (``model.error_rate``, ``model.window_v``): 1.4e-9, 1.2e-9 and 6.5e-9 errors per sample at tt, ss_cold and ff_hot in the clean-clone run, against the stretch row's 1e-12, shown out of reach within the power limit (Behavioural model, Metastability).
   * - Z
     - With the first latch resized for the crossings, the hold latch missed a 0-to-1 decision of comparator 4 at ss_cold and the ripple row read 7.31 mV. The CML-to-CMOS output of a decision that L2 takes near the end of its phase crosses dec's threshold only as ck rises, and the hold latch is open only while ck is high.
     - serious
     - CML-to-CMOS tail 4.7 um, 36 uA at tt (Design failures, "Missed decision at ss_cold after the first latch's resize").
     - Ripple bench at ss_cold (1.78 and 2.21 mV, no fallback) and the whole run at every corner.
   * - AA
     - At ss_cold, on the sample where a comparator's decision changes, t can still be at mid-supply 0.2 to 0.6 ns into the hold phase, inside the window where the encoder samples it on the falling ckd edge.
     - minor
     - Not yet mended (Design failures, "Late hold-latch capture at ss_cold").
     - Ramp, ripple and wake-up benches at ss_cold pass in the clean-clone run. The DC bisections of ``make calibration`` stop on it at ss_cold.
