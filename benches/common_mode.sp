* zarbiq common-mode settling: both OTAs switched, a 50 mV step of VOCM
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/driver.spice
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.include build/xschem/vgswitch.spice
.include build/xschem/tgate.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/zarbiq.spice
.param vdd=1.2

* TIMING
* Supply ramp and EN as in the step record, then 15 periods before VOCM steps
* in the middle of phase 2, and 110 us after it.
.param period=5u
.param vocm_level=0.58
.param vocm_step=0.05
.param t_en=15u
.param t_step={t_en + 15*period + 1.25u}
.param t_stop={t_step + 110u}
.csparam t_en={t_en}
.csparam vdd={vdd}
.csparam t_stop={t_stop}

* SUPPLY
vsup vdd 0 pwl(0 0 10u {vdd})

* ENABLE AND CLOCK
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k
vphi1 phi1_src 0 pulse(0 {vdd} 2.575u 2n 2n 2.348u {period})
vphi2 phi2_src 0 pulse(0 {vdd} 0.075u 2n 2n 2.348u {period})
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* REFERENCE AND INPUT
* The inputs follow the reference, so the differential input stays zero.
vocm vocm_src 0 pwl(0 {vocm_level} {t_step} {vocm_level} {t_step + 10n} {vocm_level + vocm_step})
rocm vocm_src vocm 10k
rinp vocm_src inp 1k
rinn vocm_src inn 1k

* DEVICE UNDER TEST
xdut vdd 0 en phi1 phi2 vocm inp inn outp outn zarbiq
cloadp outp 0 1p
cloadn outn 0 1p

.save phi1_src vocm_src vocm outp outn xdut.v1p xdut.v1n xdut.s1p xdut.s1n xdut.s2p xdut.s2n xdut.rst
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n $&t_stop $&t_en 100n

* RELEASE OF THE EN-LOW STATE
let half = vdd/2
meas tran t_release when v(xdut.rst)=$&half fall=1
let release_us = 1e6*(t_release - t_en)
print release_us

let phi1 = v(phi1_src)
let vsrc = v(vocm_src)
let vref = v(vocm)
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2
let cm2 = (v(outp) + v(outn))/2
let sum1 = (v(xdut.s1p) + v(xdut.s1n))/2
let sum2 = (v(xdut.s2p) + v(xdut.s2n))/2
* SUMMING NODES AT THE RELEASE
* The lower of the two common modes, where each OTA's pair enters its feedback loop
meas tran sum1_release find sum1 at=t_release
meas tran sum2_release find sum2 at=t_release
let sum_release_mv = 1e3*(sum1_release + sum2_release - abs(sum1_release - sum2_release))/2
print sum_release_mv

wrdata common_mode.dat phi1 vsrc vref cm1 cm2 sum1 sum2
.endc
.end
