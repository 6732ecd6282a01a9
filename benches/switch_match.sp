* zarbiq switch matching: charge left on CA by the P-side and N-side plates, difference per period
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
.param ca_units=54
.param vocm_level=0.58
.param period=5u
.param t_en=0.5u
* Counted past the driver's release, which mismatch moves from about 10 to 16 us at tt
.param t_edge=24.925u
.param t_count={t_edge + 75n}
.param t_stop={t_count + 2*period + 0.1u}
.csparam t_count={t_count}
.csparam t_stop={t_stop}
* Step limit; a command that runs this deck runs it again at half if ngspice stops on a NaN
.param t_max=2n
.csparam t_max={t_max}
.csparam period={period}

* SUPPLY, ENABLE AND CLOCK
* As in the switch bench, the bias has EN tied high and the driver is enabled at t_en,
* so both stand-in summing nodes sit at a settled VICM when the switches start.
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

* P AND N PLATES
* One C1 plate of each side, switched to VICM in phase 2 and to a stand-in summing node of
* CA's size in phase 1, counted through vca_p and vca_n. The far plates sit at VOCM.
* The 10 GOhm resistors only set the DC level of the floating nodes.
xcp plate_p vocm cap_cmim w=6.5u l=6.5u m=2
xwp plate_p 0 cparasitic c=3f
xgsp plate_p sum_p p1e p1eb 0 vgswitch
xgrp plate_p vicm p2e p2eb 0 vgswitch
xcap sum_p ca_p cap_cmim w=6.5u l=6.5u m={ca_units}
xwsp sum_p 0 cparasitic c=12f
vca_p ca_p 0 0
rpp plate_p vicm 10g
rsp sum_p vicm 10g

xcn plate_n vocm cap_cmim w=6.5u l=6.5u m=2
xwn plate_n 0 cparasitic c=3f
xgsn plate_n sum_n p1e p1eb 0 vgswitch
xgrn plate_n vicm p2e p2eb 0 vgswitch
xcan sum_n ca_n cap_cmim w=6.5u l=6.5u m={ca_units}
xwsn sum_n 0 cparasitic c=12f
vca_n ca_n 0 0
rpn plate_n vicm 10g
rsn sum_n vicm 10g

* GATE LOADS
* Eight switch or dummy gates on every early output, counting the two plates above, and
* the late and reset loads of the switch bench
xl1 vicm vicm p1e p1eb 0 vgswitch
xl2 vicm vicm p1e p1eb 0 vgswitch
xl3 vicm vicm p1e p1eb 0 vgswitch
xl4 vicm vicm p1e p1eb 0 vgswitch
xl5 vicm vicm p1e p1eb 0 vgswitch
xl6 vicm vicm p1e p1eb 0 vgswitch
xl7 vicm vicm p2e p2eb 0 vgswitch
xl8 vicm vicm p2e p2eb 0 vgswitch
xl9 vicm vicm p2e p2eb 0 vgswitch
xl10 vicm vicm p2e p2eb 0 vgswitch
xl11 vicm vicm p2e p2eb 0 vgswitch
xl12 vicm vicm p2e p2eb 0 vgswitch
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

.save vca_p#branch vca_n#branch
.control
set num_threads=1
tran 0.1n $&t_stop 0 $&t_max

* CHARGE LEFT PER PERIOD
* Electrons into each summing-node capacitor over two periods from the same point of
* phase 1, halved
let t_a = t_count
let t_b = t_count + 2*period
meas tran q_p integ vca_p#branch from=$&t_a to=$&t_b
meas tran q_n integ vca_n#branch from=$&t_a to=$&t_b
let dq_p_fc = -0.5e15*q_p
let dq_n_fc = -0.5e15*q_n
let dq_pn_fc = dq_p_fc - dq_n_fc
print dq_p_fc dq_n_fc dq_pn_fc
.endc
.end
