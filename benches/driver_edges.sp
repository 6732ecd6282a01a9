* zarbiq gate driver edges: early fall time, early pair skew, late lag, supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/driver.spice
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
* Switch gates as MIM stand-ins (eight gates, about 6 fF early and 20 fF late), wire as
* cparasitic, both outside the cell
xg1e p1e 0 cap_cmim w=2u l=2u m=1
xg1eb p1eb 0 cap_cmim w=2u l=2u m=1
xg2e p2e 0 cap_cmim w=2u l=2u m=1
xg2eb p2eb 0 cap_cmim w=2u l=2u m=1
xg1l p1l 0 cap_cmim w=3.65u l=3.65u m=1
xg1lb p1lb 0 cap_cmim w=3.65u l=3.65u m=1
xg2l p2l 0 cap_cmim w=3.65u l=3.65u m=1
xg2lb p2lb 0 cap_cmim w=3.65u l=3.65u m=1
xw1e p1e 0 cparasitic c=25f
xw1eb p1eb 0 cparasitic c=25f
xw2e p2e 0 cparasitic c=25f
xw2eb p2eb 0 cparasitic c=25f
xw1l p1l 0 cparasitic c=25f
xw1lb p1lb 0 cparasitic c=25f
xw2l p2l 0 cparasitic c=25f
xw2lb p2lb 0 cparasitic c=25f
xwrst rst 0 cparasitic c=20f
xwrstb rstb 0 cparasitic c=20f

.save p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb vidd#branch
.control
set num_threads=1
option numdgt=7
tran 0.1n 33u 0 5n

* EN LOW LEVELS
meas tran p1e_off find v(p1e) at=0.5u
meas tran p1eb_off find v(p1eb) at=0.5u
meas tran p1l_off find v(p1l) at=0.5u
meas tran p1lb_off find v(p1lb) at=0.5u
meas tran rst_off find v(rst) at=0.5u
meas tran rstb_off find v(rstb) at=0.5u
print p1e_off p1eb_off p1l_off p1lb_off rst_off rstb_off

* EN HIGH LEVELS
meas tran rst_on find v(rst) at=32u
meas tran rstb_on find v(rstb) at=32u
print rst_on rstb_on

* EDGES
* The cell holds its EN-low state for up to 10 us after EN rises, so edges are taken
* from 25 us on. Fall time is 90 to 10 percent of vdd.
let v90 = 0.9*$&vdd
let v10 = 0.1*$&vdd
let vmid = 0.5*$&vdd
let t_from = 25.5u
meas tran p1e_fall trig v(p1e) val=v90 fall=1 td=t_from targ v(p1e) val=v10 fall=1 td=t_from
meas tran p2e_fall trig v(p2e) val=v90 fall=1 td=t_from targ v(p2e) val=v10 fall=1 td=t_from
meas tran p1e_mid when v(p1e)=vmid fall=1 td=t_from
meas tran p1eb_mid when v(p1eb)=vmid rise=1 td=t_from
meas tran p1l_mid when v(p1l)=vmid fall=1 td=t_from
meas tran p1lb_mid when v(p1lb)=vmid rise=1 td=t_from
meas tran p2e_mid when v(p2e)=vmid fall=1 td=t_from
meas tran p2eb_mid when v(p2eb)=vmid rise=1 td=t_from
meas tran p2l_mid when v(p2l)=vmid fall=1 td=t_from
meas tran p2lb_mid when v(p2lb)=vmid rise=1 td=t_from
meas tran p1l_low when v(p1l)=v10 fall=1 td=t_from
meas tran p2e_rise when v(p2e)=v10 rise=1 td=p1l_low
let p1e_fall_ns = 1e9*p1e_fall
let p2e_fall_ns = 1e9*p2e_fall
let p1_skew_ns = 1e9*(p1eb_mid - p1e_mid)
let p2_skew_ns = 1e9*(p2eb_mid - p2e_mid)
let p1_lag_ns = 1e9*(p1l_mid - p1e_mid)
let p2_lag_ns = 1e9*(p2l_mid - p2e_mid)
let p1_late_skew_ns = 1e9*(p1lb_mid - p1l_mid)
let p2_late_skew_ns = 1e9*(p2lb_mid - p2l_mid)
let gap_ns = 1e9*(p2e_rise - p1l_low)
print p1e_fall_ns p2e_fall_ns p1_skew_ns p2_skew_ns p1_lag_ns p2_lag_ns
print p1_late_skew_ns p2_late_skew_ns gap_ns

* SUPPLY CURRENT
meas tran idd_avg avg i(vidd) from=27u to=32u
let driver_ua = 1e6*idd_avg
print driver_ua
.endc
.end
