* zarbiq OTA saturation margins against output swing, the gain bench's operating points with device probes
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
.param t_stop={t_settle + 8*t_level}
.csparam vocm_level={vocm_level}
.csparam period={period}
.csparam t_settle={t_settle}
.csparam t_level={t_level}
.csparam t_stop={t_stop}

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
* OUTP - OUTN in steps of 110 mV (55 mV per side), each held for t_level after
* a first settling at the lowest level. vlevel_dc carries the level for the
* operating points after the transient; the staircase is 0 at t = 0.
vstair stair 0 pwl(0 0 10n -0.44 {t_settle} -0.44
+ {t_settle + 10n} -0.33 {t_settle + t_level} -0.33 {t_settle + t_level + 10n} -0.22
+ {t_settle + 2*t_level} -0.22 {t_settle + 2*t_level + 10n} -0.11
+ {t_settle + 3*t_level} -0.11 {t_settle + 3*t_level + 10n} 0
+ {t_settle + 4*t_level} 0 {t_settle + 4*t_level + 10n} 0.11
+ {t_settle + 5*t_level} 0.11 {t_settle + 5*t_level + 10n} 0.22
+ {t_settle + 6*t_level} 0.22 {t_settle + 6*t_level + 10n} 0.33
+ {t_settle + 7*t_level} 0.33 {t_settle + 7*t_level + 10n} 0.44)
vlevel_dc level stair 0

* DIFFERENTIAL SERVO
* Proportional at DC, so OUTP - OUTN sits at the level within 1/A. The 1 Ohm and
* 1e9 F put its pole near 1e-10 Hz, open from 1 Hz up. In the transient the
* capacitor is 1 nF (1 ns), so the servo follows the staircase.
eerror error_raw 0 value={v(level) - v(outp) + v(outn)}
rerror error_raw error 1
cerror error 0 1n
vac drive 0 dc 0 ac 1
einp inp 0 value={v(vicm) + (v(error) + v(drive))/2}
einn inn 0 value={v(vicm) - (v(error) + v(drive))/2}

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

.save outcm outp outn cmc vicm vcmb stair vdd_ota xdut.xn xdut.xp xdut.yn xdut.yp i(vidd_ota)
.control
set num_threads=1
option numdgt=7

* SETTLE EACH LEVEL WITH THE CMFB CLOCKED
tran 20n $&t_stop 0 100n
set tie_values = ( )
set cm_values = ( )
set cmc_drift_mv = 0
foreach step 1 2 3 4 5 6 7 8 9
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

* MARGINS AT EACH LEVEL
* vds - vdss of every OTA device in mV, the least over the levels for each. The
* cascode, sink, source and tail figures keep the smaller of their two sides, and the
* booster figure covers both boosters and their reference (xmrc, xmrs). The boosters'
* diode loads (xmbd1, xmbd2) have vds = vgs, and in weak inversion at 125 C that can lie
* below PSP's vdss, so they have a figure of their own. Device probes need the schematic
* (signoff sim --schematic).
alter cerror 1e9
alter rtie 1m
set pmos = ( xmt xmps1 xmps2 xm1 xm2 xmpc1 xmpc2 xmbt1 xmba1 xmbr1 xmbt2 xmba2 xmbr2 )
set nmos = ( xmnc1 xmnc2 xms1 xms2 xmrc xmrs xmbo1 xmbd1 xmbo2 xmbd2 )
* The least of each device lives in the const plot, since every op makes a new plot
setplot const
foreach device $pmos $nmos
  let least_{$device} = 1000
  let at_{$device} = 0
end
foreach step 1 2 3 4 5 6 7 8 9
  let level = 0.11*($step - 5)
  alter vlevel_dc dc = $&level
  alter vtie dc = $tie_values[$step]
  op
  foreach device $pmos
    let margin = 1e3*(@n.xdut.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$device}.nsg13_lv_pmos[vdss])
    let old = least_{$device}
    if margin < old
      set here = $curplot
      setplot const
      let least_{$device} = {$here}.margin
      let at_{$device} = 55*($step - 5)
      setplot $here
    end
  end
  foreach device $nmos
    let margin = 1e3*(@n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss])
    let old = least_{$device}
    if margin < old
      set here = $curplot
      setplot const
      let least_{$device} = {$here}.margin
      let at_{$device} = 55*($step - 5)
      setplot $here
    end
  end
end

* LEAST OF EACH GROUP AND OF ALL
let least = 1000
let least_at = 0
set least_device = none
foreach device $pmos $nmos
  let value = least_{$device}
  let at = at_{$device}
  echo device $device least $&value mV at $&at mV per side
  if value < least
    let least = value
    let least_at = at
    set least_device = $device
  end
end
let margin_nc_mv = 1000
foreach device xmnc1 xmnc2
  let old = least_{$device}
  if old < margin_nc_mv
    let margin_nc_mv = least_{$device}
  end
end
let margin_sink_mv = 1000
foreach device xms1 xms2
  let old = least_{$device}
  if old < margin_sink_mv
    let margin_sink_mv = least_{$device}
  end
end
let margin_pc_mv = 1000
foreach device xmpc1 xmpc2
  let old = least_{$device}
  if old < margin_pc_mv
    let margin_pc_mv = least_{$device}
  end
end
let margin_source_mv = 1000
foreach device xmps1 xmps2
  let old = least_{$device}
  if old < margin_source_mv
    let margin_source_mv = least_{$device}
  end
end
let margin_tail_mv = 1000
foreach device xmt
  let old = least_{$device}
  if old < margin_tail_mv
    let margin_tail_mv = least_{$device}
  end
end
let margin_pair_mv = 1000
foreach device xm1 xm2
  let old = least_{$device}
  if old < margin_pair_mv
    let margin_pair_mv = least_{$device}
  end
end
let margin_booster_mv = 1000
foreach device xmbt1 xmba1 xmbr1 xmbo1 xmbt2 xmba2 xmbr2 xmbo2 xmrc xmrs
  let old = least_{$device}
  if old < margin_booster_mv
    let margin_booster_mv = least_{$device}
  end
end
let margin_diode_mv = 1000
foreach device xmbd1 xmbd2
  let old = least_{$device}
  if old < margin_diode_mv
    let margin_diode_mv = least_{$device}
  end
end
let margin_least_mv = least
echo least device $least_device at $&least_at mV per side
print margin_nc_mv margin_sink_mv margin_pc_mv margin_source_mv margin_tail_mv margin_pair_mv margin_booster_mv margin_diode_mv margin_least_mv
.endc
.end
