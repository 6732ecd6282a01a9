* zarbiq switch bench: turn-off charge of the virtual-ground switch, its driver edges and its dummy
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/driver.spice
.include build/xschem/vgswitch.spice
.include build/xschem/tgate.spice
.include build/xschem/cmfb.spice
.include build/layout/top_loads.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* SETTINGS
* sw_w and sw_l repeat the size of M1 in the vgswitch schematic. Only the threshold
* criterion of the replica sweep uses them, so they must be kept in step by hand.
.param sw_w=0.35u
.param sw_l=0.13u
.param ca_units=54
.param vocm_level=0.58
.param period=5u
.param t_en=0.5u
.param t_edge=59.925u
.param t_stop={t_edge + 2*period + 0.6u}
.param t_count={t_edge + 75n}
.param t_save={t_edge - 1u}
.param f_cap=1meg
.csparam vdd={vdd}
.csparam ca_units={ca_units}
.csparam sw_ratio={sw_w/sw_l}
.csparam t_edge={t_edge}
.csparam t_stop={t_stop}
.csparam t_count={t_count}
.csparam t_save={t_save}
.csparam period={period}
.csparam f_cap={f_cap}

* SUPPLY, ENABLE AND CLOCK
* The bias has EN tied high and the driver is enabled at t_en, so the operating point
* holds every virtual-ground switch closed on a settled VICM. Started together, the driver
* releases while VICM is still charging the stand-in summing nodes, and the count then
* takes in their settling. The driver holds its EN-low state after EN rises, for about
* 46 us at slow_cold and 30 us at ss with bcs passives, so the edges are measured at the
* end of the twelfth phase 1.
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k
vphi1 phi1_src 0 pulse(0 {vdd} 2.575u 2n 2n 2.348u {period})
vphi2 phi2_src 0 pulse(0 {vdd} 0.075u 2n 2n 2.348u {period})
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* BIAS
* The bias cell makes VICM and VCMB. Its other outputs carry the estimated gate loads of
* two OTAs and two CMFBs, as in the startup bench.
xbias vdd 0 vdd vbp vbpc vbnc vcmb vin bias
xlbp vbp 0 cparasitic c=300f
xlbpc vbpc 0 cparasitic c=300f
xlbnc vbnc 0 cparasitic c=300f
xlcmb vcmb 0 cparasitic c=300f
xwicm vin 0 cparasitic c=30f

* OUTPUT COMMON MODE
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
cocm vocm 0 2p

* DRIVER
xdrv vdd 0 en vcmb phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb driver

* TEST CIRCUIT
* The switch under test samples VICM onto a C1-size plate (2 units and its lead). Its dummy
* is held off, so the hold current is the bare switch's turn-off charge. vhold is bench-only,
* and the 10 GOhm resistors here and below only set the DC level of the plate.
xsw hold vin p1e 0 0 vgswitch
xch hold hold_bot cap_cmim w=6.5u l=6.5u m=2
xwh hold hold_bot cparasitic c=3f
vhold hold_bot 0 0
rhold hold vin 10g

* DUMMY ALONE
* Same hold capacitance, dummy driven by P1EB: the charge it takes from the plate when the
* switch under test opens. Its own switch follows RST, so it is off from the release on.
xdm hold_dm vin rst p1eb 0 vgswitch
xchdm hold_dm hold_dm_bot cap_cmim w=6.5u l=6.5u m=2
xwhdm hold_dm hold_dm_bot cparasitic c=3f
vhold_dm hold_dm_bot 0 0
rhold_dm hold_dm vin 10g

* DUMMY IN AND OUT
* Each plate is switched to VICM in phase 2 and to a stand-in summing node in phase 1,
* a capacitor of CA's size counted through vca_in or vca_out. The far plate sits at VOCM.
* The 10 GOhm resistors only set the DC level of the floating nodes.
xcin plate_in vocm cap_cmim w=6.5u l=6.5u m=2
xwin plate_in 0 cparasitic c=3f
xgsin plate_in sum_in p1e p1eb 0 vgswitch
xgrin plate_in vin p2e p2eb 0 vgswitch
xcain sum_in ca_in cap_cmim w=6.5u l=6.5u m={ca_units}
xwsin sum_in 0 cparasitic c=12f
vca_in ca_in 0 0
rpin plate_in vin 10g
rsin sum_in vin 10g

xcout plate_out vocm cap_cmim w=6.5u l=6.5u m=2
xwout plate_out 0 cparasitic c=3f
xgsout plate_out sum_out p1e 0 0 vgswitch
xgrout plate_out vin p2e 0 0 vgswitch
xcaout sum_out ca_out cap_cmim w=6.5u l=6.5u m={ca_units}
xwsout sum_out 0 cparasitic c=12f
vca_out ca_out 0 0
rpout plate_out vin 10g
rsout sum_out vin 10g

* LEAKAGE
* The same plate with every gate held off through the count. The switches follow RST, so
* they hold both nodes at VICM until the driver releases and are off from then on.
xcleak plate_leak vocm cap_cmim w=6.5u l=6.5u m=2
xwleak plate_leak 0 cparasitic c=3f
xgsleak plate_leak sum_leak rst 0 0 vgswitch
xgrleak plate_leak vin rst 0 0 vgswitch
xcaleak sum_leak ca_leak cap_cmim w=6.5u l=6.5u m={ca_units}
xwsleak sum_leak 0 cparasitic c=12f
vca_leak ca_leak 0 0
rpleak plate_leak vin 10g
rsleak sum_leak vin 10g

* GATE LOADS
* Every early output drives eight switch or dummy gates, as in the two integrators,
* counting those above. Late outputs drive eight transmission gates, and the CMFB cells
* below.
xl1 vin vin p1e p1eb 0 vgswitch
xl2 vin vin p1e p1eb 0 vgswitch
xl3 vin vin p1e p1eb 0 vgswitch
xl4 vin vin p1e p1eb 0 vgswitch
xl5 vin vin p1e p1eb 0 vgswitch
xl6 vin vin 0 p1eb 0 vgswitch
xl7 vin vin p2e p2eb 0 vgswitch
xl8 vin vin p2e p2eb 0 vgswitch
xl9 vin vin p2e p2eb 0 vgswitch
xl10 vin vin p2e p2eb 0 vgswitch
xl11 vin vin p2e p2eb 0 vgswitch
xl12 vin vin p2e p2eb 0 vgswitch
xl13 vin vin 0 p2eb 0 vgswitch
xt1 vocm vocm p1l p1lb vdd 0 tgate
xt2 vocm vocm p1l p1lb vdd 0 tgate
xt3 vocm vocm p1l p1lb vdd 0 tgate
xt4 vocm vocm p1l p1lb vdd 0 tgate
xt5 vocm vocm p1l p1lb vdd 0 tgate
xt6 vocm vocm p1l p1lb vdd 0 tgate
xt7 vocm vocm p1l p1lb vdd 0 tgate
xt8 vocm vocm p1l p1lb vdd 0 tgate
xt9 vocm vocm p2l p2lb vdd 0 tgate
xt10 vocm vocm p2l p2lb vdd 0 tgate
xt11 vocm vocm p2l p2lb vdd 0 tgate
xt12 vocm vocm p2l p2lb vdd 0 tgate
xt13 vocm vocm p2l p2lb vdd 0 tgate
xt14 vocm vocm p2l p2lb vdd 0 tgate
xt15 vocm vocm p2l p2lb vdd 0 tgate
xt16 vocm vocm p2l p2lb vdd 0 tgate
xt17 vocm vocm rst rstb vdd 0 tgate
xt18 vocm vocm rst rstb vdd 0 tgate
xt19 vocm vocm rst rstb vdd 0 tgate
xt20 vocm vocm rst rstb vdd 0 tgate
* PHASE-LINE WIRING
* Each line's extracted wiring in the top and both integrators. Two CMFB cells add
* their switch gates to the late and reset lines.
xphase 0 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb phase_loads
xcmfbl1 vdd 0 vocm vocm vcmb vocm vcmb p1l p1lb p2l p2lb rst rstb cmfb
xcmfbl2 vdd 0 vocm vocm vcmb vocm vcmb p1l p1lb p2l p2lb rst rstb cmfb

* REPLICAS
* Threshold sweep at 50 mV drain-source, source at VICM, bulk at VSS. The control block
* moves every replica level to the VICM that the bias cell made in the transient.
xrep rep_d rep_s rep_g 0 0 vgswitch
vrepd rep_d 0 0.25
vreps rep_s 0 0.2
vrepg rep_g 0 0
* Gate capacitance at 1 MHz: on with drain and source at VICM, and off
xcon con_ds con_ds con_g 0 0 vgswitch
vcond con_ds 0 0.2
vcong con_g 0 dc {vdd} ac 1
xcoff coff_a coff_b coff_g 0 0 vgswitch
vcoffa coff_a 0 0.2
vcoffb coff_b 0 0.2
vcoffg coff_g 0 dc 0 ac 1
* Hold capacitance, same capacitor and lead as the test circuit
xchr chr 0 cap_cmim w=6.5u l=6.5u m=2
xwchr chr 0 cparasitic c=3f
vchr chr 0 dc 0 ac 1

.save p1e p1eb p1l hold vin vhold#branch vhold_dm#branch vca_in#branch vca_out#branch vca_leak#branch
.save vrepd#branch vcong#branch vcoffb#branch vchr#branch
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* TRANSIENT
* Kept from 1 us ahead of the measured edge, so the record holds no release edge
tran 0.1n $&t_stop $&t_save 2n
let t_later = t_edge + 2*period
meas tran vicm_v find v(vin) at=$&t_edge
meas tran vicm_later find v(vin) at=$&t_later
set vicm_value = "$&vicm_v"
let vicm_drift_uv = 1e6*(vicm_later - vicm_v)
print vicm_v vicm_drift_uv

* DRIVER EDGES
let v10 = 0.1*vdd
let v50 = 0.5*vdd
let v90 = 0.9*vdd
let t_from = t_edge - 100n
meas tran t_p1e90 when v(p1e)=$&v90 fall=1 td=$&t_from
meas tran t_p1e10 when v(p1e)=$&v10 fall=1 td=$&t_from
meas tran t_p1e50 when v(p1e)=$&v50 fall=1 td=$&t_from
meas tran t_p1eb50 when v(p1eb)=$&v50 rise=1 td=$&t_from
meas tran t_p1l50 when v(p1l)=$&v50 fall=1 td=$&t_from
let fall_ns = 1e9*(t_p1e10 - t_p1e90)
let skew_ns = 1e9*(t_p1eb50 - t_p1e50)
let lag_ns = 1e9*(t_p1l50 - t_p1e50)
print fall_ns skew_ns lag_ns
let u_v_per_ns = 0.8*vdd/fall_ns
set rate_value = "$&u_v_per_ns"

* DUMMY ALONE
* Electrons taken from the plate as P1EB rises
let t_dm = t_edge - 50n
meas tran q_dm integ vhold_dm#branch from=$&t_dm to=$&t_count
let q_dummy_fc = 1e15*q_dm
set dummy_value = "$&q_dummy_fc"
print q_dummy_fc

* CHARGE LEFT ON CA
* Electrons into each summing-node capacitor over two periods, from the same point of
* phase 1, and into that of the copy whose gates are held off, which takes leakage alone
let t_a = t_count
let t_b = t_count + 2*period
meas tran q_in integ vca_in#branch from=$&t_a to=$&t_b
meas tran q_out integ vca_out#branch from=$&t_a to=$&t_b
meas tran q_leak integ vca_leak#branch from=$&t_a to=$&t_b
let dq_dummy_in_fc = -1e15*q_in
let dq_dummy_out_fc = -1e15*q_out
let dq_leak_fc = -1e15*q_leak
print dq_dummy_in_fc dq_dummy_out_fc dq_leak_fc

* RECORD FOR THE SPLIT SCRIPT
* The script takes the first falling edge of P1E, the one measured above
wrdata switch_turnoff.txt v(p1e) v(hold) v(vin) vhold#branch

* THRESHOLD AND BETA
* Vth is the gate-source voltage at 100 nA x W/L, with the source at VICM and VDS = 50 mV
let drain_level = $vicm_value + 0.05
alter vreps dc = $vicm_value
alter vrepd dc = $&drain_level
alter vcond dc = $vicm_value
alter vcoffa dc = $vicm_value
alter vcoffb dc = $vicm_value
dc vrepg 0.2 $&vdd 2m
let id = -i(vrepd)
let i_crit = 100n*sw_ratio
meas dc vg_crit when id=$&i_crit rise=1
meas dc id_on find id at=$&vdd
let vth_v = vg_crit - $vicm_value
let beta = id_on/(0.05*(vdd - $vicm_value - vth_v - 0.025))
print vth_v

* GATE CAPACITANCE
ac lin 1 $&f_cap $&f_cap
let w_cap = 2*pi*f_cap
let cgg_on = abs(imag(i(vcong)))/w_cap
let col = abs(imag(i(vcoffb)))/w_cap
let cox = cgg_on - 2*col
let ch = abs(imag(i(vchr)))/w_cap

* DEVICE NUMBERS FOR THE SPLIT SCRIPT
let beta_ua_per_v2 = 1e6*dc1.beta
let cox_ff = 1e15*ac1.cox
let col_ff = 1e15*ac1.col
let ch_ff = 1e15*ac1.ch
echo "vdd_v = $&vdd" > switch_device.txt
echo "vth_v = $&dc1.vth_v" >> switch_device.txt
echo "beta_ua_per_v2 = $&beta_ua_per_v2" >> switch_device.txt
echo "cox_ff = $&cox_ff" >> switch_device.txt
echo "col_ff = $&col_ff" >> switch_device.txt
echo "ch_ff = $&ch_ff" >> switch_device.txt
echo "u_v_per_ns = $rate_value" >> switch_device.txt
echo "q_dummy_fc = $dummy_value" >> switch_device.txt
echo "ca_units = $&ca_units" >> switch_device.txt
.endc
.end
