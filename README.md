# zarbiq

zarbiq is a fully differential switched-capacitor Butterworth low-pass biquad on IHP SG13G2, for the anti-alias and smoothing path of a bridge-sensor front end. It has its corner at 2.0 kHz, is clocked at 200 kHz, and draws under 20 uA from 1.14 to 1.26 V over -40 to 125 C. It is a Fleischer-Laker biquad of two integrators with cap_cmim unit capacitors. Charge injection of the virtual-ground switches is cancelled by dummy switches on the capacitor plates, each sized from a turn-off charge budget (see `doc/charge_budget.md`).

The whole circuit runs at transistor level at the three corners, with fixed-seed mismatch runs where matching matters. The first integrator is drawn in Magic and simulated as its extracted layout in every bench that holds it. The real-number model and the datasheet are not built yet, and `signoff/pending` lists them with every figure that still misses.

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
| First integrator, drawn | `integ1` | `layout/integ1.tcl`, a Magic script |

The capacitor plan is C1 = C5 = 2, C4 = 6, C6 = 5 and CA = CB = 54 units of 6.5 x 6.5 um (64 fF). It gives f0 = 1997 Hz, Q = 0.7086 and -3.00 dB at 2 kHz, and keeps v1 below v2 at 1 kHz (0.884) and within 2.2% of it over the passband. The input branch is crossed, so the filter is non-inverting at DC. Each integrator brings its OTA's output (OAP, OAN), summing nodes and CMC out as pins, and the top level joins each OTA output to the network it drives, so a bench can break the loop there.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| EN | in | Enable, active high. Low turns the bias off, opens every signal switch, closes every virtual-ground switch and holds both OTAs' outputs and CMFBs at VOCM. VICM is pulled to VSS. The cell holds that state after EN rises until the bias and VICM are up (11 us at tt, 50 us at slow_cold) |
| PHI1, PHI2 | in | Non-overlapping two-phase clock, 200 kHz, 0 to VDD |
| VOCM | in | Output common-mode reference, 0.58 V, where the transmission gates' on-resistance at ss, 1.14 V, -40 C is least inside the OTA's output window |
| INP, INN | in | Differential input, common mode at VOCM |
| OUTP, OUTN | out | Differential output, valid at the end of phase 1, load 1 pF per side |

## Results

Every figure below is from the schematic with estimated wire loads, from the `signoff run signoff/zarbiq.toml` that `.ci/run` made on a clean clone on 2026-12-25. Nothing here comes from a model or a layout yet. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, passives wcs) and fast_hot (ff, 1.26 V, 125 C, passives bcs). Rows marked "project" are the project's own.

| Figure | tt | slow_cold | fast_hot | Limit | Bench |
|---|---|---|---|---|---|
| Supply current (uA) | 14.88 | 9.50 | **24.44** | at most 20 | step |
| DC gain (dB) | -0.001 | 0.000 | -0.004 | 0 +/- 0.2 | step |
| Gain at 2.0 kHz (dB) | -3.006 | -3.005 | -3.008 | -3.0 +/- 0.5 | step |
| Natural frequency (Hz) | 2001.4 | | | 1920 to 2080, tt | step |
| Q | 0.7068 | 0.7068 | 0.7067 | 0.66 to 0.76 | step |
| Peak swing of v1, P side (mV) | 156.5 | 141.8 | 176.9 | at most 200 (project) | step |
| Peak swing of v1, N side (mV) | 154.9 | 156.1 | 166.9 | at most 200 (project) | step |
| Phase margin, OTA1 phase 1 (deg) | 89.2 | 102.2 | 85.8 | at least 60 | loop |
| Phase margin, OTA1 phase 2 (deg) | 80.0 | 83.0 | 77.8 | at least 60 | loop |
| Phase margin, OTA2 phase 1 (deg) | 87.6 | 88.8 | 87.0 | at least 60 | loop |
| Phase margin, OTA2 phase 2 (deg) | 88.5 | 92.7 | 87.5 | at least 60 | loop |
| Loop unity-gain frequency, OTA1 phase 1 and 2 (MHz) | 5.74, 11.0 | 7.95, 13.0 | 4.80, 9.07 | at least 1 (project) | loop |
| Loop unity-gain frequency, OTA2 phase 1 and 2 (MHz) | 3.68, 3.07 | 4.46, 3.84 | 2.91, 2.45 | at least 1 (project) | loop |
| Loop operating point from the transient (mV) | 0.002 | 0.001 | 0.080 | at most 5 (project) | loop |
| Common-mode settling after a 50 mV VOCM step (us) | 33.6 | 33.6 | 33.6 | at most 100 | cmfb |
| Common-mode error, OTA1 (mV) | 0.29 | -11.61 | 8.40 | +/- 20 | cmfb |
| Common-mode error, OTA2 (mV) | 0.94 | -11.49 | 8.98 | +/- 20 | cmfb |
| Summing-node common mode, peak after EN (mV) | 197 | 213 | 251 | at most 300 (project) | cmfb |
| Bias start-up after a supply ramp (us) | 0.13 | 0.23 | 0.05 | at most 50 | startup |
| Bias start-up after EN (us) | 0.34 | 0.52 | 0.17 | at most 50 | startup |
| Bias current over its working point, ramp and EN | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | startup |
| Output noise, 10 Hz to 2 kHz, estimate (uV) | 119.6 | 91.6 | 187.2 | at most 300 | noise |
| Bias resistor noise over its thermal noise | 1.003 | 1.004 | 1.002 | 0.9 to 1.1 (project) | noise |
| Early phase fall time (ns) | 1.99 | 2.21 | 2.19 | 1 to 4 (project) | switch |
| Early pair skew (ns) | 0.03 | -0.09 | -0.05 | +/- 0.2 (project) | switch |
| Late pair lag (ns) | 3.41 | 3.27 | 3.74 | at least 2 (project) | switch |
| Charge left on CA over two periods, dummies in (fC) | -0.009 | -0.013 | **-0.094** | +/- 0.05 (project) | switch |

The two figures in bold miss their limits and stand in `signoff/pending`. The supply current rises 1.6 times from tt to fast_hot because the beta multiplier's current follows the mobility, and the OTAs mirror it. The fast_hot charge count takes in what we read as switch leakage into the bench's stand-in summing node. At tt the switch bench also gives a plate-side turn-off charge of 0.282 fC against 0.303 fC taken by the dummy (see `doc/charge_budget.md`).

signoff notes that the step, cmfb and switch benches reach their first operating point only through ngspice's transient fallback. The step and cmfb records start from a supply of 0 V, where no operating point is defined, and the switch bench's stand-in summing nodes hang on 10 GOhm. Each record is taken well after that start.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the kT/C terms of every switched capacitor, each through its own transfer, to OTA .noise in the phase-1 feedback configuration, with the OTA's thermal floor folded by sampling (fold factor 91 at tt). The offset, THD and model agreement rows need the real-number model and are pending.

CPU time on one core of this machine, from single-bench runs of `signoff sim` on the same tree, timed with `/usr/bin/time`. The whole `signoff run` took 391 s of wall time on 8 cores.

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

The project needs ngspice, xschem, Magic, netgen, KLayout with its Python module, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

```
make step        # the step record at tt, with its fit
make check       # the tests of the measurement scripts
make layout      # integ1 drawn into build/layout/integ1.gds
make crossings   # each block's shortest bench at the nine crossings, outside CI
```

`make bench BENCH=loop CORNER=slow_cold` runs any other bench at one corner. `make layout-png` redraws `doc/integ1.png`. `.ci/run` installs what it can from Debian where it is missing, builds the netlists and the layout from source, runs `make check`, and runs `signoff run` on each configuration in `signoff/` (`zarbiq.toml` of kind models, `integ1.toml` of kind analog).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the scripts that type out two of them |
| `spice/` | integrators and top level |
| `benches/` | ngspice decks, one per bench; the crossing corners (`crossings.toml`); block benches outside sign-off (`blocks.toml` with `ota_headroom.sp` and `tgate_ron.sp`, and `driver_edges.sp`) |
| `layout/` | the Magic script that draws integ1 |
| `scripts/` | measurements (step fit, charge split, noise estimate, common-mode settling, loop margin, capacitor plan), the LU.b and wide-metal rule measurement, the layout picture |
| `tests/` | pytest tests, with the synthetic records in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | charge budget, design review, design failures, crossings, the layout picture |
