* zarbiq OTA offsets: summing-node differentials at zero input, end of phase 1, once the common mode has settled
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
* Supply ramp and EN as in the step record. The driver releases about 11 us after EN at
* tt and the common mode settles about 38 us after that, so the differentials are read at
* the end of the twelfth phase 1 after EN, about 49 us after the release and 10 ns before
* PHI1 falls at its source.
.param period=5u
.param vocm_level=0.58
.param t_en=15u
.param t_read={t_en + 12*period - 0.085u}
.param t_stop={t_read + 0.1u}
* Step limit; a command that runs this deck runs it again at half if ngspice stops on a NaN
.param t_max=100n
.csparam t_read={t_read}
.csparam t_stop={t_stop}
.csparam period={period}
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
* Both inputs sit at VOCM, so the differential input is zero
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
rinp vocm_src inp 1k
rinn vocm_src inn 1k

* DEVICE UNDER TEST
xdut vdd 0 en phi1 phi2 vocm inp inn outp outn zarbiq
cloadp outp 0 1p
cloadn outn 0 1p

.save xdut.s1p xdut.s1n xdut.s2p xdut.s2n outp outn xdut.v1p xdut.v1n
.control
set num_threads=1
tran 10n $&t_stop 0 $&t_max

* SUMMING-NODE DIFFERENTIALS
* One period earlier as well, to show that the reading has settled
let t_early = t_read - period
let s1 = v(xdut.s1p) - v(xdut.s1n)
let s2 = v(xdut.s2p) - v(xdut.s2n)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(outp) - v(outn)
meas tran s1_now find s1 at=$&t_read
meas tran s2_now find s2 at=$&t_read
meas tran s1_before find s1 at=$&t_early
meas tran s2_before find s2 at=$&t_early
meas tran v1_diff find v1 at=$&t_read
meas tran v2_diff find v2 at=$&t_read
let ota1_offset_mv = 1e3*s1_now
let ota2_offset_mv = 1e3*s2_now
let ota1_change_uv = 1e6*(s1_now - s1_before)
let ota2_change_uv = 1e6*(s2_now - s2_before)
let v1_offset_mv = 1e3*v1_diff
let v2_offset_mv = 1e3*v2_diff
print ota1_offset_mv ota2_offset_mv ota1_change_uv ota2_change_uv v1_offset_mv v2_offset_mv
.endc
.end
