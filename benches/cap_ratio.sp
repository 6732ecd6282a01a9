* zarbiq capacitor ratios: charge transfer of each integrator, driven apart, sampled at the end of phase 1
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
.include build/layout/top_loads.spice
.param vdd=1.2

* TIMING
* Period 5 us, PHI1 ends at 4.925 us of every period. Every drive changes 1.25 us into
* phase 2 and holds through phase 1. The record starts 30 periods after EN, because 20
* periods left a slow tail of 24 uV on integ1's first steps at tt, and holds 50 periods,
* past the 48 that repeat every drive's pattern.
.param period=5u
.param vocm_level=0.58
.param t_en=15u
.param t_base={t_en + 30*period}
.param t_stop={t_base + 50*period + 2u}
.param t_edge=1.25u
.csparam period={period}
.csparam t_base={t_base}
.csparam t_stop={t_stop}
* Step limit; a command that runs this deck runs it again at half if ngspice stops on a NaN
.param t_max=100n
.csparam t_max={t_max}

* DRIVES
* Differential squares about VOCM with no mean, so the lossless integ1 stays within 80 mV
* of where it starts: its input u1 (0.2 V, 8 periods) and its v2 pins u2 (0.2 V, 12
* periods), and integ2's v1 pins u3 (0.15 V, 16 periods)
.param amp_u1=0.2
.param amp_u2=0.2
.param amp_u3=0.15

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

* REFERENCE AND DRIVES
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
vu1p u1p_src 0 pulse({vocm_level - amp_u1/2} {vocm_level + amp_u1/2} {t_edge} 10n 10n {4*period - 10n} {8*period})
vu1n u1n_src 0 pulse({vocm_level + amp_u1/2} {vocm_level - amp_u1/2} {t_edge} 10n 10n {4*period - 10n} {8*period})
vu2p u2p_src 0 pulse({vocm_level - amp_u2/2} {vocm_level + amp_u2/2} {t_edge} 10n 10n {6*period - 10n} {12*period})
vu2n u2n_src 0 pulse({vocm_level + amp_u2/2} {vocm_level - amp_u2/2} {t_edge} 10n 10n {6*period - 10n} {12*period})
vu3p u3p_src 0 pulse({vocm_level - amp_u3/2} {vocm_level + amp_u3/2} {t_edge} 10n 10n {8*period - 10n} {16*period})
vu3n u3n_src 0 pulse({vocm_level + amp_u3/2} {vocm_level - amp_u3/2} {t_edge} 10n 10n {8*period - 10n} {16*period})
ru1p u1p_src u1p 1k
ru1n u1n_src u1n 1k
ru2p u2p_src u2p 1k
ru2n u2n_src u2n 1k
ru3p u3p_src u3p 1k
ru3n u3n_src u3n 1k

* BIAS AND DRIVER
* As in the top level, one of each for both integrators, with the top's own wiring
xbias vdd 0 en vbp vbpc vbnc vcmb vicm bias
xdriver vdd 0 en vcmb phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb driver
xwire 0 v1p v1p v1n v1n v2p v2p v2n v2n vocm u1p u1n vbp vbpc vbnc vcmb vicm
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb phi1 phi2 top_loads

* INTEGRATORS
* Each OTA output is joined to its own network. integ1 takes u1 at its input and u2 in
* place of v2; integ2 takes u3 in place of v1 and drives the 1 pF of the output pins.
xinteg1 vdd 0 u1p u1n v1p v1n v1p v1n u2p u2n s1p s1n cmc1 vocm vicm
+ vbp vbpc vbnc vcmb p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb integ1
xinteg2 vdd 0 u3p u3n v2p v2n v2p v2n s2p s2n cmc2 vocm vicm
+ vbp vbpc vbnc vcmb p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb integ2
cloadp v2p 0 1p
cloadn v2n 0 1p

.save phi1_src u1p_src u1n_src u2p_src u2n_src u3p_src u3n_src v1p v1n v2p v2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n $&t_stop $&t_base $&t_max

* RECORD
let phi1 = v(phi1_src)
let u1 = v(u1p_src) - v(u1n_src)
let u2 = v(u2p_src) - v(u2n_src)
let u3 = v(u3p_src) - v(u3n_src)
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
wrdata cap_ratio.dat phi1 u1 u2 v1 u3 v2
let record_end = $&t_stop
print record_end
.endc
.end
