# zarbiq

zarbiq is a fully differential switched-capacitor Butterworth low-pass biquad on IHP SG13G2, for the anti-alias and smoothing path of a bridge-sensor front end. It has its corner at 2.0 kHz, is clocked at 200 kHz, and draws under 20 uA from 1.14 to 1.26 V over -40 to 125 C. It is a Fleischer-Laker biquad of two integrators with cap_cmim unit capacitors. Charge injection of the virtual-ground switches is cancelled by dummy switches on the capacitor plates, each sized from a turn-off charge budget (see `doc/charge_budget.md`).

The whole circuit runs at transistor level at the three corners, with fixed-seed mismatch runs where matching matters. Both integrators are drawn in Magic and simulated as their extracted layouts in every bench that holds them. The bias cell, the driver and the top level are still schematics, and the pending list carries them as the cells not drawn yet. A real-number SystemVerilog model (`model/`), fed at each corner from transistor block benches run in the same command, carries the offset, THD and model-agreement rows. Its capacitor ratios come from a charge-transfer bench on the extracted integrators. Each offset sample runs the OTA offset and switch charge-mismatch decks under its seed first. The datasheet is `doc/datasheet.md`. `signoff/pending` lists every figure that still misses and every cell not drawn yet.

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
| Real-number model of the biquad | `zarbiq_model` | `model/zarbiq_model.sv`, run in Icarus |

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

Every figure below is from the `signoff run` of both configurations that `.ci/run` made on a clean clone of d2414d2 on 2026-12-25 (integ1 SIGNOFF PASS, zarbiq SIGNOFF PASS, with `signoff/pending` empty). The first integrator is its extracted layout (capacitance only) in every bench that holds it; the bias, driver, second integrator and top level are schematics with estimated wire loads. The model rows come from the real-number model fed at the same corner by transistor benches in the same command. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, passives wcs) and fast_hot (ff, 1.26 V, 125 C, passives bcs). Rows marked "project" are the project's own. In the source column, "extracted" means the whole circuit with integ1 as its extracted layout and the rest as schematics, "schematic" a block bench on schematics, "layout" a measurement of integ1's GDS, and "model" the real-number model.

| Figure | tt | slow_cold | fast_hot | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| Supply current (uA) | 8.14 | 5.38 | 13.17 | at most 20 (stretch 12 at tt) | step | extracted |
| DC gain (dB) | 0.013 | 0.005 | 0.009 | 0 +/- 0.2 | step | extracted |
| Gain at 2.0 kHz (dB) | -3.086 | -3.085 | -3.102 | -3.0 +/- 0.5 | step | extracted |
| Natural frequency (Hz) | 1985.9 | | | 1920 to 2080, tt | step | extracted |
| Q | 0.7047 | 0.7050 | 0.7040 | 0.66 to 0.76 | step | extracted |
| Model gain at 2 kHz less the step fit's (dB) | +0.083 | +0.082 | +0.095 | +/- 0.3 | model | model and extracted |
| THD at 1 kHz, 0.8 Vpp differential (dB, model) | | -121.6 | -115.6 | at most -66 (stretch -72) | thd | model |
| Peak swing of v1 from the VOCM source, P and N side (mV) | 99.4, 94.5 | 93.5, 97.2 | 93.2, 100.9 | at most 200 (project) | step | extracted |
| Phase margin, OTA1 phase 1 and 2 (deg) | 86.9, 81.7 | 90.0, 85.0 | 86.1, 80.9 | at least 60 | loop | extracted |
| Phase margin, OTA2 phase 1 and 2 (deg) | 86.9, 87.7 | 88.2, 90.3 | 86.4, 87.1 | at least 60 | loop | extracted |
| Loop unity-gain frequency, OTA1 phase 1 and 2 (MHz) | 1.86, 3.45 | 1.60, 3.11 | 2.20, 3.97 | at least 1 (project) | loop | extracted |
| Loop unity-gain frequency, OTA2 phase 1 and 2 (MHz) | 2.12, 1.77 | 1.84, 1.52 | 2.45, 2.08 | at least 1 (project) | loop | extracted |
| Loop operating point from the transient (mV) | 0.005 | 0.016 | 0.094 | at most 5 (project) | loop | extracted |
| OTA1 phase margin on the drawn integ1, lower phase (deg) | 81.7 | 85.0 | 80.9 | at least 60 | integ1_loop | extracted (integ1 alone) |
| OTA gain over VOCM +/- 0.22 V per side, least (dB) | 85.7 | 88.5 | 74.5 | at least 66 (project) | ota_gain | schematic |
| Change of 1/A over that swing | 4.2e-6 | 4.2e-6 | 1.2e-5 | at most 2e-4 (project) | ota_gain | schematic |
| Common-mode settling after a 50 mV VOCM step (us) | 38.6 | 38.6 | 43.6 | at most 100 | cmfb | extracted |
| Common-mode error, OTA1 and OTA2 (mV) | 0.96, 0.87 | -3.11, -2.38 | -6.27, -9.51 | +/- 20 | cmfb | extracted |
| Summing-node common mode, peak after EN (mV) | 200 | 185 | 231 | at most 300 (project) | cmfb | extracted |
| EN to the release of the EN-low state (us) | 10.4 | 48.7 | 3.5 | at most 60 (project) | cmfb | extracted |
| Bias start-up after a supply ramp (us) | 1.77 | 2.29 | 1.30 | at most 50 | startup | schematic |
| Bias start-up after EN (us) | 1.21 | 4.25 | 2.75 | at most 50 | startup | schematic |
| Bias current over its working point, ramp and EN | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | startup | schematic |
| Start-up leg once running (nA) | 0.37 | 0.00 | 6.94 | at most 10 (project) | startup | schematic |
| Output noise, 10 Hz to 2 kHz, estimate (uV) | 108.6 | 85.9 | 158.6 | at most 300 | noise | extracted |
| Noise bench operating point from the transient (mV) | 0.013 | 0.012 | 0.052 | at most 5 (project) | noise | extracted |
| Early phase fall time (ns) | 1.99 | 2.33 | 1.73 | 1 to 4 (project) | switch | schematic |
| Early pair skew (ns) | 0.01 | -0.01 | 0.00 | +/- 0.2 (project) | switch | schematic |
| Late pair lag (ns) | 3.88 | 3.83 | 4.32 | at least 2 (project) | switch | schematic |
| Charge left on CA over two periods, dummies in (fC) | -0.020 | -0.039 | -0.017 | +/- 0.05 (project) | switch | schematic |
| Dummy charge over the plate-side share | 0.916 | 0.913 | 0.930 | 0.67 to 1.5 (project) | switch | schematic |
| LU.b and wide-metal violations on the drawn integ1 | 0, 0 | | | none (project) | rules | layout |

Mismatch rows, 30 fixed seeds at tt:

| Figure | Value | Limit | Bench | Source |
|---|---|---|---|---|
| OTA input offset sigma, open loop with its CMFB (mV) | 1.49 | at most 1.7 (project) | ota_gain | schematic |
| P-side less N-side charge left on CA per period, mean -/+ 3 sigma (fC) | -0.042, 0.040 | +/- 0.05 (project) | offset (switch_match deck) | schematic |
| OTA1 offset in its feedback configuration, mean -/+ 3 sigma (mV) | -3.48, 3.59 | +/- 5.1 (project) | offset (ota_offset deck) | extracted |
| OTA2 offset in its feedback configuration, mean -/+ 3 sigma (mV) | -4.16, 3.93 | +/- 5.1 (project) | offset (ota_offset deck) | extracted |
| Untrimmed differential output offset, mean -/+ 3 sigma (mV) | -7.09, 7.28 | +/- 15 | offset | model |

The offset command (`scripts/bench_offset.py`) runs once for each of the 30 seeds. Under that seed it runs, side by side, the OTA offset deck, the switch charge-mismatch deck and the model's parameter benches (unit capacitor, OTA gain against swing, loop, and the charge sweep at the driver's own fall), then the model at zero input with that sample's OTA offsets and charge mismatch. The OTA offset and charge-mismatch rows read the same runs. At tt the driver releases about 11 us after EN, so the offset command's loop bench ties its operating point after 12 periods and its charge sweep counts the sixth phase 1, in place of the 20 periods and the twelfth phase that slow_cold needs. A sample took 258 s of simulation CPU on average (327 s at most), 129 CPU-minutes for the 30.

The output offset has a mean of 0.10 mV and a sigma of 2.39 mV. OTA1's offset (mean 0.06 mV, sigma 1.18 mV) reaches the output twice, because both C1 and C5 sample it onto CA, which accounts for nearly all of it. The charge mismatch adds little (sigma 0.014 fC per plate pair).

ngspice's OSDI devices (the kit's PSP103 among them) restart each Newton try from the last iterate, so one iterate that evaluates to NaN ends a run on 'timestep too small' however far the step is cut (`doc/failures.md`). In some mismatch draws this happens near the driver's release. Every deck that a command runs therefore sets its step limit in `.param t_max`, and a run that stops this way is run once more at half that limit. A stop under both limits, or any other failure, fails the command. In this CI run, 3 of the 180 deck runs of the offset command took the second run: sample 3's OTA offset deck, and the loop bench of samples 8 and 26.

The model matches the capacitor plan's H(z) with ideal parameters (its testbench, run by `make check`). With the parameters of each corner it reads -3.003 to -3.008 dB at 2 kHz, against the step fit's -3.085 to -3.102 dB. We put the difference down to the drawn integ1's wiring, which adds to CA's effective size, while the model takes whole unit counts from the netlists. In the capacitor plan an effective CA of 54.5 units gives the step fit's -3.086 dB. THD is far inside its row because the OTA's gain changes by less than 1.2e-5 in 1/A over the swing. The model and THD commands took 767 to 851 s and 398 to 454 s of simulation CPU a corner, most of it in the step record, the loop bench and the charge sweep. A command runs its benches side by side, so the model command takes about as long as its step record.

The drawn integ1 lowers OTA1's loop unity-gain frequency about 1.8 times against the schematic, all of it from wiring (the summing nodes carry about 140 fF to ground, mostly from their VSS shields, and the outputs about 70 fF each). It moves the gain at 2 kHz from -3.00 to -3.09 dB and f0 from 1998 to 1986 Hz. integ1 measures 39,125 um2 and carries 2,551 fF of extracted wiring (`signoff run signoff/integ1.toml`). `doc/integ1.png` shows it.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the kT/C terms of every switched capacitor, each through its own transfer, to OTA .noise in the phase-1 feedback configuration of the drawn integ1, with the OTA's thermal floor folded by sampling (fold factor 34 at tt). On the schematic integ1 the same estimate gives 122.8 uV at tt.

signoff notes that the step and ota_gain benches reach an operating point only through ngspice's transient fallback. The step record (and the OTA offset deck inside the offset command) starts from a supply of 0 V, and the ota_gain bench settles its CMC in a transient before it ties it. Each record is taken well after that start.

Both planted circuit faults and the layout fault are caught: a dummy tied to the summing node fails `dummy_share`, the VBNC diode drawn 40 um long in place of 4 um fails the THD row at fast_hot (-27.8 dB), and integ1 drawn without two substrate taps fails LU.b.

Both configurations pass every locked and project row. `.ci/run` took 39 min 39 s on 8 cores on d2414d2 (zarbiq 2144 s, integ1 201 s, one after the other), over the 30 minutes that CI aims at. Running the two configurations side by side (5ded2de) took 39 min 45 s with every figure the same, so `.ci/run` runs them one after the other again. On b3e76e0, in a clone with nothing beside it (so signoff's lock check had nothing to compare), `.ci/run` took 43 min 8 s (zarbiq 2342 s, integ1 197 s), every figure the same. The offset command's 30 samples alone took 129 minutes of simulation CPU, of the run's 262 minutes of user CPU, so 8 cores need at least 33 minutes for the whole of it. A step record took 7 min 13 s of one core at slow_cold with the drawn integ1 in an earlier run (`ngspice -b` on the run's own deck while the machine was busy), over the 6-minute budget. The crossings are recorded in `doc/crossings.md` (`make crossings` on 2acef82, every row met at all nine), and the long sweeps in `doc/sweeps.md`.

## Use

The project needs ngspice, xschem, Magic, netgen, KLayout with its Python module, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

```
make step        # the step record at tt, with its fit
make check       # the tests of the measurement scripts and the model's testbench
make layout      # integ1 and integ2 drawn into build/layout/
make thd-transistor  # a 1 kHz sine through the whole IP on transistors at slow_cold and fast_hot, outside CI
make crossings   # each block's shortest bench at the nine crossings, outside CI
make sweeps      # THD and gain sweeps on the model, charge against level on transistors, outside CI
make plots       # the datasheet's curves
```

`make bench BENCH=loop CORNER=slow_cold` runs any other bench at one corner. `make layout-png` redraws `doc/integ1.png` and `doc/integ2.png`. `.ci/run` installs what it can from Debian where it is missing, builds the netlists and the layout from source, runs `make check`, and runs `signoff run` on each configuration in `signoff/` (`zarbiq.toml` of kind models, `integ1.toml` and `integ2.toml` of kind analog), side by side.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the scripts that type out two of them |
| `spice/` | integrators and top level |
| `benches/` | ngspice decks, one per bench; the crossing corners (`crossings.toml`); block benches outside sign-off (`blocks.toml` with `ota_headroom.sp`, `tgate_ron.sp` and `cap_ratio.sp`); datasheet and sweep benches (`sweeps.toml` with `driver_edges.sp`, `switch_level.sp` and the transistor sine record `sine.sp`) |
| `layout/` | the Magic scripts that draw integ1 and integ2, and the procedures they share |
| `model/` | the real-number model, its run top and its self-checking testbench |
| `scripts/` | measurements (step fit, charge split, noise estimate, common-mode settling, differential and common-mode loop margin, capacitor plan, capacitor ratios, harmonics, pair symmetry), the model's runner, figures and parameter benches, the command benches, the LU.b and wide-metal rule measurement, sweeps and plots |
| `tests/` | pytest tests, with the synthetic records in `tests/cases/` |
| `signoff/` | the configurations (the models configuration and one for each drawn block), the locked limits and the pending list |
| `doc/` | datasheet and its curves, charge budget, design review, design failures, crossings, sweeps |
