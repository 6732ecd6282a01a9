# zarbiq datasheet

zarbiq is a fully differential switched-capacitor low-pass biquad on IHP SG13G2. It is a second-order Butterworth stage with its corner at 2.0 kHz, clocked at 200 kHz, for the anti-alias and smoothing path of a bridge-sensor front end. It runs from 1.14 to 1.26 V over -40 to 125 C and draws about 7.8 uA at 1.2 V and 27 C.

The filter is a Fleischer-Laker biquad of two integrators. Each integrator has a folded-cascode OTA with a PMOS input pair and gain-boosted NMOS cascodes, and a switched-capacitor common-mode feedback. Every capacitor is built from cap_cmim units of 6.5 x 6.5 um (64 fF):

| Capacitor | Units | Role |
|---|---|---|
| C1 | 2 | input, into CA |
| C5 | 2 | feedback from v2, into CA |
| CA | 54 | first integrator |
| C4 | 6 | coupling from v1, into CB |
| C6 | 5 | damping around the second integrator |
| CB | 54 | second integrator |

With K1 = C1/CA, K5 = C5/CA, K4 = C4/CB and K6 = C6/CB the transfer is

    H(z) = K1 K4 z / ((1 + K6) z^2 + (K4 K5 - K6 - 2) z + 1)

which gives 0 dB at DC, f0 = 1997 Hz, Q = 0.7086 and -3.00 dB at 2 kHz. The input branch is crossed, so the filter is non-inverting at DC. The first integrator's output v1 stays below v2 at 1 kHz (0.884 of it) and within 2.2% of it over the passband.

The switches that join a capacitor to a summing node or to VICM are single NMOS devices at a low input common mode (VICM, about 0.2 V from the bias cell). Each has a dummy on the capacitor plate, sized from a turn-off charge budget. The signal switches are transmission gates. A driver of inverter chains makes an early pair of phases for the virtual-ground switches and their dummies, and a late pair for the transmission gates, with a bounded early fall time (1 to 4 ns) that the charge budget assumes. A beta-multiplier bias cell with start-up feeds both OTAs and the driver and makes VICM.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| EN | in | Enable, active high. Low turns the bias off, opens every signal switch, closes every virtual-ground switch and holds both OTAs' outputs and CMFBs at VOCM, with VICM pulled to VSS. After EN rises the cell holds that state until the bias and VICM are up (11 us at tt, 50 us at slow_cold). |
| PHI1, PHI2 | in | Non-overlapping two-phase clock, 200 kHz, 0 to VDD |
| VOCM | in | Output common-mode reference, 0.58 V |
| INP, INN | in | Differential input, common mode at VOCM |
| OUTP, OUTN | out | Differential output, valid at the end of phase 1 |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 125 C |
| Clock | 200 kHz, each phase high for 2.35 us, 2 ns edges, driven through 1 kOhm in the testbenches |
| VOCM | 0.58 V, driven through 10 kOhm in the testbenches |
| Input | differential, common mode at VOCM, 1 kOhm per side in the testbenches |
| Output load | 1 pF per side |
| Output swing | 0.8 Vpp differential at the THD test; the OTA gain is held over VOCM +/- 0.22 V per side |

VOCM is 0.58 V, above the transmission gates' on-resistance peak at ss, 1.14 V, -40 C (99.8 kOhm at 0.53 V, 40 kOhm at VOCM). The output must be sampled at the end of phase 1, where H(z) holds. In phase 2 the second integrator takes its next step, so the output moves between samples.

## Results

Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, passives wcs) and fast_hot (ff, 1.26 V, 125 C, passives bcs). Every figure in the tables below is from the `signoff run` of the six configurations that CI made on 2026-12-27 on a clean clone of commit f8b5599 (each SIGNOFF PASS). Every block is drawn, and in the source column "extracted" means the drawn IP as its extraction (capacitance only), the step, cmfb and offset benches the whole top with its wiring, "stand-ins" a block bench whose switch gates are leaf-cell stand-ins with the extracted wiring of the real lines, and "model" the real-number model fed at the same corner by transistor benches in the same command. The curves in the next sections were drawn from earlier runs, named there.

| Figure | tt | slow_cold | fast_hot | Limit | Source |
|---|---|---|---|---|---|
| Supply current (uA) | 7.80 | 5.24 | 12.51 | at most 20 | extracted, step |
| DC gain (dB) | 0.002 | -0.001 | -0.003 | 0 +/- 0.2 | extracted, step |
| Gain at 2.0 kHz (dB) | -3.157 | -3.145 | -3.186 | -3.0 +/- 0.5 | extracted, step |
| Natural frequency (Hz) | 1975.9 | | | 1920 to 2080 at tt | extracted, step |
| Q | 0.7034 | 0.7039 | 0.7022 | 0.66 to 0.76 | extracted, step |
| Gain at 2.0 kHz from a sine (dB) | -3.169 | -3.154 | -3.197 | | model |
| Model less step fit at 2.0 kHz (dB) | -0.011 | -0.009 | -0.011 | +/- 0.3 | model and extracted |
| THD at 1 kHz, 0.8 Vpp differential (dB) | | -121.5 | -115.4 | at most -66 (stretch -72) | model |
| THD at 1 kHz, 0.8 Vpp differential (dB), transistor record | | -95.0 | -104.9 | no row | integrators extracted, `make thd-transistor` on 968b917, before the rest was drawn |
| Phase margin, OTA1 phase 1 and 2 (deg) | 86.8, 82.5 | 91.9, 86.4 | 85.8, 81.6 | at least 60 | extracted, loop |
| Phase margin, OTA2 phase 1 and 2 (deg) | 86.5, 87.8 | 87.5, 90.0 | 86.1, 87.4 | at least 60 | extracted, loop |
| Common-mode phase margin, OTA1 phase 1 and 2 (deg) | 100.9, 89.0 | 102.5, 82.6 | 102.1, 90.7 | at least 60 (project) | extracted, loop |
| Common-mode phase margin, OTA2 phase 1 and 2 (deg) | 100.5, 95.2 | 100.0, 93.4 | 101.7, 95.9 | at least 60 (project) | extracted, loop |
| Loop unity-gain frequency, OTA1 phase 1 and 2 (MHz) | 1.78, 2.98 | 1.56, 2.77 | 2.08, 3.39 | at least 1 (project) | extracted, loop |
| Loop unity-gain frequency, OTA2 phase 1 and 2 (MHz) | 1.59, 1.14 | 1.40, 1.007 | 1.80, 1.31 | at least 1 (project) | extracted, loop |
| Common-mode settling after a 50 mV VOCM step (us) | 43.6 | 43.6 | 43.6 | at most 100 | extracted, cmfb and top_cmfb |
| Common-mode error, OTA1 and OTA2 (mV) | -4.99, -4.85 | -7.21, -7.24 | -16.55, -16.61 | +/- 20 | extracted, cmfb |
| Bias start-up after a supply ramp (us) | 1.81 | 2.34 | 1.33 | at most 50 | extracted, startup |
| Bias start-up after EN (us) | 1.96 | 4.46 | 2.90 | at most 50 | extracted, startup |
| Bias current after start-up over its working point | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | extracted, startup and bias_startup |
| Output noise, 10 Hz to 2 kHz, estimate (uV rms) | 100.4 | 82.8 | 139.5 | at most 300 | extracted, noise |
| OTA gain over VOCM +/- 0.22 V per side, least (dB) | 86.0 | 88.9 | 74.2 | at least 66 (project) | extracted bias, OTA schematic, ota_gain |
| Early phase fall time into the whole drawn load (ns) | 2.52 | 2.80 | 2.39 | 1 to 4 (project) | extracted, driver_fall |
| Early pair skew, phase 1 and 2 (ns) | 0.14, 0.10 | -0.00, -0.05 | 0.16, 0.13 | +/- 0.2 (project) | extracted, driver_fall |
| Charge left on CA over two periods by one plate, dummies in (fC) | -0.005 | 0.016 | 0.001 | +/- 0.05 (project) | stand-ins, switch |
| Dummy charge over the plate-side share | 0.938 | 0.926 | 0.956 | 0.67 to 1.5 (project) | stand-ins, switch |
| Gain from OTA1's offset to the output, (C1 + C5 + plate)/C5 | 2.705 | 2.627 | 2.804 | at most 2.9 (project) | extracted integ1, offset_gain |

The whole drawn IP distorts more at slow_cold, mainly in HD2, because the top couples each CMFB control node unequally to the two sides.

Limits marked "project" are the project's own checks of the design, not the specification's. The supply current at tt also meets the 12 uA stretch row. The noise row is specified on the schematic; CI runs the noise bench on the extracted IP, and each OTA's term takes the density and fold of its own phase-1 loop. The noise deck's 1e11 Ohm node shunt lowers the estimate against the configuration's 1e12 Ohm (107.0 and 155.6 uV at tt and fast_hot under 1e12 Ohm, where it converged), and the README says why. The model takes its capacitor ratios from a charge-transfer bench on the extracted integrators at the corner, so it reads the same loss at 2 kHz as the step fit within 0.012 dB. The model's THD is far inside its row because 1/A changes by at most 1.3e-5 over the swing, and the transistor record, which has no row, is that of both extracted integrators with the rest as schematics (see Distortion on transistors).

Mismatch, 30 fixed seeds at tt:

| Figure | Value | Limit | Source |
|---|---|---|---|
| OTA input offset sigma, open loop with its CMFB (mV) | 1.34 | at most 1.7 (project) | extracted bias, OTA schematic, ota_gain |
| P-side less N-side charge left on CA per period, mean -/+ 3 sigma (fC) | -0.042, 0.040 | +/- 0.05 (project) | stand-ins, switch_match deck in the offset command |
| OTA1 offset in its feedback configuration, mean -/+ 3 sigma (mV) | -3.82, 3.30 | +/- 5.1 (project) | extracted, ota_offset deck in the offset command |
| OTA2 offset in its feedback configuration, mean -/+ 3 sigma (mV) | -3.23, 2.98 | +/- 5.1 (project) | extracted, ota_offset deck in the offset command |
| Untrimmed differential output offset, mean -/+ 3 sigma (mV) | -10.52, 9.07 | +/- 15 | model, offset command |
| Settled differential output offset of the whole drawn top, mean -/+ 3 sigma (mV) | -10.24, 8.28 | +/- 15, outside CI | extracted, `make offset-transistor` on f8b5599 |

Each of the 30 samples of the offset command runs, under its seed, the OTA offset deck, the switch charge-mismatch deck and the unit capacitor deck, then the model at zero input with that sample's figures. The mismatch rows above read the same runs. The OTA offset deck reads at the end of the twelfth phase 1 after EN, about 49 us after the driver's release at tt, once the common mode has settled. The model also takes C1, C5 and the capacitance of integ1's summing-side plates from the plate deck on the drawn integ1, run once without mismatch for all 30 samples. At zero input the settled output does not depend on the loop bandwidth, the gain table or the slope of the charge rows to better than 22 uV, so the model takes the rows' least bandwidth (1 MHz), an ideal gain and flat charge rows there, and the command fails if an output leaves 20 mV, where that holds. The output offset has a mean of -0.72 mV and a sigma of 3.27 mV, nearly all of it OTA1's offset taken 2.70 times (the Charge-error budget below). A transistor record of the whole drawn top under the same 30 seeds (`make offset-transistor` on f8b5599, the output at zero input from each step record's second-order fit) reads a mean of -0.98 mV and a sigma of 3.09 mV, and follows the model sample by sample within 0.86 mV (a mean of -0.26 mV and a sigma of 0.29 mV, correlation 0.997). No deck of this run stopped on ngspice's NaN iterate, so none needed the rerun at half its step limit.

## Step and frequency response

![Step response at tt](step.png)

The step record at tt, with the differential output sampled once a period at the end of phase 1, from the step bench of the CI run on commit 296f2b0 (both integrators extracted). The input holds -0.2 V for ten periods and then steps to +0.2 V. The output has not yet reached -0.2 V when the record starts, which the fit allows for because it fits the baseline and the step together. Between samples the output carries the switching of phase 2.

![Gain against frequency](gain.png)

Gain against frequency of the model at the three corners (`make sweep-model` on the parameter files of the CI run on commit 296f2b0, see `doc/sweeps.md`) and of the second-order fit to the transistor step record of the same run, with the capacitor plan's H(z) for reference. The lower panel gives each curve less the plan. The drawn wiring adds to CA and CB and to the branch capacitors, and both the model, whose ratios come from the charge-transfer bench, and the step fits lie up to 0.24 dB under the plan above f0. The fit has the form of the plan's H(z), so well above f0 it extrapolates from the record rather than measures.

![THD spectrum at fast_hot](thd_spectrum.png)

The model's output spectrum at fast_hot, 1 kHz and 0.8 Vpp differential (`make plot-spectrum` on the parameter file of the CI run on commit 296f2b0). THD is -115.8 dB, almost all third harmonic, from the OTA's gain change over the swing. The model's gain table reaches VOCM +/- 0.3 V per side, and the model stops on any output outside it, so every point of the level sweep in `doc/sweeps.md` (up to 1.0 Vpp) is read inside measured gain.

### Distortion on transistors

The THD row is judged on the model, which carries one mechanism, the change of 1/A over the swing. A transistor record checks it: `make thd-transistor` drives a 1 kHz sine through the biquad at 0.8 Vpp differential out, with 1.35 ms of lead and then 2 ms (two whole input periods, 400 clock periods) sampled at the end of phase 1, coherent and without a window. The record below ran at slow_cold and fast_hot on commit 968b917, through both extracted integrators with the bias, the driver and the top level as schematics, in 2,510 s and 2,561 s of simulation CPU. Neither record needed the half-step rerun.

| Harmonic at 1 kHz, 0.8 Vpp (dB) | slow_cold, transistors | slow_cold, model | fast_hot, transistors | fast_hot, model |
|---|---|---|---|---|
| HD2 | -100.4 | -198.1 | -107.1 | -193.2 |
| HD3 | -97.3 | -121.7 | -109.2 | -115.8 |
| THD | -95.0 | -121.7 | -104.9 | -115.8 |

The transistors distort more than the model, and the model's THD must be read as the OTA's share alone. The whole drawn IP distorts more than this record at slow_cold, mainly in HD2, because the top couples each CMFB control node unequally to the two sides. Two harmonics differ by more than 6 dB:
- HD2, by about 90 dB at both corners. The model is exactly symmetric between its P and N sides, so it makes no even order. The transistors' HD2 comes from what differs between the sides. Two earlier records at fast_hot on commit c17a2a1, where integ2 was still a schematic, gave HD2 at -102.5 dB with integ1 extracted and -130.4 dB with integ1 as its schematic, so we put it down to the drawn integrators' residual P/N differences, which the model lacks.
- HD3, by 24 dB at slow_cold and 7 dB at fast_hot. The model settles every branch at the loop bandwidth alone and has no transmission-gate resistance. The gates' on-resistance changes with level and is highest at ss, 1.14 V, -40 C (40 kOhm at VOCM, rising to 99.8 kOhm at 0.53 V), which is where the transistors' HD3 is worst while the model's is best. We read the missing HD3 as the gates' resistance against level with finite settling. No separate run has isolated it.

## Charge-error budget

Every virtual-ground switch is an sg13_lv_nmos of 0.35/0.13 um with a 0.15/0.13 um dummy on its capacitor plate, driven by the complement of the switch's early phase. Each integrator has eight of them, two on each plate of its input and feedback capacitors. One joins the plate to the summing node and opens at the end of the phase that dumps the plate, and the other joins it to VICM and opens at the end of the other phase. All sixteen have the same size and drive, and each opens at VICM or at a summing node, which sits near VICM in operation, so one budget covers them all.

When a switch opens, the part of its channel and overlap charge that lands on the plate stays on the capacitor (the plate-side share). Its dummy turns on at the same moment and takes its own channel charge and two overlap charges from the plate. The figures below come from the switch bench of the CI run on commit f8b5599, with the drawn bias and driver, stand-in switch gates and each phase line's extracted wiring. Charges count electrons onto the plate.

| Per switch and edge | tt | slow_cold | fast_hot |
|---|---|---|---|
| VICM (V) | 0.211 | 0.177 | 0.242 |
| Early fall time (ns) | 2.33 | 2.60 | 2.21 |
| Threshold from the replica (V) | 0.487 | 0.587 | 0.355 |
| Strong-inversion charge before Vin + Vth, measured (fC) | 0.148 | 0.107 | 0.196 |
| Same, Sheu-Hu expression (fC) | 0.121 | 0.100 | 0.146 |
| Overlap charge, Col (Vin + Vth - VL) (fC) | 0.146 | 0.158 | 0.126 |
| Weak-inversion remainder (fC) | -0.001 | 0.002 | -0.003 |
| Plate-side share, total (fC) | 0.292 | 0.267 | 0.319 |
| Dummy takes (fC) | 0.274 | 0.247 | 0.305 |
| Dummy over share | 0.938 | 0.926 | 0.956 |
| Share less dummy (fC) | 0.018 | 0.020 | 0.014 |

Each plate has two switches, and their shares nearly cancel. The VICM switch leaves its share on the plate at the end of one phase and the plate carries it into CA in the next, while the summing-node switch leaves its share on the plate as it opens and so takes the same charge back out of CA. What a plate leaves on CA is the difference of the two shares less the difference of the two dummy charges.

| One plate, over two periods | tt | slow_cold | fast_hot |
|---|---|---|---|
| Left on CA with dummies (fC) | -0.005 | 0.016 | 0.001 |
| Left on CA without dummies (fC) | -0.020 | -0.002 | 0.002 |
| Copy with every gate held off, leakage alone (fC) | 0.004 | 0.004 | 0.008 |

Because the shares cancel in pairs, the residual is small with or without the dummies. The dummy's own charge is the direct check of the budget. Two plates (C1 and C5) feed each side of CA, so each side of CA receives about -0.005 fC per period at tt, nominally the same on both sides. A charge common to both sides moves only the summing nodes' common mode, so the output offset comes from the P-side less N-side difference alone.

At DC the charge on CA balances each period, so the charge term of the output offset is the differential residual per period over C5 (128 fF). The switch_match deck, run by the offset command of the CI run on commit f8b5599, gives the P-side less N-side charge of one plate pair per period over 30 fixed seeds at tt as -0.042 to 0.040 fC at mean -/+ 3 sigma, a mean near zero and a sigma of 0.014 fC. With independent draws on the C1 and C5 plates, the sum has a sigma of about 0.020 fC, which gives 0.15 mV sigma at the output. The switches of the second integrator move v1 only, as OTA2's offset does.

OTA1's offset reaches the output (C1 + C5 + Cp)/C5 times, where Cp is the capacitance that integ1's summing-side plates carry beside C1 and C5: each period C1, C5 and Cp all move between VICM and the summing node, and the charge they take at OTA1's offset is balanced on CA through C5. The plate deck reads Cp as 86.7 and 86.4 fF on the P and N sides of the drawn integ1 at tt, and the gain as 2.70 (2.63 at slow_cold, 2.80 at fast_hot, against the project's row of at most 2.9). With OTA1 at a mean of -0.26 mV and a sigma of 1.19 mV over the same 30 samples, that alone gives a sigma of 3.21 mV at the output. The model, fed per sample with OTA1's and OTA2's offsets, the charge mismatch and the plate deck's C1, C5 and Cp, reads a mean of -0.72 mV and a sigma of 3.27 mV, -10.52 to 9.07 mV at mean -/+ 3 sigma against the specification's +/- 15 mV.

![Charge against level](charge_level.png)

The charge budget against the level at which the switches open, swept on transistors (schematic) at the three corners with `benches/switch_level.sp` on the circuit of the CI run on d2414d2 (see Long sweeps, Charge against summing-node level). The left panel gives one switch's plate-side share and its dummy's charge, and the right the charge left on CA per opening by one plate with and without dummies, with the model's charge rows of the same CI run as diamonds. The vertical lines mark each corner's VICM. Over 0.10 to 0.35 V the share moves by -8 to +2% and the dummy's charge falls by 11 to 12%. The residual per opening stays within +/- 0.025 fC and moves with the level by -0.15 to +0.06 fC/V, with or without the dummies, because the two switches of a plate and their two dummies cancel in pairs. The model's rows sit about 0.009 fC per opening below this sweep at every corner, with slopes of the same sign; the decks differ in what sits beside the plate, and the difference is not traced. In the biquad the summing nodes stay near VICM, so the level matters through the corner's VICM more than through the signal.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise is an estimate. It adds the kT/C terms of every switched capacitor, each through its own transfer to the output, to OTA .noise in each OTA's own phase-1 feedback configuration (the bias cell that feeds the OTAs included), with each OTA's thermal floor folded by sampling. Each term is the rms output noise from 10 Hz to 2 kHz, from the noise bench of the CI run on commit f8b5599. Both OTA terms are read on the extracted integrators with the top's wiring (the bench prints `ota1_extracted` and `ota2_extracted`, both 1), while the kT/C terms use the capacitor plan's unit counts with the kit's cap_cmim at the corner, so they are schematic figures. The bench runs with a 1e11 Ohm node shunt, which its tied operating point needs at slow_cold on the drawn IP; under the configuration's 1e12 Ohm the OTA terms read higher (OTA1 71.0 uV at tt and 122.0 uV at fast_hot, totals 107.0 and 155.6 uV, on f4a9a20).

| Term (uV rms) | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C of C1 | 47.1 | 39.6 | 57.2 |
| kT/C of C5 | 47.1 | 39.6 | 57.2 |
| kT/C of C4 | 24.6 | 20.7 | 29.8 |
| kT/C of C6 | 22.4 | 18.9 | 27.2 |
| OTA1 | 61.7 | 48.5 | 101.9 |
| OTA2 | 27.1 | 24.3 | 30.4 |
| Total, root sum of squares | 100.4 | 82.8 | 139.5 |
| Fold factor of OTA1's thermal floor | 25.0 | 27.6 | 15.6 |
| Fold factor of OTA2's thermal floor | 20.3 | 20.2 | 16.5 |

OTA1 is the largest term at every corner, and it grows most toward fast_hot. The unit capacitance follows the corner (64 fF at tt, 71 fF at slow_cold and 58 fF at fast_hot), which moves the kT/C terms with it.

## Area

Every block is drawn, and the top cell `zarbiq` places them. The figures are the areas that signoff prints for each drawn cell (the bounding box of its layout), from the configurations' runs in the CI run named in the README.

| Cell | Size (um) | Area (um2) | Share of the top |
|---|---|---|---|
| integ1 | 196.9 x 277.3 | 54,594 | 26.7% |
| integ2 | 223.3 x 316.1 | 70,578 | 34.5% |
| bias | 124.5 x 88.1 | 10,960 | 5.4% |
| driver | 115.6 x 53.2 | 6,150 | 3.0% |
| Top-level channel, straps and the space around the blocks | | 62,571 | 30.5% |
| zarbiq | 452.1 x 453.1 | 204,853 | 100% |

![zarbiq layout](zarbiq.png)

The two integrators stand side by side on one baseline, with a channel of tracks under them that joins every block's pins. The driver sits under integ1 and the bias cell under integ2, each to the right of its integrator's port column, so that no wire from below crosses one from above. Each pin of an integrator is the foot of its Metal4 trunk, and the top extends the trunk straight down into the channel. VDD and VSS are TopMetal2 straps across the channel, from edge to edge.

Every gap between array columns is drawn alike, with plate lanes or a comb of VSS lanes beneath it, so each unit of C1, C5, C4 and C6 sees the same edges as a unit of CA or CB. In both integrators the virtual-ground switches sit in a row of their own just under the array, in integ1 under the centre column, so that the summing-side plates' wiring stays short. Whatever such a plate carries beside its capacitor takes the OTA's offset onto the integrating capacitor each period, and in integ2 it also loads OTA2's phase-2 loop. In the bias cell the mirror devices are common-centroid with dummies at the row ends, R1 and R2 are interdigitated in 48 equal rppd segments of 25 um with a dummy at each end, and R3 is 5 rhigh segments between dummies. In the driver the two timing resistors of each early pair are 2 um rppd segments of one array, 11 and 19 in series, side by side between dummies.

### Pins

Every port is a pin on the cell's left edge, labelled there. The heights are from the cell's bottom edge, and the cell is 452.1 um wide and 453.1 um high.

| Port | Layer, width | Height of the centre (um) |
|---|---|---|
| INP | Metal3, 0.3 um | 133.56 |
| INN | Metal3, 0.3 um | 132.56 |
| OUTP | Metal3, 0.3 um | 124.56 |
| VDD | TopMetal2, 4 um | 123.56 |
| OUTN | Metal3, 0.3 um | 122.56 |
| VOCM | Metal3, 0.3 um | 119.56 |
| VSS | TopMetal2, 4 um | 101.56 |
| EN | Metal3, 0.3 um | 95.56 |
| PHI1 | Metal3, 0.3 um | 94.56 |
| PHI2 | Metal3, 0.3 um | 93.56 |

## Supply current by block

| Block | tt (uA) | Bench |
|---|---|---|
| Bias, at its working point | 1.35 | startup |
| OTA1 | 3.10 | ota_gain |
| OTA2 | 3.10 | ota_gain (the same cell) |
| Driver, clocked | 0.24 | driver_edges |
| Sum | 7.79 | |
| Whole circuit, averaged over the step record | 7.80 | step |

The bias, OTA and whole-circuit figures are from the CI run on commit f8b5599, with the drawn bias cell, and the driver's from `signoff sim benches/sweeps.toml driver_edges --corner tt --samples 0` on the same tree, into stand-in gates with each phase line's extracted wiring. Each block bench has its own loads and clocking, so the sum differs from the whole circuit by 0.01 uA. The CMFBs and switches draw no static current. The drawn bias runs each OTA at 3.10 uA in place of the schematic's 3.33 uA, because it splits its mirror devices into narrower fingers (the README, Results). The driver draws 0.24 uA in place of 0.15 uA, for the real wiring of its lines. The supply current over the corners is in the results table above.
