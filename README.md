# zarbiq

zarbiq is a fully differential switched-capacitor Butterworth low-pass biquad on IHP SG13G2, for the anti-alias and smoothing path of a bridge-sensor front end. It has its corner at 2.0 kHz, is clocked at 200 kHz, and draws under 20 uA from 1.14 to 1.26 V over -40 to 125 C. It is a Fleischer-Laker biquad of two integrators with cap_cmim unit capacitors. Charge injection of the virtual-ground switches is cancelled by dummy switches on the capacitor plates, each sized from a turn-off charge budget (see `doc/charge_budget.md`).

The whole circuit runs at transistor level at the typical corner. The corners, mismatch, the drawn first integrator and the real-number model are not built yet, and `signoff/pending` lists them.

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

The capacitor plan is C1 = C5 = 2, C4 = C6 = 4, CA = 45 and CB = 43 units of 6.5 x 6.5 um (64 fF). The input branch is crossed, so the filter is non-inverting at DC.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| EN | in | Enable, active high. Low turns the bias off, opens every signal switch, closes every virtual-ground switch and holds both OTAs' outputs and CMFBs at VOCM. The cell holds that state for about 6 us after EN rises (at tt), until the bias and VICM are up |
| PHI1, PHI2 | in | Non-overlapping two-phase clock, 200 kHz, 0 to VDD |
| VOCM | in | Output common-mode reference, 0.5 V |
| INP, INN | in | Differential input, common mode at VOCM |
| OUTP, OUTN | out | Differential output, valid at the end of phase 1, load 1 pF per side |

## Results

Every figure below is from the schematic with estimated wire loads, at tt (1.2 V, 27 C), from `signoff sim signoff/zarbiq.toml BENCH --corner tt` on the committed tree. Nothing here comes from a model or a layout yet.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Supply current | 14.88 uA | at most 20 uA | step |
| DC gain | -0.001 dB | 0 +/- 0.2 dB | step |
| Gain at 2.0 kHz | -3.006 dB | -3.0 +/- 0.5 dB | step |
| Natural frequency | 2001.4 Hz | 1920 to 2080 Hz | step |
| Q | 0.707 | 0.66 to 0.76 | step |
| Peak swing of v1, P and N side | 156.5 mV, 154.9 mV | at most 200 mV (project) | step |
| Phase margin, OTA1 phase 1 and 2 | 89.2, 80.0 deg | at least 60 deg | loop |
| Phase margin, OTA2 phase 1 and 2 | 87.6, 88.5 deg | at least 60 deg | loop |
| Loop unity-gain frequency, OTA1 phase 1 and 2 | 5.74, 11.0 MHz | at least 1 MHz (project) | loop |
| Loop unity-gain frequency, OTA2 phase 1 and 2 | 3.68, 3.07 MHz | at least 1 MHz (project) | loop |
| Loop operating point from the transient | 0.002 mV | at most 5 mV (project) | loop |
| Common-mode settling after a 50 mV VOCM step | 33.6 us | at most 100 us | cmfb |
| Common-mode error, OTA1 and OTA2 | 0.29, 0.94 mV | +/- 20 mV | cmfb |
| Summing-node common mode, peak after EN | 197 mV | at most 300 mV (project) | cmfb |
| Bias start-up after a supply ramp, after EN | 0.13, 0.34 us | at most 50 us | startup |
| Bias current over its working point, ramp and EN | 1.000, 1.000 | 0.95 to 1.05 | startup |
| Output noise, 10 Hz to 2 kHz (estimate) | 119.6 uV | at most 300 uV | noise |
| Early phase fall time | 1.99 ns | 1 to 4 ns (project) | switch |
| Early pair skew | 0.03 ns | +/- 0.2 ns (project) | switch |
| Late pair lag | 3.41 ns | at least 2 ns (project) | switch |
| Turn-off charge on the plate, total and dummy | 0.282, 0.303 fC | none | switch |
| Charge left on CA over two periods, dummies in | -0.009 fC | +/- 0.05 fC (project) | switch |

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the kT/C terms of every switched capacitor, each through its own transfer, to OTA .noise in the phase-1 feedback configuration, with the OTA's thermal floor folded by sampling (fold factor 91 at tt). The offset, THD and model agreement rows need the real-number model and are pending.

CPU time on one core of this machine, from the same runs (`/usr/bin/time` around `signoff sim`):

| Bench | tt | slow_cold |
|---|---|---|
| step (0.67 ms of transient, 0.5 ms recorded) | 395 s | 368 s |
| switch | 40 s | |
| cmfb | 117 s | |
| loop | 40 s | |
| startup | 5 s | |
| noise | 2 s | |

The step record's budget is 6 minutes on one core at slow_cold, and it takes 6 minutes 8 seconds there, 2% over. Every period has about sixteen driver edges of 2 ns, and each forces the time step down across some 250 devices. The record also starts from a supply ramp with EN low and waits 20 periods before its baseline, which adds a fifth to the transient.

## Use

The project needs ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

```
make step     # the step record at tt, with its fit
make check    # the tests of the measurement scripts
```

`make bench BENCH=loop CORNER=slow_cold` runs any other bench at one corner. `.ci/run` builds everything from source, runs `make check`, and runs `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the scripts that type out two of them |
| `spice/` | integrators and top level |
| `benches/` | ngspice decks, one per bench, and two block benches outside sign-off (`ota.sp`, `driver_edges.sp`) |
| `scripts/` | measurements: step fit, charge split, noise estimate, common-mode settling, capacitor plan |
| `tests/` | pytest tests, with the synthetic records in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | charge budget, design review, design failures |
