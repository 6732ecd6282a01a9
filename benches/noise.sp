* zarbiq noise: OTA1 and OTA2 in their phase-1 feedback configurations, .noise and noise gains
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
* A 1e11 Ohm node shunt in place of the configuration's 1e12 Ohm: at slow_cold, on the drawn
* IP, the tied operating point failed every gmin and source step with 1e12 Ohm (with 500
* iterations and 50 gmin and source steps too), and the transient fallback did not finish.
* The shunt lowers the estimate, by 7% at tt against 1e12 Ohm; the README gives both.
.option method=gear reltol=1e-4 rshunt=1e11
.param vocm_level=0.58
.param t_en=0.5u
.param period=5u
.param t_stop={20*period + 2.3u}
.csparam t_stop={t_stop}

* SUPPLY AND ENABLE
* EN is low at the start of the transient and high for the held operating point
vsup vdd 0 {vdd}
ven en_src 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k

* CLOCK
* PHI1 is high from t = 0 and the run stops 2.3 us into phase 1, so each source's
* DC value is its held level
vphi1 phi1_src 0 pulse({vdd} 0 2.35u 2n 2n 2.648u {period})
vphi2 phi2_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.348u {period})
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* REFERENCES AND INPUTS
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
rinp vocm_src inp 1k
rinn vocm_src inn 1k

* FIRST INTEGRATOR
xbias vdd 0 en vbp vbpc vbnc vcmb vicm bias
xdrv vdd 0 en vcmb phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb driver
xinteg vdd 0 inp inn oap oan v1p v1n v2p v2n sump sumn cmc vocm vicm vbp vbpc vbnc vcmb
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb integ1

* SECOND INTEGRATOR
* In phase 1 C4 sits between v1 and VICM, so OTA1's noise does not reach v2. OTA2's
* noise reaches v1 only through C5 (C5/CA = 0.037 of v2), under 0.2% of OTA1's noise
* power, so each OTA is read at its own output with both loops closed.
xinteg2 vdd 0 v1p v1n o2p o2n v2p v2n s2p s2n cmc2 vocm vicm vbp vbpc vbnc vcmb
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb integ2
cloadp v2p 0 1p
cloadn v2n 0 1p

* TOP-LEVEL WIRING
* The top's own wires, each OTA drop on the OTA side of its break
xwire 0 oap v1p oan v1n o2p v2p o2n v2n vocm inp inn vbp vbpc vbnc vcmb vicm
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb phi1 phi2 top_loads

* LOOP BREAK
* The OTA output drives its network through these sources. A differential voltage here
* gives the OTA's own gain, and a differential current into v1 with the break closed
* gives the whole feedback factor, parasitic paths from the drawn output included.
vxp oap v1p dc 0 ac 0
vxn oan v1n dc 0 ac 0
ixp 0 v1p dc 0 ac 0
ixn 0 v1n dc 0 ac 0
vyp o2p v2p dc 0 ac 0
vyn o2n v2n dc 0 ac 0
iyp 0 v2p dc 0 ac 0
iyn 0 v2n dc 0 ac 0

* TIES
* Open (1e15 Ohm) during the transient, shorted after it, each to its node's final
* value plus a DC servo term, as in the loop bench. The 1e12 H inductors are open
* far below 10 Hz.
.subckt tie node control1 control2 gain1=0.5 gain2=0
vtie src servo1 dc 0
eservo1 servo1 servo2 control1 0 {gain1}
eservo2 servo2 0 control2 0 {gain2}
rtie src mid 1e15
ltie mid node 1e12
.ends tie
xtsump sump v1p v1n tie gain1=0.25 gain2=-0.25
xtsumn sumn v1n v1p tie gain1=0.25 gain2=-0.25
xtcmc cmc v1p v1n tie gain1=0.5 gain2=0.5
xts2p s2p v2p v2n tie gain1=0.25 gain2=-0.25
xts2n s2n v2n v2p tie gain1=0.25 gain2=-0.25
xtcmc2 cmc2 v2p v2n tie gain1=0.5 gain2=0.5

* TRANSIENT REFERENCES
* Isolated sources that keep each node's final transient value for the distance
vrsump rsump 0 dc 0
vrsumn rsumn 0 dc 0
vrcmc rcmc 0 dc 0
vroap roap 0 dc 0
vroan roan 0 dc 0
vrs2p rs2p 0 dc 0
vrs2n rs2n 0 dc 0
vrcmc2 rcmc2 0 dc 0
vro2p ro2p 0 dc 0
vro2n ro2n 0 dc 0

* BIAS RESISTOR
* The bias core's rppd, fed by 1 uA, shows that the kit's resistors make noise
itest 0 rtest dc 1u ac 1
xrtest rtest 0 0 rppd w=0.5e-6 l=265e-6 b=0 m=1

* UNIT CAPACITOR
vcap unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=6.5u l=6.5u

.ic v(sump)=0.2 v(sumn)=0.2 v(oap)={vocm_level} v(oan)={vocm_level} v(cmc)=0.3
.ic v(s2p)=0.2 v(s2n)=0.2 v(o2p)={vocm_level} v(o2n)={vocm_level} v(cmc2)=0.3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* SETTLE SWITCHED
tran 10n $&t_stop 0 20n

* TIE TO THE TRANSIENT
foreach node sump sumn cmc oap oan s2p s2n cmc2 o2p o2n
  let final = v($node)[length(v($node)) - 1]
  alter @vr{$node}[dc] = $&final
end
foreach tie sump:v1p:v1n sumn:v1n:v1p
  strslice node $tie 0 4
  strslice output $tie 5 3
  strslice other $tie 9 3
  let final = v($node)[length(v($node)) - 1] - 0.25*v($output)[length(v($output)) - 1] + 0.25*v($other)[length(v($other)) - 1]
  alter @v.xt{$node}.vtie[dc] = $&final
  alter @r.xt{$node}.rtie[resistance] = 1m
end
foreach tie s2p:v2p:v2n s2n:v2n:v2p
  strslice node $tie 0 3
  strslice output $tie 4 3
  strslice other $tie 8 3
  let final = v($node)[length(v($node)) - 1] - 0.25*v($output)[length(v($output)) - 1] + 0.25*v($other)[length(v($other)) - 1]
  alter @v.xt{$node}.vtie[dc] = $&final
  alter @r.xt{$node}.rtie[resistance] = 1m
end
let final = v(cmc)[length(v(cmc)) - 1] - 0.5*v(v1p)[length(v(v1p)) - 1] - 0.5*v(v1n)[length(v(v1n)) - 1]
alter @v.xtcmc.vtie[dc] = $&final
alter @r.xtcmc.rtie[resistance] = 1m
let final = v(cmc2)[length(v(cmc2)) - 1] - 0.5*v(v2p)[length(v(v2p)) - 1] - 0.5*v(v2n)[length(v(v2n)) - 1]
alter @v.xtcmc2.vtie[dc] = $&final
alter @r.xtcmc2.rtie[resistance] = 1m

* OPERATING POINT DISTANCE
* A tied operating point that does not converge falls back to a transient one with EN
* low, and the noise would then be read with the bias off
op
let op_distance_mv = 0
foreach node sump sumn cmc oap oan s2p s2n cmc2 o2p o2n
  let distance = 1e3*abs(v($node) - v(r$node))
  let op_distance_mv = (op_distance_mv + distance + abs(op_distance_mv - distance))/2
end
print op_distance_mv

* NOISE GAIN FROM THE OTA INPUT
* An input-referred source vn gives (oap - oan) = A vn / (1 - A beta), with
* A = (oap - oan)/(sumn - sump) and beta = (sumn - sump)/(oap - oan) in the closed loop.
* One OTA at a time, since v2 reaches OTA1's summing node through C5
alter vxp acmag=0.5
alter vxn acmag=0.5
alter vxn acphase=180
ac dec 20 1 100meg
let ota_gain = (v(oap) - v(oan))/(v(sumn) - v(sump))
set ota_plot = $curplot
let cunit = mag(imag(i(vcap))/(2*pi*frequency))
wrdata noise_cap.dat cunit
alter vxp acmag=0
alter vxn acmag=0

alter ixp acmag=0.5u
alter ixn acmag=0.5u
alter ixn acphase=180
ac dec 20 1 100meg
let beta = (v(sumn) - v(sump))/(v(oap) - v(oan))
let gain = mag(1/(1/{$ota_plot}.ota_gain - beta))
set gain_plot = $curplot
alter ixp acmag=0
alter ixn acmag=0

alter vyp acmag=0.5
alter vyn acmag=0.5
alter vyn acphase=180
ac dec 20 1 100meg
let ota2_gain = (v(o2p) - v(o2n))/(v(s2n) - v(s2p))
set ota2_plot = $curplot
alter vyp acmag=0
alter vyn acmag=0

alter iyp acmag=0.5u
alter iyn acmag=0.5u
alter iyn acphase=180
ac dec 20 1 100meg
let beta2 = (v(s2n) - v(s2p))/(v(o2p) - v(o2n))
let gain2 = mag(1/(1/{$ota2_plot}.ota2_gain - beta2))
set gain2_plot = $curplot
alter iyp acmag=0
alter iyn acmag=0

* OUTPUT NOISE
* Each noise run leaves its spectrum one plot before the current one
noise v(v1p, v1n) vcap dec 20 1 100meg
setplot previous
let onoise = onoise_spectrum
let gain = {$gain_plot}.gain
wrdata noise_ota1.dat onoise gain

noise v(v2p, v2n) vcap dec 20 1 100meg
setplot previous
let onoise = onoise_spectrum
let gain = {$gain2_plot}.gain2
wrdata noise_ota2.dat onoise gain

* RESISTOR NOISE
op
let rohm = v(rtest)/1e-6
set rvalue = "$&rohm"
noise v(rtest) itest lin 3 1k 3k
setplot previous
let rnoise = onoise_spectrum
let rohm = rnoise*0 + $rvalue
wrdata noise_resistor.dat rnoise rohm
.endc
.end
