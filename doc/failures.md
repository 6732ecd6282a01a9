# Design failures

Each entry gives what failed, its cause and the fix. Runs are at tt unless a corner is named.

## Bias

- **Start-up leg drew 12 nA at tt and 22 nA at fast_hot.** The pull-up PMOS had its source at VBP and its gate at VCMB, which left 0.46 V of source-gate voltage once the core ran. We moved it to source VBPC and gate VBNC and lengthened it to 30 um, which brought the leg to 4.3 nA at fast_hot.
- **VICM left its 0.15 to 0.3 V range with an all-rppd resistor** (0.142 V at slow_cold, 0.297 V at fast_hot). The PTAT slope and moderate inversion spread it by more than 2:1. About half of the resistance is now rhigh, whose negative temperature coefficient gives 0.164 to 0.247 V.
- **The VBPC branch drew 0.60 uA instead of 0.5 uA.** Its sink NMOS in weak inversion sat at 0.64 V drain-source against 0.29 V on the diode it mirrors. Narrowing it from 1 um to 0.84 um fixed it.

- **The stacked PMOS sources and NMOS sinks could not stay saturated at 1.14 V and 125 C.** Four saturation voltages of 0.14 to 0.16 V and the 0.44 V differential swing per side leave about 0.1 V. The sources and sinks are single devices in weak inversion now, with bias levels that follow each device's need.
- **A single 28 um PMOS finger gave 0.28 uA where a 14 um finger gave 0.65 uA** in the kit's model. Every finger is at most 10 um wide.
- **The start-up leg drew 23 nA at fast_hot** after VBNC dropped with the lower bias. M11 is 80 um long now (8.7 nA at fast_hot, 10.7 nA at ff with wcs passives).
- **The start-up leg drew 10.7 nA at ff, 1.26 V, 125 C with wcs passives**, over the plan's 10 nA. M11 is 100 um long now, which gives 8.7 nA at fast_hot and 8.6 nA at that crossing, and the startup bench prints the leg's current as a row (`startup_leg`). Start-up still takes at most 4.5 us after EN at every crossing.
- **The summing nodes peaked at 416 mV after EN at slow_cold** (row 300 mV). VICM was still at 0.33 V when EN rose, because CA and CB charged it during the supply ramp and nothing discharged it but the larger VICM resistor. An NMOS now pulls VICM to VSS while EN is low. The first sizes leaked 3 to 6 mV off VICM at fast_hot, or stopped the loop and noise transients on 'timestep too small'. The final 0.15/1 um device runs at every corner and leaves VICM 8 mV low at fast_hot.
- **The supply current was 24.4 uA at fast_hot.** The beta multiplier's current follows 1/(mu R^2), and the OTAs mirror it. The core now runs at 0.27 uA at tt and the OTAs at 3.3 uA each, which gives 8.1 uA at tt and 13.2 uA at fast_hot. rsil's temperature coefficient would flatten the current, but the resistor would need about 20 000 squares.

## Driver

- **The EN-low hold lasted about 73 us at slow_cold** once the bias current was lowered, because its release NMOS mirrors VCMB. It is 0.15/7 um now, which gives 10.8, 49.8 and 3.7 us at tt, slow_cold and fast_hot.

- **Early-pair skew reached 0.23 ns at fs.** PxE falls through an NMOS and PxEB rises through a PMOS, so the skewed corners pull them apart. A weak cross-coupled latch made it worse (0.32 ns at tt) because it fights the leading edge. The PMOS width now centres the spread, which leaves -0.20 to +0.21 ns in the driver's own bench. The fs value is still over 0.2 ns.
- **The early-pair skew read -0.30 ns at sf, 1.14 V, 125 C**, and 0.19 ns at fs, 1.14 V, -40 C, with the long-channel last stages. Three inverter-only fixes failed: PxEB driven from PxE through an inverter (0.55 and 0.68 ns at those crossings with a 0.6u PMOS, 0.14 and 0.46 ns with 1.5u over a 0.15u/1u NMOS), and longer NOR PMOS and NAND NMOS so that each path held one slow edge of each type (spread 0.50 to 0.86 ns), because a slow edge crosses the next stage at its switching point and the skewed processes move that point. Each early output is now a strong inverter into a poly resistor and its gate load, so both edges are RC edges of matched resistors. Equal resistors left -0.21 ns at every corner, because the dummy gates load PxEB less, so PxEB's resistor is 72 um against 52 um. The skew is -0.08 to 0.06 ns at the three corners and nine crossings, with the fall at 1.99 ns at tt.
- **The early fall was 0.87 ns with the real gate load.** The last stage was sized for 65 fF, but eight switch or dummy gates and 25 fF of wire come to about 31 fF. Its length went from 0.37 um to 1 um, which gives 1.99 ns in the switch bench.
- **The outputs jumped to 0.93 V and the summing nodes to 0.44 V when EN rose.** The output reset held the outputs at VOCM, but CMC floated near 0 V through EN low, so the NMOS sinks were off when the bias came up and the CMFB took seven periods to pull the outputs back, with CA carrying the rise into the summing nodes. We now reset the CMFB with the outputs (CMC and the refresh capacitors to VCMB and VOCM), and the driver holds the whole EN-low state until VCMB has been up for several microseconds.
- **A 0.45 us hold kicked the outputs down by 0.15 V.** It released CMC while VCMB still overshot by 20 mV. A 1 us hold left VICM at 0.05 V, because with every virtual-ground switch closed VICM charges CA and CB from its 0.5 uA branch. The hold is now about 6 us at tt, set by a minimum NMOS on VCMB discharging 250 fF, so it scales with the bias current as VICM's charging does.

- **The step and cmfb records stopped on 'timestep too small' at the reset release**, at slow_cold with a 250 ns step limit and at fast_hot with 100 ns. The release node ramps down over microseconds, and the plain inverter that read it sat in its linear region while every phase gate behind it switched. A Schmitt trigger now reads the release node, and both records run at all three corners with a 100 ns limit.

## Switches

- **The dummy in and out test read 1.0 fC either way.** Both phases were low at the start, so the operating point failed and the summing node began 4.3 mV below VICM, which swamped the count. With EN low closing every virtual-ground switch, the operating point holds every node at VICM.
- **The budget asked for a dummy below the kit's minimum width** (0.136 um against a 0.30 um switch). The switch is sized to the minimum dummy instead: 0.34 um at a 0.87 ns fall, and 0.35 um once the fall was 2 ns (0.34 um left the dummy 6% over and 0.36 um 3.5% under).

## OTA and CMFB

- **The plain folded cascode reached only 47 to 58 dB.** The NMOS Early voltage is 1.3 to 3 V at about 0.25 V drain-source, so the folding nodes are too low in resistance. The NMOS cascodes are now gain-boosted.
- **A one-transistor booster set the folding node at its own gate-source voltage**, 0.15 V at tt and near zero at fast_hot, where the gain fell to 34 dB. A PMOS-input differential booster referenced to a replica of the VBNC cascode now holds the folding nodes at 0.15 to 0.19 V.
- **OTA1's phase-2 margin was 62 degrees.** With feedback near 1 and a light load the loop crossed at 19 to 22 MHz, near the booster and folding-node poles. The NMOS cascodes went to 10/1 um and one unit of compensation was added each way across the outputs, which gives 80 degrees at 11 MHz.
- **Input offset sigma was 2.3 mV** with a 10 um2 pair and single sinks, because the weak-inversion sinks have nearly the pair's gm. A 20 um2 pair and stacked sources and sinks give 1.36 mV over 30 fixed seeds. A single 4 um sink was tried on the way, and its length mismatch to the VCMB diode moved CMC by -19 mV at slow_cold.

## Benches and measurements

- **The loop bench read no crossing and a 215 mV operating-point distance with the drawn integ1.** Gmin and source stepping failed at the tied operating point, and ngspice fell back to a transient operating point with EN at its time-zero level, so the bias was off. A 1e12 Ohm shunt on every node (`option rshunt`) lets it converge (0.008 mV at tt). The noise bench had the same fault with no figure to show it, so it now prints its own operating-point distance as a row.
- **The noise estimate fell from 117 to 77 uV at tt with the drawn integ1**, because the noise gain read 6.6 instead of 1.13 at 100 Hz. The drawn OTA output couples straight into the summing nodes, past the loop break, so the network's response to a voltage at the break no longer gives the feedback factor. The feedback factor is now taken from a current injected into v1 with the break closed, and the OTA's own gain from the voltage at the break (108.7 uV at tt on the drawn integ1, 122.8 uV on the schematic).
- **The switch bench found no edge at slow_cold** once the lower bias current slowed the driver's release (about 46 us there). The counted edge is now the twelfth phase 1, at 59.9 us.

- **The OTA gain bench stopped on 'timestep too small' at ff, 1.26 V, -40 C.** A 1 fF servo capacitor was too stiff (now 1 nF), and the tie node of 1e15 Ohm and 1 kH failed the same way until the inductor moved to the source side.
- **A fixed tie on CMC left the OTA gain bench's common mode 45 mV off.** The tie now follows the settled value plus the output common mode's move.
- **The OTA1 swing rows failed at tt (206 mV) while the output moved 113 to 133 mV.** They were measured against the VOCM pin, which jumps 0.1 to 0.2 V for about a nanosecond when the wider gate PMOS switch. The step deck now writes the VOCM source as the reference.
- **The gate on-resistance bench printed no peak.** It now finds the peak where the slope crosses zero.

- **The switch bench read -8.2 fC at tt and -10.9 fC at fast_hot with the bias and driver enabled together.** VICM was still charging the stand-in summing nodes when the driver released, about 50 mV short at fast_hot. The bias is now enabled from the start and the driver at 0.5 us.
- **With EN high from the start the floating plates sat up to 22 mV off VICM at the operating point** at fast_hot, which we read as a few picoamperes of gate current from the switched-on dummies through the bench's 10 GOhm DC paths. The count read 1.17 fC. The bench went back to the driver's hold.
- **split.py found the threshold crossing on the rising edge** of a record that starts low. It now searches back from the flat top, and a test case starts low.
- **The split could land on the hold's release edge**, which gave a dummy ratio of 0.82 instead of 0.90 at slow_cold. The record now starts 1 us before the measured edge.
- **One draw of the switch-match bench counted the driver's release** once the resistor-timed driver had shifted the later devices' draws. Its release came at 15.7 us, after the count began at 14.9 us, and each plate took about 0.13 fC a period. The count now starts at 24.9 us.
- **One mismatch sample of the switch-match bench stopped on 'timestep too small'** at the 1 kOhm node on the bias cell's EN. The bias cell's EN is tied to VDD there.
- **A mismatch bench named `offset` was judged against the model's locked offset row.** It is now `ota_offset`.

- **The loop bench's .op outputs landed 55 mV from the transient.** Tying both OTA inputs to fixed levels multiplies a 10 uV tie error by the open-loop gain. Each tie now carries a DC servo from the outputs, which gives 0.003 mV.
- **The loop bench's operating point landed 482 mV from the transient at slow_cold.** Each summing-node tie followed its own output, which also moved the input common mode, and with the pair near the top of its input range that loop latched with the pair cut off. The summing-node servo is now differential only (0.001 mV at slow_cold).
- **The loop bench read OTA1's unity-gain frequency as 2 kHz at slow_cold.** The 1 kH tie inductor resonates with the summing node near 3 kHz. The sweep now starts at 100 kHz and takes the last falling crossing.
- **split.py rejected the first real record.** The driver kicks P1E about 45 mV above VDD just before the fall, and the script took the maximum as the high level. The resting level is now the median of the flat top.
- **The Sheu-Hu tests passed a wrong formula**, because pytest's default absolute tolerance of 1e-12 swallows any femtocoulomb value in SI units. The tests compare in fC against an independent formula, and broken copies of the script (factor 2, sign, rising edge, dropped VL) fail them.
- **The noise estimate's fold factor came out at 133.** It folded the whole output variance, flicker included. Only the thermal floor is folded now (91 at tt).
- **The common-mode script timed the VOCM step at EN.** The VOCM pin carries switching kicks through its 10 kOhm source resistance. The step is now timed from the source.
- **The charge left on CA over two periods read -0.094 fC at fast_hot**, against 0.017 fC at tt, and nearly the same without dummies. A copy of the plate with every gate held off takes at most 0.004 fC over the same two periods, so leakage is not the cause. The driver's EN-low hold released in the gap between the phases, which opened both switches of each plate together while the plate was still joined to the stand-in summing node and left the stand-ins about 0.13 mV below VICM. Their drift back took about 0.06 fC a period and came into the count. The bias is now enabled from the start, the driver half a microsecond later, so the stand-ins start on a settled VICM, and the held-off copy is printed as its own figure (`dq_leak_fc`). The row now reads 0.023, 0.004 and 0.009 fC at tt, slow_cold and fast_hot.
- **One of the 30 mismatch draws of the OTA offset bench stops on 'timestep too small'** with the drawn integ1, either 3.6 us into the supply ramp or where the driver's Schmitt trigger releases. With `set ngdebug` ngspice reports every node as NaN from that point, and the run never recovers from it. Every change tried rescued the failing draw and stopped another: a 20 ns step limit, trtol=1, abstol=1e-14, a 20 fF or 1 pF load on EN, EN driven without its 1 kOhm, trapezoidal integration, backward Euler (`maxord=1`, 2 of 30 of another draw with `--seed 2`), and `itl4=100` (the same stop at the same time). A `stop when` breakpoint just before the stop moved the time steps, so the device that returns NaN was not found. The earlier note that `.option sparse` ruled out the linear solver was wrong: this ngspice already runs Sparse 1.3 (every log says so), so that run changed nothing; `.option klu` ran a good draw slower (over 60 s against 28 s) and was not pursued. The saved time points up to the stop hold no node beyond 1.67 V, so the NaN comes inside one Newton try. Why one bad try ends the run was read in ngspice's public source (not the build here): osdiload.c evaluates every OSDI device, the kit's PSP103 and r3_cmc among them, at CKTrhsOld, the last Newton iterate, and excerpts of dctran.c show that a rejected try cuts the step without restoring CKTrhsOld. So once an iterate is NaN, every later try starts from it. The OTA offset deck now takes its step limit from `.param t_max` (100 ns), and the offset command (scripts/bench_offset.py) runs it once more at 50 ns if it stops on 'timestep too small'; a deck that stops under both fails. `signoff sim signoff/zarbiq.toml offset --corner tt --samples 30`, on the tree committed with this fix, gave figures for all 30 draws, sample 3's OTA offset deck from its 50 ns run: OTA1 -3.48 to 3.59 mV, OTA2 -4.16 to 3.93 mV (limit +/-5.1 mV).
- **A record was refused for time that did not increase.** wrdata prints 8 digits, so two close time points can print alike. The reader keeps the first of such points and still refuses time that goes backwards.

## Layout

- **Everything was drawn into the last device cell**, because querying a device cell in Magic loaded it and never returned to integ1. The script reloads integ1 after each query. A procedure named `snap` had also hidden Magic's own command and was renamed.
- **Magic refused 101 vias with 'no room for contacts'.** Via2 centres were off the 5 nm grid, and TopVia1 needs a 0.62 um drawn square.
- **The TopMetal1 strap of each unit capacitor missed its top-plate contact**, because it started at the plate edge. It now starts 1.5 um inside.
- **The first DRC run failed six rules.** The kit's generator put the gate contact of 0.3 um devices too close to the source and drain pads (M1.b, M2.b, V1.b), so `gate_to_polycont` is 0.45 um. Source and drain pads under the Metal1 minimum area, a tap via's end cap (M2.c1) and single-track Metal4 trunks under the minimum area (M4.d) were widened.
- **LVS refused the schematic's wire loads as ideal elements**, so spice/integ1.spice no longer carries them. It then found OAN shorted to V1N and OAP to CMC, where the upper row of single capacitors dropped vias onto the lower row's lines. The upper row's lines are offset now.
- **The first extraction put 49 fF between C1NA and C1NB** (38% of C1) and 48 fF from C1NB to C1PA, from long adjacent tracks. VSS shields beside the plate and summing-node tracks, and the centre lanes beside the array column, bring this to about 1.34 fF a unit, near CA's own 1.49 fF a unit of plate parasitic, so the ratios hold. Shielding every net tripled the OTA output load (unity-gain frequency 2.29 and 3.56 MHz at tt), so only the sensitive nets are shielded.
- **The planted missing tap was too marginal with one tap removed** (21.2 um worst distance). The planted patch removes the two taps beside the OTA sink group.

## Model and its parameter benches

- **A string `case` stopped vvp** ("%cmp/u operand width mismatch") in Icarus 13, and the first draft did not compile in Debian's Icarus 12.0, which has no `break` or `continue` and cannot read a line into a `string`. The reader uses if/else chains, restructured loops and a reg vector, and runs in both versions.
- **The first hand-worked DC answer of the model test was 4.9 uV off in v1.** It left out that the two openings onto CB at the end of phase 2 move v2 while OTA2 holds in phase 1. The derivation in the test now has that hold.
- **The parameter script's error check failed a good run**, because a node named `error` in the OTA gain bench's operating-point table matched it. It now reads only ngspice's own messages.
- **The injected charge of the sweep depended on the level source.** Behind 1 kOhm alone, each level moved the count by about 30 aC against a plate tied to VICM. Each level now has VICM's own decoupling, and the table keeps about 6 aC per opening of bench uncertainty.
- **A 20 ns step limit in the charge sweep changed the count sevenfold**, so the sweep keeps 2 ns.
- **The model matched the plan's H(z) but read -3.003 dB at 2 kHz against the step fit's -3.086 dB at tt.** The wiring of the drawn integ1 adds to CA's effective size (54.5 units would give -3.086 dB), which whole-unit counts from the netlist do not carry. The agreement row (+/-0.3 dB) holds at +0.08 to +0.09 dB.
- **The offset command took about 370 s of CPU a sample**, about 190 CPU-minutes for the 30 samples, so it stayed out of the configuration. It re-ran every parameter bench of the model one after another under each seed. The benches of a command now run side by side, the offset command's charge sweep counts the sixth phase 1 after EN and its loop bench ties after 12 periods (enough at tt, where the driver releases about 11 us after EN), and the OTA offset and charge-mismatch rows read the offset command's own runs of those decks, so the decks no longer run a second time as benches of their own. A 100 ns step limit on the loop bench saved nothing (its transient alone took 185 s at tt, against 186 s for the whole 20 ns run in the last CI), because the clock edges set its steps, and was dropped.
- **The loop bench stopped on 'timestep too small' at 10.5 us in one sample of the offset command** (sample 8), the same NaN iterate as in the OTA offset deck. Every deck that a command runs now takes its step limit from `.param t_max` and is run once more at half of it after such a stop.
- **The charge-against-level plot drew the model's charge rows with the wrong sign.** A row is charge added to the summing-node plate (the charge sweep's convention), while the level sweep counts the charge left on CA through its far plate, and the plot put both on one axis as they were. It had only ever drawn hand-typed rows of the level sweep's sign. The plot now turns the rows over (`model_left_on_ca`), and a test holds the sign and the interpolation between falls.
- **The model held 1/A flat past the last gain row.** An output beyond the OTA gain bench's +/-0.22 V per side took the end row's gain without a word, and the 1.0 Vpp sweep asked for up to 0.25 V per side. The gain bench now measures out to 0.3 V per side (the gain rows of the configuration still read the inner nine levels), the parameter script refuses a table short of 0.6 V differential either way, and the model stops when an output settles past its gain rows or a plate level lies past its charge rows.
- **The model's gain at 2 kHz read 0.08 to 0.095 dB above the step fit at every corner**, because the unit counts came from the netlists and missed the drawn wiring of integ1 (the README's 54.5 effective units of CA). The parameter script now takes C1/CA, C5/CA, C4/CB and C6/CB from a charge-transfer bench on both integrators (`benches/cap_ratio.sp`), which gives 54.6 effective units of CA against two of C1 at tt. The agreement row reads -0.013 dB at tt and -0.005 dB at slow_cold.
- **The first charge-transfer fit left 12 uV rms on integ1**, against 0.04 uV on integ2. Each step of the drive on integ1's v2 pins went straight to the summing nodes (-67 ppm of CA, about 0.2 fF of wiring), which biased C5/CA because the steps follow the drive's sign, and the record started 20 periods after EN with a 24 uV tail still decaying. The fit now carries the steps of both drives as columns of their own, and the record starts 40 periods after EN. It leaves 0.75 uV rms at tt. The record was later cut to start 30 periods after EN, which left the ratios the same to five digits.
- **The offset command took 258 s of CPU a sample**, 129 of CI's 262 CPU-minutes, mostly the loop bench and the charge sweep, which the zero-input offset does not depend on. Each sample now runs the OTA offset, switch-match and unit capacitor decks alone, and the model takes a 1 MHz bandwidth, an ideal gain and flat charge rows, with the bound of each error in scripts/bench_offset.py. Two samples at tt took 66 and 62 s.

## Planted faults

- **The first OTA bias slips hardly moved THD.** The VBPC diode 6 um long or 5.5 um wide, or both PMOS cascode gates on VBP, left the OTA's least gain over the swing at 70 to 75 dB, because the gain-boosted NMOS side sets it. The replica cascode 40 um wide raised the folding nodes by 0.12 V at fast_hot and moved THD from -115 to -82 dB, still inside the row. Its gate on VBPC broke the drawn integ1's extraction, because a slip in the OTA schematic no longer matches the layout, so the net names the parameter script reads were lost. The planted slip is now in the bias cell, which is not drawn: the VBNC diode 40 um long in place of 4 um. It raises the folding nodes to 0.42 V at fast_hot, the OTA's gain falls from 56 dB at the centre to 15 dB at 0.165 V per side, and the model's THD reads -27.8 dB there (row -66 dB), while slow_cold keeps -123 dB.
- **The VBNC fault moved nothing once the bias cell was drawn** (first CI run this session, on f4a9a20), because its patch changed the bias schematic and the models configuration simulates the bias cell's extraction. The patch now draws the long diode in the layout too, and builds the netlists and the layout. On a patched copy the THD command read -27.5 dB at fast_hot (`signoff sim signoff/zarbiq.toml thd --corner fast_hot`).
- **The integrators' planted faults built the whole layout**, which needs the top and with it a driver layout that no rule of the Makefile draws, so each fault's build failed before its row could run. Each fault now builds its own cell's GDS alone, which is all that its configuration reads.

## Loop, headroom, offset and noise benches

- **The loop bench broke each OTA's loop differentially only**, and the common-mode settling script samples once a period, so a common-mode loop that rang inside a phase would have passed. The probes at OAP and OAN are now also driven in phase, which opens the common-mode loop as well because each CMFB senses the network side of the break, and each OTA's common-mode phase margin is a row in both phases. OTA1's phase-2 common-mode loop is the lowest: 70.4 degrees at 11.4 MHz at slow_cold on the schematic integ1, and 80.9 degrees at 3.5 MHz with the drawn integ1.
- **The headroom bench left out the input pair and the gain boosters.** It now reads every OTA device. Its first version kept each device's least margin as a vector, which was lost at every `op` because each makes a new plot; the least values are kept in the const plot. The boosters' diode loads read up to 24.9 mV below PSP's vdss at the hot ff and fs points, a diode in moderate inversion rather than a device out of saturation (see Crossings, OTA headroom). The OTA is drawn in integ1, so it was not resized.
- **The OTA offset deck read about 19 us after the driver's release**, before the common mode had settled (about 38 us). Over two seeds at tt, read once a period up to the twentieth phase 1 after EN, the offsets moved by at most 5 uV from the sixth to the twelfth phase 1, while the common mode was still 2.8 to 5.3 mV from its final value at the sixth. The deck now reads at the end of the twelfth phase 1, about 49 us after the release.
- **The noise estimate gave OTA2 the density and fold of OTA1's phase-1 loop.** OTA2 is now closed on its own network in the noise deck, and its term takes its own phase-1 figures (fold 35.7 against OTA1's 34.1 at tt). A second biquad for OTA2 took 206 s of CPU at tt, against 84 s for the deck before. One biquad with both loops closed gave the same OTA2 figure and OTA1 within 0.05% in 89 s, since OTA2 reaches v1 only through C5, and is kept. Its gain sweeps drive one OTA at a time, because v2 reaches OTA1's summing node through C5.

## Drawn integ2 and pair symmetry

- **integ2's first LVS found C4PB, C4NB, C6PB and C6NB shorted to OAP.** Its array is wider than the device rows, so the single capacitors, placed right of the rows, sent their Metal4 lines up where the array's centre lanes came down into the top channel. The single capacitors now sit under array gaps that no lane comes down through.
- **Magic never finished integ1 once every array gap was made wide.** The trunk placement moved a trunk to a capacitor line's x plus one pitch, and the next pass found it a rounding short of that pitch from the same line, for ever. The comparison now allows 1e-6 um.
- **Shielding OAP, OAN, V1P and V1N like the summing nodes brought those pairs within 3.8%,** but added about 65 fF to each OTA output and 85 fF to each side of v1. Shielding the CMFB's TOP and BOT nets too put about 150 fF on each. Those nets stay unshielded, and the lighter net of every pair gets a longer track instead (the `balance` table of each data script, set from signoff's extraction in two or three rounds).
- **The balance of the CMFB's BOTP needed up to 290 um of track,** because BOTN runs beside a shield that BOTP lacks. The first cut let the surplus run past the cell's right edge, which grew integ1's box from 61,822 to 85,422 um2. The surplus now runs on into the free area right of the device rows, and a table that asks for more than fits stops the build.
- **Trunks of nets that never reach the top channel were pushed right by the capacitor lines,** which only live in that channel, so their tracks were longer than needed and unequal between the two sides. Only trunks that reach the top channel now avoid the lines.
- **The drawn integ2 lowers OTA2's phase-2 loop unity-gain frequency to 0.94 MHz at tt and 0.83 MHz at slow_cold** (bench integ2_loop of `signoff run signoff/integ2.toml` on 9033d5e; 0.93 MHz at tt in the loop bench of the models configuration with both integrators extracted), under the project's 1 MHz row (1.77 MHz with the schematic integ2). Three centre columns with shielded lanes put about 300 fF of wiring on each C4 and C6 plate net, and in phase 2 C4PB and C6PB join the summing node while C6PA loads the output. A trial build of 9033d5e with a lane pitch of 0.8 um in place of 0.5 um (gaps 8.0 um in place of 5.5 um) cut C4PB to about 243 fF and raised the slow_cold figure only from 0.83 to 0.88 MHz (integ2_loop alone, `signoff sim` at slow_cold), so it was not kept.
- **Attempt 3 brought OTA2's phase-2 loop unity-gain frequency on the drawn integ2 to 1.08 MHz at slow_cold, 1.23 MHz at tt and 1.42 MHz at fast_hot** (loop bench of the models configuration, both integrators extracted, `signoff sim` at each corner on the layout of 963c5c3). Most of the plate wiring was the VSS shields 0.23 um off every lane, track and trunk. In phase 2 every B plate is switched onto its summing node and in phase 1 onto VICM, so a B plate beside another of its own side, or beside its summing node, costs nothing, and the A plates are driven from V1, V2 or VOCM in both phases. The nets of one such group now run side by side with a VSS lane or track only between groups (seven lanes in place of nine in each centre-column comb, over the same width), the A plates are unshielded, and integ2's track and trunk pitch is 1.4 um in place of 1.0 um. The eight summing-node switches moved into an n row of their own just under the top channel, which cut the B plates' trunks from 106 um to 8 um. Per side, SUM went from 305 to 206 fF, C4PB from 302 to 155 fF, C6PB from 291 to 142 fF, C6PA from 301 to 152 fF and V2 from 290 to 260 fF, and the cell from 60,244 to 70,578 um2. Little or nothing came from a pitch of 1.8 um, the switches at the right end of row 0, 0.2 um lanes, or lanes that end at their net's highest unit. Moving the A-side transmission gates to the top as well lengthened the lanes by one more channel and lost more than it gained. Running the P and N groups side by side without a shield was worse too, because that coupling counts twice on the differential loop.
- **With the summing-node switches under the array, integ2's own loop bench failed at slow_cold.** After the transient, the tied operating point found every gmin and source step failing at once, and the transient fallback stopped on 'timestep too small' at EN. The same layout converged in the models configuration's loop bench at every corner. The integ2 configuration's node shunt is now 1e11 Ohm in place of 1e12 Ohm, which converged with an operating-point distance of 0.037 mV and read 1.09 MHz for OTA2's phase-2 loop at slow_cold (the failing deck run again by hand with only that option changed). A step limit of 10 ns in place of 20 ns failed its gmin and source steps the same way.
- **The joined OTA outputs were 5.5% apart in the top's extraction (v1 at 350 against 370 fF), though every pin pair of both integrators was within 0.34%.** Each integrator keeps its OTA outputs and the network they drive as separate pins, and the balance tables were set on those. Each line of the upper row of single capacitors runs 1 um beside a lower-row line for its whole height, which put V1N beside OAN (9.4 fF) while V1P and OAP shared 0.08 fF, and V2N beside OAN in integ2 (12.1 fF against 0.23 fF). Once the top level joins them, such a coupling lies inside one net and drops out, so the N side came out lighter. The lower row now holds CC1, CC2 and CRP and the upper row CSN, CSP and CRN. OAN runs beside V1N and OAP beside V1P, CMC beside OAP in one window and beside OAN in the other, and the CMFB's TOP and BOT nets beside their own pair. CSP over CC1 would be as symmetric, but it puts each joined output beside the other (about 10 fF, which the differential loop sees twice) and left the joined outputs 18 fF (integ1) and 23 fF (integ2) heavier. The symmetry bench now also compares the joined nets (OAP+V1P against OAN+V1N), and both balance tables were set again so that the pins and the joined nets hold together. integ2 needs no V2N entry now, and its OAN entry splits the residue between the OAP pair and the joined outputs, because those nets carry OTA2's slowest loop. Joined, integ1's outputs read 303.8 and 304.0 fF (323.7 and 304.8 before), and integ2's 322.9 and 324.1 fF (347.6 and 324.2 before).
- **integ2's loop bench failed at fast_hot on 0542c51, with the earlier capacitor order too.** Its tied operating point failed every gmin and source step, the transient fallback settled 239 mV from the record on the summing nodes, and the loop gain never fell through 0 dB. With a node shunt of 1e10 Ohm the operating point converged at fast_hot, but the tt record stopped on 'timestep too small' at the release. With 3e10 Ohm all three corners pass, with operating-point distances of 0.18 to 0.22 mV, and OTA2's phase-2 loop reads 1.071 MHz at slow_cold against 1.068 MHz with 1e11 Ohm on the same layout.

## Drawn bias, driver and top level

- **The bias cell failed LU.a at its start-up pull-up.** M11 is 100 um long, and its middle lay 50 um from an NWell tie. Three more NWell ties stand above it now, at -30, 0 and +30 um.
- **The startup deck stopped on 'no such device' on the drawn bias,** because it probes the start-up leg's current at M11 by name and extraction renumbers the devices. The startup bench is now a command (`scripts/bench_startup.py`) that finds the pull-up in signoff's netlist as the bias cell's only PMOS over 50 um long and probes it there.
- **The bias noise deck first read a resistor noise ratio of 1.59 at fast_hot.** The floating node between the enable inverter and M21's gate carried the inverter's leakage noise to M21, and M21's flicker noise grows with the square of the test current. EN is held high now and the test current is 10 nA in place of 100 nA, which gives 1.03.
- **The driver's resistor arrays failed M2.d, M1.b and M2.b,** where the kit cell's head pads lie under Metal2's minimum area. The cell is made without its own vias, each head gets a Metal1 pad, the series links are Metal1 at pad height, and Via1 sits only on the heads in use. The arrays are placed by their origin, because the cell's Magic box is wider than its shapes.
- **The first drawn driver's early fall was 3.40 ns at tt and 3.89 ns at slow_cold** with the estimated top-level wiring, because the P1E column ran the height of the cell beside other columns. The arrays and C1 moved to a row of their own under the top edge (3.23 ns at tt).
- **With the drawn top, the early fall read 4.68 ns at tt, 5.10 ns at slow_cold and 4.40 ns at fast_hot,** against the 1 to 4 ns row, and the early-pair skew 0.26 ns. Each early line carries 46 to 57 fF of wiring in the top and both integrators, against the 25 fF estimate, and P1E and P1EB ran side by side in the top's channel, where they switch against each other (14 fF between them). A VSS shield now stands between the two lines of each early pair, and the timing resistors were re-sized in the driver bench on the whole drawn load: 20 and 24 um (4 um segments) gave a 2.0 ns fall at tt with the skew at -0.31 to -0.50 ns; 20 and 36 um did not pass LVS, because an odd count of segments leaves the far end at the bottom of the array, which the script now allows for; 20 and 40 um gave 0.18 to 0.22 ns; in 2 um segments 22 and 40 um gave 0.10 to 0.22 ns and 22 and 36 um -0.19 to 0.09 ns. 22 and 38 um in 2 um segments give a fall of 2.31, 2.56 and 2.20 ns and a skew of -0.13 to 0.15 ns at tt, slow_cold and fast_hot (`signoff sim signoff/driver.toml driver_fall`).
- **The switch benches, the model's charge sweeps and the offset's charge-mismatch deck loaded the phase lines with wire estimates** (25 fF on the early lines, 65 fF on the late ones for their wire and two CMFB cells). Each line now carries its extracted wiring in the top and both integrators (`phase_loads`, written by `scripts/top_loads.py` from the top's own extraction), and two CMFB cells add their switch gates.
- **The top's first LVS found no resistors and its supplies open.** Magic drops EXTBlock again when it writes blocks that it has read, so they are read with `gds readonly true`. Magic draws a TopVia2 together with its TopMetal enclosure, so a 0.9 um square made no cut, and the TopMetal2 straps joined nothing. It is drawn 2.0 um square.
- **With the first top, OTA2's phase-2 loop unity-gain frequency read 0.987 MHz at slow_cold,** under the 1 MHz row (1.08 MHz before the top was drawn). The outputs ran to a port on the right edge, and the two sides of each output pair ran side by side: 75 fF of wiring and 29 fF of coupling between the sides. The outputs now leave at the left edge, near integ1's C5, and the two sides of v1 and of the output stand two places apart: 42 fF and 9 fF, 1.002 MHz.
- **Not mended: the drawn bias cell runs each OTA 7% below its design current, which moves the output common mode by about -5 mV and leaves OTA2's phase-2 loop 0.7% over its row at slow_cold.** The OTA draws 3.10 uA at tt in the ota_gain bench on the drawn bias, against 3.33 uA on its schematic, and the cmfb bench read +0.9 mV of common-mode error with the bias schematic against -4.3 mV with the drawn bias (the drawn driver in both). The cause is the mirror's finger width: the drawn cell splits M1, M2, M7 and M9 (4 um each in the schematic, one finger) into two 2 um fingers for its common centroid, and the kit's model gives a narrower finger a smaller threshold, so VBP sits 3.2 mV nearer VDD at its operating point (2.6 mV of it from the fingers alone, by the schematic with two fingers; the rest from the contact heads of R1's 17 segments, which lower the core current by 1.1%). The OTA's sources and tail take VBP on wider fingers, so their current falls by about exp(3.2 mV / n UT). The fix, not made in this stage: draw the four mirror devices in 4 um fingers, as the schematic sizes them (common centroid then needs two 4 um units of each, a change of the cell's sizes), or give the schematic the drawn fingers and re-centre the OTA bias. Every row holds as drawn (OTA2's phase-2 loop at 1.007 MHz, the common-mode error at -16.5 mV at fast_hot and -17.3 mV at ff_passives_wcs, against 1 MHz and 20 mV).

- **The noise bench's tied operating point failed at slow_cold on the drawn IP,** every gmin and source step with the configuration's 1e12 Ohm node shunt, and ngspice's transient fallback had not finished when signoff stopped it after 10 minutes (first CI run this session, on f4a9a20). 500 Newton iterations with 50 gmin and source steps, or 1000 iterations, failed the same way. The noise deck sets a 1e11 Ohm shunt, under which it converges at the three corners. The shunt moves the estimate: on the same netlists, 1e12 Ohm gave 107.0 and 155.6 uV at tt and fast_hot, and 1e11 Ohm gives 99.4 and 136.7 uV, mostly through the OTAs' fold factors (29.6 and 22.5 for OTA1 at tt). A 3e10 Ohm shunt gave 91.3 uV. The cause of that dependence is not isolated, and the README gives both sets.

## Output offset of the drawn integ1

- **The offset row read about half of the drawn IP's output offset.** A mismatch record of the whole drawn top, settled over 500 us and read outside the project's benches (24 samples, not repeated here), gave 20.2 mV at mean plus three sigma, with the output following OTA1's summing-node offset at a slope of 4.6 where the model took 2. The summing-side plates of C1 and C5 carried 130 to 140 fF each to VSS in integ1's extraction: their Metal4 lanes ran the height of the array between VSS shield lanes, and their trunks ran down the whole cell to the switch row at its foot, with a shield on each side. That capacitance moves between VICM and the summing node every period as C1 and C5 do, so OTA1's offset reaches the output (C1 + C5 + plate)/C5 times. The offset command took the ratio from the unit counts, and the charge-transfer bench drives the far plates, which a capacitance on the near plate does not change.
- **First the checks were made to show it.** A bench on the drawn integ1 (`benches/plate_charge.sp`) holds the summing nodes and counts the charge that each takes in phase 1 while the summing nodes, v2 and the input step in turn, and the model carries the plate capacitance it finds. On the layout of f7ffb02 it read 332 fF of plate a side and a gain of 4.70 from OTA1's offset to the output at tt, and the offset command, fed with each sample's plate, read -20.9 and +18.0 mV at mean -/+ 3 sigma (`signoff sim signoff/zarbiq.toml offset --samples 30` on 369e854 with the bench as it stands now).
- **The bench's first version read the gain 3% high and drifted with its count window.** It joined the OTA's output to v1, as the top level does, and held both through 1 kOhm. With its inputs held by the bench the OTA slews its output through phase 1 with the summing-node drive, and a joined v1 carried that into the count (S 348 fF against 337 fF on the same layout, and 4 fF more for 50 ns more window). The OTA's output and v1 are now each held at VOCM apart, which leaves S within 0.5% over windows of 25 to 100 ns past the edges.
- **Fix: the virtual-ground switches in a row of their own under the centre column.** The sixteen switches and dummies left the bottom row for a new row just under the top channel, starting 75 um in so that it sits under the centre column, and the summing-side plates of one side, which stand at the same level in both phases, run side by side with a shield only between the sides. Their trunks went from about 250 um to a few um. Each plate's four devices stand in the order given below. The bench now reads 86.7 fF of plate a side and a gain of 2.70 at tt (2.63 at slow_cold, 2.80 at fast_hot). Wider lane pitch (0.7 um) saved 3 fF of the rest, and a track pitch of 1.4 um nothing on the plates while it grew the cell by 16%, so neither was kept. Of the 86.7 fF, about 77 fF is wiring (lanes beside their VSS shields, and the channel tracks' shields, which are worth about 10 fF a side but keep the plates off v1 and the phase lines) and the rest the switches' junctions and channels.
- **Moving the switches out of the bottom row moved the trunks of that row's nets,** so the top's drops to v2 and v1 ran 1 um apart, OUTN took 5.2 fF from V1P, and the top's output pair read 1.43% apart (0.74% before). The bottom row now starts 30 um in, where its transmission gates stood, and with the balance table set again the top's largest pair difference is 0.53% (CI run on f8b5599).
- **With the switches under the array, the early phase pair P1E and P1EB read 0.29 ns of skew at tt and 0.30 ns at fast_hot** in driver_fall, against the 0.2 ns row (0.12 and 0.15 ns before). The top level now runs the early lines up the cell from its channel to integ1's pins, and as first placed P1E and P1EB ran there side by side, 15.9 fF between them in the top's extraction (6.1 fF before), switching against each other. Each plate's devices now stand switch to the summing node, switch to VICM, its dummy, then the first switch's dummy, so the trunks come out P1E, P2E, VICM, P2EB, P1EB. P1E and P1EB then share 5.0 fF, and VICM lies between P2E and P2EB, whose opposite edges cancel on it. driver_fall reads skews of -0.05 to 0.16 ns and falls of 2.39 to 2.80 ns.
- **integ1's own loop bench failed at slow_cold with the switches under the array,** as integ2's had: the tied operating point failed every gmin and source step, the transient fallback took EN at its time-zero level, and the loop gain never fell through 0 dB. The integ1 configuration's node shunt is 1e11 Ohm now, which converged with an operating-point distance of 0.23 mV and a least phase margin of 86.3 degrees there.
- **Outcome.** In the CI run on f8b5599 the offset row reads -10.52 and +9.07 mV at mean -/+ 3 sigma against 15 mV, with the gain from OTA1's offset at 2.70 (row `ota1_offset_gain`, at most 2.9). `make offset-transistor` on the same commit reads -10.24 and +8.28 mV on the whole drawn top, within 0.86 mV of the model sample by sample.

## CI time

- **`.ci/run` took 38 min 35 s on 296f2b0, against the 35 minutes this stage aims at.** The offset command now costs 47 CPU-minutes in place of 129, but the charge-transfer bench that the model and THD commands run at every corner (about 6 minutes of one core on both extracted integrators) and the wiring of two extracted integrators in every bench added about as much. signoff starts benches in the order of their rows, so the three model commands start after the 30 offset samples, about 15 minutes in, and end the row stage at 29.7 minutes. The THD fault then reruns the THD command at two corners for 8 minutes, most of it the charge-transfer bench alone on a machine that is otherwise idle. The three configurations run side by side, so the integ configurations (about 6 minutes each beside the models configuration) add no time of their own; how long they would take one after the other was not measured. A shorter charge-transfer record (30 periods of lead and 50 of record, in place of 40 and 72, with the ratios the same to five digits at the three corners) brought the fault stage from 488 to 363 s and the whole run to 37 min 18 s on 35f56ee, still 2.3 minutes over. The rest of the row stage is paced by the model commands' step records, which start late because of the rows' order.
- **Fix: runs shared between commands, 30 min 46 s on 6d7c709.** At each corner the model command ran the step record that the step bench had run, and the model and THD commands each ran the loop bench and the parameter decks again; only the model commands' own step records, started about 15 minutes in, kept the row stage going. A longer step limit did not help: the step record at slow_cold with a 200 ns limit in place of 100 ns took 476 s against 447 s and kept 42,855 of 44,831 record points, because the truncation error, not the limit, sets the step (ngspice's rusage over two periods: 3.8 Newton iterations a point, 23% of points rejected, 85% of the time in device evaluation). KLU in place of the default sparse solver was slower (132 s against 114 s over the first 165 us). The step and loop benches now run as commands through `scripts/model_params.py`, which keeps each finished deck run of a sign-off run under a hash of all that ngspice reads, so the model and THD commands take the step, loop and parameter runs of their corner from whichever command ran them first. The first try hashed the include lines as written, and no run was shared, because signoff gives each bench its own copy of the header and netlist; the hash now reads their content, without the comment line in which signoff names the bench. On a clean clone of 6d7c709 the row stage took 1,426 s in place of 1,830 s, and the whole run 1,846 s, with every figure the same to the printed digits. Two more clean-clone runs took 1,870 s (29791fd) and 2,044 s (2f58f23, a slower hour in which the untouched integ configurations also took 482 to 490 s against 388 to 460 s), so the margin is 1 to 4 minutes. The tail that remains is the charge-transfer deck, the longest deck of each parameter measurement: about 7 minutes at the end of the row stage (THD at slow_cold and fast_hot, model at tt) and again in the THD fault, where the loop deck takes 6 minutes beside it. Not tried: splitting the charge-transfer deck by integrator (each would then have its own bias and driver, a change to the gate loads that would need its ratios compared with today's), and splitting the loop deck into its two independent copies.
- **Not met: the step record's CPU time.** The plan holds one step record under 6 minutes of one core at slow_cold. It takes 447 s in `signoff sim signoff/zarbiq.toml model --corner slow_cold` (beside the parameter decks for its first 3 minutes) and 576 s of CPU in CI, where all cores are busy, with both integrators extracted. The run listed above gives the reason: a 200 ns step limit moves it by under 5%. It stays listed in `signoff/pending` as `step_record_cpu`.
- **With the whole IP extracted, `.ci/run` took 37 min 5 s on a clean clone of e576d9e** (2,225 s; zarbiq 2,169 s, of which rows 1,742 s and faults 426 s), under the 45 minutes that this stage allows. The first clean-clone run of this tree, on f4a9a20, took 41 min 33 s, of which the noise bench at slow_cold spent 10 minutes in ngspice's transient fallback before signoff stopped it. The OTA offset deck now simulates the whole drawn top, so an offset sample takes 124 s of CPU in place of 95 s, and the step record at slow_cold 605 s in place of 576 s, still over the plan's 6 minutes (`step_record_cpu` in `signoff/pending`).
- **`.ci/run` went past the 45 minutes once the virtual-ground switches of integ1 stood under its array.** On a clean clone of bea8eb9 it took 65 minutes and failed: the loop bench ran past its 15 minutes at tt and fast_hot, and the step record took 28 of its 30. The benches had changed little (the plate deck adds about 170 s of CPU at each corner), but the decks took longer on the machine of that session: the step record of e576d9e's layout took 864 s at tt alone, outside CI, against 621 s in e576d9e's CI, and in CI, where the six configurations start together, a record takes about twice its own CPU time. Fix: the step command's time-out is 45 minutes, the loop and THD commands' 30 and the integrators' loop benches' 25, and the offset command runs the plate deck once without mismatch for all 30 samples in place of under each seed (its gain had a sigma of 0.18% over the seeds). f8b5599 then passed in 3,277 s at its landing and in 4,296 s on a clean clone in the next session (zarbiq 4,220 s, rows 3,380 s, faults 840 s), where the step record at slow_cold took 1,078 s of CPU and an offset sample 248 s on average. A clean clone of c1b22a6, which changes only documents, then took 2,683 s, with 627 s for that step record and 146 s for an offset sample and every figure the same to the printed digits, so the machine's speed moves the same run by about 1.6 times. Not met: over the 45 minutes in two of those three runs, CI's time stays listed in `signoff/pending` as `ci_time`.
