* zarbiq sine record: 1 kHz through the whole biquad, sampled at the end of phase 1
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
* Period 5 us, PHI1 ends at 4.925 us of every period. The record starts 1.35 ms after
* t = 0, at least 1.28 ms after the driver's slowest release, and holds 400 periods,
* exactly two cycles of the sine.
.param period=5u
.param vocm_level=0.58
.param f_sine=1k
* differential input peak; the command sets it for 0.4 V differential peak at the output
.param vin_peak=0.412
.param t_en=15u
.param t_record=1.35m
.param t_stop={t_record + 400*period + 2u}
.csparam period={period}
.csparam t_record={t_record}
.csparam t_stop={t_stop}
* Step limit; a command that runs this deck runs it again at half if ngspice stops on a NaN
.param t_max=100n
.csparam t_max={t_max}

* SUPPLY
vsup vdd_src 0 pwl(0 0 10u {vdd})
vidd vdd_src vdd 0

* ENABLE AND CLOCK
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k
vphi1 phi1_src 0 pulse(0 {vdd} 2.575u 2n 2n 2.348u {period})
vphi2 phi2_src 0 pulse(0 {vdd} 0.075u 2n 2n 2.348u {period})
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* REFERENCE AND INPUT
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
vinp inp_src 0 sin({vocm_level} {vin_peak/2} {f_sine})
vinn inn_src 0 sin({vocm_level} {-vin_peak/2} {f_sine})
rinp inp_src inp 1k
rinn inn_src inn 1k

* DEVICE UNDER TEST
xdut vdd 0 en phi1 phi2 vocm inp inn outp outn zarbiq
cloadp outp 0 1p
cloadn outn 0 1p

.save phi1_src inp_src inn_src outp outn xdut.v1p xdut.v1n vidd#branch
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n $&t_stop $&t_record $&t_max

meas tran idd_avg avg i(vidd)
let idd_ua = 1e6*idd_avg
print idd_ua

* RECORD
let phi1 = v(phi1_src)
let vind = v(inp_src) - v(inn_src)
let voutd = v(outp) - v(outn)
let v1d = v(xdut.v1p) - v(xdut.v1n)
wrdata sine.dat phi1 vind voutd v1d
.endc
.end
