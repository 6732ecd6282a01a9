Design review
=============

The plan was reviewed before any circuit existed, and again in a second reading of the plan and the specification.
Each finding below has a failing case worked by hand, the fix that the design carries, and the test or run that covers it.
"Not run yet" means that nothing in the project exercises the case today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both C1 and C5 charge CA, so the DC gain is C1/C5. With C1 = 1 and C5 = 3 units the filter gave -9.5 dB at DC.
     - serious
     - C1 = C5 = 2, C4 = C6 = 4, CA = 45, CB = 43 units, with the numerator -K1 K4 z.
     - ``tests/test_capplan.py`` (DC 0 dB, f0 and Q within 0.5%, the -9.54 dB case); step bench row ``dc_gain``.
   * - R2
     - v1 is (C6/C4) v2 at DC, so C6/C4 = 2.5 swings OTA1 to 0.53 V per side at 0.8 Vpp out.
     - serious
     - C4 is not smaller than C6. The plan keeps the peak of v1 within 3% of v2.
     - ``tests/test_capplan.py`` (peak ratio at most 1.1, and a C6/C4 = 2.5 case above it); step bench prints ``v1p_swing_mv`` and ``v1n_swing_mv``.
   * - R3
     - A record that starts at the step cannot separate gain from offset (an ideal record with 5 mV offset fitted -17.1 dB).
     - serious
     - 10 periods of baseline at -0.2 V, step to +0.2 V, and the fit fails when rank-deficient.
     - ``tests/test_fit.py`` (5 mV offset case, no-baseline case must fail).
   * - R4
     - With a phase held, the summing nodes and CMC have no DC path, so .op sets them by gmin.
     - serious
     - Settle a transient, tie those nodes to its values through bench-only 1 kH inductors, break the loop at the OTA outputs.
     - loop bench, ``op_distance_mv`` (project row, at most 5 mV).
   * - R5
     - A dummy on the OTA input takes and returns its charge on the summing node and cancels nothing.
     - serious
     - Every dummy sits on the capacitor plate, sized from the plate-side budget.
     - switch bench: the dummy's own charge ``q_dummy_fc`` against the plate-side share ``q_total_fc``, and the charge left on CA over two periods with the dummies in and out (``dq_dummy_in_fc``, project row at +/- 0.05 fC). Each plate has two switches whose shares nearly cancel, so the in and out figures are close (0.017 and 0.016 fC at tt).
   * - R6
     - The inverter fall time spreads 2.4 times between ss at low supply and hot and ff at high supply and cold.
     - serious
     - Early fall near 2 ns at tt, held within 1 to 4 ns at every corner and the driver's own extremes.
     - switch bench rows on fall, skew and lag at the locked corners. The driver's own bench ``benches/driver_edges.sp`` was run at the crossings with an earlier stand-in load (fall 1.3 to 3.2 ns, skew up to 0.207 ns at fs). The crossings with the final driver are not run yet.
   * - R7
     - OTA gain falling from 70 dB to 60 dB over the swing gives -65.7 dB THD from the OTAs alone.
     - serious
     - At least 66 dB over VOCM +/- 0.2 V per side and at most 2e-4 change of 1/A.
     - Not run yet. The OTA gain-against-swing bench feeds the model, which is not built.
   * - R8
     - CI ran the step record six times, and faults aimed at a step row add three more.
     - serious
     - Faults aim at short benches, one record under 6 minutes at slow_cold, only outputs and supply current saved.
     - CPU time of each bench in the README's results.
   * - R9
     - 9 time constants at 0.8 MHz take 1.8 us of the 2.2 us window, and OTA1 settles behind OTA2 in phase 1.
     - serious
     - Unity-gain frequency at least 1 MHz with its load at slow_cold.
     - loop bench, ``ota*_ugf_phase*_mhz`` (project rows).
   * - R10
     - Power-up and EN leave the summing nodes near VOCM, above the PMOS pair's range at slow_cold.
     - serious
     - EN low closes every virtual-ground switch and opens every signal switch.
     - cmfb bench, which runs the whole circuit from a supply ramp with EN low and prints the peak summing-node common mode after EN (project row, at most 300 mV). The startup bench prints bias current only.
   * - L1
     - A bias stuck at zero, or a common-mode loop at a rail, passes a settling row.
     - serious
     - Locked rows on final bias current over its working point, and on each output common mode's error from VOCM.
     - startup bench (``ramp_ratio``, ``enable_ratio``), cmfb bench (``cm_error1_mv``, ``cm_error2_mv``).
   * - L2
     - signoff's sign check skips figures in dB, so a lone max of 0.3 dB passed -1.2 dB.
     - serious
     - The model agreement row has min -0.3 dB as well.
     - Locked row; its bench is not built yet.
   * - L3
     - Stand-in model benches would have been judged as real.
     - serious
     - The first stage defines transistor benches only; offset, THD and model agreement stand in the pending list.
     - ``signoff/pending``.
   * - L4
     - Nothing measured the driver edges that the charge budget assumes.
     - serious
     - The switch bench is driven by the driver cell with its real gate loads and prints fall, skew and lag.
     - switch bench.
   * - L5
     - The first stage was larger than one sitting.
     - lesser
     - The planted circuit fault moves to the corners stage.
     - ``signoff/pending`` lists the three planted faults.
   * - Chen eq. (1)
     - The stored text of the Sheu-Hu expression is not dimensionally consistent.
     - lesser
     - Qa = (Col + Cox/2) sqrt(pi U CH / 2 beta) erf(VHT sqrt(beta / 2 U CH)).
     - ``tests/test_split.py``, fast limit (Col + Cox/2) VHT.
   * - Vth probe
     - signoff renumbers devices, so a switch's Vth can't be probed.
     - lesser
     - Vth from a replica sweep in the switch deck, cross-checked with the current peak.
     - switch bench.
   * - Noise fold
     - The OTA's sampled thermal noise is 12 to 25 times its in-band .noise density.
     - lesser
     - The estimate folds the whole closed-loop output variance into the band.
     - ``tests/test_noise_estimate.py`` (fold of a flat density), noise bench ``ota_fold_factor``.
   * - Offset sigma
     - A 30-sample sigma reads high about one time in twenty.
     - lesser
     - OTA1's offset sigma is sized for 1.7 mV.
     - Not run yet (model).
   * - Stretch
     - The 12 uA stretch leaves no margin and costs a quarter of the unity-gain frequency.
     - lesser
     - No change; the stretch row is printed and gates nothing.
     - step bench, ``supply_current_stretch``.
   * - Power-up with EN low
     - With EN low the OTA outputs are undefined. When EN rises and the common-mode loop lifts them to VOCM, CA couples the rise into the summing nodes.
     - serious
     - In EN low, output-reset transmission gates hold both OTAs' outputs at VOCM. The reset alone still let CMC start near 0 V, so the outputs rose to 0.93 V and the summing nodes to 0.44 V at tt. The CMFB is now reset too (CMC and its refresh capacitors to VCMB and VOCM), and the driver holds the EN-low state until the bias and VICM are up. The step record starts from a supply ramp with EN low and no preset voltages.
     - step bench (supply ramp, EN, no initial conditions), cmfb bench ``sum_cm_peak_mv`` (197, 213 and 251 mV at tt, slow_cold and fast_hot, project row at most 300 mV).
