# Charge budget of the virtual-ground switches

Every virtual-ground switch is a single sg13_lv_nmos, 0.35u/0.13u, between a capacitor plate (A) and the summing node or VICM (B). A dummy of 0.15u/0.13u with drain and source on A is driven by the complement of the switch's early phase. When the switch opens it releases its channel charge and couples its gate swing through both overlaps. The part that lands on the plate stays on the capacitor, while the part on the other side goes to a node held by VICM or by the OTA. The dummy turns on at the same moment and takes its own channel charge and two overlap charges from the plate. We size it to match the plate-side share, which is not half of the switch.

## Settling

Neither switch is sized by settling. The transmission gate (NMOS 0.3u/0.13u, PMOS 3.6u/0.13u) was swept at ss, 1.14 V, -40 C by `benches/tgate_ron.sp` (`signoff sim benches/blocks.toml tgate_ron --corner slow_cold`). Its on-resistance peaks at 99.8 kOhm at 0.531 V, below the output window, and is 53.3 kOhm at 0.57 V, 40.2 kOhm at VOCM (0.58 V) and 30.3 kOhm at 0.59 V. It falls to 12.9 kOhm at 0.35 V and 1.9 kOhm at 0.79 V. The virtual-ground switch at VICM is 4.2 kOhm. C4, the largest switched capacitor at 6 units, settles through both with a 45 ns time constant, so 9 time constants take 0.40 us of the 2.2 us phase. At sf and fs, -40 C, the gate's peak is 23 kOhm. At minimum width the NMOS on-resistance hardly falls with width (0.15u and 0.3u differ by 12%), so a wider switch would only add charge.

## Device numbers

The switch bench takes every device number from replicas in the same deck, because the devices are renumbered in a signed-off run and the model's own threshold can't be probed. The replicas sit at the VICM that the bias cell makes in the same run.

| quantity | tt | how it is found |
|---|---|---|
| VICM | 0.200 V | bias cell output at the measured edge |
| Vth | 0.486 V | gate-source voltage at 100 nA x W/L, VDS = 50 mV, source at VICM, bulk at VSS |
| beta | 579 uA/V2 | replica drain current with the gate at VDD, beta = I / (VDS (VGS - Vth - VDS/2)) |
| Cox | 0.280 fF | gate capacitance at 1 MHz with the gate at VDD, less 2 Col |
| Col | 0.209 fF | gate-to-source capacitance at 1 MHz with the gate at VSS (overlap and fringe) |
| CH | 131.8 fF | 2 units of cap_cmim and 3 fF of lead at 1 MHz |

Note that the channel capacitance is well below W L Cox' from the oxide thickness (0.68 fF). The overlaps take 2 x 29 nm of the drawn length, and poly depletion and the inversion layer add in series. Col is larger than Cox/2, so the overlap terms dominate the budget and the dummy takes most of its charge through its overlaps.

## Budget on each side

The switch bench follows the test circuit of Chen et al., Weak Inversion Charge Injection in Analog MOS Switches, Sec. II. The switch samples VICM onto a C1-size plate, the current into the hold capacitor is integrated over the turn-off, and it is split where the gate passes Vin + Vth. The early part is compared with the Sheu-Hu expression and the late part with the overlap expression (Sec. III):

- Qa = (Col + Cox/2) sqrt(pi U CH / 2 beta) erf(VHT sqrt(beta / 2 U CH)), with VHT = VH - Vin - Vth,
- Qc = Col (Vin + Vth - VL),
- Qb = late charge - Qc, the weak-inversion remainder.

The fall rate U is 0.8 VDD over the measured 10-90% fall time of P1E. Charges are counted positive for electrons onto the plate.

From the switch bench of the CI run on commit f8b5599, with the drawn bias and driver and each phase line's extracted wiring, on the fall of P1E at the end of the twelfth phase 1 after the driver is enabled:

| part | tt | slow_cold | fast_hot |
|---|---|---|---|
| fall time | 2.33 ns | 2.60 ns | 2.21 ns |
| Qa, measured | 0.148 fC | 0.107 fC | 0.196 fC |
| Qa, Sheu-Hu | 0.121 fC | 0.100 fC | 0.146 fC |
| Qc, overlap | 0.146 fC | 0.158 fC | 0.126 fC |
| Qb, weak inversion | -0.001 fC | 0.002 fC | -0.003 fC |
| total, plate side | 0.292 fC | 0.267 fC | 0.319 fC |

The Sheu-Hu value is 18% under the measured early charge at tt and 26% under at fast_hot. The weak-inversion remainder stays below 3% of the total at this fall rate, far less than the 20% that Chen et al. report for their slower edges.

## Dummy width

The dummy takes a fixed charge, W_d L Cox' VHT + 2 Col_d (VH - VL), whatever the fall rate. The bench measures it directly on a copy of the hold circuit whose switch is held off and whose dummy is driven by P1EB. The kit's minimum width is 0.15 um, so the dummy can't be narrowed, and the switch is sized to the dummy instead (0.35u). The project row `dummy_share` holds the dummy's charge over the plate-side share within a factor of 1.5 either way.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| dummy takes | 0.274 fC | 0.247 fC | 0.305 fC |
| dummy over share | 0.938 | 0.926 | 0.956 |
| share less dummy | 0.018 fC | 0.020 fC | 0.014 fC |

An earlier version of the bench gave 0.303 fC for the dummy against a share of 0.282 fC at tt. It took VICM from a bench source and its split could land on the release edge of the driver's EN-low hold, not on a clocked edge.

The plate-side share falls with the fall rate, while the dummy's charge does not. From the expressions with the tt device numbers of the 0.34u switch:

| fall time | Qa | Qa + Qc |
|---|---|---|
| 1.0 ns | 0.146 fC | 0.285 fC |
| 1.5 ns | 0.134 fC | 0.273 fC |
| 2.0 ns | 0.125 fC | 0.264 fC |
| 4.0 ns | 0.098 fC | 0.237 fC |

Over the 1 to 4 ns window that the driver holds, the mismatch between dummy and share therefore moves by about 0.05 fC.

## Charge left on CA

Three copies of a C1 plate are switched to VICM in phase 2 and to a stand-in summing node in phase 1. The stand-in is a capacitor of CA's size, and the split script refuses a run whose size differs from CA in the first integrator's netlist. One copy has its dummies driven, one has their gates at VSS, and one has every gate held off through the count, so it takes leakage alone. We count the electrons into each stand-in over two periods, between the same points of phase 1. The stand-in has no OTA, so its level moves by the counted charge over CA, and the next transfer changes by C1/CA of that charge (about 4%).

Every block is fed from the bias cell. The bias has EN tied high and the driver is enabled 0.5 us into the run, so the operating point holds every virtual-ground switch closed on a settled VICM. The count starts at the end of the fourth phase 1, two to three periods after the driver releases its EN-low hold.

Without dummies the residual is small because each plate has two switches. The VICM switch leaves its plate-side share on the plate at the end of phase 2, and that share passes into CA in phase 1. The summing-node switch then leaves its own share on the plate when it opens, which takes the same charge back out of CA. The residual is the difference of the two shares, not their sum. The dummy-alone figure is therefore the direct check of the budget, and the in/out pair shows only what is left once the two shares and their dummies nearly cancel.

| over two periods | tt | slow_cold | fast_hot |
|---|---|---|---|
| dummies in (`dq_dummy_in_fc`) | -0.005 fC | 0.016 fC | 0.001 fC |
| dummies out (`dq_dummy_out_fc`) | -0.020 fC | -0.002 fC | 0.002 fC |
| gates held off (`dq_leak_fc`) | 0.004 fC | 0.004 fC | 0.008 fC |

These are from the switch bench of the CI run on commit f8b5599, with the drawn bias and driver and each phase line's extracted wiring.

The earlier bench read -0.094 fC with the dummies and -0.103 fC without at fast_hot. Leakage is not the cause, since the held-off copy takes at most 0.004 fC at 125 C. In that bench the driver released its hold in the gap between the phases, so both switches of each plate opened together while the plate was still joined to its stand-in summing node. The traces show the stand-ins left 0.12 mV (dummies in) and 0.14 mV (dummies out) below VICM by that edge. Their level at the same point of each period then rose by about 17 uV a period, which is 0.06 fC a period on CA, and the count took in that return. The present bench still releases the hold two to three periods ahead of the count. Moving EN by half a period, so that the release falls in the other phase, changes the count with the dummies by at most 0.0015 fC and without them by up to 0.018 fC (`--at t_en=3u` at tt and fast_hot), so the dummies also cancel most of what the release leaves. In the integrators the same release edge only sets the starting charge of CA.

## Matching

The bench `switch_match` has one C1 plate for each side, with the switch sizes, stand-in summing nodes and gate loads of the integrators, fed from the bias and driver cells. It prints the charge left on each stand-in per period, counted over two periods, and their difference `dq_pn_fc`. The kit's mismatch models give each device its own draw. The project row holds the mean plus and minus three sigma of `dq_pn_fc` over 30 fixed seeds at tt within +/-0.05 fC, the plan's charge-mismatch budget.

The count starts at 24.9 us, past the driver's release, which mismatch moves from about 10 to 16 us at tt. The figures below are from the offset command of the CI run on commit f8b5599, which takes the kit's mismatch sections and one seed a sample:

| figure, per period | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| dq_p_fc | -0.0024 fC | 0.0108 fC | -0.0349 fC | 0.0301 fC |
| dq_n_fc | -0.0015 fC | 0.0100 fC | -0.0314 fC | 0.0284 fC |
| dq_pn_fc | -0.0009 fC | 0.0137 fC | -0.0419 fC | 0.0400 fC |

The row is met with 0.008 fC to spare. Each plate's residual is the difference of two shares and two dummy charges, four devices with independent threshold draws of about 18 mV (switch) and 28 mV (dummy), so the sigma is close to what the 0.05 fC budget allows.

## Results

Bench `switch` in the CI run on commit f8b5599, with the drawn bias and driver, stand-in gates and each phase line's extracted wiring.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| fall_ns | 2.33 | 2.60 | 2.21 |
| skew_ns | 0.07 | -0.07 | 0.10 |
| lag_ns | 7.40 | 7.68 | 7.85 |
| vicm_v | 0.211 | 0.177 | 0.242 |
| vth_v | 0.487 | 0.587 | 0.355 |
| q_total_fc | 0.292 | 0.267 | 0.319 |
| q_dummy_fc | 0.274 | 0.247 | 0.305 |
| dummy_ratio | 0.938 | 0.926 | 0.956 |
| dq_dummy_in_fc | -0.005 | 0.016 | 0.001 |
| dq_dummy_out_fc | -0.020 | -0.002 | 0.002 |
| dq_leak_fc | 0.004 | 0.004 | 0.008 |
| peak_offset_ns | -0.45 | -0.30 | -0.63 |

The current peak comes 0.3 to 0.6 ns ahead of the split. Chen et al. place it at Vin + Vth for slow edges, where the channel follows the gate. At a 2 ns fall the channel lags the gate, so we split at the replica threshold and report the peak only as a cross-check.

## Driver edges

Each early output is driven by a strong inverter (NMOS 0.3u/0.13u, PMOS 0.9u/0.13u) through a poly resistor (rppd, 0.5 um wide) into its gate load. The resistor is 22 um long on PxE and 38 um on PxEB, drawn as 11 and 19 segments of 2 um in one array, because the dummy gates load PxEB less than the switch gates load PxE, and the PxEB path's logic is faster. The lengths were set on the whole drawn load (the driver_fall bench: both extracted integrators and the top's extracted wiring, 46 to 58 fF of wiring on each early line), where the first drawing's 52 and 72 um gave a 4.7 ns fall at tt (Failures, Drawn bias, driver and top level). The edge is then an RC edge, set by the resistor and the load rather than by one MOS type, so the skewed processes move PxE and PxEB together. The resistor's spread between the wcs and bcs passives (10%) moves the fall time, but both resistors move alike and the skew stays put. Note that an RC edge is steeper than its 10-90% rate near the top and shallower near the bottom. Where the gate passes Vin + Vth (about 0.57 VDD at tt), a pure RC edge falls 1.6 times faster than the 0.8 VDD over the fall time that the Sheu-Hu term takes as U.

The switch bench at the three corners is from the CI run on commit f8b5599 and at the nine crossings from `make crossings` on commit 3f96214; the driver_fall bench, into the whole drawn load, is from the CI run:

| corner | fall_ns | skew_ns | lag_ns | driver_fall fall_ns | driver_fall skew_ns, phase 1 and 2 |
|---|---|---|---|---|---|
| tt | 2.33 | 0.07 | 7.40 | 2.52 | 0.14, 0.10 |
| slow_cold | 2.60 | -0.07 | 7.68 | 2.80 | -0.00, -0.05 |
| fast_hot | 2.21 | 0.10 | 7.85 | 2.39 | 0.16, 0.13 |
| ss_hot_low | 2.46 | -0.19 | 11.76 | | |
| ff_cold_high | 2.08 | 0.16 | 4.98 | | |
| ff_hot_low | 2.29 | 0.05 | 8.77 | | |
| sf_cold_low | 2.24 | -0.06 | 6.62 | | |
| sf_hot_low | 2.40 | -0.09 | 10.00 | | |
| fs_cold_low | 2.17 | 0.01 | 6.62 | | |
| fs_hot_low | 2.32 | -0.01 | 10.23 | | |
| ss_passives_bcs | 2.17 | -0.20 | 7.80 | | |
| ff_passives_wcs | 2.38 | 0.16 | 7.80 | | |

The skew spans -0.20 to 0.16 ns over the crossings, against -0.08 to 0.06 ns with the first drawing's longer resistors, because the shorter RC edges leave more of the edge to the logic that drives them, whose delay moves with the corner. ss_passives_bcs sits on the row's edge.

Note that the bench reads its edge times to 10 ps, so the skew steps by 0.01 ns.

Three inverter-only drivers were tried before. The first drove PxE through a 0.15u/1u NMOS and PxEB through a 0.46u/1u PMOS. It gave -0.30 ns at sf_hot_low and 0.19 ns at fs_cold_low, because the long-channel last stage set each edge and the skewed processes pulled an NMOS fall and a PMOS rise apart. Driving PxEB from PxE through an inverter gave 0.55 and 0.68 ns at those two crossings with a 0.6u/0.13u PMOS, and 0.14 and 0.46 ns with 1.5u/0.13u over a 0.15u/1u NMOS. Slowing the first stage of each path instead (longer NOR PMOS and NAND NMOS, so that each path holds one slow edge of each type) left the spread between the two crossings at 0.50 ns or widened it to 0.86 ns, and moved every skew towards PxEB leading. A slow edge crosses the next stage at its switching point, and the skewed processes move that point against the intended cancellation.

With the RC edge the charge left on CA moves by about -0.01 fC at tt and -0.02 fC at slow_cold against the inverter-only driver, in the same deck with and without dummies, so it comes from the two switches' shares and not from the dummies. The dummy stays within 0.90 to 0.93 of the plate-side share at every corner and crossing.
