# Real-number model

`zarbiq_model.sv` follows the charge on the OTA-side plate of every capacitor from one clock phase to the next, with the P and N sides kept apart and each side given its own unit counts. It runs in Icarus (`iverilog -g2012`, version 12 or later) and takes every figure from one parameter file, whose format is given at the top of the module.

## Charge equations

The switching is that of `spice/integ1.spice` and `spice/integ2.spice`. Each phase is evaluated when its clock falls, which is when the early virtual-ground switches open.

| Phase | OTA1 | OTA2 |
|---|---|---|
| 1 | C1 (crossed input) and C5 (from v2) dump onto CA | holds on CB, while C4 samples v1 against VICM and C6 resets |
| 2 | holds on CA, while C1 and C5 reset to VOCM and VICM | C4 dumps and C6 takes v2, both onto CB |

In every phase each OTA solves charge conservation on its two summing nodes together with its own law. The summing-node differential (SUMP - SUMN) is the OTA's offset less its input at that output level. The gain rows are incremental gains, as the OTA gain bench measures them with .ac at each level, so the input is the integral of 1/A from zero output. Reading the rows as vod/vid instead would triple the cubic term. With 1/A rising as the square of the output, from 70 dB at zero to 60 dB at 0.4 V, the model gives -75.2 dB THD at 1 kHz and 0.8 Vpp out, and a copy of it changed to the ratio reading gave -65.7 dB.

The gain rows span VOCM +/- 0.3 V per side (0.6 V differential either way). Between rows 1/A is interpolated linearly, and an output that settles past the rows stops the run, as does a plate level past the charge rows, because neither table says anything there.

The output then settles to that level by a first-order step, leaving exp(-2 pi f settle) of the step, where f is the loop unity-gain frequency of that OTA in that phase. The summing nodes follow from the charge at the settled output.

The OTA-side plates of C1 and C5 carry capacitance of their own (wiring, shields and switch junctions) that they switch between VICM and the summing node just as C1 and C5 do. The `plate` record gives it per side, and it joins OTA1's summing node in phase 1 from VICM with its far side held. At DC it carries OTA1's offset onto CA with C1 and C5, so the offset reaches the output (C1 + C5 + plate)/C5 times. The parameter script takes it from a bench on the drawn integ1 (`benches/plate_charge.sp`).

Each integrator has four virtual-ground switch openings a period. The switches to the summing node leave their charge on CA or CB at the summing-node level, and the switches to VICM leave it on their own plate at VICM, which carries it into the summing node in the next phase. `charge_mismatch` is added on the P side at every opening.

## What the model leaves out

- The CMFB is exact, so each output sits at VOCM +/- vod/2.
- Settling is linear, with no slewing.
- Signal switches settle fully. There is no leakage and no noise.
- The transmission gates have no resistance, so the OTA gain is the only thing in the model that changes with level, and the P and N sides of each branch take the same ratio. The transistor sine record (`make thd-transistor`) shows more third harmonic than the model at slow_cold, where the gates' resistance is highest, and a second harmonic from the drawn integrators' residual P/N differences that the model has none of.
- Summing-node wiring enters only through the unit counts, the plate capacitance of integ1 and the loop bandwidths that the parameter file carries. integ2's plates have capacitance of their own too, but OTA2's offset moves only v1 at DC, so the model leaves it out. The parameter script takes the counts of C1, C5, C4 and C6 from a charge-transfer bench on both integrators (`benches/cap_ratio.sp`), so they carry the wiring's share against CA and CB and need not be whole numbers. CA and CB keep their netlist counts.
- A direct coupling from the v2 pins to OTA1's summing nodes (about 0.2 fF on the drawn integ1) passes each step of v2 straight through. The ratio fit separates it, and the model leaves it out.

## Running

```
python3 scripts/model_run.py PARAMS --sine FREQ_HZ AMPLITUDE_V --periods N --out SAMPLES [--lead M]
python3 scripts/model_run.py PARAMS --step AMPLITUDE_V --periods N --out SAMPLES [--lead M]
python3 scripts/model_figures.py SAMPLES --thd 1000 --periods N
make model-check
```

The record has one row a period, taken as PHI1 falls: time (s), differential input, v1 and v2 (V). The amplitude is the differential peak at the input. A step record holds -AMPLITUDE for 10 rows and +AMPLITUDE after. The optional lead runs M periods before the record, at the record's first input for a step. M = 600 leaves less than 1e-11 of the start. `make model-check` runs `zarbiq_model_tb.sv` with `tests/cases/model/ideal.params` against the capacitor plan's H(z) and fails on DC gain, f0, Q or the gain at 2 kHz.

A 1 kHz THD record of 16 input periods after a 600-period lead takes under 2 s of CPU, and a 2 kHz gain record of 10 periods about 1 s, with Python and the compile included.
