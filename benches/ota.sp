* ota open-loop gain, unity-gain frequency and output swing
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/ota.spice
.param vdd=1.2
.param vicm=0.2
.param vocm=0.5
.param vod=0
.param gain_min_db=66

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE DIODES
* Bench-only 0.5 uA sources stand in for the bias cell.
xrbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
ibp vbp 0 0.5u
xrbpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
ibpc vbpc 0 0.5u
xrbnc vbnc vbnc 0 0 sg13_lv_nmos w=0.25u l=2u ng=1 m=1
ibnc vdd vbnc 0.5u
xrcmb vcmb vcmb 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
icmb vdd vcmb 0.5u

* DIFFERENTIAL SERVO
* Holds OUTP - OUTN at vod through a filter with its pole near 1e-10 Hz, so the
* loop is closed at DC and open from 1 Hz up.
eerror error_raw 0 value={vod - v(outp) + v(outn)}
rerror error_raw error 1
cerror error 0 1e9
vac drive 0 dc 0 ac 1
einp inp 0 value={vicm + (v(error) + v(drive))/2}
einn inn 0 value={vicm - (v(error) + v(drive))/2}

* COMMON-MODE SERVO
* Ideal continuous-time stand-in for the switched-capacitor CMFB, same sense.
ecmc cmc 0 value={v(vcmb) + 10*((v(outp) + v(outn))/2 - vocm)}

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn cmc vbp vbpc vbnc ota
* output load: 1 pF, CMFB sense unit and wire
cloadp outp 0 1p
cloadn outn 0 1p
xsensep cmc outp cap_cmim w=6.5u l=6.5u m=1
xsensen cmc outn cap_cmim w=6.5u l=6.5u m=1
xwirep outp 0 cparasitic c=40f
xwiren outn 0 cparasitic c=40f

.csparam gain_min_db={gain_min_db}
.control
set num_threads=1

* OPERATING POINT AT VOCM
* The four reference diodes draw 2 uA of the supply current. Under mismatch
* models the servo's correction is the input-referred offset.
op
let ota_ua = 1e6*(-i(vdd)) - 2
let cmc_offset_mv = 1e3*(v(cmc) - v(vcmb))
let offset_mv = 1e3*v(error)
print ota_ua cmc_offset_mv offset_mv

* GAIN AT VOCM
ac dec 20 1 1g
let adb = db(v(outp) - v(outn))
let aph = 180/pi*cph(v(outp) - v(outn))
meas ac gain_vocm_db find adb at=1
meas ac ugf when adb=0
meas ac phase_ugf find aph at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
print gain_vocm_db ugf_mhz pm_deg

* GAIN AT INPUT COMMON MODE 0 V
alterparam vicm=0
reset
ac dec 20 1 10
let adb = db(v(outp) - v(outn))
meas ac gain_icm0_db find adb at=1
print gain_icm0_db
alterparam vicm=0.2

* GAIN OVER THE SWING
* vod in steps of 0.1 V differential (50 mV per side); measures land in each
* analysis' own plot, so they are carried across in shell variables
set swing_mv = 0
set gain_swing_db = 0
foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alterparam vod=$level
  reset
  ac dec 20 1 10
  let adb = db(v(outp) - v(outn))
  meas ac gain_plus find adb at=1
  set gain_plus = "$&gain_plus"
  alterparam vod=-$level
  reset
  ac dec 20 1 10
  let adb = db(v(outp) - v(outn))
  meas ac gain_minus find adb at=1
  let worst = ($gain_plus + gain_minus - abs($gain_plus - gain_minus))/2
  echo vod = $level gain_plus = $gain_plus gain_minus = $&gain_minus
  if worst >= $&gain_min_db
    set swing_mv = $level
  end
  if $level = 0.4
    set gain_swing_db = "$&worst"
  end
end
let swing_mv = 500*$swing_mv
let gain_swing_db = $gain_swing_db
print gain_swing_db swing_mv
.endc
.end
