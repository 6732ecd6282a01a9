* zarbiq noise: OTA1 in its phase-1 feedback configuration, .noise and noise gain
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/ota.spice
.param vdd=1.2
.param vocm_level=0.58

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vbp vbpc vbnc vcmb vicm bias

* FEEDBACK CONFIGURATION OF PHASE 1
* CA around the OTA, C1 and C5 from each summing node to their driven plates,
* C4 and the CMFB sense capacitors on each output, wire loads as in the integrator.
* The summing nodes get their DC level through noiseless bench inductors that
* stay open far below 10 Hz.
xota vdd 0 sumn_gate sump v1p v1n cmc vbp vbpc vbnc ota
vprobe sumn sumn_gate dc 0 ac 0
xcap sump v1p cap_cmim w=6.5u l=6.5u m=45
xcan sumn v1n cap_cmim w=6.5u l=6.5u m=45
xc1p sump input cap_cmim w=6.5u l=6.5u m=2
xc1n sumn 0 cap_cmim w=6.5u l=6.5u m=2
xc5p sump 0 cap_cmim w=6.5u l=6.5u m=2
xc5n sumn 0 cap_cmim w=6.5u l=6.5u m=2
xc4p v1p 0 cap_cmim w=6.5u l=6.5u m=4
xc4n v1n 0 cap_cmim w=6.5u l=6.5u m=4
xsensep v1p cmc_sense cap_cmim w=6.5u l=6.5u m=1
xsensen v1n cmc_sense cap_cmim w=6.5u l=6.5u m=1
xwsp sump 0 cparasitic c=12f
xwsn sumn 0 cparasitic c=12f
xwop v1p 0 cparasitic c=25f
xwon v1n 0 cparasitic c=25f
lsump sump vicm 1e12
lsumn sumn vicm 1e12
vin input 0 dc 0 ac 0

* COMMON-MODE CONTROL
* A noiseless bench loop stands in for the switched-capacitor CMFB, which
* has no DC path in a held phase.
vocm vocm 0 {vocm_level}
ecmc cmc 0 vol='v(vcmb) + 20*((v(v1p) + v(v1n))/2 - v(vocm))'
vsense cmc_sense cmc 0

* BIAS RESISTOR
* The bias core's rppd, fed by 1 uA, shows that the kit's resistors make noise
itest 0 rtest dc 1u ac 1
xrtest rtest 0 0 rppd w=0.5e-6 l=265e-6 b=0 m=1

* UNIT CAPACITOR
vcap unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=6.5u l=6.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* NOISE GAIN FROM THE OTA INPUT
alter vprobe acmag=1
ac dec 20 1 100meg
let gain = mag(v(v1p) - v(v1n))
let cunit = mag(imag(i(vcap))/(2*pi*frequency))
wrdata noise_cap.dat cunit
alter vprobe acmag=0

* OUTPUT NOISE
noise v(v1p, v1n) vin dec 20 1 100meg
setplot noise1
let onoise = onoise_spectrum
let gain = ac1.gain
wrdata noise_ota.dat onoise gain

* RESISTOR NOISE
op
let rohm = v(rtest)/1e-6
set rvalue = "$&rohm"
noise v(rtest) itest lin 3 1k 3k
setplot noise3
let rnoise = onoise_spectrum
let rohm = rnoise*0 + $rvalue
wrdata noise_resistor.dat rnoise rohm
.endc
.end
