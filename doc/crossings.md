# Crossings

The locked corners are tt, slow_cold (ss, 1.14 V, -40 C, wcs passives) and fast_hot (ff, 1.26 V, 125 C, bcs passives). Each block's shortest bench was also run once at the crossings that the supply and temperature ranges allow, listed in `benches/crossings.toml`. Passives are typical unless the name says otherwise.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.14 V | 125 C | typical |
| ff_cold_high | ff | 1.26 V | -40 C | typical |
| ff_hot_low | ff | 1.14 V | 125 C | typical |
| sf_cold_low | sf | 1.14 V | -40 C | typical |
| sf_hot_low | sf | 1.14 V | 125 C | typical |
| fs_cold_low | fs | 1.14 V | -40 C | typical |
| fs_hot_low | fs | 1.14 V | 125 C | typical |
| ss_passives_bcs | ss | 1.14 V | -40 C | bcs |
| ff_passives_wcs | ff | 1.26 V | 125 C | wcs |

The OTA, cmfb, loop and switch tables are from `make crossings` on commit 2acef82 (2026-12-25), which runs the startup, ota_gain, cmfb, loop and switch benches at every crossing without mismatch samples. The first integrator is its extracted layout in every bench that holds it (cmfb, loop), and the rest are schematics. Every row of those benches is met at every crossing. The mismatch rows were not run at the crossings. The bias table below is from single startup runs after the start-up leg was lengthened; the same run repeats its figures.

## Misses

- The driver's early-pair skew was -0.30 ns at sf_hot_low with the inverter-only driver, against the +/-0.2 ns row. The early pairs are now timed by matched poly resistors (see `doc/charge_budget.md`), which gives -0.08 to 0.06 ns at every crossing.
- The OTA's gain with its inputs at 0 V falls to 57.2 to 60.5 dB at the ff hot crossings and at sf_hot_low, against 72.8 dB or more at VICM, because the input pair leaves saturation there. The plan asked for the pair's range to reach 0 V, because without the driver's hold the summing nodes would enter the loop near 0 V. With the hold they enter it later, when the driver releases, and the cmfb bench now prints their lower common mode at that moment (`sum_release_mv`): 98 mV at ff_hot_low and 105 mV at ff_passives_wcs, and 74 to 183 mV over the crossings, so the pair starts about 0.1 V above 0 V and rises with the switched capacitors (182 mV, 40 us after the release at ff_hot_low, against a settled 210 mV, in an earlier cmfb run before the resistor-timed early pairs). No row reads the gain there, the OTA keeps more than 57 dB through it, and the summing-node peak and common-mode rows hold at every crossing, so this is recorded here and is not listed as pending.
- The gain boosters' diode loads read up to 24.9 mV below PSP's vdss at the hot ff and fs points (ff_passives_wcs, ff_hot_low, fast_hot, fs_hot_low), a reading of a diode in moderate inversion rather than a device out of saturation (see the headroom table). Every other OTA device keeps at least 10.5 mV at every corner and crossing.

## The whole IP drawn

`make crossings` was run again on commit 3f96214 (2026-12-26), with every block drawn: the startup, ota_gain, cmfb, loop and switch benches at the nine crossings, without mismatch samples. Each bench simulates the extractions of the blocks it holds, the cmfb bench the whole drawn top with its wiring, the loop bench both extracted integrators broken at their pins with the top's own wiring on each side of each break, and the switch bench the drawn driver with each phase line's extracted wiring. Every row of those benches is met at every crossing. The closest are the early-pair skew at ss_passives_bcs (-0.20 ns against -0.2 ns, as the bench prints it to 0.01 ns), the common-mode error at ff_passives_wcs (-16.6 and -17.3 mV against 20 mV) and OTA2's phase-2 loop at ff_passives_wcs (1.04 MHz against 1 MHz). The common-mode error is 5 to 8 mV further from zero than in the runs below, which had the bias cell's schematic, because the drawn bias splits its mirror devices into narrower fingers and runs the OTAs 7% lower in current (Failures, Drawn bias, driver and top level). The tables from here to the next heading are from this run; those after it are kept as they were run.

### Bias (startup)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Start-up after the ramp, after EN (us) | 1.80 / 1.71 | 1.78 / 1.88 | 1.63 / 3.74 | 1.88 / 3.40 | 1.73 / 1.74 | 1.89 / 2.55 | 1.73 / 4.57 | 1.61 / 3.32 | 1.93 / 3.92 |
| Final current over working point, ramp | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Bias current (uA) | 1.75 | 1.11 | 1.87 | 1.02 | 1.81 | 1.01 | 1.79 | 1.09 | 1.75 |
| Start-up leg (nA) | 0.04 | 5.48 | 4.19 | 0.07 | 1.41 | 0.00 | 0.40 | 0.00 | 8.66 |

### OTA (ota_gain)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Least gain over VOCM +/- 0.22 V (dB) | 73.7 | 89.4 | 72.8 | 87.8 | 72.7 | 89.1 | 73.7 | 88.5 | 73.3 |
| Change of 1/A over the swing | 3.0e-05 | 2.9e-06 | 3.0e-05 | 4.5e-06 | 3.2e-05 | 3.8e-06 | 3.0e-05 | 4.1e-06 | 1.1e-05 |
| Unity-gain frequency (MHz) | 2.59 | 2.64 | 2.61 | 2.54 | 2.60 | 2.60 | 2.61 | 2.91 | 2.38 |
| Phase margin (deg) | 85.5 | 85.9 | 85.4 | 86.0 | 85.5 | 85.8 | 85.4 | 85.7 | 85.6 |
| OTA current (uA) | 4.18 | 2.39 | 4.24 | 2.28 | 4.19 | 2.34 | 4.24 | 2.57 | 3.92 |

### Common mode and release (cmfb, the whole drawn IP)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| EN to release (us) | 14.9 | 5.9 | 4.8 | 21.5 | 10.0 | 9.6 | 6.9 | 34.3 | 5.8 |
| Settling after a 50 mV VOCM step (us) | 43.6 | 43.6 | 43.6 | 43.6 | 43.6 | 43.6 | 43.6 | 43.6 | 43.6 |
| OTA1, OTA2 common-mode error (mV) | -11.0 / -11.4 | -6.3 / -7.2 | -15.3 / -15.9 | -8.5 / -9.1 | -14.7 / -15.2 | -4.9 / -5.4 | -10.6 / -11.0 | -6.6 / -6.9 | -16.6 / -17.3 |
| Summing-node peak after EN (mV) | 242 | 172 | 239 | 167 | 246 | 162 | 238 | 157 | 252 |
| Summing nodes at the release, lower (mV) | 183 | 70 | 93 | 141 | 154 | 87 | 108 | 150 | 94 |

### Loops (loop)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| OTA1 phase margin, phase 1 / 2 (deg) | 87.6 / 82.3 | 87.3 / 82.1 | 86.9 / 81.8 | 87.7 / 82.8 | 87.2 / 81.9 | 88.4 / 82.9 | 87.2 / 81.9 | 91.2 / 85.1 | 87.1 / 82.0 |
| OTA2 phase margin, phase 1 / 2 (deg) | 86.4 / 87.9 | 86.7 / 87.8 | 86.3 / 87.5 | 86.8 / 88.1 | 86.4 / 87.7 | 86.9 / 88.3 | 86.3 / 87.6 | 87.5 / 89.8 | 86.4 / 87.6 |
| OTA1 unity-gain, phase 1 / 2 (MHz) | 1.52 / 2.97 | 1.55 / 3.06 | 1.53 / 2.98 | 1.49 / 2.96 | 1.52 / 2.97 | 1.53 / 3.03 | 1.53 / 2.99 | 1.77 / 3.61 | 1.38 / 2.73 |
| OTA2 unity-gain, phase 1 / 2 (MHz) | 1.54 / 1.12 | 1.57 / 1.14 | 1.55 / 1.13 | 1.52 / 1.10 | 1.54 / 1.13 | 1.55 / 1.13 | 1.56 / 1.13 | 1.72 / 1.27 | 1.43 / 1.04 |
| OTA1 common-mode phase margin, phase 1 / 2 (deg) | 100.8 / 89.3 | 100.3 / 89.0 | 100.6 / 89.9 | 100.5 / 88.1 | 100.6 / 89.7 | 100.8 / 87.8 | 100.6 / 89.8 | 103.4 / 84.0 | 99.5 / 89.2 |
| OTA2 common-mode phase margin, phase 1 / 2 (deg) | 100.6 / 95.2 | 100.4 / 95.2 | 100.6 / 95.3 | 100.5 / 95.1 | 100.5 / 95.3 | 100.5 / 95.1 | 100.5 / 95.3 | 102.0 / 94.2 | 99.6 / 94.9 |
| Operating point from the transient (mV) | 0.240 | 0.143 | 0.229 | 0.148 | 0.240 | 0.147 | 0.228 | 0.132 | 0.275 |
| Wiring left out of the loads (%) | 5.62 | 5.62 | 5.62 | 5.62 | 5.62 | 5.62 | 5.62 | 5.62 | 5.62 |

### Switches and driver (switch)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Early fall (ns) | 2.46 | 2.08 | 2.29 | 2.24 | 2.40 | 2.17 | 2.32 | 2.17 | 2.38 |
| Early pair skew (ns) | -0.19 | 0.16 | 0.05 | -0.06 | -0.09 | 0.01 | -0.01 | -0.20 | 0.16 |
| Late lag (ns) | 11.76 | 4.98 | 8.77 | 6.62 | 10.00 | 6.62 | 10.23 | 7.80 | 7.80 |
| Charge left on CA, dummies in (fC) | -0.032 | 0.002 | -0.015 | -0.017 | -0.029 | -0.011 | -0.017 | -0.016 | -0.028 |
| Dummy charge over the plate-side share | 0.920 | 0.951 | 0.942 | 0.928 | 0.916 | 0.952 | 0.938 | 0.940 | 0.943 |


## Earlier runs

The tables below are from the runs named at the top of this page and in each section, before the bias cell, the driver and the top level were drawn.

## Bias (startup)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Start-up after the ramp (us) | 1.76 | 1.75 | 1.60 | 1.84 | 1.70 | 1.85 | 1.69 | 1.57 | 1.90 |
| Start-up after EN (us) | 2.13 | 2.07 | 3.54 | 3.20 | 2.08 | 2.43 | 4.48 | 3.09 | 3.75 |
| Final current over working point | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Bias current (uA) | 1.77 | 1.12 | 1.88 | 1.03 | 1.83 | 1.02 | 1.81 | 1.10 | 1.77 |
| Start-up leg (nA) | 0.04 | 5.41 | 4.13 | 0.07 | 1.38 | 0.00 | 0.39 | 0.00 | 8.59 |
| VICM (V) | 0.250 | 0.186 | 0.251 | 0.175 | 0.256 | 0.173 | 0.250 | 0.155 | 0.271 |

## OTA (ota_gain)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Least gain over VOCM +/- 0.22 V (dB) | 73.7 | 88.7 | 72.9 | 87.1 | 72.8 | 88.7 | 73.7 | 88.1 | 73.6 |
| Change of 1/A over the swing | 3.2e-05 | 3.2e-06 | 3.3e-05 | 5.1e-06 | 3.4e-05 | 4.2e-06 | 3.3e-05 | 4.5e-06 | 1.1e-05 |
| Gain with inputs at 0 V (dB) | 71.9 | 89.1 | 57.8 | 87.9 | 60.5 | 89.4 | 70.0 | 88.9 | 57.2 |
| Unity-gain frequency (MHz) | 2.71 | 2.90 | 2.79 | 2.76 | 2.76 | 2.76 | 2.74 | 3.07 | 2.55 |
| Phase margin (deg) | 85.5 | 85.7 | 85.3 | 85.8 | 85.4 | 85.7 | 85.4 | 85.7 | 85.5 |
| OTA current (uA) | 4.40 | 2.67 | 4.58 | 2.51 | 4.50 | 2.51 | 4.48 | 2.73 | 4.25 |

## OTA headroom (ota_headroom)

The headroom bench holds the OTA with its bias cell and clocked cmfb at nine output levels over VOCM +/- 0.22 V per side, and prints the least vds - vdss of every OTA device over those levels. The table is from `signoff sim benches/blocks.toml ota_headroom --schematic` at the three corners and the nine crossings on commit 84d4ee9. A level is per side, positive where OUTP is above VOCM.

| Corner | Least, every device (mV) | Least without the diode loads (mV) | Input pair | Boosters | Booster diode loads | NMOS cascodes | Sinks | PMOS cascodes | Sources | Tail |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19.6 (xms1, +220 mV) | 19.6 (xms1, +220 mV) | 289.9 | 26.0 | 118.8 | 111.1 | 19.6 | 150.5 | 28.2 | 547.2 |
| slow_cold | 14.7 (xms1, +220 mV) | 14.7 (xms1, +220 mV) | 394.1 | 20.7 | 222.9 | 165.3 | 14.7 | 156.1 | 15.3 | 466.7 |
| fast_hot | -15.2 (xmbd2, -220 mV) | 16.5 (xmnc2, -220 mV) | 120.4 | 34.9 | -15.2 | 16.5 | 27.4 | 126.6 | 47.5 | 650.0 |
| ss_hot_low | 12.6 (xmpc2, +220 mV) | 12.6 (xmpc2, +220 mV) | 219.1 | 38.3 | 69.9 | 22.1 | 28.5 | 12.6 | 41.2 | 435.7 |
| ff_cold_high | 12.3 (xms1, +220 mV) | 12.3 (xms1, +220 mV) | 310.7 | 16.6 | 134.5 | 166.0 | 12.3 | 268.9 | 19.1 | 668.6 |
| ff_hot_low | -21.5 (xmbd1, +220 mV) | 16.3 (xmpc2, +220 mV) | 129.7 | 30.4 | -21.5 | 25.2 | 23.2 | 16.3 | 38.9 | 530.9 |
| sf_cold_low | 13.5 (xmps1, -220 mV) | 13.5 (xmps1, -220 mV) | 320.9 | 20.6 | 203.3 | 164.1 | 14.6 | 155.8 | 13.5 | 537.1 |
| sf_hot_low | 17.9 (xmpc2, +220 mV) | 17.9 (xmpc2, +220 mV) | 153.5 | 31.1 | 47.8 | 20.4 | 28.4 | 17.9 | 37.4 | 501.5 |
| fs_cold_low | 11.9 (xms1, +220 mV) | 11.9 (xms1, +220 mV) | 369.3 | 16.7 | 155.0 | 167.1 | 11.9 | 149.6 | 19.0 | 491.7 |
| fs_hot_low | -0.8 (xmbd2, -220 mV) | 10.5 (xmpc2, +220 mV) | 199.6 | 32.8 | -0.8 | 24.4 | 25.3 | 10.5 | 43.3 | 458.6 |
| ss_passives_bcs | 15.4 (xms1, +220 mV) | 15.4 (xms1, +220 mV) | 371.8 | 22.2 | 228.5 | 163.1 | 15.4 | 149.4 | 19.1 | 483.8 |
| ff_passives_wcs | -24.9 (xmbd1, +220 mV) | 24.1 (xmnc2, -220 mV) | 146.6 | 31.1 | -24.9 | 24.1 | 24.1 | 136.5 | 41.9 | 636.0 |

Every cascode, source, sink, the tail, the input pair and the boosters' own devices keep a positive margin everywhere, the least being 10.5 mV (PMOS cascode at fs_hot_low, +0.22 V per side). The boosters' diode loads (xmbd1, xmbd2) are the only devices that read below PSP's vdss, at the hot ff and fs points. A diode has vds = vgs. At fast_hot it carries 112 nA at a vgs of 152 mV against a threshold of 88 mV, so it sits in moderate inversion, where PSP's vdss (167 mV at 125 C) is a few thermal voltages. Its current then still depends on vds by about exp(-vds/UT), 1.2%, against 0.2% for its mirror's output device (xmbo, 212 to 229 mV), which moves the boosters' mirror ratio by about 1%. The OTA's gain held at those points in the ota_gain table above (least 72.8 dB) and at fast_hot in the CI run on d2414d2 (74.5 dB). The OTA is drawn inside integ1, so no resize was tried.

## Common mode and release (cmfb)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| EN to release (us) | 13.4 | 5.4 | 4.1 | 19.6 | 9.0 | 8.8 | 5.9 | 31.2 | 5.0 |
| Settling after a 50 mV VOCM step (us) | 43.6 | 38.6 | 43.6 | 38.6 | 38.6 | 38.6 | 38.6 | 43.6 | 38.6 |
| OTA1 common-mode error (mV) | -5.7 | -0.4 | -6.2 | -2.8 | -7.2 | -0.7 | -4.7 | -2.5 | -7.9 |
| OTA2 common-mode error (mV) | -8.0 | 0.5 | -8.4 | -2.1 | -9.8 | -0.0 | -6.8 | -1.9 | -9.8 |
| Summing-node peak after EN (mV) | 239 | 173 | 235 | 170 | 243 | 163 | 234 | 156 | 248 |
| Summing nodes at the release, lower (mV) | 183 | 74 | 98 | 142 | 157 | 88 | 109 | 150 | 105 |

## Loops (loop)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| OTA1 phase margin, phase 1 / 2 (deg) | 87.1 / 81.8 | 86.8 / 81.6 | 86.5 / 81.4 | 87.2 / 82.3 | 86.7 / 81.5 | 87.6 / 82.3 | 86.7 / 81.5 | 89.4 / 84.2 | 86.7 / 81.7 |
| OTA2 phase margin, phase 1 / 2 (deg) | 86.8 / 87.8 | 86.9 / 87.6 | 86.6 / 87.3 | 87.1 / 87.9 | 86.7 / 87.5 | 87.2 / 88.3 | 86.7 / 87.5 | 88.0 / 89.8 | 86.7 / 87.5 |
| OTA1 unity-gain, phase 1 / 2 (MHz) | 1.80 / 3.32 | 1.93 / 3.60 | 1.86 / 3.42 | 1.84 / 3.44 | 1.84 / 3.38 | 1.85 / 3.44 | 1.83 / 3.36 | 2.12 / 4.01 | 1.67 / 3.12 |
| OTA2 unity-gain, phase 1 / 2 (MHz) | 2.06 / 1.72 | 2.19 / 1.83 | 2.12 / 1.77 | 2.09 / 1.75 | 2.09 / 1.75 | 2.10 / 1.75 | 2.08 / 1.74 | 2.34 / 1.99 | 1.94 / 1.60 |
| Operating point from the transient (mV) | 0.072 | 0.005 | 0.084 | 0.003 | 0.081 | 0.003 | 0.075 | 0.005 | 0.101 |

## Common-mode loops (loop)

The loop bench also drives its probes at OAP and OAN in phase, which opens each OTA's common-mode loop. This table is from one `signoff sim benches/crossings.toml loop --samples 0` at the nine crossings on commit 9fdcfc0, with the drawn integ1. Its differential figures agree with the loop table above within 0.1 degree. The common-mode rows (at least 60 degrees) are met at every crossing, the least being OTA1 in phase 2 at ss_passives_bcs (82.4 degrees).

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| OTA1 common-mode phase margin, phase 1 / 2 (deg) | 96.2 / 87.3 | 95.6 / 87.0 | 96.0 / 88.0 | 95.9 / 86.0 | 96.0 / 87.9 | 96.1 / 85.7 | 96.0 / 87.9 | 97.8 / 82.4 | 95.3 / 87.3 |
| OTA2 common-mode phase margin, phase 1 / 2 (deg) | 89.2 / 88.6 | 88.9 / 88.5 | 89.1 / 88.6 | 89.0 / 88.4 | 89.1 / 88.6 | 89.1 / 88.5 | 89.1 / 88.6 | 89.5 / 87.6 | 89.1 / 88.6 |
| OTA1 common-mode unity-gain, phase 1 / 2 (MHz) | 0.82 / 3.39 | 0.99 / 4.13 | 0.82 / 3.46 | 0.96 / 3.98 | 0.82 / 3.44 | 0.96 / 3.94 | 0.82 / 3.42 | 0.99 / 3.70 | 0.81 / 3.44 |
| OTA2 common-mode unity-gain, phase 1 / 2 (MHz) | 0.69 / 1.02 | 0.83 / 1.23 | 0.69 / 1.02 | 0.82 / 1.20 | 0.69 / 1.03 | 0.81 / 1.19 | 0.69 / 1.02 | 0.81 / 1.22 | 0.70 / 1.01 |

## Loop with both integrators drawn (loop)

The loop bench was run once more at the nine crossings after integ2 was drawn, with both integrators as their extracted layouts (`signoff sim benches/crossings.toml loop --samples 0` on commit d2317cc). Every differential and common-mode row of the bench is met at every crossing. OTA2's phase-2 unity-gain frequency, which the drawn integ2 lowers most, is least at ff_passives_wcs (1.13 MHz against the 1 MHz row). The tables above it are from the drawn integ1 and the schematic integ2, and are kept as they were run.

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| OTA1 phase margin, phase 1 / 2 (deg) | 87.5 / 82.0 | 87.2 / 81.6 | 86.8 / 81.4 | 87.6 / 82.4 | 87.1 / 81.6 | 88.3 / 82.5 | 87.1 / 81.5 | 91.2 / 84.6 | 87.0 / 81.7 |
| OTA2 phase margin, phase 1 / 2 (deg) | 86.3 / 87.8 | 86.5 / 87.7 | 86.2 / 87.5 | 86.7 / 88.0 | 86.2 / 87.6 | 86.8 / 88.2 | 86.2 / 87.6 | 87.4 / 89.7 | 86.3 / 87.5 |
| OTA1 unity-gain, phase 1 / 2 (MHz) | 1.61 / 3.18 | 1.72 / 3.44 | 1.66 / 3.27 | 1.64 / 3.29 | 1.64 / 3.24 | 1.65 / 3.30 | 1.63 / 3.22 | 1.89 / 3.89 | 1.49 / 2.99 |
| OTA2 unity-gain, phase 1 / 2 (MHz) | 1.64 / 1.19 | 1.75 / 1.28 | 1.69 / 1.23 | 1.67 / 1.22 | 1.67 / 1.22 | 1.67 / 1.22 | 1.66 / 1.21 | 1.84 / 1.36 | 1.56 / 1.13 |
| OTA1 common-mode phase margin, phase 1 / 2 (deg) | 97.1 / 88.9 | 96.6 / 88.7 | 96.8 / 89.6 | 96.8 / 87.7 | 96.9 / 89.4 | 97.2 / 87.4 | 96.9 / 89.4 | 99.3 / 83.8 | 96.1 / 88.9 |
| OTA2 common-mode phase margin, phase 1 / 2 (deg) | 96.0 / 95.2 | 95.9 / 95.2 | 96.0 / 95.3 | 96.0 / 95.1 | 96.0 / 95.3 | 96.0 / 95.1 | 96.0 / 95.3 | 97.0 / 94.1 | 95.5 / 94.9 |
| OTA1 common-mode unity-gain, phase 1 / 2 (MHz) | 0.66 / 2.82 | 0.80 / 3.42 | 0.66 / 2.87 | 0.77 / 3.30 | 0.66 / 2.86 | 0.77 / 3.27 | 0.66 / 2.84 | 0.79 / 3.08 | 0.66 / 2.86 |
| OTA2 common-mode unity-gain, phase 1 / 2 (MHz) | 0.53 / 0.75 | 0.64 / 0.90 | 0.54 / 0.76 | 0.63 / 0.87 | 0.54 / 0.76 | 0.62 / 0.87 | 0.53 / 0.76 | 0.62 / 0.88 | 0.55 / 0.76 |
| Operating point from the transient (mV) | 0.068 | 0.005 | 0.079 | 0.003 | 0.076 | 0.003 | 0.070 | 0.004 | 0.095 |

## Switches and driver (switch)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Early fall (ns) | 2.09 | 1.95 | 2.07 | 1.99 | 2.08 | 1.96 | 2.07 | 1.66 | 2.42 |
| Early pair skew (ns) | -0.06 | 0.03 | 0.01 | -0.03 | -0.03 | -0.01 | -0.01 | -0.08 | 0.06 |
| Late lag (ns) | 6.04 | 2.61 | 4.76 | 3.46 | 5.36 | 3.39 | 5.38 | 3.94 | 4.16 |
| Charge left on CA, dummies in (fC) | -0.030 | 0.002 | -0.024 | -0.034 | -0.031 | -0.010 | -0.026 | -0.024 | -0.034 |
| Charge of the held-off copy (fC) | 0.0060 | 0.0036 | 0.0084 | 0.0033 | 0.0062 | 0.0033 | 0.0070 | 0.0031 | 0.0083 |
| Dummy charge over the plate-side share | 0.901 | 0.931 | 0.921 | 0.905 | 0.900 | 0.935 | 0.921 | 0.919 | 0.928 |
