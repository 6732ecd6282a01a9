* zarbiq summing-side charge: integ1 with its summing nodes held by the bench, charge drawn from each in phase 1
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
.include build/layout/top_loads.spice
.param vdd=1.2

* TIMING
* Period 5 us, PHI1 from 2.575 to 4.925 us of every period. Every drive changes 1.25 us
* into phase 2 and holds through phase 1. The driver releases about 53 us after EN at
* slow_cold, so the record starts 14 periods after EN and holds 16 periods, two rounds
* of the slowest drive. A command at tt alone may set fewer of either.
.param period=5u
.param vocm_level=0.58
.param sum_level=0.21
.param t_en=15u
.param lead=14
.param windows=16
.param t_base={t_en + lead*period}
.param t_stop={t_base + windows*period + 50n}
.param t_edge=1.25u
.csparam t_base={t_base}
.csparam t_stop={t_stop}
* Step limit; a command that runs this deck runs it again at half if ngspice stops on a NaN
.param t_max=100n
.csparam t_max={t_max}

* DRIVES
* Differential squares with no mean: the summing nodes about a level near VICM (50 mV,
* every period), integ1's v2 pins about VOCM (0.2 V, every 2 periods) and its input
* (0.2 V, every 4 periods)
.param amp_sum=0.05
.param amp_v2=0.2
.param amp_in=0.2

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
* The summing nodes are held through 1 kOhm; the charge that each takes is counted
* through its own source, vsump and vsumn.
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
vsump sump_src 0 pulse({sum_level - amp_sum/4} {sum_level + amp_sum/4} {t_edge} 10n 10n {period - 10n} {2*period})
vsumn sumn_src 0 pulse({sum_level + amp_sum/4} {sum_level - amp_sum/4} {t_edge} 10n 10n {period - 10n} {2*period})
vv2p v2p_src 0 pulse({vocm_level - amp_v2/2} {vocm_level + amp_v2/2} {t_edge} 10n 10n {2*period - 10n} {4*period})
vv2n v2n_src 0 pulse({vocm_level + amp_v2/2} {vocm_level - amp_v2/2} {t_edge} 10n 10n {2*period - 10n} {4*period})
vinp inp_src 0 pulse({vocm_level - amp_in/2} {vocm_level + amp_in/2} {t_edge} 10n 10n {4*period - 10n} {8*period})
vinn inn_src 0 pulse({vocm_level + amp_in/2} {vocm_level - amp_in/2} {t_edge} 10n 10n {4*period - 10n} {8*period})
rsump sump_src sump 1k
rsumn sumn_src sumn 1k
rv2p v2p_src v2p 1k
rv2n v2n_src v2n 1k
rinp inp_src inp 1k
rinn inn_src inn 1k
* The network that the OTA drives and the OTA's own output are each held at VOCM, as they
* stand at DC in the biquad. With its inputs held the OTA would otherwise slew its output
* through phase 1 with the summing nodes' drive, and couple that into the count.
rv1p vocm_src v1p 1k
rv1n vocm_src v1n 1k
roap vocm_src oap 1k
roan vocm_src oan 1k

* BIAS AND DRIVER
* As in the top level, with the top's own wiring
xbias vdd 0 en vbp vbpc vbnc vcmb vicm bias
xdriver vdd 0 en vcmb phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb driver
xwire 0 oap v1p oan v1n v2p v2p v2n v2n vocm inp inn vbp vbpc vbnc vcmb vicm
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb phi1 phi2 top_loads

* INTEGRATOR
xinteg1 vdd 0 inp inn oap oan v1p v1n v2p v2n sump sumn cmc1 vocm vicm
+ vbp vbpc vbnc vcmb p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb integ1

.save phi1_src sump_src sumn_src v2p_src v2n_src inp_src inn_src vsump#branch vsumn#branch
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10n $&t_stop $&t_base $&t_max

* RECORD
* Charge into each summing node, counted positive into the node
let phi1 = v(phi1_src)
let sump = v(sump_src)
let sumn = v(sumn_src)
let v2p = v(v2p_src)
let v2n = v(v2n_src)
let inp = v(inp_src)
let inn = v(inn_src)
let isump = -i(vsump)
let isumn = -i(vsumn)
wrdata plate_charge.dat phi1 sump sumn v2p v2n inp inn isump isumn
let record_end = $&t_stop
print record_end
.endc
.end
