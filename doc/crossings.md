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

The runs are `make crossings` (startup, ota_gain, cmfb and loop, 2026-12-25) and, for the switch bench after its edge was moved past the slowest release, `signoff sim benches/crossings.toml switch --corner ... --samples 0`. Every figure is from the schematic. The loop figures were taken before integ1's layout was given to the configuration, so OTA1 carries no wiring there; the drawn integ1 lowers OTA1's unity-gain frequency by about 1.8 times (see the README). The mismatch rows were not run at the crossings.

## Misses

- The driver's early-pair skew is -0.30 ns at sf_hot_low against the +/-0.2 ns row, and sits at -0.20 ns at ss_hot_low and 0.19 ns at fs_cold_low. PxE falls through an NMOS and PxEB rises through a PMOS, so the skewed processes pull the edges apart. Two fixes were tried and reverted (see `doc/charge_budget.md`). The charge figures hold at every crossing in spite of it, and the case stays listed in `signoff/pending`.
- The OTA's gain with its inputs at 0 V falls to 57.2 to 60.5 dB at the ff hot crossings and at sf_hot_low, against 72.8 dB or more at VICM, because the input pair leaves saturation there. The plan asked for the pair's range to reach 0 V, because without the driver's hold the summing nodes would enter the loop near 0 V. With the hold they enter it later, when the driver releases, and the cmfb bench now prints their lower common mode at that moment (`sum_release_mv`): 96 mV at ff_hot_low and 106 mV at ff_passives_wcs, so the pair starts about 0.1 V above 0 V and rises with the switched capacitors (182 mV, 40 us after the release at ff_hot_low, against a settled 210 mV). No row reads the gain there, the OTA keeps more than 57 dB through it, and the summing-node peak and common-mode rows hold at every crossing, so this is recorded here and is not listed as pending.

## Bias (startup)

These figures are from the startup bench after the start-up leg was lengthened to 100 um (`signoff sim benches/crossings.toml startup --corner NAME`, 2026-12-25).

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
| Least gain over VOCM +/- 0.22 V (dB) | 73.7 | 88.8 | 72.9 | 87.2 | 72.8 | 88.7 | 73.8 | 88.1 | 73.6 |
| Change of 1/A over the swing | 3.2e-5 | 3.2e-6 | 3.3e-5 | 5.1e-6 | 3.4e-5 | 4.2e-6 | 3.3e-5 | 4.5e-6 | 1.1e-5 |
| Gain with inputs at 0 V (dB) | 71.9 | 89.1 | **57.8** | 87.9 | **60.5** | 89.5 | 70.0 | 88.9 | **57.2** |
| Unity-gain frequency (MHz) | 2.71 | 2.90 | 2.79 | 2.76 | 2.76 | 2.76 | 2.74 | 3.07 | 2.55 |
| Phase margin (deg) | 85.5 | 85.7 | 85.3 | 85.8 | 85.4 | 85.7 | 85.4 | 85.7 | 85.5 |
| OTA current (uA) | 4.40 | 2.67 | 4.58 | 2.51 | 4.50 | 2.51 | 4.48 | 2.73 | 4.25 |

## Common mode and release (cmfb)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| EN to release (us) | 13.9 | 5.6 | 4.3 | 20.2 | 9.4 | 9.1 | 6.2 | 32.2 | 5.3 |
| Settling after a 50 mV VOCM step (us) | 33.6 | 33.6 | 33.6 | 33.6 | 33.6 | 33.6 | 33.6 | 33.6 | 33.6 |
| OTA1 common-mode error (mV) | -8.4 | -0.3 | -8.7 | -2.6 | -10.1 | -0.5 | -7.2 | -2.2 | -10.1 |
| OTA2 common-mode error (mV) | -8.0 | 0.5 | -8.4 | -2.1 | -9.7 | 0.1 | -6.7 | -1.9 | -9.8 |
| Summing-node peak after EN (mV) | 251 | 189 | 237 | 202 | 248 | 185 | 236 | 248 | 251 |

## Loops (loop, integ1 without wiring)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| OTA1 phase margin, phase 1 / 2 (deg) | 87.4 / 79.5 | 86.3 / 78.7 | 85.9 / 78.9 | 87.2 / 79.5 | 86.4 / 79.0 | 88.7 / 79.7 | 86.5 / 79.2 | 94.0 / 81.0 | 86.3 / 79.5 |
| OTA2 phase margin, phase 1 / 2 (deg) | 86.5 / 87.8 | 86.6 / 87.6 | 86.3 / 87.3 | 86.8 / 87.9 | 86.4 / 87.5 | 86.7 / 88.3 | 86.4 / 87.5 | 86.8 / 89.9 | 86.5 / 87.4 |
| OTA1 unity-gain, phase 1 / 2 (MHz) | 3.18 / 6.79 | 3.39 / 7.33 | 3.25 / 6.92 | 3.25 / 7.05 | 3.23 / 6.89 | 3.27 / 7.04 | 3.21 / 6.84 | 4.03 / 8.52 | 2.82 / 6.13 |
| OTA2 unity-gain, phase 1 / 2 (MHz) | 2.24 / 1.73 | 2.39 / 1.85 | 2.31 / 1.79 | 2.29 / 1.77 | 2.28 / 1.77 | 2.29 / 1.77 | 2.27 / 1.76 | 2.55 / 2.01 | 2.11 / 1.61 |
| Operating point from the transient (mV) | 0.071 | 0.009 | 0.084 | 0.003 | 0.081 | 0.007 | 0.073 | 0.006 | 0.098 |

## Switches and driver (switch)

| Figure | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Early fall (ns) | 3.40 | 1.32 | 2.58 | 1.84 | 3.15 | 1.53 | 2.74 | 1.89 | 2.58 |
| Early pair skew (ns) | -0.20 | 0.08 | 0.02 | -0.14 | **-0.30** | 0.19 | 0.17 | -0.13 | -0.01 |
| Late lag (ns) | 4.89 | 2.51 | 4.11 | 3.01 | 4.35 | 3.15 | 4.63 | 3.35 | 3.64 |
| Charge left on CA, dummies in (fC) | -0.023 | -0.004 | -0.021 | -0.036 | -0.032 | 0.004 | -0.025 | -0.004 | -0.030 |
| Charge of the held-off copy (fC) | 0.0005 | -0.0001 | 0.0029 | -0.0002 | 0.0006 | -0.0002 | 0.0016 | 0.0000 | 0.0031 |

The dummy's charge over the plate-side share lies between 0.907 and 0.938 at every crossing.
