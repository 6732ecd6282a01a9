# Long sweeps

These sweeps are too long for CI and are never part of `make check`. They run from make targets, write their tables to `build/sweeps/`, and are recorded here with the command that made them, failures too. The model sweeps take one parameter file a corner, and the transistor sweep runs the `switch_level` deck through `signoff sim` at each corner.

```
make sweep-model SWEEP_PARAMS="TT SLOW_COLD FAST_HOT"   # gain and THD on the model
make sweep-level                                        # charge against level on transistors
make plots SWEEP_PARAMS="..." SPECTRUM_PARAMS=FAST_HOT  # the datasheet's pictures
```

| Sweep | Grid | Table |
|---|---|---|
| Gain against frequency, model | 24 frequencies from 100 Hz to 20 kHz, 0.2 V differential input peak, at least 4 input periods after a 600-period lead | `gain.tsv` |
| THD against input frequency, model | 250, 500, 1000, 1250, 1600 and 2000 Hz at 0.8 Vpp differential output | `thd.tsv` |
| THD against output level, model | 0.2, 0.4, 0.6, 0.8, 0.9 and 1.0 Vpp at 1 kHz | `thd.tsv` |
| Charge against summing-node level, transistors | 0.10 to 0.35 V in 50 mV steps | `level.tsv` |

Each THD record holds 16 whole input periods after the lead, and its input amplitude is the output level over the capacitor plan's gain at that frequency. The table gives the output level that the model reached, and `scripts/sweeps.py` picks the highest THD within 2% of 0.8 Vpp.

## Model sweeps

The parameter files are those that the `model` command of the CI run on commit 81e03d1 wrote at each corner (`build/signoff/zarbiq/spec/model/CORNER/params.txt`, copied to `build/params/`):

```
make sweep-model SWEEP_PARAMS="build/params/tt.params build/params/slow_cold.params build/params/fast_hot.params"
```

The two sweeps took 101 s of CPU together.

- The model's gain follows the capacitor plan's H(z) within 0.006 dB from 100 Hz to 20 kHz at every corner (largest at 1998 Hz, fast_hot). The files carry whole unit counts from the netlists, so the model does not see the wiring that moves the transistor step fit about 0.09 dB under the plan near f0 (`doc/gain.png`).
- THD at 0.8 Vpp lies between -115.4 and -125.2 dB over 250 Hz to 2 kHz, highest at 500 Hz at fast_hot. At 1 kHz it rises with level from about -141 dB at 0.2 Vpp to -109.5 dB at 1.0 Vpp at fast_hot, close to 12 dB per doubling, as a third-order term gives.

| THD (dB) | 250 Hz | 500 Hz | 1 kHz | 1.25 kHz | 1.6 kHz | 2 kHz |
|---|---|---|---|---|---|---|
| tt, 0.8 Vpp | -124.5 | -120.6 | -121.0 | -122.1 | -123.5 | -124.6 |
| slow_cold, 0.8 Vpp | -125.2 | -121.3 | -121.6 | -122.7 | -124.0 | -125.1 |
| fast_hot, 0.8 Vpp | -119.5 | -115.4 | -115.6 | -116.7 | -117.8 | -118.7 |

| THD at 1 kHz (dB) | 0.2 Vpp | 0.4 Vpp | 0.6 Vpp | 0.8 Vpp | 0.9 Vpp | 1.0 Vpp |
|---|---|---|---|---|---|---|
| tt | -142.5 | -132.2 | -125.6 | -121.0 | -119.0 | -117.5 |
| slow_cold | -145.7 | -134.2 | -126.9 | -121.6 | -119.4 | -117.7 |
| fast_hot | -140.5 | -129.8 | -122.3 | -115.6 | -112.1 | -109.5 |

The model's THD comes from the OTA gain table alone: the charge rows are taken at the corner's fall and the summing nodes stay near VICM, so injection adds no distortion that the model carries. These figures are the model's, and no transistor record long enough to check them has been run.

## Charge against summing-node level

The deck `benches/switch_level.sp` is the switch bench's plate test with one level node in place of VICM. A plate of C1's size is switched to that level in phase 2 and to a stand-in summing node of CA's size in phase 1, whose DC level is the same, once with its dummies driven and once with their gates at VSS. Beside it, one switch samples the level onto a hold plate with its dummy held off (the plate-side share), and one dummy alone takes its charge from another (the dummy's charge). The level comes from a bench source through 1 kOhm and stands in for a summing node held by its OTA. The bias cell, the driver and the gate loads are those of the switch bench.

```
cd scripts && python3 sweeps.py level tt --out ../build/sweeps/level_tt.tsv
python3 scripts/sweeps.py level slow_cold fast_hot --out build/sweeps/level_corners.tsv
python3 scripts/plots.py charge build/sweeps/level_tt.tsv build/sweeps/level_corners.tsv \
    --out doc/charge_level.png
```

The sweep ran on commit 5c23e1c, before the driver's resistor-timed early pair. Each corner ran all six levels without a failed run, with the dummies in and out (tables `level_tt.tsv` and `level_corners.tsv`). The residual columns are per opening, a quarter of what one plate leaves on CA over two periods.

| Level (V) | share, tt | dummy, tt | residual in, tt | residual out, tt | share, slow_cold | dummy, slow_cold | residual in, slow_cold | share, fast_hot | dummy, fast_hot | residual in, fast_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.10 | 0.294 | 0.291 | +0.0094 | +0.0058 | 0.281 | 0.258 | +0.0183 | 0.284 | 0.327 | -0.0228 |
| 0.15 | 0.297 | 0.284 | +0.0071 | +0.0035 | 0.280 | 0.252 | +0.0131 | 0.293 | 0.321 | -0.0159 |
| 0.20 | 0.298 | 0.277 | +0.0040 | +0.0005 | 0.277 | 0.246 | +0.0052 | 0.301 | 0.314 | -0.0109 |
| 0.25 | 0.297 | 0.271 | -0.0002 | -0.0036 | 0.273 | 0.240 | -0.0036 | 0.306 | 0.306 | -0.0074 |
| 0.30 | 0.295 | 0.264 | -0.0055 | -0.0088 | 0.267 | 0.234 | -0.0165 | 0.309 | 0.299 | -0.0058 |
| 0.35 | 0.291 | 0.258 | -0.0119 | -0.0150 | 0.260 | 0.228 | -0.0287 | 0.310 | 0.291 | -0.0052 |

Charges are in fC. VICM was 0.212 V at tt, 0.180 V at slow_cold and 0.242 V at fast_hot.

- Over 0.10 to 0.35 V the plate-side share of one switch changes by 2% at tt, falls by 7% at slow_cold and rises by 9% at fast_hot. The dummy's charge falls by about 11% over the same range at every corner, as its gate overdrive shrinks with the level.
- What a plate leaves on CA moves with the level by -0.085 fC/V per opening at tt, -0.19 fC/V at slow_cold and +0.07 fC/V at fast_hot (least-squares slopes). Per opening it stays within +/- 0.03 fC over the whole range at every corner.
- The dummies hardly change the residual or its slope. Each plate has two switches and two dummies, so the shares cancel in pairs and the dummies cancel in pairs. We read the slope as a difference between the two switches' shares, since one switch has the stand-in summing node (CA) on its far side and the other the level source. No separate run has checked that reading.
- At VICM the sweep reads +0.003 fC per opening at tt, +0.008 fC at slow_cold and -0.008 fC at fast_hot. The switch bench reads -0.0017, -0.0035 and -0.0029 fC per opening at the same corners (a quarter of `dq_dummy_in_fc`). The decks differ in the node beside the plate, which is the bias cell's VICM output in the switch bench, shared with the gate loads' channels, and a 1 kOhm source here. We have not traced the difference further.
- The sweep's share at VICM is within 1% of the switch bench's split at tt and slow_cold and 6% under it at fast_hot (0.302 against 0.323 fC), and its dummy ratio at VICM is 0.926, 0.894 and 1.008 against 0.917, 0.902 and 0.953. The sweep integrates the hold current from 50 ns before the fall to 75 ns after it, while the split script stops three fall times after the fall, so at 125 C the sweep's window also takes in the open switch's leakage. We have not checked that this accounts for the whole difference.

The model's charge rows in the typical file that the model was brought up on hold -0.00175 fC per opening at 0.1 and 0.3 V, a quarter of the switch bench's figure spread flat over level. The transistors give +0.009 fC at 0.1 V and -0.006 fC at 0.3 V at tt. The parameter benches take the charge rows from their own sweep at VICM and 50 mV either side, and their files should be compared with this table once they land. In the biquad the summing nodes stay near VICM, so the slope matters through the corner's VICM more than through the signal.

![Charge against level](charge_level.png)

## Plots

The datasheet's pictures were made from the CI run on commit 81e03d1 and the model sweeps above:

```
S=build/signoff/zarbiq/spec/step
make plot-step STEP_RUN=$S/tt
make plot-gain STEP_RUNS="$S/tt $S/slow_cold $S/fast_hot"
make plot-spectrum SPECTRUM_PARAMS=build/params/fast_hot.params
```

`doc/charge_level.png` was made on commit 5c23e1c from the level sweep above.
