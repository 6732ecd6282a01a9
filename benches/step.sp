* zarbiq step record: supply ramp with EN low, EN high, baseline at -0.2 V, step to +0.2 V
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
* Period 5 us, phases high 2.35 us with 0.15 us non-overlap. PHI1 ends at 4.925 us
* of every period, where the fit samples. The step falls in the middle of phase 2.
.param period=5u
.param vocm_level=0.58
.param vstep=0.2
.param t_en=15u
.param t_base={t_en + 20*period}
.param t_step={t_base + 10*period + 1.25u}
.param t_stop={t_base + 110*period + 1u}
.csparam period={period}
.csparam t_base={t_base}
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
vinp inp_src 0 pwl(0 {vocm_level - vstep/2} {t_step} {vocm_level - vstep/2} {t_step + 10n} {vocm_level + vstep/2})
vinn inn_src 0 pwl(0 {vocm_level + vstep/2} {t_step} {vocm_level + vstep/2} {t_step + 10n} {vocm_level - vstep/2})
rinp inp_src inp 1k
rinn inn_src inn 1k

* DEVICE UNDER TEST
xdut vdd 0 en phi1 phi2 vocm inp inn outp outn zarbiq
cloadp outp 0 1p
cloadn outn 0 1p

.save phi1_src inp_src inn_src vocm_src outp outn xdut.v1p xdut.v1n vidd#branch
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n $&t_stop $&t_base $&t_max

* SUPPLY CURRENT
let t_from = t_base
let t_to = t_base + 100*period
meas tran idd_avg avg i(vidd) from=$&t_from to=$&t_to
let idd_ua = 1e6*idd_avg
print idd_ua

* RECORD FOR THE FIT
let phi1 = v(phi1_src)
let vind = v(inp_src) - v(inn_src)
let voutd = v(outp) - v(outn)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
* The VOCM pin carries the gates' switching kicks through its 10 kOhm, so swings are taken from the source
let vref = v(vocm_src)
wrdata step.dat phi1 vind voutd v1p v1n vref
.endc
.end
