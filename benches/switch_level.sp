* zarbiq switch level sweep: turn-off charge, dummy charge and charge left on CA at one summing-node level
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
* level is the summing-node level that the sweep script sets with --at
.param level=0.2
.param ca_units=54
.param vocm_level=0.58
.param period=5u
.param t_en=0.5u
.param t_edge=59.925u
.param t_count={t_edge + 75n}
.param t_stop={t_count + 2*period + 0.1u}
.csparam vdd={vdd}
.csparam level={level}
.csparam t_edge={t_edge}
.csparam t_count={t_count}
.csparam t_stop={t_stop}
.csparam period={period}

* SUPPLY, ENABLE AND CLOCK
* Timing of the switch bench: bias enabled from the start, driver at t_en, and the edge
* counted at the twelfth phase 1, past the driver's slowest release
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k
vphi1 phi1_src 0 pulse(0 {vdd} 2.575u 2n 2n 2.348u {period})
vphi2 phi2_src 0 pulse(0 {vdd} 0.075u 2n 2n 2.348u {period})
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* BIAS
xbias vdd 0 vdd vbp vbpc vbnc vcmb vicm bias
xlbp vbp 0 cparasitic c=300f
xlbpc vbpc 0 cparasitic c=300f
xlbnc vbnc 0 cparasitic c=300f
xlcmb vcmb 0 cparasitic c=300f
xwicm vicm 0 cparasitic c=30f

* OUTPUT COMMON MODE
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
cocm vocm 0 2p

* DRIVER
xdrv vdd 0 en vcmb phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb driver

* LEVEL
* Stands in for a summing node held by its OTA, through 1 kOhm
vlevel level_src 0 {level}
rlevel level_src level 1k

* SHARE ON THE PLATE
* The switch samples the level onto a C1-size plate with its dummy held off, so the
* hold current is the bare switch's plate-side share. vhold is bench-only.
xsw hold level p1e 0 0 vgswitch
xch hold hold_bot cap_cmim w=6.5u l=6.5u m=2
xwh hold hold_bot cparasitic c=3f
vhold hold_bot 0 0
rhold hold level 10g

* DUMMY ALONE
xdm hold_dm level rst p1eb 0 vgswitch
xchdm hold_dm hold_dm_bot cap_cmim w=6.5u l=6.5u m=2
xwhdm hold_dm hold_dm_bot cparasitic c=3f
vhold_dm hold_dm_bot 0 0
rhold_dm hold_dm level 10g

* DUMMY IN AND OUT
* Each plate goes to the level in phase 2 and to a stand-in summing node of CA's size in
* phase 1, whose DC level is the same. The 10 GOhm resistors only set floating levels.
xcin plate_in vocm cap_cmim w=6.5u l=6.5u m=2
xwin plate_in 0 cparasitic c=3f
xgsin plate_in sum_in p1e p1eb 0 vgswitch
xgrin plate_in level p2e p2eb 0 vgswitch
xcain sum_in ca_in cap_cmim w=6.5u l=6.5u m={ca_units}
xwsin sum_in 0 cparasitic c=12f
vca_in ca_in 0 0
rpin plate_in level 10g
rsin sum_in level 10g

xcout plate_out vocm cap_cmim w=6.5u l=6.5u m=2
xwout plate_out 0 cparasitic c=3f
xgsout plate_out sum_out p1e 0 0 vgswitch
xgrout plate_out level p2e 0 0 vgswitch
xcaout sum_out ca_out cap_cmim w=6.5u l=6.5u m={ca_units}
xwsout sum_out 0 cparasitic c=12f
vca_out ca_out 0 0
rpout plate_out level 10g
rsout sum_out level 10g

* GATE LOADS
* Eight switch or dummy gates on every early output, counting those above, and the late
* and reset loads of the switch bench
xl1 vicm vicm p1e p1eb 0 vgswitch
xl2 vicm vicm p1e p1eb 0 vgswitch
xl3 vicm vicm p1e p1eb 0 vgswitch
xl4 vicm vicm p1e p1eb 0 vgswitch
xl5 vicm vicm p1e p1eb 0 vgswitch
xl6 vicm vicm 0 p1eb 0 vgswitch
xl7 vicm vicm p2e p2eb 0 vgswitch
xl8 vicm vicm p2e p2eb 0 vgswitch
xl9 vicm vicm p2e p2eb 0 vgswitch
xl10 vicm vicm p2e p2eb 0 vgswitch
xl11 vicm vicm p2e p2eb 0 vgswitch
xl12 vicm vicm p2e p2eb 0 vgswitch
xl13 vicm vicm 0 p2eb 0 vgswitch
xl14 vicm vicm rst 0 0 vgswitch
xl15 vicm vicm rst 0 0 vgswitch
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

.save p1e vicm level vhold#branch vhold_dm#branch vca_in#branch vca_out#branch
.control
set num_threads=1
option numdgt=7

tran 0.1n $&t_stop 50u 2n

* LEVELS
meas tran vicm_v find v(vicm) at=$&t_edge
meas tran level_v find v(level) at=$&t_edge

* EARLY FALL
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let t_from = t_edge - 100n
meas tran t_p1e90 when v(p1e)=$&v90 fall=1 td=$&t_from
meas tran t_p1e10 when v(p1e)=$&v10 fall=1 td=$&t_from
let fall_ns = 1e9*(t_p1e10 - t_p1e90)
print fall_ns

* TURN-OFF CHARGE
* Electrons left on the first hold plate as its switch opens, and taken from the second
* as its dummy turns on, over the same window around the fall
let t_before = t_edge - 50n
meas tran q_sw integ vhold#branch from=$&t_before to=$&t_count
meas tran q_dm integ vhold_dm#branch from=$&t_before to=$&t_count
let q_share_fc = -1e15*q_sw
let q_dummy_fc = 1e15*q_dm
print q_share_fc q_dummy_fc

* CHARGE LEFT ON CA
let t_a = t_count
let t_b = t_count + 2*period
meas tran q_in integ vca_in#branch from=$&t_a to=$&t_b
meas tran q_out integ vca_out#branch from=$&t_a to=$&t_b
let dq_dummy_in_fc = -1e15*q_in
let dq_dummy_out_fc = -1e15*q_out
print dq_dummy_in_fc dq_dummy_out_fc
.endc
.end
