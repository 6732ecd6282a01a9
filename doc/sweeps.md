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

The parameter files are those that the `model` command of the CI run on commit 296f2b0 wrote at each corner (`build/signoff/zarbiq/spec/model/CORNER/params.txt`, copied to `build/params/`), with both integrators extracted:

```
make sweep-model SWEEP_PARAMS="build/params/tt.params build/params/slow_cold.params build/params/fast_hot.params"
```

The two sweeps took 118 s of CPU together.

- The model's capacitor ratios come from the charge-transfer bench on the extracted integrators, so its gain follows the drawn wiring. It lies up to 0.238 dB under the capacitor plan's H(z) (at 3167 Hz, fast_hot), together with the transistor step fits of the same run (`doc/gain.png`).
- THD at 0.8 Vpp lies between -115.3 and -125.4 dB over 250 Hz to 2 kHz, highest at 500 Hz at fast_hot. At 1 kHz it rises with level from about -141 dB at 0.2 Vpp to -106.1 dB at 1.0 Vpp at fast_hot, close to 12 dB per doubling, as a third-order term gives.
- The OTA gain table now reaches VOCM +/- 0.3 V per side (0.6 V differential), and the model stops on any output outside it, so every point here is read inside measured gain. With the old table, which ended at +/- 0.22 V per side, the 0.9 and 1.0 Vpp points held the end row's gain and read -112.1 and -109.5 dB at fast_hot.

| THD (dB) | 250 Hz | 500 Hz | 1 kHz | 1.25 kHz | 1.6 kHz | 2 kHz |
|---|---|---|---|---|---|---|
| tt, 0.8 Vpp | -124.3 | -120.6 | -121.1 | -122.3 | -123.7 | -124.9 |
| slow_cold, 0.8 Vpp | -125.0 | -121.2 | -121.7 | -122.8 | -124.2 | -125.4 |
| fast_hot, 0.8 Vpp | -119.3 | -115.3 | -115.8 | -116.9 | -118.3 | -119.3 |

| THD at 1 kHz (dB) | 0.2 Vpp | 0.4 Vpp | 0.6 Vpp | 0.8 Vpp | 0.9 Vpp | 1.0 Vpp |
|---|---|---|---|---|---|---|
| tt | -142.4 | -132.2 | -125.7 | -121.1 | -119.1 | -117.2 |
| slow_cold | -145.7 | -134.3 | -127.0 | -121.7 | -119.5 | -117.3 |
| fast_hot | -140.6 | -129.9 | -122.5 | -115.8 | -112.2 | -106.1 |

The model's THD comes from the OTA gain table alone: the charge rows are taken at the corner's fall and the summing nodes stay near VICM, so injection adds no distortion that the model carries. A transistor record at 0.8 Vpp and 1 kHz of both extracted integrators with the bias, the driver and the top as schematics (`make thd-transistor` on 968b917, see the datasheet's Distortion on transistors) gives -95.0 dB at slow_cold and -104.9 dB at fast_hot, with more HD2 and HD3 than the model, so these figures are the OTA's share of the distortion and not the whole of it.

## Charge against summing-node level

The deck `benches/switch_level.sp` is the switch bench's plate test with one level node in place of VICM. A plate of C1's size is switched to that level in phase 2 and to a stand-in summing node of CA's size in phase 1, whose DC level is the same, once with its dummies driven and once with their gates at VSS. Beside it, one switch samples the level onto a hold plate with its dummy held off (the plate-side share), and one dummy alone takes its charge from another (the dummy's charge). The level comes from a bench source through 1 kOhm and stands in for a summing node held by its OTA. The bias cell, the driver and the gate loads are those of the switch bench.

```
python3 scripts/sweeps.py level tt --out build/sweeps/level_tt.tsv
python3 scripts/sweeps.py level slow_cold --out build/sweeps/level_slow_cold.tsv
python3 scripts/sweeps.py level fast_hot --out build/sweeps/level_fast_hot.tsv
```

The sweep ran on commit 5c8f258, whose circuit is that of the CI run on d2414d2 (the resistor-timed driver), one process a corner (`python3 scripts/sweeps.py level CORNER --out build/sweeps/level_CORNER.tsv`). Each corner ran all six levels without a failed run, with the dummies in and out. The residual columns are per opening, a quarter of what one plate leaves on CA over two periods. The earlier sweep on commit 5c23e1c, before the resistor-timed driver, gave the same shape, with residuals within 6 aC of these.

| Level (V) | share, tt | dummy, tt | residual in, tt | residual out, tt | share, slow_cold | dummy, slow_cold | residual in, slow_cold | share, fast_hot | dummy, fast_hot | residual in, fast_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.10 | 0.305 | 0.289 | +0.0073 | +0.0035 | 0.282 | 0.256 | +0.0130 | 0.313 | 0.325 | -0.0166 |
| 0.15 | 0.306 | 0.283 | +0.0057 | +0.0024 | 0.279 | 0.250 | +0.0079 | 0.320 | 0.317 | -0.0094 |
| 0.20 | 0.306 | 0.276 | +0.0042 | +0.0013 | 0.275 | 0.244 | +0.0014 | 0.324 | 0.310 | -0.0046 |
| 0.25 | 0.303 | 0.269 | +0.0011 | -0.0016 | 0.271 | 0.238 | -0.0063 | 0.325 | 0.303 | -0.0017 |
| 0.30 | 0.298 | 0.263 | -0.0033 | -0.0059 | 0.266 | 0.232 | -0.0152 | 0.323 | 0.296 | -0.0011 |
| 0.35 | 0.292 | 0.256 | -0.0095 | -0.0120 | 0.260 | 0.226 | -0.0242 | 0.320 | 0.289 | -0.0017 |

Charges are in fC. VICM was 0.212 V at tt, 0.180 V at slow_cold and 0.242 V at fast_hot, and the early fall 1.98 to 2.00, 2.33 and 1.71 to 1.73 ns.

- Over 0.10 to 0.35 V the plate-side share of one switch falls by 4% at tt and 8% at slow_cold and rises by 2% at fast_hot. The dummy's charge falls by 11 to 12% over the same range at every corner, as its gate overdrive shrinks with the level.
- What a plate leaves on CA moves with the level by -0.065 fC/V per opening at tt, -0.150 fC/V at slow_cold and +0.058 fC/V at fast_hot (least-squares slopes). Per opening it stays within +/- 0.025 fC over the whole range at every corner.
- The dummies hardly change the residual or its slope. Each plate has two switches and two dummies, so the shares cancel in pairs and the dummies cancel in pairs. We read the slope as a difference between the two switches' shares, since one switch has the stand-in summing node (CA) on its far side and the other the level source. No separate run has checked that reading.
- At VICM the sweep reads +0.0035 fC per opening at tt, +0.0040 fC at slow_cold and -0.0022 fC at fast_hot. The switch bench of the CI run on d2414d2 reads -0.0050, -0.0098 and -0.0042 fC per opening at the same corners (a quarter of `dq_dummy_in_fc`). The decks differ in the node beside the plate, which is the bias cell's VICM output in the switch bench, shared with the gate loads' channels, and a 1 kOhm source here. We have not traced the difference further.
- The sweep's share at VICM is within 2% of the switch bench's split at tt (0.305 against 0.300 fC), 3% at slow_cold (0.277 against 0.270 fC) and 1% at fast_hot (0.325 against 0.327 fC), and its dummy ratio at VICM is 0.901, 0.891 and 0.936 against 0.916, 0.913 and 0.930.

The model's charge rows come from the charge sweep (`benches/switch_sweep.sp`) that each model command runs at its own corner. A row is the charge added to the summing-node plate, the opposite sign to the charge left on CA counted here, so the plot turns it over. In the parameter files of the model commands of the CI run on d2414d2, the rows at VICM and the corner's own fall give -0.0052, -0.0050 and -0.0119 fC per opening left on CA at tt, slow_cold and fast_hot, close to the switch bench at tt and about 0.009 fC below this sweep at every corner. Their slopes over VICM +/- 50 mV are -0.025, -0.091 and +0.060 fC/V, the same signs as this sweep's. The three decks place the plate and its neighbours differently, and we have not traced which of them the biquad follows. In the biquad the summing nodes stay near VICM, so the slope matters through the corner's VICM more than through the signal, and the model's THD stays far inside its row.

![Charge against level](charge_level.png)

## Plots

The datasheet's pictures were made from the CI run on commit 81e03d1 and the model sweeps above:

```
S=build/signoff/zarbiq/spec/step
make plot-step STEP_RUN=$S/tt
make plot-gain STEP_RUNS="$S/tt $S/slow_cold $S/fast_hot"
make plot-spectrum SPECTRUM_PARAMS=build/params/fast_hot.params
```

`doc/charge_level.png` was made on commit 5c8f258 from the level sweep above and the parameter files of the model commands of the CI run on d2414d2 (copied to `build/params/d2414d2/`):

```
python3 scripts/plots.py charge build/sweeps/level_tt.tsv build/sweeps/level_slow_cold.tsv \
    build/sweeps/level_fast_hot.tsv --params build/params/d2414d2/tt.params \
    build/params/d2414d2/slow_cold.params build/params/d2414d2/fast_hot.params --out doc/charge_level.png
```

The plots made before that commit drew the model's rows with the wrong sign against the sweep; the plot now turns them over (`model_left_on_ca` in scripts/plots.py, with its test).
