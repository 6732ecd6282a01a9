* zarbiq noise: OTA1 in its phase-1 feedback configuration, .noise and noise gain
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
.param vdd=1.2
.option method=gear reltol=1e-4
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
* OTA2's outputs are held at VOCM, an AC ground for C5
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
rinp vocm_src inp 1k
rinn vocm_src inn 1k
vv2 v2 0 {vocm_level}

* FIRST INTEGRATOR
xbias vdd 0 en vbp vbpc vbnc vcmb vicm bias
xdrv vdd 0 en vcmb phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb driver
xinteg vdd 0 inp inn oap oan v1p v1n v2 v2 sump sumn cmc vocm vicm vbp vbpc vbnc vcmb
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb integ1

* SECOND INTEGRATOR AS A LOAD
* Its C4 loads v1 in phase 1 as in the biquad. OTA2's output is left off its network,
* so its noise does not reach v1, and its inputs and CMC are tied after the transient.
xinteg2 vdd 0 v1p v1n o2p o2n v2 v2 s2p s2n cmc2 vocm vicm vbp vbpc vbnc vcmb
+ p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb integ2

* LOOP BREAK
* The OTA output drives its network through these sources. A differential voltage here
* gives the OTA's own gain, and a differential current into v1 with the break closed
* gives the whole feedback factor, parasitic paths from the drawn output included.
vxp oap v1p dc 0 ac 0
vxn oan v1n dc 0 ac 0
ixp 0 v1p dc 0 ac 0
ixn 0 v1n dc 0 ac 0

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
xts2p s2p 0 0 tie gain1=0
xts2n s2n 0 0 tie gain1=0
xtcmc2 cmc2 0 0 tie gain1=0

* TRANSIENT REFERENCES
* Isolated sources that keep each node's final transient value for the distance
vrsump rsump 0 dc 0
vrsumn rsumn 0 dc 0
vrcmc rcmc 0 dc 0
vroap roap 0 dc 0
vroan roan 0 dc 0

* BIAS RESISTOR
* The bias core's rppd, fed by 1 uA, shows that the kit's resistors make noise
itest 0 rtest dc 1u ac 1
xrtest rtest 0 0 rppd w=0.5e-6 l=265e-6 b=0 m=1

* UNIT CAPACITOR
vcap unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=6.5u l=6.5u

.ic v(sump)=0.2 v(sumn)=0.2 v(oap)={vocm_level} v(oan)={vocm_level} v(cmc)=0.3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* SETTLE SWITCHED
tran 10n $&t_stop 0 20n

* TIE TO THE TRANSIENT
foreach node sump sumn cmc oap oan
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
let final = v(cmc)[length(v(cmc)) - 1] - 0.5*v(v1p)[length(v(v1p)) - 1] - 0.5*v(v1n)[length(v(v1n)) - 1]
alter @v.xtcmc.vtie[dc] = $&final
alter @r.xtcmc.rtie[resistance] = 1m
foreach node s2p s2n cmc2
  let final = v($node)[length(v($node)) - 1]
  alter @v.xt{$node}.vtie[dc] = $&final
  alter @r.xt{$node}.rtie[resistance] = 1m
end

* OPERATING POINT DISTANCE
* A tied operating point that does not converge falls back to a transient one with EN
* low, and the noise would then be read with the bias off
op
let op_distance_mv = 0
foreach node sump sumn cmc oap oan
  let distance = 1e3*abs(v($node) - v(r$node))
  let op_distance_mv = (op_distance_mv + distance + abs(op_distance_mv - distance))/2
end
print op_distance_mv

* NOISE GAIN FROM THE OTA INPUT
* An input-referred source vn gives (oap - oan) = A vn / (1 - A beta), with
* A = (oap - oan)/(sumn - sump) and beta = (sumn - sump)/(oap - oan) in the closed loop.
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

* OUTPUT NOISE
* Each noise run leaves its spectrum one plot before the current one
noise v(v1p, v1n) vcap dec 20 1 100meg
setplot previous
let onoise = onoise_spectrum
let gain = {$gain_plot}.gain
wrdata noise_ota.dat onoise gain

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
