# zarbiq

zarbiq is a fully differential switched-capacitor Butterworth low-pass biquad on IHP SG13G2, for the anti-alias and smoothing path of a bridge-sensor front end. It has its corner at 2.0 kHz, is clocked at 200 kHz, and draws under 20 uA from 1.14 to 1.26 V over -40 to 125 C. It is a Fleischer-Laker biquad of two integrators with cap_cmim unit capacitors. Charge injection of the virtual-ground switches is cancelled by dummy switches on the capacitor plates, each sized from a turn-off charge budget (see `doc/charge_budget.md`).

The whole circuit runs at transistor level at the three corners, with fixed-seed mismatch runs where matching matters. Every block is drawn in Magic: both integrators, the bias cell, the driver and the top cell `zarbiq`, which places the four and joins them. Each drawn block is signed off in a configuration of its own, and the models configuration simulates the whole IP as extracted (capacitance only), every estimated wire load gone. A real-number SystemVerilog model (`model/`), fed at each corner from transistor block benches run in the same command, carries the offset, THD and model-agreement rows. Its capacitor ratios come from a charge-transfer bench on the extracted integrators. Each offset sample runs the OTA offset and switch charge-mismatch decks under its seed first, and the model carries the capacitance that integ1's summing-side plates switch, measured on the drawn integ1. The datasheet is `doc/datasheet.md`. `signoff/pending` lists every figure that still misses and every part of the specification not built yet.

## Block diagram

```
 PHI1, PHI2, EN                                        VOCM
      |                                                  |
  +--------+   early pairs (P1E/P1EB, P2E/P2EB)   +------+------+---------------------+
  | driver |   late pairs (P1L/P1LB, P2L/P2LB)    |             |                     |
  |        |   RST/RSTB ========================> v             v                     |
  +--------+                            +-----------------+  +-----------------+      |
      ^ VCMB                            | integ1          |v1| integ2          |======+==> OUTP, OUTN
  INP, INN ===========================> | OTA1, CMFB1     |=>| OTA2, CMFB2     |  v2
                                        | C1, C5, CA      |<=| C4, C6, CB      |
                                        +-----------------+v2+-----------------+
  +--------+   VBP, VBPC, VBNC, VCMB, VICM          ^                   ^
  |  bias  |============================================================
  +--------+
      ^ EN
```

| Block | Cell | Source |
|---|---|---|
| Beta-multiplier bias with start-up, EN and VICM | `bias` | `xschem/bias.sch` (typed out by `xschem/gen_bias.py`) |
| Folded-cascode OTA, PMOS inputs, gain-boosted NMOS cascodes | `ota` | `xschem/ota.sch` |
| Switched-capacitor CMFB with its reset | `cmfb` | `xschem/cmfb.sch` |
| Virtual-ground switch with its plate-side dummy | `vgswitch` | `xschem/vgswitch.sch` |
| Transmission gate | `tgate` | `xschem/tgate.sch` |
| Phase drivers and reset release | `driver` | `xschem/driver.sch` (typed out by `xschem/gen_driver.py`) |
| First and second integrators, top level | `integ1`, `integ2`, `zarbiq` | `spice/*.spice`, hand-written |
| Integrators, drawn | `integ1`, `integ2` | `layout/integ1.tcl` and `layout/integ2.tcl` (each cell's devices, rows and array), with the drawing procedures they share in `layout/integrator.tcl`, Magic scripts |
| Bias cell, drawn | `bias` | `layout/bias.tcl`, a Magic script, then `scripts/resistor_layers.py` for the resistor layers that Magic leaves out |
| Driver, drawn | `driver` | `layout/driver.tcl`, a Magic script, then `scripts/resistor_layers.py` |
| Top level, drawn | `zarbiq` | `layout/zarbiq.tcl`, a Magic script that reads the four blocks' GDS, places them and lists every wire between their pins; its wires are a cell of their own, `zarbiq_wiring` |
| Real-number model of the biquad | `zarbiq_model` | `model/zarbiq_model.sv`, run in Icarus |

The capacitor plan is C1 = C5 = 2, C4 = 6, C6 = 5 and CA = CB = 54 units of 6.5 x 6.5 um (64 fF). It gives f0 = 1997 Hz, Q = 0.7086 and -3.00 dB at 2 kHz, and keeps v1 below v2 at 1 kHz (0.884) and within 2.2% of it over the passband. The input branch is crossed, so the filter is non-inverting at DC. Each integrator brings its OTA's output (OAP, OAN), summing nodes and CMC out as pins, and the top level joins each OTA output to the network it drives, so a bench can break the loop there.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| EN | in | Enable, active high. Low turns the bias off, opens every signal switch, closes every virtual-ground switch and holds both OTAs' outputs and CMFBs at VOCM. VICM is pulled to VSS. The cell holds that state after EN rises until the bias and VICM are up (11 us at tt, 50 us at slow_cold) |
| PHI1, PHI2 | in | Non-overlapping two-phase clock, 200 kHz, 0 to VDD |
| VOCM | in | Output common-mode reference, 0.58 V, above the transmission gates' on-resistance peak at ss, 1.14 V, -40 C (99.8 kOhm at 0.53 V, 40 kOhm at VOCM) |
| INP, INN | in | Differential input, common mode at VOCM |
| OUTP, OUTN | out | Differential output, valid at the end of phase 1, load 1 pF per side |

## Results

Every figure below is from the `signoff run` of the six configurations that `.ci/run` made on a clean clone of f8b5599 on 2026-12-27, with the project's shared folder beside it: zarbiq, integ1, integ2, bias, driver and zarbiq_top SIGNOFF PASS, with `signoff/pending` holding the later work of the specification, the step record's CPU time and CI's time. Every block is drawn, and each is simulated as its extraction (capacitance only) in every bench that holds it, the step, cmfb and offset benches as the whole drawn top with its wiring. The model rows come from the real-number model fed at the same corner by transistor benches in the same command. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, passives wcs) and fast_hot (ff, 1.26 V, 125 C, passives bcs). Rows marked "project" are the project's own. In the source column, "extracted" means the drawn IP as its extraction, with leaf-cell stand-ins only where a block bench uses them, "layout" a measurement of a drawn cell's GDS or extraction, and "model" the real-number model. signoff marks the rows of benches that list the leaf cells (ota, cmfb, vgswitch, tgate) "met on the schematic", because those cells have no layout of their own; they are drawn inside the integrators, which are extracted.

| Figure | tt | slow_cold | fast_hot | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| Supply current (uA) | 7.80 | 5.24 | 12.51 | at most 20 (stretch 12 at tt) | step | extracted |
| DC gain (dB) | 0.002 | -0.001 | -0.003 | 0 +/- 0.2 | step | extracted |
| Gain at 2.0 kHz (dB) | -3.157 | -3.145 | -3.186 | -3.0 +/- 0.5 | step | extracted |
| Natural frequency (Hz) | 1975.9 | | | 1920 to 2080, tt | step | extracted |
| Q | 0.7034 | 0.7039 | 0.7022 | 0.66 to 0.76 | step | extracted |
| Model gain at 2 kHz less the step fit's (dB) | -0.011 | -0.009 | -0.011 | +/- 0.3 | model | model and extracted |
| THD at 1 kHz, 0.8 Vpp differential (dB, model) | | -121.5 | -115.4 | at most -66 (stretch -72) | thd | model |
| Peak swing of v1 from the VOCM source, P and N side (mV) | 101.9, 102.1 | 97.9, 101.8 | 104.5, 113.0 | at most 200 (project) | step | extracted |
| Phase margin, OTA1 phase 1 and 2 (deg) | 86.8, 82.5 | 91.9, 86.4 | 85.8, 81.6 | at least 60 | loop | extracted |
| Phase margin, OTA2 phase 1 and 2 (deg) | 86.5, 87.8 | 87.5, 90.0 | 86.1, 87.4 | at least 60 | loop | extracted |
| Common-mode phase margin, OTA1 phase 1 and 2 (deg) | 100.9, 89.0 | 102.5, 82.6 | 102.1, 90.7 | at least 60 (project) | loop | extracted |
| Common-mode phase margin, OTA2 phase 1 and 2 (deg) | 100.5, 95.2 | 100.0, 93.4 | 101.7, 95.9 | at least 60 (project) | loop | extracted |
| Loop unity-gain frequency, OTA1 phase 1 and 2 (MHz) | 1.78, 2.98 | 1.56, 2.77 | 2.08, 3.39 | at least 1 (project) | loop | extracted |
| Loop unity-gain frequency, OTA2 phase 1 and 2 (MHz) | 1.59, 1.14 | 1.40, 1.007 | 1.80, 1.31 | at least 1 (project) | loop | extracted |
| Loop operating point from the transient (mV) | 0.182 | 0.216 | 0.238 | at most 5 (project) | loop | extracted |
| Loop nets' capacitance left out of the loop bench's loads (%) | 5.65 | 5.65 | 5.65 | at most 10 (project) | loop | layout |
| OTA1 phase margin on the drawn integ1, lower phase (deg) | 82.3 | 86.3 | 81.4 | at least 60 | integ1_loop | extracted (integ1 alone) |
| OTA2 phase margin on the drawn integ2, lower phase (deg) | 86.1 | 86.6 | 85.7 | at least 60 | integ2_loop | extracted (integ2 alone) |
| OTA gain over VOCM +/- 0.22 V per side, least (dB) | 86.0 | 88.9 | 74.2 | at least 66 (project) | ota_gain | extracted bias, OTA schematic |
| Change of 1/A over VOCM +/- 0.22 V per side | 3.9e-6 | 3.8e-6 | 1.3e-5 | at most 2e-4 (project) | ota_gain | extracted bias, OTA schematic |
| Common-mode settling after a 50 mV VOCM step (us) | 43.6 | 43.6 | 43.6 | at most 100 | cmfb | extracted |
| Common-mode settling on the whole drawn IP (us) | 43.6 | 43.6 | 43.6 | at most 100 | top_cmfb | extracted |
| Common-mode error, OTA1 and OTA2 (mV) | -4.99, -4.85 | -7.21, -7.24 | -16.55, -16.61 | +/- 20 | cmfb | extracted |
| Summing-node common mode, peak after EN (mV) | 201 | 179 | 238 | at most 300 (project) | cmfb | extracted |
| EN to the release of the EN-low state (us) | 11.3 | 52.6 | 4.1 | at most 60 (project) | cmfb | extracted |
| Bias start-up after a supply ramp (us) | 1.81 | 2.34 | 1.33 | at most 50 | startup | extracted |
| Bias start-up after EN (us) | 1.96 | 4.46 | 2.90 | at most 50 | startup | extracted |
| Bias current over its working point, ramp and EN | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | startup, bias_startup | extracted |
| Start-up leg once running (nA) | 0.38 | 0.00 | 7.03 | at most 10 (project) | startup | extracted |
| Output noise, 10 Hz to 2 kHz, estimate (uV) | 100.4 | 82.8 | 139.5 | at most 300 | noise | extracted |
| Noise bench operating point from the transient (mV) | 0.193 | 0.241 | 0.096 | at most 5 (project) | noise | extracted |
| Drawn R2 and R3 noise over their resistance's thermal noise | 1.000 | 1.000 | 1.028 | 0.9 to 1.1 (project) | bias_noise | extracted |
| Bench rppd noise over its resistance's thermal noise | 1.003 | 1.004 | 1.002 | 0.9 to 1.1 (project) | noise | extracted |
| Early phase fall time into the whole drawn load (ns) | 2.52 | 2.80 | 2.39 | 1 to 4 (project) | driver_fall | extracted |
| Early pair skew, phase 1 and 2 (ns) | 0.14, 0.10 | -0.00, -0.05 | 0.16, 0.13 | +/- 0.2 (project) | driver_fall | extracted |
| Late pair lag (ns) | 6.99 | 7.22 | 7.43 | at least 2 (project) | driver_fall | extracted |
| Early phase fall time, switch bench (ns) | 2.33 | 2.60 | 2.21 | 1 to 4 (project) | switch | extracted driver, stand-in gates |
| Early pair skew, switch bench (ns) | 0.07 | -0.07 | 0.10 | +/- 0.2 (project) | switch | extracted driver, stand-in gates |
| Late pair lag, switch bench (ns) | 7.40 | 7.68 | 7.85 | at least 2 (project) | switch | extracted driver, stand-in gates |
| Charge left on CA over two periods, dummies in (fC) | -0.005 | 0.016 | 0.001 | +/- 0.05 (project) | switch | extracted driver, stand-in gates |
| Dummy charge over the plate-side share | 0.938 | 0.926 | 0.956 | 0.67 to 1.5 (project) | switch | extracted driver, stand-in gates |
| Gain from OTA1's offset to the output, (C1 + C5 + plate)/C5 | 2.705 | 2.627 | 2.804 | at most 2.9 (project) | offset_gain | extracted (integ1 alone) |
| Plate capacitance of integ1's summing-side plates beside C1 and C5, P and N side (fF) | 86.7, 86.4 | 86.1, 85.7 | 87.8, 88.6 | | offset_gain | extracted (integ1 alone) |

Layout rows, the same at every corner:

| Figure | integ1 | integ2 | bias | driver | zarbiq | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| LU.b and wide-metal violations | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | none (project) | rules | layout |
| Largest P/N difference of extracted capacitance over the pairs (%) | 0.04 | 0.43 | | | 0.53 | at most 2 (project) | symmetry | layout |
| Area (um2) | 54,594 | 70,578 | 10,960 | 6,150 | 204,853 | | signoff | layout |

The symmetry bench reads signoff's extraction of each integrator and compares the summing nodes, the OTA outputs, the integrator outputs, every capacitor plate and the CMFB's plates, each P net with its N net. It also compares each OTA output joined with the network it drives (OAP with V1P, OAN with V1N), as the top level joins them, because a coupling between the two pins of one joined net drops out there. On the top it compares the joined v1 and output nets and both pairs of summing nodes in the whole extraction. The inputs (INP, INN) are left out, as in the integrators: they carry 2.5 and 3.7 fF of the top's wiring and 17.0 and 10.7 fF inside integ1, behind the 1 kOhm of the source.

Mismatch rows, 30 fixed seeds at tt:

| Figure | Value | Limit | Bench | Source |
|---|---|---|---|---|
| OTA input offset sigma, open loop with its CMFB (mV) | 1.34 | at most 1.7 (project) | ota_gain | extracted bias, OTA schematic |
| P-side less N-side charge left on CA per period, mean -/+ 3 sigma (fC) | -0.042, 0.040 | +/- 0.05 (project) | offset (switch_match deck) | extracted driver, stand-in gates |
| OTA1 offset in its feedback configuration, mean -/+ 3 sigma (mV) | -3.82, 3.30 | +/- 5.1 (project) | offset (ota_offset deck) | extracted |
| OTA2 offset in its feedback configuration, mean -/+ 3 sigma (mV) | -3.23, 2.98 | +/- 5.1 (project) | offset (ota_offset deck) | extracted |
| Untrimmed differential output offset, mean -/+ 3 sigma (mV) | -10.52, 9.07 | +/- 15 | offset | model |
| Settled differential output offset of the whole drawn top on transistors, mean -/+ 3 sigma (mV) | -10.24, 8.28 | +/- 15, outside CI | offset_record, `make offset-transistor` on f8b5599 | extracted |

**What each bench simulates.** signoff writes each run's cells into the run folder's `cells.spice`. In the models configuration every block is its extraction (capacitance only) and the leaf cells inside the drawn blocks are the blocks' own devices; the leaf schematics in `cells.spice` serve only the benches that instantiate leaf cells as stand-ins.

| Bench | What its `cells.spice` holds | What the deck instantiates |
|---|---|---|
| step, cmfb, offset (OTA offset deck), top_cmfb | zarbiq, integ1, integ2, bias and driver extracted | the whole drawn top, `zarbiq`, with its wiring |
| loop, noise, model and THD (loop and charge-transfer decks) | the same | both extracted integrators, with their bias and driver, broken at the integrators' pins, with the top's own wiring (`top_loads`) split on each side of each break |
| loop (wiring check) | the same | nothing more: `zarbiq`'s extraction, less the blocks' own and `top_loads`, is the figure `wiring_gap_pct` |
| startup, bias_startup, bias_noise | bias extracted | the bias cell with the loads of its outputs |
| switch, model (charge sweeps), offset (charge-mismatch deck) | bias and driver extracted; vgswitch, tgate and cmfb schematics | the driver into stand-in switch, transmission-gate and CMFB gates, with each phase line's extracted wiring in the top and both integrators (`phase_loads`) |
| driver_fall | driver, integ1 and integ2 extracted; bias schematic | the drawn driver into both extracted integrators and the top's wiring |
| integ1_loop, integ2_loop | the drawn integrator extracted; the other integrator, the bias and the driver schematics | both integrators broken at their pins, with the top's own wiring split on each side |
| offset_gain, model, THD and offset (plate deck) | integ1, bias and driver extracted | integ1 alone, its summing nodes, v2 pins and input driven from the bench through 1 kOhm, its OTA output and v1 each held at VOCM, with the top's own wiring |
| ota_gain | bias extracted; ota and cmfb schematics | one OTA with its CMFB, open loop |

The offset command (`scripts/bench_offset.py`) runs once for each of the 30 seeds. Under that seed it runs, side by side, the OTA offset deck, the switch charge-mismatch deck and the unit capacitor deck, then the model at zero input with that sample's OTA offsets and charge mismatch. The OTA offset and charge-mismatch rows read the same runs. The model also takes C1, C5 and the plate capacitance of integ1's summing-side plates from the plate deck (`benches/plate_charge.sp`), which the command runs on the drawn integ1 without mismatch, once for all 30 samples: run under each of the 30 seeds on bea8eb9, with the same layout, it gave the gain from OTA1's offset to the output with a sigma of 0.18%. The OTA offset deck reads at the end of the twelfth phase 1 after EN, about 49 us after the driver's release at tt, when the common mode has settled. The settled output at zero input moves by under 22 uV with the loop bandwidth, the gain table and the slope of the charge rows, against a sigma of 3.3 mV, so the zero-input model takes the loop rows' least bandwidth (1 MHz), an ideal gain and flat charge rows in place of re-measuring them under each seed, and the command fails if an output leaves 20 mV, where that holds (`tests/test_bench_offset.py`). A sample took 248 s of simulation CPU on average in this run (397 s for the one that ran the plate deck), 124 CPU-minutes for the 30.

The output offset has a mean of -0.72 mV and a sigma of 3.27 mV. OTA1's offset (mean -0.26 mV, sigma 1.19 mV) reaches the output (C1 + C5 + plate)/C5 = 2.70 times, because C1, C5 and the 86.7 and 86.4 fF that integ1's summing-side plates carry beside them on the P and N sides move between VICM and the summing node each period, and that accounts for nearly all of it. The charge mismatch adds little (sigma 0.014 fC per plate pair).

A transistor record checks the model's offset row: `make offset-transistor` runs the step record of the whole drawn top (0.5 ms, the input stepping from -0.2 to +0.2 V) under each of the offset row's 30 seeds at tt, and takes from each record's second-order fit its offset term, the output that the fit settles to at zero input (fit residual at most 1.0 uV rms). On f8b5599 it reads a mean of -0.98 mV and a sigma of 3.09 mV, -10.24 and +8.28 mV at mean -/+ 3 sigma. Sample by sample it follows the model of this CI run with a correlation of 0.997: the transistors less the model have a mean of -0.26 mV and a sigma of 0.29 mV, and 0.86 mV at most. Against OTA1's offset from the same sample's OTA offset deck, the transistors' output has a slope of 2.60 and the model's 2.74. The record took 29,028 s of simulation CPU (968 s a sample), 66 minutes on 8 cores, and one sample needed the rerun at half the step limit.

ngspice's OSDI devices (the kit's PSP103 among them) restart each Newton try from the last iterate, so one iterate that evaluates to NaN ends a run on 'timestep too small' however far the step is cut (`doc/failures.md`). In some mismatch draws this happens near the driver's release. Every deck that a command runs therefore sets its step limit in `.param t_max`, and a run that stops this way is run once more at half that limit. A stop under both limits, or any other failure, fails the command. In this CI run no deck of the offset command needed the second run.

The model matches the capacitor plan's H(z) with ideal parameters (its testbench, run by `make check`). At each corner it takes C1/CA, C5/CA, C4/CB and C6/CB from a charge-transfer bench on both extracted integrators (`benches/cap_ratio.sp`), so it follows the drawn wiring, and reads -3.169, -3.154 and -3.197 dB at 2 kHz against the step fit's -3.157, -3.145 and -3.186 dB. Its OTA gain table reaches VOCM +/- 0.3 V per side, and it stops with an error when an output leaves that table or a plate level leaves its charge rows. The model's THD is far inside its row because the OTA's gain changes by less than 1.2e-5 in 1/A over the swing. A transistor sine record of both extracted integrators with the bias, the driver and the top as schematics (`make thd-transistor`, outside CI, on 968b917) gives -95.0 dB at slow_cold and -104.9 dB at fast_hot, with HD2 from the residual P/N differences and more HD3 than the model, so the model's THD is the OTA's share alone (the datasheet's Distortion on transistors). The whole drawn IP distorts more at slow_cold, mainly in HD2, because the top couples each CMFB control node unequally to the two sides. The model and THD commands take their decks' runs from the step and loop commands and from each other (Shared runs below); where the THD command ran the parameter decks (slow_cold and fast_hot), it took 1,760 and 1,853 s of simulation CPU, and the model command at tt, which ran them itself, 1,797 s.

Both integrators are drawn by Magic scripts that share their procedures and device lists (`layout/integrator.tcl`, `layout/amplifier.tcl`). Every gap of each capacitor array is drawn alike, with lanes or a VSS comb beneath it, so C1, C5, C4 and C6 see the same edges as CA and CB, and the lighter net of each pair is lengthened by a balance table in the cell's script. In integ2 the nets that share a node in both phases (a summing node and its B plates, or the A plates of one side) run side by side with VSS shields only between groups. In both integrators the virtual-ground switches and their dummies sit in a row of their own just under the array, in integ1 under the centre column, and the B plates of one side run side by side, because whatever a B plate carries beside its capacitor takes the OTA's offset onto the integrating capacitor each period. The bias cell and the driver are short Magic scripts of their own (`layout/bias.tcl`, `layout/driver.tcl`), and `scripts/resistor_layers.py` adds to their GDS the resistor layers that Magic leaves out. The top cell (`layout/zarbiq.tcl`) reads the four blocks' GDS, places integ1 and integ2 side by side with a channel of tracks under them and the driver and bias below it, and draws every wire that its list of nets names: each pin's Metal4 drop to its net's Metal3 track, the early and late pairs alike, a VSS shield between the two lines of each early pair and on both sides of VICM, and the TopMetal2 supply straps. Its wires are a cell of their own, `zarbiq_wiring`, which `make layout` extracts alone; `scripts/top_loads.py` writes from that extraction the loads that the loop, noise, charge-transfer and switch benches put beside the blocks. The datasheet gives the area and the pins, and `doc/zarbiq.png` shows the layout.

With the whole IP drawn, OTA2's phase-2 loop reads 1.007 MHz at slow_cold against its 1 MHz row (1.08 MHz with the bias, the driver and the top as schematics), the least margin of any row. The top's own wiring adds 33 fF to each output (the two sides stand two track places apart, with no shield beside them). Most of the rest comes from the drawn bias cell, which splits its 4 um mirror devices into 2 um fingers: the kit's model gives the narrower fingers a smaller threshold, VBP sits 3.2 mV nearer VDD, and each OTA draws 3.10 uA at tt in place of 3.33 uA. The same shift puts the output common mode 4 to 17 mV under VOCM against the 20 mV row, 5 to 9 mV further than with the bias schematic. Every row holds; the fix (mirror fingers of 4 um) is not made in this stage (Failures, Drawn bias, driver and top level).

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the kT/C terms of every switched capacitor, each through its own transfer, to OTA .noise in each OTA's own phase-1 feedback configuration, with each OTA's thermal floor folded by sampling (fold factors 25.0 and 20.3 at tt). Both OTA terms are read on the extracted integrators with the top's wiring, as the bench prints (`ota1_extracted`, `ota2_extracted`), and the kT/C terms on the capacitor plan's unit counts. The noise deck sets ngspice's node shunt to 1e11 Ohm, because with the configuration's 1e12 Ohm its tied operating point did not converge at slow_cold on the drawn IP. The shunt lowers the estimate: under 1e12 Ohm the same deck read 107.0 uV at tt and 155.6 uV at fast_hot (fold factors 29.6 and 26.9 at tt) in the first CI run of this tree, on f4a9a20, against 100.4 and 139.5 uV here (Failures, Drawn bias, driver and top level). Either way the row holds with half its limit to spare.

signoff notes that the ota_gain, cmfb and top_cmfb benches reach an operating point only through ngspice's transient fallback. The cmfb decks start from a supply of 0 V, as the step record and the OTA offset deck do, and the ota_gain bench settles its CMC in a transient before it ties it; each record is taken well after that start. The integ2 configuration sets ngspice's node shunt to 3e10 Ohm in place of 1e12 Ohm, because its integ2_loop deck's tied operating point failed at fast_hot with 1e11 Ohm and at slow_cold with 1e12 Ohm, and the integ1 configuration sets it to 1e11 Ohm, because its integ1_loop deck's failed at slow_cold with 1e12 Ohm once the virtual-ground switches stood under the array (`doc/failures.md`).

Every planted fault is caught: a dummy tied to the summing node fails `dummy_share`, the VBNC diode drawn 40 um long in place of 4 um in the bias cell fails the THD row at fast_hot (-27.5 dB), integ1 drawn without two substrate taps fails LU.b, integ2 drawn with one top plate of C4 left out of the shielded nets fails `pair_symmetry`, and the top drawn with v1's N track among the control lines fails the top's `pair_symmetry` (5.34% in this run).

`.ci/run` took 71 min 36 s on 8 cores on a clean clone of f8b5599, with the project's shared folder beside it (4,296 s; the six configurations side by side: zarbiq 4,220 s, of which rows 3,380 s and faults 840 s, integ1 920 s, integ2 880 s, zarbiq_top 838 s, driver 496 s and bias 115 s), over the 45 minutes that this stage allows; the same commit took 3,277 s in the CI run of its landing, and a clean clone of c1b22a6, which changes only documents, 44 min 43 s (2,683 s; zarbiq 2,621 s, of which rows 2,060 s and faults 560 s), with every figure the same to the printed digits. CI's time stays in `signoff/pending` as `ci_time`, because two of those three runs of the same benches went over. A step record took 1,078 s of simulation CPU at slow_cold in this run and 627 s in the run on c1b22a6, over the 6 minutes that the plan sets one (`step_record_cpu`), and an offset sample 248 and 146 s on average. On e576d9e, before the virtual-ground switches of integ1 moved under its array and the plate deck came in, CI took 37 min 5 s (2,225 s), with 605 s for that step record and 124 s for an offset sample. Most of the growth is the machine's, not the benches': the step record of e576d9e's layout took 864 s at tt alone, outside CI, in the session before this run's, against 621 s in e576d9e's CI (Failures, CI time).

**Shared runs.** The step, loop, model and THD benches are commands (`scripts/bench_step.py`, `scripts/bench_loop.py`, `scripts/bench_model.py`, `scripts/bench_thd.py`) that compose their decks through `scripts/model_params.py`. A finished run is kept under a hash of all that ngspice reads: the composed deck, the content of each file that it includes (without its comment lines, where signoff names the bench), and the `.spiceinit` that signoff writes afresh for each sign-off run, so no kept run outlives its sign-off run. A command that composes the same deck over the same files waits for the first run and takes a copy of its folder, with a `reused.txt` that names where it was simulated. So each corner's step record runs once in place of twice, its loop bench once in place of two or three times, and its parameter decks once in place of twice where the THD command runs too (`tests/test_model_params.py`: one simulation for two equal decks, a new one for another netlist, other settings or a new sign-off run, a kept failure fails again, and no sharing outside signoff). A planted fault changes the netlist that ngspice reads, so its runs are simulated anew (no fault run of this CI run found a kept run). In this run the step command took 1,120, 1,078 and 1,116 s of simulation CPU at tt, slow_cold and fast_hot, the loop command 526 to 614 s, the offset_gain command 160 to 175 s, the 30 offset samples 7,445 s, and the model commands at slow_cold and fast_hot 2 and 1 s. signoff takes the figures of every command as printed, so its checks for a figure that meets a lone maximum only by being negative, or that lacks its unit's prefix, no longer run on the step and loop figures, as they never ran on the offset, THD and model figures. signoff starts benches in the order of their rows, locked rows first, so the THD and model commands start after the 30 offset samples, about 36 minutes in, and end the row stage 19 minutes later; the THD fault then reruns the THD command at two corners on the patched netlist. The crossings are recorded in `doc/crossings.md` (`make crossings` on 3f96214 with every block drawn, every row met at all nine), and the long sweeps in `doc/sweeps.md`.

## Use

The project needs ngspice, xschem, Magic, netgen, KLayout with its Python module, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

```
make step        # the step record at tt, with its fit
make check       # the tests of the measurement scripts and the model's testbench
make layout      # every block and the top drawn into build/layout/, and the top's wiring extracted
make thd-transistor  # a 1 kHz sine through the whole IP on transistors at slow_cold and fast_hot, outside CI
make offset-transistor  # the step record of the whole drawn top under the offset row's 30 seeds at tt, outside CI
make crossings   # each block's shortest bench at the nine crossings, outside CI
make sweeps      # THD and gain sweeps on the model, charge against level on transistors, outside CI
make plots       # the datasheet's curves
```

`make bench BENCH=loop CORNER=slow_cold` runs any other bench at one corner. `make layout-png` redraws the layout pictures in `doc/` (`integ1.png`, `integ2.png`, `bias.png`, `driver.png` and `zarbiq.png`). `.ci/run` installs what it can from Debian where it is missing, builds the netlists and the layout from source, runs `make check`, and runs `signoff run` on each configuration in `signoff/` (`zarbiq.toml` of kind models; `integ1.toml`, `integ2.toml`, `bias.toml`, `driver.toml` and `zarbiq_top.toml` of kind analog), side by side.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the scripts that type out two of them |
| `spice/` | integrators and top level |
| `benches/` | ngspice decks, one per bench; the crossing corners (`crossings.toml`); block benches outside sign-off (`blocks.toml` with `ota_headroom.sp`, `tgate_ron.sp` and `cap_ratio.sp`); datasheet and sweep benches (`sweeps.toml` with `driver_edges.sp`, `switch_level.sp` and the transistor sine record `sine.sp`) |
| `layout/` | the Magic scripts that draw integ1, integ2, bias, driver and the top, the procedures they share, and the top's wiring extraction |
| `model/` | the real-number model, its run top and its self-checking testbench |
| `scripts/` | measurements (step fit, charge split, noise estimate, common-mode settling, differential and common-mode loop margin, capacitor plan, capacitor ratios, harmonics, pair symmetry, the top's wiring loads), the model's runner, figures and parameter benches, the command benches, the LU.b and wide-metal rule measurement, the resistor layers that Magic leaves out, sweeps and plots |
| `tests/` | pytest tests, with the synthetic records in `tests/cases/` |
| `signoff/` | the configurations (the models configuration and one for each drawn block), the locked limits and the pending list |
| `doc/` | datasheet and its curves, charge budget, design review, design failures, crossings, sweeps |
