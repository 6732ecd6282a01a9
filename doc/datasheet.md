# zarbiq datasheet

zarbiq is a fully differential switched-capacitor low-pass biquad on IHP SG13G2. It is a second-order Butterworth stage with its corner at 2.0 kHz, clocked at 200 kHz, for the anti-alias and smoothing path of a bridge-sensor front end. It runs from 1.14 to 1.26 V over -40 to 125 C and draws about 8 uA at 1.2 V and 27 C.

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

VOCM is placed where the transmission gates' on-resistance at ss, 1.14 V, -40 C is least inside the OTA's output window. The output must be sampled at the end of phase 1, where H(z) holds. In phase 2 the second integrator takes its next step, so the output moves between samples.

## Results

Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, passives wcs) and fast_hot (ff, 1.26 V, 125 C, passives bcs). Every figure in the tables below is from the `signoff run` of both configurations that CI made on 2026-12-25 on a clean clone of commit d2414d2 (both SIGNOFF PASS). The corner figures are the same to the printed digits as in the CI run on commit 81e03d1, from which the curves below were drawn. In the source column, "extracted" means the whole circuit with the first integrator as its extracted layout (capacitance only) and the rest as schematics with estimated wire loads, "schematic" means a block bench on schematics, and "model" means the real-number model fed at the same corner by transistor benches in the same command.

| Figure | tt | slow_cold | fast_hot | Limit | Source |
|---|---|---|---|---|---|
| Supply current (uA) | 8.14 | 5.38 | 13.17 | at most 20 | extracted, step |
| DC gain (dB) | 0.013 | 0.005 | 0.009 | 0 +/- 0.2 | extracted, step |
| Gain at 2.0 kHz (dB) | -3.086 | -3.085 | -3.102 | -3.0 +/- 0.5 | extracted, step |
| Natural frequency (Hz) | 1985.9 | | | 1920 to 2080 at tt | extracted, step |
| Q | 0.7047 | 0.7050 | 0.7040 | 0.66 to 0.76 | extracted, step |
| Gain at 2.0 kHz from a sine (dB) | -3.003 | -3.003 | -3.008 | | model |
| Model less step fit at 2.0 kHz (dB) | +0.083 | +0.082 | +0.095 | +/- 0.3 | model and extracted |
| THD at 1 kHz, 0.8 Vpp differential (dB) | | -121.6 | -115.6 | at most -66 (stretch -72) | model |
| Phase margin, OTA1 phase 1 and 2 (deg) | 86.9, 81.7 | 90.0, 85.0 | 86.1, 80.9 | at least 60 | extracted, loop |
| Phase margin, OTA2 phase 1 and 2 (deg) | 86.9, 87.7 | 88.2, 90.3 | 86.4, 87.1 | at least 60 | extracted, loop |
| Loop unity-gain frequency, OTA1 phase 1 and 2 (MHz) | 1.86, 3.45 | 1.60, 3.11 | 2.20, 3.97 | at least 1 (project) | extracted, loop |
| Loop unity-gain frequency, OTA2 phase 1 and 2 (MHz) | 2.12, 1.77 | 1.84, 1.52 | 2.45, 2.08 | at least 1 (project) | extracted, loop |
| Common-mode settling after a 50 mV VOCM step (us) | 38.6 | 38.6 | 43.6 | at most 100 | extracted, cmfb |
| Common-mode error, OTA1 and OTA2 (mV) | 0.96, 0.87 | -3.11, -2.38 | -6.27, -9.51 | +/- 20 | extracted, cmfb |
| Bias start-up after a supply ramp (us) | 1.77 | 2.29 | 1.30 | at most 50 | schematic, startup |
| Bias start-up after EN (us) | 1.21 | 4.25 | 2.75 | at most 50 | schematic, startup |
| Bias current after start-up over its working point | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | schematic, startup |
| Output noise, 10 Hz to 2 kHz, estimate (uV rms) | 108.6 | 85.9 | 158.6 | at most 300 | extracted, noise |
| OTA gain over VOCM +/- 0.22 V per side, least (dB) | 85.7 | 88.5 | 74.5 | at least 66 (project) | schematic, ota_gain |
| Early phase fall time (ns) | 1.99 | 2.33 | 1.73 | 1 to 4 (project) | schematic, switch |
| Charge left on CA over two periods by one plate, dummies in (fC) | -0.020 | -0.039 | -0.017 | +/- 0.05 (project) | schematic, switch |
| Dummy charge over the plate-side share | 0.916 | 0.913 | 0.930 | 0.67 to 1.5 (project) | schematic, switch |

Limits marked "project" are the project's own checks of the design, not the specification's. The supply current at tt also meets the 12 uA stretch row. The noise row is specified on the schematic. CI runs the noise bench with the drawn integ1, and the same estimate on the schematic integ1 gave 122.8 uV at tt. The model reads about 0.08 dB less loss at 2 kHz than the step fit, because it takes whole unit counts from the netlists and not the extra capacitance that the drawn integ1's wiring adds to CA. The THD is far inside its row because 1/A changes by at most 1.2e-5 over the swing.

Mismatch, 30 fixed seeds at tt:

| Figure | Value | Limit | Source |
|---|---|---|---|
| OTA input offset sigma, open loop with its CMFB (mV) | 1.49 | at most 1.7 (project) | schematic, ota_gain |
| P-side less N-side charge left on CA per period, mean -/+ 3 sigma (fC) | -0.042, 0.040 | +/- 0.05 (project) | schematic, switch_match deck in the offset command |
| OTA1 offset in its feedback configuration, mean -/+ 3 sigma (mV) | -3.48, 3.59 | +/- 5.1 (project) | extracted, ota_offset deck in the offset command |
| OTA2 offset in its feedback configuration, mean -/+ 3 sigma (mV) | -4.16, 3.93 | +/- 5.1 (project) | extracted, ota_offset deck in the offset command |
| Untrimmed differential output offset, mean -/+ 3 sigma (mV) | -7.09, 7.28 | +/- 15 | model, offset command |

Each of the 30 samples of the offset command runs, under its seed, the OTA offset deck, the switch charge-mismatch deck and the model's parameter benches, then the model at zero input with that sample's figures; the mismatch rows above read the same runs. The output offset has a mean of 0.10 mV and a sigma of 2.39 mV. A deck that stops on ngspice's NaN iterate is run once more at half its step limit; in this run that happened to 3 of the 180 deck runs (see the README and doc/failures.md).

## Step and frequency response

![Step response at tt](step.png)

The step record at tt, with the differential output sampled once a period at the end of phase 1, from the step bench of the CI run on commit 81e03d1 (extracted integ1). The input holds -0.2 V for ten periods and then steps to +0.2 V. The output has not yet reached -0.2 V when the record starts, which the fit allows for because it fits the baseline and the step together. Between samples the output carries the switching of phase 2.

![Gain against frequency](gain.png)

Gain against frequency of the model at the three corners (`make sweep-model` on the parameter files of the CI run on commit 81e03d1, see `doc/sweeps.md`) and of the second-order fit to the transistor step record of the same run, with the capacitor plan's H(z) for reference. The lower panel gives each curve less the plan. The model follows the plan within 0.006 dB. The step fits lie up to 0.12 dB under it near 3 kHz, which we put down to the drawn integ1's wiring. The fit has the form of the plan's H(z), so well above f0 it extrapolates from the record rather than measures.

![THD spectrum at fast_hot](thd_spectrum.png)

The model's output spectrum at fast_hot, 1 kHz and 0.8 Vpp differential (`make plot-spectrum` on the same parameter file). THD is -115.6 dB, almost all third harmonic, from the OTA's gain change over the swing. Over 250 Hz to 2 kHz and up to 1.0 Vpp it stays under -109 dB at every corner (`doc/sweeps.md`).

## Charge-error budget

Every virtual-ground switch is an sg13_lv_nmos of 0.35/0.13 um with a 0.15/0.13 um dummy on its capacitor plate, driven by the complement of the switch's early phase. Each integrator has eight of them, two on each plate of its input and feedback capacitors. One joins the plate to the summing node and opens at the end of the phase that dumps the plate, and the other joins it to VICM and opens at the end of the other phase. All sixteen have the same size and drive, and each opens at VICM or at a summing node, which sits near VICM in operation, so one budget covers them all.

When a switch opens, the part of its channel and overlap charge that lands on the plate stays on the capacitor (the plate-side share). Its dummy turns on at the same moment and takes its own channel charge and two overlap charges from the plate. The figures below come from the switch bench of the CI run on commit 81e03d1, schematic with the bias and driver cells and their real gate loads. Charges count electrons onto the plate.

| Per switch and edge | tt | slow_cold | fast_hot |
|---|---|---|---|
| VICM (V) | 0.212 | 0.180 | 0.242 |
| Early fall time (ns) | 1.99 | 2.33 | 1.73 |
| Threshold from the replica (V) | 0.487 | 0.587 | 0.356 |
| Strong-inversion charge before Vin + Vth, measured (fC) | 0.150 | 0.112 | 0.199 |
| Same, Sheu-Hu expression (fC) | 0.126 | 0.102 | 0.159 |
| Overlap charge, Col (Vin + Vth - VL) (fC) | 0.146 | 0.158 | 0.126 |
| Weak-inversion remainder (fC) | 0.003 | -0.000 | 0.002 |
| Plate-side share, total (fC) | 0.300 | 0.270 | 0.327 |
| Dummy takes (fC) | 0.275 | 0.246 | 0.304 |
| Dummy over share | 0.916 | 0.913 | 0.930 |
| Share less dummy (fC) | 0.025 | 0.024 | 0.023 |

Each plate has two switches, and their shares nearly cancel. The VICM switch leaves its share on the plate at the end of one phase and the plate carries it into CA in the next, while the summing-node switch leaves its share on the plate as it opens and so takes the same charge back out of CA. What a plate leaves on CA is the difference of the two shares less the difference of the two dummy charges.

| One plate, over two periods | tt | slow_cold | fast_hot |
|---|---|---|---|
| Left on CA with dummies (fC) | -0.020 | -0.039 | -0.017 |
| Left on CA without dummies (fC) | -0.032 | -0.038 | -0.012 |
| Copy with every gate held off, leakage alone (fC) | 0.004 | 0.004 | 0.009 |

Because the shares cancel in pairs, the residual is small with or without the dummies. The dummy's own charge is the direct check of the budget. Two plates (C1 and C5) feed each side of CA, so each side of CA receives about -0.020 fC per period at tt, nominally the same on both sides. A charge common to both sides moves only the summing nodes' common mode, so the output offset comes from the P-side less N-side difference alone.

At DC the charge on CA balances each period, so the output offset is the differential residual per period over C5 (128 fF). The switch_match deck, run by the offset command of the CI run on commit d2414d2, gives the P-side less N-side charge of one plate pair per period over 30 fixed seeds at tt as -0.042 to 0.040 fC at mean -/+ 3 sigma, a mean near zero and a sigma of 0.014 fC. With independent draws on the C1 and C5 plates, the sum has a sigma of about 0.020 fC, which gives 0.15 mV sigma at the output. The switches of the second integrator move v1 only, as OTA2's offset does.

OTA1's offset enters the output twice, because both C1 and C5 sample it onto CA. With OTA1 at a mean of 0.06 mV and a sigma of 1.18 mV over the same 30 samples, that alone gives a sigma of 2.36 mV at the output, and the charge term adds about 0.4% to the variance. The model, fed per sample with both, reads a mean of 0.10 mV and a sigma of 2.39 mV, -7.09 to 7.28 mV at mean -/+ 3 sigma against the specification's +/- 15 mV.

![Charge against level](charge_level.png)

The charge budget against the level at which the switches open, swept on transistors (schematic) at the three corners with `benches/switch_level.sp` on the circuit of the CI run on d2414d2 (see Long sweeps, Charge against summing-node level). The left panel gives one switch's plate-side share and its dummy's charge, and the right the charge left on CA per opening by one plate with and without dummies, with the model's charge rows of the same CI run as diamonds. The vertical lines mark each corner's VICM. Over 0.10 to 0.35 V the share moves by -8 to +2% and the dummy's charge falls by 11 to 12%. The residual per opening stays within +/- 0.025 fC and moves with the level by -0.15 to +0.06 fC/V, with or without the dummies, because the two switches of a plate and their two dummies cancel in pairs. The model's rows sit about 0.009 fC per opening below this sweep at every corner, with slopes of the same sign; the decks differ in what sits beside the plate, and the difference is not traced. In the biquad the summing nodes stay near VICM, so the level matters through the corner's VICM more than through the signal.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise is an estimate. It adds the kT/C terms of every switched capacitor, each through its own transfer to the output, to OTA .noise in the phase-1 feedback configuration (the bias cell that feeds the OTA included), with the OTA's thermal floor folded by sampling. Each term is the rms output noise from 10 Hz to 2 kHz, from `signoff sim signoff/zarbiq.toml noise --corner C --samples 0` on commit 5c23e1c (extracted integ1):

| Term (uV rms) | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C of C1 | 47.1 | 39.6 | 57.2 |
| kT/C of C5 | 47.1 | 39.6 | 57.2 |
| kT/C of C4 | 24.6 | 20.7 | 29.8 |
| kT/C of C6 | 22.4 | 18.9 | 27.2 |
| OTA1 | 72.4 | 51.6 | 125.0 |
| OTA2 | 31.6 | 28.2 | 37.0 |
| Total, root sum of squares | 108.6 | 85.9 | 158.6 |
| Fold factor of the OTA thermal floor | 34.1 | 33.4 | 30.3 |

OTA1 is the largest term at every corner, and it grows most toward fast_hot (72 uV at tt, 125 uV at fast_hot). The unit capacitance follows the corner (64 fF at tt, 71 fF at slow_cold and 58 fF at fast_hot), which moves the kT/C terms with it.

## Area

The first integrator is drawn. Its cell measures 142.9 x 273.8 um, 39,125 um2 (`signoff run signoff/integ1.toml --only lvs` on commit 5c23e1c prints `integ1.area_um2`, and LVS matches 94 devices). Its capacitor array of 15 x 11 units at a pitch of 8.7 x 10.5 um takes 137 x 112 um at the top of the cell. It holds the 116 units of C1, C5 and CA, with 49 dummy units in a ring around them and in the middle of the centre column. OTA1, CMFB1, the switches and their shielded wiring take the rest.

The other blocks are not drawn. We estimate them from integ1 and from their schematics:

| Block | Basis | Estimate (um2) |
|---|---|---|
| integ1 | drawn | 39,125 |
| integ2 | the same OTA, CMFB and switch count as integ1, and 130 units (CB 108, C4 12, C6 10) in 15 columns of 9 inside a dummy ring, 17 x 11 units at integ1's pitch | 41,000 |
| bias | 1,277 um of 0.5 um poly resistor (rppd and rhigh) folded at an assumed 1.2 um pitch (1,500 um2), a 30 x 30 um cap_cmim on VICM (1,000 um2), 21 devices and their wiring | 4,000 |
| driver | 82 small devices (12 um2 of gate in all) in rows, and a 13 x 13 um cap_cmim | 2,000 |
| Total, before top-level wiring | | about 86,000 |

The figures for integ2, bias and driver are estimates, not drawn layouts, and the top-level wiring between the blocks is not counted.

## Supply current by block

| Block | tt (uA) | Bench |
|---|---|---|
| Bias, at its working point | 1.36 | startup |
| OTA1 | 3.33 | ota_gain |
| OTA2 | 3.33 | ota_gain (the same cell) |
| Driver, clocked | 0.15 | driver_edges |
| Sum | 8.17 | |
| Whole circuit, averaged over the step record | 8.14 | step |

The bias and driver figures are from `signoff sim CONFIG BENCH --corner tt --samples 0` on commit 81e03d1 (`benches/sweeps.toml` for driver_edges), the OTA figures from the same command on commit 5c23e1c, whose OTA and bias are unchanged, and the whole circuit from the CI run on commit 81e03d1. Each block bench has its own loads and clocking, so the sum differs from the whole circuit by 0.03 uA. The CMFBs and switches draw no static current. The supply current over the corners is in the results table above.
