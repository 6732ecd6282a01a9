* zarbiq OTA open-loop gain against output swing, fed from the bias cell, common mode held by the cmfb cell
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.option method=gear reltol=1e-4
.param vdd=1.2
.param vocm_level=0.58
.param period=5u
.param t_settle=60u
.param t_level=25u
.param t_stop={t_settle + 10*t_level}
.csparam vocm_level={vocm_level}
.csparam period={period}
.csparam t_settle={t_settle}
.csparam t_level={t_level}
.csparam t_stop={t_stop}
* Step limit; a command that runs this deck runs it again at half if ngspice stops on a NaN
.param t_max=100n
.csparam t_max={t_max}

* SUPPLY
* The OTA has its own supply branch so its current can be read apart from the bias cell.
vsup vdd_src 0 {vdd}
vidd_bias vdd_src vdd_bias 0
vidd_ota vdd_src vdd_ota 0

* BIAS
ren vdd_src en 1k
xbias vdd_bias 0 en vbp vbpc vbnc vcmb vicm bias
* gate loads of the second OTA, both CMFBs and the wire
xlbp vbp 0 cparasitic c=1p
xlbpc vbpc 0 cparasitic c=400f
xlbnc vbnc 0 cparasitic c=50f
xlcmb vcmb 0 cparasitic c=100f

* REFERENCE AND PHASES
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
vp1l p1l_src 0 pulse({vdd} 0 2.355u 2n 2n 2.641u {period})
vp1lb p1lb_src 0 pulse(0 {vdd} 2.355u 2n 2n 2.641u {period})
vp2l p2l_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.353u {period})
vp2lb p2lb_src 0 pulse({vdd} 0 2.5u 2n 2n 2.353u {period})
vrst rst_src 0 pulse(0 {vdd} 10n 2n 2n 2u 1)
vrstb rstb_src 0 pulse({vdd} 0 10n 2n 2n 2u 1)
rp1l p1l_src p1l 1k
rp1lb p1lb_src p1lb 1k
rp2l p2l_src p2l 1k
rp2lb p2lb_src p2lb 1k
rrst rst_src rst 1k
rrstb rstb_src rstb 1k

* OUTPUT LEVELS
* OUTP - OUTN from -0.6 to 0.6 V, each level held for t_level after a first settling at
* the lowest. Inside VOCM +/- 0.22 V per side the steps are 110 mV (55 mV per side); the
* two outer levels on each side, 0.3 V per side, extend the model's gain table past every
* swing it is run at. vlevel_dc carries the level for the operating points after the
* transient; the staircase is 0 at t = 0.
vstair stair 0 pwl(0 0 10n -0.6 {t_settle} -0.6
+ {t_settle + 10n} -0.44 {t_settle + t_level} -0.44 {t_settle + t_level + 10n} -0.33
+ {t_settle + 2*t_level} -0.33 {t_settle + 2*t_level + 10n} -0.22
+ {t_settle + 3*t_level} -0.22 {t_settle + 3*t_level + 10n} -0.11
+ {t_settle + 4*t_level} -0.11 {t_settle + 4*t_level + 10n} 0
+ {t_settle + 5*t_level} 0 {t_settle + 5*t_level + 10n} 0.11
+ {t_settle + 6*t_level} 0.11 {t_settle + 6*t_level + 10n} 0.22
+ {t_settle + 7*t_level} 0.22 {t_settle + 7*t_level + 10n} 0.33
+ {t_settle + 8*t_level} 0.33 {t_settle + 8*t_level + 10n} 0.44
+ {t_settle + 9*t_level} 0.44 {t_settle + 9*t_level + 10n} 0.6)
vlevel_dc level stair 0

* DIFFERENTIAL SERVO
* Proportional at DC, so OUTP - OUTN sits at the level within 1/A, and at level 0
* the servo's error is the input offset under the mismatch models. The 1 Ohm and
* 1e9 F put its pole near 1e-10 Hz, open from 1 Hz up. In the transient the
* capacitor is 1 nF (1 ns), so the servo follows the staircase.
eerror error_raw 0 value={v(level) - v(outp) + v(outn)}
rerror error_raw error 1
cerror error 0 1n
vac drive 0 dc 0 ac 1
vshift shift 0 0
einp inp 0 value={v(vicm) + v(shift) + (v(error) + v(drive))/2}
einn inn 0 value={v(vicm) + v(shift) - (v(error) + v(drive))/2}

* COMMON-MODE TIE
* Open (1e15 Ohm) in the transient, then 1 mOhm and a bench-only 1 kH inductor,
* because CMC has no DC path with a phase held. The tie sits at the settled CMC of
* each level plus the output common mode's move from its settled value, the cmfb's
* own DC law, since a fixed CMC leaves the common mode at the mercy of its
* open-loop gain (4 uV of CMC moved it 45 mV).
vtie tie_src tie_cm 0
ecm tie_cm 0 value={(v(outp) + v(outn))/2}
ltie tie_src tie_mid 1k
rtie tie_mid cmc 1e15

* DEVICE UNDER TEST
xdut vdd_ota 0 inp inn outp outn cmc vbp vbpc vbnc ota
xcmfb vdd_bias 0 outp outn cmc vocm vcmb p1l p1lb p2l p2lb rst rstb cmfb
* output load: 1 pF and about 200 um of Metal2 each side
cloadp outp 0 1p
cloadn outn 0 1p
xwirep outp 0 cparasitic c=40f
xwiren outn 0 cparasitic c=40f
xwirecmc cmc 0 cparasitic c=10f

eoutcm outcm 0 value={(v(outp) + v(outn))/2}

.save error outcm outp outn cmc vicm vcmb stair vdd_ota xdut.xn xdut.xp xdut.yn xdut.yp i(vidd_ota)
.control
set num_threads=1
option numdgt=7

* SETTLE EACH LEVEL WITH THE CMFB CLOCKED
tran 20n $&t_stop 0 $&t_max
set tie_values = ( )
set cm_values = ( )
set cmc_drift_mv = 0
foreach step 1 2 3 4 5 6 7 8 9 10 11
  let t_end = $&t_settle + ($step - 1)*$&t_level - 10n
  let t_mid = t_end - 4*$&period
  let t_from = t_end - 2*$&period
  meas tran cmc_end avg v(cmc) from=t_from to=t_end
  meas tran cm_end avg v(outcm) from=t_from to=t_end
  let t_mid_from = t_mid - 2*$&period
  meas tran cmc_mid avg v(cmc) from=t_mid_from to=t_mid
  let tie_value = cmc_end - cm_end
  set tie_values = ( $tie_values "$&tie_value" )
  set cm_values = ( $cm_values "$&cm_end" )
  let drift = 1e3*abs(cmc_end - cmc_mid)
  if drift > $cmc_drift_mv
    set cmc_drift_mv = "$&drift"
  end
end
echo cmc_drift_mv = $cmc_drift_mv

* GAIN AT EACH LEVEL
* OUTP - VOCM per side in mV, in the figure's name (m for below VOCM). The least gain and
* the change of 1/A are taken over the inner nine levels, VOCM +/- 0.22 V per side.
alter cerror 1e9
alter rtie 1m
set names = ( m300 m220 m165 m110 m055 p000 p055 p110 p165 p220 p300 )
set levels = ( -0.6 -0.44 -0.33 -0.22 -0.11 0 0.11 0.22 0.33 0.44 0.6 )
set gain_min_db = 1000
set inverse_min = 1
set inverse_max = 0
set cm_error_mv = 0
set op_distance_mv = 0
foreach step 1 2 3 4 5 6 7 8 9 10 11
  let level = $levels[$step]
  alter vlevel_dc dc = $&level
  alter vtie dc = $tie_values[$step]
  op
  let cm_error = 1e3*abs((v(outp) + v(outn))/2 - $&vocm_level)
  let cm_distance = 1e3*abs((v(outp) + v(outn))/2 - $cm_values[$step])
  if cm_error > $cm_error_mv
    set cm_error_mv = "$&cm_error"
  end
  if cm_distance > $op_distance_mv
    set op_distance_mv = "$&cm_distance"
  end
  if $step = 6
    let ota_ua = 1e6*i(vidd_ota)
    let xn_mv = 1e3*v(xdut.xn)
    let vdd_yn_mv = 1e3*(v(vdd_ota) - v(xdut.yn))
    let vicm_v = v(vicm)
    let offset_mv = -1e3*v(error)
    print ota_ua xn_mv vdd_yn_mv vicm_v offset_mv
    set vicm_value = "$&vicm_v"
  end
  ac lin 1 1 1
  let gain = db(v(outp) - v(outn))
  let inverse = 1/mag(v(outp) - v(outn))
  echo gain_$names[$step]_db = $&gain
  if $step > 1 and $step < 11
    if gain < $gain_min_db
      set gain_min_db = "$&gain"
    end
    if inverse < $inverse_min
      set inverse_min = "$&inverse"
    end
    if inverse > $inverse_max
      set inverse_max = "$&inverse"
    end
  end
end
let inverse_gain_change = $inverse_max - $inverse_min
echo gain_min_db = $gain_min_db
print inverse_gain_change
echo cm_error_mv = $cm_error_mv
echo op_distance_mv = $op_distance_mv

* INPUT COMMON-MODE RANGE
* Gain at VOCM with the inputs at 0 V and at 0.3 V, where the summing nodes start
* after EN and where they may peak
alter vlevel_dc dc = 0
alter vtie dc = $tie_values[6]
set icm_names = ( 0 300 )
foreach step 1 2
  let shift = $icm_names[$step]/1000 - $vicm_value
  alter vshift dc = $&shift
  op
  ac lin 1 1 1
  let gain = db(v(outp) - v(outn))
  echo gain_icm$icm_names[$step]_db = $&gain
end
alter vshift dc = 0

* BANDWIDTH AT VOCM
ac dec 20 1k 1g
let adb = db(v(outp) - v(outn))
let aph = 180/pi*cph(v(outp) - v(outn))
meas ac ugf when adb=0
meas ac phase_ugf find aph at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz pm_deg
.endc
.end
