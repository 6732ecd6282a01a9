Design review
=============

The plan was reviewed before any circuit existed, and again in a second reading of the plan and the specification.
Each finding below has a failing case worked by hand, the fix that the design carries, and the test or run that covers it.
"Not run yet" means that nothing in the project exercises the case today.
Items V1 to V7 come from a review of the first working circuit at the three corners.
Items A1 to A7 come from a reading of the re-planned circuit (capacitor plan, OTA, bias, gates and benches) by a reviewer with no part in it, before the layout was brought up to date.
Items W1 to W9 come from a review of the landing in which every row first passed with integ1 extracted, before integ2 was drawn.
Items D2 and D5 are the review's findings on the plan for the drawn biquad that concern the drawing, and items T1 to T5 were found while the bias, the driver and the top level were drawn.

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
     - C1 = C5, with the numerator -K1 K4 z. The plan is now C1 = C5 = 2, C4 = 6, C6 = 5, CA = CB = 54 units (V2).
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
     - switch bench: the dummy's own charge ``q_dummy_fc`` against the plate-side share ``q_total_fc``, and the charge left on CA over two periods with the dummies in and out (``dq_dummy_in_fc``, project row at +/- 0.05 fC). Each plate has two switches whose shares nearly cancel, so the in and out figures are close. The dummy's own share is held by ``dummy_share`` (dummy charge over plate-side share within 0.67 to 1.5), which a dummy moved to the summing node fails (V7).
   * - R6
     - The inverter fall time spreads 2.4 times between ss at low supply and hot and ff at high supply and cold.
     - serious
     - Early fall near 2 ns at tt, held within 1 to 4 ns at every corner and the driver's own extremes.
     - switch bench rows on fall, skew and lag at the locked corners, and the switch bench at the nine crossings (``doc/crossings.md``). Since the early outputs became resistor-timed edges the skew is within -0.08 to 0.06 ns at all nine crossings, so nothing of it is pending.
   * - R7
     - OTA gain falling from 70 dB to 60 dB over the swing gives -65.7 dB THD from the OTAs alone.
     - serious
     - At least 66 dB over VOCM +/- 0.2 V per side and at most 2e-4 change of 1/A.
     - ``ota_gain`` bench at the three corners: project rows ``ota_gain_over_swing`` (at least 66 dB over VOCM +/- 0.22 V per side) and ``ota_inverse_gain_change`` (at most 2e-4). The ``thd`` command bench runs the same deck at slow_cold and fast_hot, takes its gain at each level into the model, and holds the model's THD at 1 kHz and 0.8 Vpp to the locked THD rows.
   * - R8
     - CI ran the step record six times, and faults aimed at a step row add three more.
     - serious
     - Faults aim at short benches, one record under 6 minutes at slow_cold, only outputs and supply current saved.
     - CPU time of each bench in the README's results. Since 6d7c709 the model command takes the step command's record at its corner (shared runs, ``tests/test_model_params.py``), so CI runs the record three times; the faults aim at the switch and THD benches. The record at slow_cold takes 447 s of one core and 576 s of CPU in the CI run on 6d7c709, over the 6 minutes: listed in ``signoff/pending`` as ``step_record_cpu``.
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
     - ``model`` command bench at the three corners: the model's gain at 2 kHz from a sine less the step fit's, in the same command, judged by the locked row with both bounds.
   * - L3
     - Stand-in model benches would have been judged as real.
     - serious
     - The first stage defined transistor benches only, with offset, THD and model agreement in the pending list until the model was built. The model's rows are now judged on the real-number model, fed in the same command by transistor benches.
     - ``offset``, ``thd`` and ``model`` command benches (CI run on d2414d2, pending list empty).
   * - L4
     - Nothing measured the driver edges that the charge budget assumes.
     - serious
     - The switch bench is driven by the driver cell with its real gate loads and prints fall, skew and lag.
     - switch bench.
   * - L5
     - The first stage was larger than one sitting.
     - lesser
     - The planted circuit fault moved to the corners stage.
     - ``[[fault]]`` entries: ``dummy_on_summing_node`` and ``vbnc_diode_length`` in the zarbiq configuration and the layout fault in the integ1 configuration, each caught in the CI run on d2414d2.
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
     - ``ota_gain`` bench, ``ota_offset_sigma`` (30 samples, sigma at most 1.7 mV); ``offset`` command, which runs the OTA offset deck under each sample's seed: each OTA's offset in its feedback configuration (30 samples, mean +/- 3 sigma within +/- 5.1 mV).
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
   * - V1
     - At fast_hot the folding node sat at 0.219 V, so 0.2 V below VOCM the NMOS cascode had 0.098 V of Vds against 0.149 V of Vdsat. The gain fell to 67.0 dB at ss, 1.14 V, 125 C and 61.8 dB at sf, 1.14 V, 125 C, with 1/A changing by three times 2e-4. The stacked PMOS sources sat in their linear region at every corner.
     - serious
     - Sources and sinks unstacked and biased in weak inversion, bias levels that follow each device's need, VOCM moved to 0.58 V. Over VOCM +/- 0.22 V the OTA allows VOCM from 0.564 to 0.590 V, and inside that window the gates' on-resistance at ss, 1.14 V, -40 C falls toward the top edge (53 kOhm at 0.57 V, 40 kOhm at 0.58 V, 30 kOhm at 0.59 V, peak 99.8 kOhm at 0.531 V). 0.58 V keeps 10 mV of saturation margin on the PMOS cascode at fs, 1.14 V, 125 C.
     - ``ota_gain`` bench, fed from the bias cell with CMC from the clocked cmfb cell: least gain 85.7, 88.5 and 74.5 dB and 1/A change 4.2e-6, 4.2e-6 and 1.2e-5 at tt, slow_cold and fast_hot (project rows). At the crossings the least gain is 72.8 dB (sf, 1.14 V, 125 C). ``benches/ota_headroom.sp`` (design bench) gives every cascode, source and sink a positive margin over the swing at the twelve corners and crossings.
   * - V2
     - From the capacitor plan, v1/v2 is 1.061 at 1 kHz and 1.224 at 2 kHz, so 0.8 Vpp out puts 212 mV per side on OTA1 at the THD frequency.
     - serious
     - C4 = 6, C6 = 5, CA = CB = 54 units: f0 1997 Hz, Q 0.7086, -3.002 dB at 2 kHz, v1/v2 0.884 at 1 kHz and at most 1.022 over the passband.
     - ``tests/test_capplan.py`` (v1 at most v2 at 1 kHz, at most 0.22/0.2 of v2 over the passband, and the old plan's 1.061 and 1.224 as a case above both).
   * - V3
     - The loop and OTA benches replaced the bias cell with ideal 0.5 uA sources and a fixed VICM, which moved the unity-gain frequencies by -36% to +48% at the corners.
     - serious
     - Every bench takes its references from the bias cell. The loop and noise benches also take their phases from the driver cell.
     - loop, noise, ``ota_gain``, switch, ``ota_offset`` and ``switch_match`` decks.
   * - V4
     - Supply current 24.4 uA at fast_hot against the 20 uA row.
     - serious
     - Beta-multiplier core at 0.27 uA, OTAs at 3.3 uA each at tt. rsil would flatten the current over temperature but needs about 20 000 squares, so the core stays rppd.
     - step bench: 8.12 uA at tt (the 12 uA stretch is met) and 13.17 uA at fast_hot (``supply_current_range``).
   * - V5
     - The charge left on CA read -0.094 fC at fast_hot, nearly the same without dummies.
     - serious
     - A copy with every gate held off takes at most 0.004 fC, so leakage was not the cause. The driver's hold released between the phases, both switches of a plate opened together, and the stand-in summing node drifted back into the count. The bias is now enabled first and the driver half a microsecond later.
     - switch bench: ``dq_leak_fc`` printed apart; ``dq_dummy_in_fc`` 0.023, 0.004 and 0.009 fC at tt, slow_cold and fast_hot.
   * - V6
     - The loop and noise benches carried their own copies of the integrator networks, so a new capacitor plan or a drawn integ1 would not reach them.
     - serious
     - integ1 and integ2 bring each OTA's output (OAP, OAN), summing nodes and CMC out as pins, and the top level joins each output to its network. The loop and noise benches instantiate the integrators and break the loop at those pins. The plan is read from the netlists.
     - loop bench (and ``integ1_loop`` on the drawn cell), noise bench, ``scripts/capplan.py``.
   * - V7
     - A dummy moved to the summing node leaves the difference of two plate shares, which the charge-left row passes.
     - serious
     - A planted patch moves the dummy to the summing node, and a row on the dummy's own share catches it.
     - ``[[fault]]`` ``dummy_on_summing_node`` fails ``dummy_share`` at every corner (dummy ratio 8e-5 against 0.90 to 0.95 clean).
   * - Fit noise
     - Least squares is biased by noise in the record: 20 uV of white noise gives up to 0.7% in f0 and 1% in Q.
     - lesser
     - The fit refuses a residual above 60 uV rms, which 20 uV of white noise on the samples stays under, and which moves f0 and Q by under 1%.
     - ``tests/test_fit.py`` (20 seeded records at 20 uV, and a 100 uV record that must be refused). Simulated records leave about 0.05 uV.
   * - A1
     - The drawn integ1 still had the old OTA and gate sizes, so LVS against the re-sized schematics must fail.
     - serious
     - The layout script's device table is brought up to the schematics, and the layout fault patch is remade on it.
     - ``signoff/integ1.toml``: drc, lvs, pex and ``integ1_loop``.
   * - A2
     - At slow_cold the summing nodes peaked at 416 mV after EN, because nothing drove VICM while EN was low and CA and CB pushed the supply ramp into it.
     - serious
     - An NMOS pulls VICM to VSS while EN is low.
     - cmfb bench ``sum_cm_peak_mv`` (220, 230 and 235 mV at tt, slow_cold and fast_hot).
   * - A3
     - The OTA1 swing rows read the VOCM pin, which carries 0.1 to 0.2 V switching kicks through its 10 kOhm, so they failed (206 mV at tt) while the real swing was 113 to 133 mV.
     - serious
     - The step deck writes the VOCM source as the reference.
     - step bench rows ``ota1_swing_p`` and ``ota1_swing_n``.
   * - A4
     - With the lower bias current the driver's EN-low hold lasted about 73 us at slow_cold, so the cmfb bench stepped VOCM 3 us after the release and the step record had 5 periods of settling before its baseline.
     - serious
     - The release NMOS is 0.15/7 um instead of 0.15/20 um.
     - cmfb bench ``release_us`` (10.8, 49.8 and 3.7 us at tt, slow_cold and fast_hot), project row ``enable_release`` at most 60 us.
   * - A5
     - integ1 lost its estimated wire loads when they were taken out for LVS.
     - lesser
     - integ1 is simulated as its extracted layout in every bench of the models configuration.
     - ``signoff/zarbiq.toml`` (integ1 with its layout key).
   * - A6
     - The switch bench's stand-in summing node was still 45 units and its VCMB came from a bench diode.
     - lesser
     - The stand-in is 54 units and checked against the netlist; VICM and VCMB come from the bias cell.
     - switch bench (``split.py`` fails when the count differs from CA in spice/integ1.spice).
   * - A7
     - Figures in the README and the charge budget were stale.
     - lesser
     - Updated from the runs named beside them.
     - README, ``doc/charge_budget.md``.
   * - W1
     - The THD row had been read on the model alone, whose only distortion is the change of 1/A over the swing. Gate resistance against level with finite settling, the weak-inversion pair's settling and the CMFB were never in a record, and the model's 0.9 and 1.0 Vpp sweep points held 1/A past its table.
     - serious
     - ``make thd-transistor`` runs a 1 kHz sine through the whole IP on transistors (0.8 Vpp differential out, 1.35 ms of lead, then 2 ms sampled at the end of phase 1, coherent, no window) at slow_cold and fast_hot, with the half-step rerun of the commands. The datasheet gives its HD2, HD3 and THD beside the model's and names what the model lacks.
     - ``make thd-transistor`` (outside CI, on commit 968b917, both integrators extracted, the bias, the driver and the top as schematics): THD -95.0 dB at slow_cold and -104.9 dB at fast_hot against the -66 dB row, a record that does not hold for the drawn top, whose uneven coupling of each CMFB control node to the two sides adds HD2 at slow_cold; ``tests/test_sine_thd.py`` (two known harmonics in both orders, a swapped sign, a truncated and a non-coherent record).
   * - W2
     - The model held 1/A at the end row of its gain table for any larger swing, so a sweep past +/- 0.22 V per side read a gain that nobody measured.
     - serious
     - The model stops with an error when an OTA output leaves its gain table or a plate level leaves its charge rows. The ``ota_gain`` deck measures the table out to +/- 0.3 V per side, while its two project rows still read +/- 0.22 V.
     - ``tests/test_model_run.py`` (a swing past the table and a level past the charge rows must fail); ``ota_gain`` bench; the 1.0 Vpp point of the model's THD sweep lies inside the table.
   * - W3
     - The model counted unit capacitors from the netlists, so it missed the drawn wiring and read 0.083 to 0.095 dB less loss at 2 kHz than the extracted step fit.
     - serious
     - A charge-transfer bench (``benches/cap_ratio.sp``) drives both extracted integrators at the corner and fits C1/CA, C5/CA, C4/CB and C6/CB, and the model takes those ratios.
     - ``model`` command, row ``model_agreement``: -0.006, -0.006 and -0.007 dB at tt, slow_cold and fast_hot (CI run on 296f2b0); ``tests/test_cap_ratio.py``.
   * - W4
     - The loop bench broke each loop differentially only and the common-mode script samples once a period, so a common-mode loop that rings inside a phase passed. On the schematic integ1 at slow_cold OTA1's phase-2 common-mode loop had 70.4 degrees near 12 MHz.
     - serious
     - The loop deck also drives its output-pin probes in phase, which breaks each CMFB loop at the same pins, and ``scripts/cm_loop_margin.py`` reads the margin.
     - loop bench, project rows ``ota1_cm_phase_margin_phase1`` to ``ota2_cm_phase_margin_phase2`` (at least 60 degrees) at the three corners with both integrators extracted, least 82.3 degrees (OTA1 in phase 2 at slow_cold, CI run on 296f2b0); the nine crossings in ``doc/crossings.md``; ``tests/test_cm_loop_margin.py``.
   * - W5
     - The drawn integ1 carried 245 fF of wiring on V1P against 223 fF on V1N and 150 fF on C1PB against 143 fF on C1NB, and C1 and C5 sat between wide lane gaps that CA's units never see, which is a ratio error.
     - serious
     - Every gap of each array is drawn alike, with lanes or a VSS comb beneath it, and the lighter net of each pair is lengthened by a balance table set from the extraction. integ2 is drawn the same way.
     - ``symmetry`` command bench, project row ``pair_symmetry`` (at most 2%) in the integ1 and integ2 configurations: 0.34% and 0.25% (CI run on 296f2b0); ``tests/test_symmetry.py``; the planted ``integ2_unshielded_plate`` fails it.
   * - W6
     - The headroom bench read the cascodes, sources and sinks but not the input pair or the gain boosters.
     - lesser
     - ``benches/ota_headroom.sp`` reads every OTA device over VOCM +/- 0.22 V per side and names the least.
     - ``ota_headroom`` design bench at the three corners and nine crossings (``doc/crossings.md``). The least margin outside the boosters' diode loads is 10.5 mV (PMOS cascode at fs, 1.14 V, 125 C). The diode loads read up to 24.9 mV under PSP's Vdsat at the hot ff points, which a diode in moderate inversion does with Vds equal to Vgs; this is recorded there and carries no row.
   * - W7
     - The OTA offset deck read about 20 us after the driver's release, before the common mode had settled (about 38 us).
     - lesser
     - The deck reads at the end of the twelfth phase 1 after EN, about 49 us after the release at tt. Read once a period on two seeds, the old reading was within 5 uV of the settled one.
     - ``offset`` command (rows ``ota1_offset`` and ``ota2_offset``, 30 seeds).
   * - W8
     - The noise estimate gave OTA2 the density and fold of OTA1's phase-1 configuration.
     - lesser
     - The noise deck closes OTA2 on its own network and takes its density, noise gain and fold from its own phase-1 loop. The bench prints whether each integrator ran extracted.
     - noise bench, row ``output_noise`` (107.2, 84.9 and 155.8 uV at tt, slow_cold and fast_hot, CI run on 296f2b0); ``tests/test_noise_estimate.py``.
   * - W9
     - R6 still said that the skew missed at sf and stayed pending, while the pending list was empty.
     - lesser
     - R6 and the README, datasheet and crossings notes were brought up to the tree.
     - Reading of each document against the CI run named in it.
   * - D2
     - The drawn top joins each OTA output to the network it drives, so its extraction makes them one net and no loop can be broken there, and the phase-margin rows could no longer be measured.
     - serious
     - The top's wires are a cell of their own (``zarbiq_wiring``), extracted alone at build time; ``scripts/top_loads.py`` splits each loop net's capacitance at the break, the OTA output's drop on the OTA side and the rest on the network side. The loop, noise and charge-transfer benches instantiate the extracted integrators with those loads on each side, and the loop command compares them with signoff's extraction of the whole top.
     - loop bench rows (phase margins, unity-gain frequencies, common-mode margins); project row ``loop_wiring_loads`` (share of a loop net's capacitance in the whole top's extraction left out by the blocks and the loads, at most 10%: 5.65% in the CI run on f8b5599); ``tests/test_top_loads.py``.
   * - D5
     - With the whole IP extracted and, later, the cascade, CI time grows past the 35 minutes of the previous stage.
     - lesser
     - The drawn blocks' configurations run beside the models configuration, and the runs stay shared between commands.
     - The CI time of the runs named in the README: 71 min 36 s on f8b5599 and 44 min 43 s on c1b22a6, the same benches, against 45 minutes, listed in ``signoff/pending`` as ``ci_time``.
   * - T1
     - With the drawn top, each early phase line carries 46 to 57 fF of wiring against the 25 fF estimate, and P1E ran beside P1EB, which switches against it. The early fall read 4.7 ns at tt and 5.1 ns at slow_cold against the 1 to 4 ns row, and the dummies are sized at about 2 ns.
     - serious
     - A VSS shield between the two lines of each early pair in the top's channel, and the timing resistors re-sized on the whole drawn load (22 and 38 um of rppd in 2 um segments).
     - ``driver`` configuration, rows ``driver_early_fall``, ``driver_early_skew_phase1``, ``driver_early_skew_phase2`` and ``driver_late_lag``, into both extracted integrators and the top's extracted wiring (fall 2.52, 2.80 and 2.39 ns, skew -0.05 to 0.16 ns at tt, slow_cold and fast_hot, CI run on f8b5599); the switch bench's rows in the models configuration and at the nine crossings (``doc/crossings.md``).
   * - T2
     - The switch benches, the model's charge sweeps and the offset's charge-mismatch deck loaded the phase lines with wire estimates, so their fall times and charges no longer matched the drawn IP.
     - serious
     - Each phase and reset line carries its extracted wiring in the top and both integrators (``phase_loads``), and two CMFB cells add their switch gates to the late and reset lines.
     - switch bench rows ``driver_early_fall``, ``driver_early_skew``, ``charge_left_with_dummies`` and ``dummy_share``; ``tests/test_top_loads.py``.
   * - T3
     - The first top ran the outputs to the right edge with the two sides of each pair side by side, so OTA2's phase-2 loop unity-gain frequency fell to 0.987 MHz at slow_cold.
     - serious
     - The outputs leave at the left edge, near integ1's C5, and the two sides of v1 and of the output stand two track places apart.
     - loop bench, row ``ota2_loop_ugf_phase2`` (at least 1 MHz): 1.007 MHz at slow_cold in the CI run on f8b5599, the least margin of any row, and 1.04 MHz at ff_passives_wcs in ``make crossings``.
   * - T4
     - The integrators balanced their OTA output and output pins as separate nets, but the top joins them, and the single capacitors' lines coupled V1N to OAN (9.4 fF) and V2N to OAN (12.1 fF) with no match on the P side, so the joined nets were 5.5% apart.
     - serious
     - The single capacitors are ordered so that every line of the P side has its mirror on the N side, and the balance tables hold the joined nets as well as the pins.
     - ``symmetry`` benches of the integ1, integ2 and zarbiq_top configurations, row ``pair_symmetry`` (at most 2%), with the joined pairs: 0.04%, 0.43% and 0.53% (CI run on f8b5599); the planted ``top_v1n_track`` fails the top's row.
   * - T5
     - The startup deck probed the start-up leg by its device name, which extraction renumbers, so the drawn bias could not be simulated in it.
     - lesser
     - The startup bench is a command that finds the pull-up in signoff's netlist by its length.
     - row ``startup_leg``; ``tests/test_bench_startup.py``.
   * - O1
     - integ1's summing-side plates switched 332 fF a side beside C1 and C5; OTA1's offset reached the output 4.7 times.
     - serious
     - Switches under the centre column.
     - Row ``ota1_offset_gain`` (2.70 at tt); offset model fed the plate; ``make offset-transistor``.
