* zarbiq driver edges into the whole biquad's gates: early fall time, early pair skew, late lag
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/driver.spice
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.include build/xschem/tgate.spice
.include build/xschem/vgswitch.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include build/layout/top_loads.spice
.param vdd=1.2
.param period=5u
.param vocm_level=0.58
.param t_en=0.5u
.param t_stop=70.1u
.param t_max=20n
.csparam vdd={vdd}
.csparam t_en={t_en}
.csparam t_stop={t_stop}
.csparam t_max={t_max}

* SUPPLY, ENABLE AND CLOCK
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k
vphi1 phi1_src 0 pulse(0 {vdd} 2.575u 2n 2n 2.348u {period})
vphi2 phi2_src 0 pulse(0 {vdd} 0.075u 2n 2n 2.348u {period})
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* REFERENCE AND INPUT
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
rinp vocm_src inp 1k
rinn vocm_src inn 1k

* BIQUAD
* Joined as in the top cell: each OTA output pin to the network it drives
xbias vdd 0 en vbp vbpc vbnc vcmb vicm bias
xdut vdd 0 en vcmb phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb driver
xinteg1 vdd 0 inp inn v1p v1n v1p v1n outp outn s1p s1n cmc1 vocm vicm
+ vbp vbpc vbnc vcmb p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb integ1
xinteg2 vdd 0 v1p v1n outp outn outp outn s2p s2n cmc2 vocm vicm
+ vbp vbpc vbnc vcmb p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb integ2
cloadp outp 0 1p
cloadn outn 0 1p

* TOP-LEVEL WIRING
* The top cell's own wires, from the extraction of its wiring cell, each net whole
xwire 0 v1p v1p v1n v1n outp outp outn outn vocm inp inn vbp vbpc vbnc vcmb vicm
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb phi1 phi2 top_loads

.save p1e p1eb p1l p2e p2eb p2l rst
.control
set num_threads=1
option numdgt=7
tran 0.1n $&t_stop 0 $&t_max

* RELEASE
let v90 = 0.9*vdd
let v10 = 0.1*vdd
let v50 = 0.5*vdd
meas tran t_release when v(rst)=$&v50 fall=1
let release_us = 1e6*(t_release - t_en)
print release_us

* EDGES
* The driver holds its EN-low state for 52 us after EN rises at slow_cold, so the edges
* are the first P2E and P1E falls after 65.5 us, at 67.4 and 69.9 us.
let t_from = 65.5u
meas tran p1e_fall trig v(p1e) val=$&v90 fall=1 td=$&t_from targ v(p1e) val=$&v10 fall=1 td=$&t_from
meas tran p2e_fall trig v(p2e) val=$&v90 fall=1 td=$&t_from targ v(p2e) val=$&v10 fall=1 td=$&t_from
meas tran p1_skew trig v(p1e) val=$&v50 fall=1 td=$&t_from targ v(p1eb) val=$&v50 rise=1 td=$&t_from
meas tran p2_skew trig v(p2e) val=$&v50 fall=1 td=$&t_from targ v(p2eb) val=$&v50 rise=1 td=$&t_from
meas tran p1_lag trig v(p1e) val=$&v50 fall=1 td=$&t_from targ v(p1l) val=$&v50 fall=1 td=$&t_from
meas tran p2_lag trig v(p2e) val=$&v50 fall=1 td=$&t_from targ v(p2l) val=$&v50 fall=1 td=$&t_from
let p1e_fall_ns = 1e9*p1e_fall
let p2e_fall_ns = 1e9*p2e_fall
let p1_skew_ns = 1e9*p1_skew
let p2_skew_ns = 1e9*p2_skew
let p1_lag_ns = 1e9*p1_lag
let p2_lag_ns = 1e9*p2_lag

* WORST OF THE TWO PHASES
let fall_ns = 0.5*(p1e_fall_ns + p2e_fall_ns + abs(p1e_fall_ns - p2e_fall_ns))
let lag_ns = 0.5*(p1_lag_ns + p2_lag_ns - abs(p1_lag_ns - p2_lag_ns))
print p1e_fall_ns p2e_fall_ns fall_ns
print p1_skew_ns p2_skew_ns
print p1_lag_ns p2_lag_ns lag_ns
.endc
.end
