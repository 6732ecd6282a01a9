# Charge budget of the virtual-ground switches

Every virtual-ground switch is a single sg13_lv_nmos, 0.35u/0.13u, between a capacitor plate (A) and the summing node or VICM (B). A dummy of 0.15u/0.13u with drain and source on A is driven by the complement of the switch's early phase. When the switch opens it releases its channel charge and couples its gate swing through both overlaps. The part that lands on the plate stays on the capacitor, while the part on the other side goes to a node held by VICM or by the OTA. The dummy turns on at the same moment and takes its own channel charge and two overlap charges from the plate. We size it to match the plate-side share, which is not half of the switch.

## Settling

Neither switch is sized by settling. The largest switched capacitor is 4 units (about 265 fF with its plate lead), and we give the switches a third of the 2.2 us phase, which is 9 time constants in 0.73 us.

| cell | level | tt, 1.2 V, 27 C | ss, 1.14 V, -40 C |
|---|---|---|---|
| vgswitch (0.34u) | 0.2 V | 3.35 kOhm | 4.75 kOhm |
| tgate | 0.3 V | 5.2 kOhm | 9.1 kOhm |
| tgate | 0.4 V | 8.1 kOhm | 20 kOhm |
| tgate | 0.5 V | 13.1 kOhm | 80 kOhm |
| tgate | 0.55 V | 13.7 kOhm | 167 kOhm (worst) |
| tgate | 0.6 V | 11.6 kOhm | 71 kOhm |
| tgate | 0.7 V | 6.5 kOhm | 12.3 kOhm |

The transmission gate (NMOS 0.3u/0.13u, PMOS 1.2u/0.13u) settles 265 fF to 0.01% in 0.40 us at its worst level. The virtual-ground switch needs 11 ns. At minimum width the NMOS on-resistance hardly falls with width (0.15u and 0.3u differ by 12%), so a wider switch would only add charge.

## Device numbers

The switch bench takes every device number from replicas in the same deck, because the devices are renumbered in a signed-off run and the model's own threshold can't be probed.

| quantity | tt | how it is found |
|---|---|---|
| Vth | 0.486 V | gate-source voltage at 100 nA x W/L, VDS = 50 mV, source at VICM (0.2 V), bulk at VSS |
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

Run at tt through `signoff sim` with the driver schematic, at the end of the fourth phase 1 after EN, fall time 1.99 ns (U = 0.48 V/ns):

| part | plate side |
|---|---|
| Qa, measured | 0.137 fC |
| Qa, Sheu-Hu | 0.127 fC |
| Qc, overlap | 0.143 fC |
| Qb, weak inversion | 0.002 fC |
| total | 0.282 fC |

The Sheu-Hu value is 7% under the measured early charge. The weak-inversion remainder is below 1% of the total at this fall rate, far less than the 20% that Chen et al. report for their slower edges.

## Dummy width

The dummy takes a fixed charge, W_d L Cox' VHT + 2 Col_d (VH - VL), whatever the fall rate. The bench measures it directly on a copy of the hold circuit whose switch is held off and whose dummy is driven by P1EB. At tt it takes 0.303 fC against the plate-side share of 0.282 fC, 7% over. Between runs with the same sizes and small changes elsewhere in the driver the two figures moved by up to 0.024 fC (0.267 to 0.283 fC for the share, 0.279 to 0.303 fC for the dummy), which is the bench's resolution today. The kit's minimum width is 0.15 um, so the dummy can't be narrowed. We size the switch to the dummy instead: 0.34u left the dummy 6% over and 0.36u left it 3.5% under at the 2 ns fall, so the switch is 0.35u.

The plate-side share falls with the fall rate, while the dummy's charge does not. From the expressions with the tt device numbers of the 0.34u switch:

| fall time | Qa | Qa + Qc |
|---|---|---|
| 1.0 ns | 0.146 fC | 0.285 fC |
| 1.5 ns | 0.134 fC | 0.273 fC |
| 2.0 ns | 0.125 fC | 0.264 fC |
| 4.0 ns | 0.098 fC | 0.237 fC |

Over the 1 to 4 ns window that the driver holds, the mismatch between dummy and share therefore moves by about 0.05 fC.

## Dummy in and out

Two copies of a C1 plate are switched to VICM in phase 2 and to a 45-unit capacitor, standing in for the summing node, in phase 1. One copy has its dummies driven and the other has their gates at VSS. We count the electrons into the 45-unit capacitor over two periods, between the same points of phase 1. The stand-in summing node has no OTA, so its level moves by the counted charge over CA, and the next transfer changes by C1/CA of that charge (about 4%).

Without dummies the residual is small because each plate has two switches. The VICM switch leaves its plate-side share on the plate at the end of phase 2, and that share passes into CA in phase 1. The summing-node switch then leaves its own share on the plate when it opens, which takes the same charge back out of CA. The residual is the difference of the two shares, not their sum (0.029 fC at tt, against 0.28 fC for one share). The dummy-alone figure is therefore the direct check of the budget, and the in/out pair shows only what is left once the two shares and their dummies nearly cancel.

## Results

Bench `switch`, run at tt through `signoff sim` with the driver cell and its gate loads.

| figure | tt |
|---|---|
| fall_ns | 1.99 |
| skew_ns | 0.03 |
| lag_ns | 3.41 |
| vth_v | 0.486 |
| q_total_fc | 0.282 |
| q_early_fc | 0.137 |
| q_sheu_hu_fc | 0.127 |
| q_late_fc | 0.146 |
| q_overlap_fc | 0.143 |
| q_weak_fc | 0.002 |
| q_dummy_fc | 0.303 |
| dq_dummy_in_fc | -0.009 |
| dq_dummy_out_fc | -0.029 |
| peak_offset_ns | -0.11 |

With the dummies in, the charge left on CA over two periods is 0.009 fC, and without them 0.029 fC. Both are differences of two nearly equal shares, and the dummies cancel in pairs as the shares do, so the pair is a weak test of the dummy, and an earlier run gave 0.017 fC against 0.016 fC. What it does show is that the residual stays well under 0.05 fC at tt. At fast_hot the count reads -0.094 fC with the dummies and -0.081 fC without. We take this for leakage of the off switches into the bench's stand-in summing node at 125 C, which has no OTA to hold it, but no run with every gate held off has confirmed it yet. The current peak comes 0.11 ns ahead of the split. Chen et al. place it at Vin + Vth for slow edges, where the channel follows the gate. At a 2 ns fall the channel lags the gate a little, so we split at the replica threshold and report the peak only as a cross-check. At slow_cold and fast_hot the switch bench gives a fall of 2.21 and 2.19 ns, a skew of -0.09 and -0.05 ns, and a lag of 3.27 and 3.74 ns.
