* zarbiq gate driver edges: early fall time, early pair skew, late lag, supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/driver.spice
.include build/xschem/vgswitch.spice
.include build/xschem/tgate.spice
.include build/xschem/cmfb.spice
.include build/layout/top_loads.spice
.option method=gear reltol=1e-4
.param vdd=1.2
.param period=5u
.param t_en=1u
.csparam vdd={vdd}
.csparam period={period}

* SUPPLY
vsup vdd_src 0 {vdd}
vidd vdd_src vdd 0

* ENABLE AND CLOCK
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k
vphi1 phi1_src 0 pulse(0 {vdd} 2.575u 2n 2n 2.348u {period})
vphi2 phi2_src 0 pulse(0 {vdd} 0.075u 2n 2n 2.348u {period})
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* OUTPUT COMMON MODE
vocm vocm_src 0 0.58
rocm vocm_src vocm 10k
cocm vocm 0 2p

* BIAS
* Supplied ahead of vidd, so the supply current is the driver's alone
xbias vdd_src 0 en vbp vbpc vbnc vcmb vicm bias
xlbp vbp 0 cparasitic c=300f
xlbpc vbpc 0 cparasitic c=300f
xlbnc vbnc 0 cparasitic c=300f
xlcmb vcmb 0 cparasitic c=300f
xlicm vicm 0 cparasitic c=30f

* DEVICE UNDER TEST
xdut vdd 0 en vcmb phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb driver

* GATE LOADS
* Every early output drives eight switch or dummy gates and every late output eight
* transmission gates, as in the two integrators, with the same wiring as the switch
* bench. The channels sit at VICM from the bias cell.
xl1 vicm vicm p1e p1eb 0 vgswitch
xl2 vicm vicm p1e p1eb 0 vgswitch
xl3 vicm vicm p1e p1eb 0 vgswitch
xl4 vicm vicm p1e p1eb 0 vgswitch
xl5 vicm vicm p1e p1eb 0 vgswitch
xl6 vicm vicm p1e p1eb 0 vgswitch
xl7 vicm vicm p1e p1eb 0 vgswitch
xl8 vicm vicm p1e p1eb 0 vgswitch
xl9 vicm vicm p2e p2eb 0 vgswitch
xl10 vicm vicm p2e p2eb 0 vgswitch
xl11 vicm vicm p2e p2eb 0 vgswitch
xl12 vicm vicm p2e p2eb 0 vgswitch
xl13 vicm vicm p2e p2eb 0 vgswitch
xl14 vicm vicm p2e p2eb 0 vgswitch
xl15 vicm vicm p2e p2eb 0 vgswitch
xl16 vicm vicm p2e p2eb 0 vgswitch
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

.save p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb vidd#branch
.control
set num_threads=1
option numdgt=7
tran 0.1n 63u 0 5n

* EN LOW LEVELS
meas tran p1e_off find v(p1e) at=0.5u
meas tran p1eb_off find v(p1eb) at=0.5u
meas tran p1l_off find v(p1l) at=0.5u
meas tran p1lb_off find v(p1lb) at=0.5u
meas tran rst_off find v(rst) at=0.5u
meas tran rstb_off find v(rstb) at=0.5u
print p1e_off p1eb_off p1l_off p1lb_off rst_off rstb_off

* EN HIGH LEVELS
meas tran rst_on find v(rst) at=62u
meas tran rstb_on find v(rstb) at=62u
print rst_on rstb_on

* EDGES
* The cell holds its EN-low state for up to 33 us after EN rises (ss with bcs passives),
* so edges are taken from 55 us on. Fall time is 90 to 10 percent of vdd.
let v90 = 0.9*$&vdd
let v10 = 0.1*$&vdd
let vmid = 0.5*$&vdd
let t_from = 55.5u
meas tran p1e_fall trig v(p1e) val=v90 fall=1 td=t_from targ v(p1e) val=v10 fall=1 td=t_from
meas tran p2e_fall trig v(p2e) val=v90 fall=1 td=t_from targ v(p2e) val=v10 fall=1 td=t_from
meas tran p1_skew trig v(p1e) val=vmid fall=1 td=t_from targ v(p1eb) val=vmid rise=1 td=t_from
meas tran p2_skew trig v(p2e) val=vmid fall=1 td=t_from targ v(p2eb) val=vmid rise=1 td=t_from
meas tran p1_lag trig v(p1e) val=vmid fall=1 td=t_from targ v(p1l) val=vmid fall=1 td=t_from
meas tran p2_lag trig v(p2e) val=vmid fall=1 td=t_from targ v(p2l) val=vmid fall=1 td=t_from
meas tran p1_late_skew trig v(p1l) val=vmid fall=1 td=t_from targ v(p1lb) val=vmid rise=1 td=t_from
meas tran p2_late_skew trig v(p2l) val=vmid fall=1 td=t_from targ v(p2lb) val=vmid rise=1 td=t_from
meas tran gap trig v(p1l) val=v10 fall=1 td=t_from targ v(p2e) val=v10 rise=1 td=t_from
let p1e_fall_ns = 1e9*p1e_fall
let p2e_fall_ns = 1e9*p2e_fall
let p1_skew_ns = 1e9*p1_skew
let p2_skew_ns = 1e9*p2_skew
let p1_lag_ns = 1e9*p1_lag
let p2_lag_ns = 1e9*p2_lag
let p1_late_skew_ns = 1e9*p1_late_skew
let p2_late_skew_ns = 1e9*p2_late_skew
let gap_ns = 1e9*gap
print p1e_fall_ns p2e_fall_ns p1_skew_ns p2_skew_ns p1_lag_ns p2_lag_ns
print p1_late_skew_ns p2_late_skew_ns gap_ns

* SUPPLY CURRENT
meas tran idd_avg avg i(vidd) from=57u to=62u
let driver_ua = 1e6*idd_avg
print driver_ua
.endc
.end
