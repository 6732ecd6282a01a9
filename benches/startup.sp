* zarbiq bias start-up: supply ramp with EN high, and EN rising with the supply present
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.option method=gear reltol=1e-4
.param vdd=1.2
.param t_ramp=10u
.param t_en=20u
.param t_stop=100u
.csparam t_ramp={t_ramp}
.csparam t_en={t_en}
.csparam t_stop={t_stop}

* SUPPLY RAMP CASE
vsup_ramp vdd_ramp_src 0 pwl(0 0 {t_ramp} {vdd})
vidd_ramp vdd_ramp_src vdd_ramp 0
ren_ramp vdd_ramp_src en_ramp 1k
xramp vdd_ramp 0 en_ramp vbp_ramp vbpc_ramp vbnc_ramp vcmb_ramp vicm_ramp bias

* ENABLE CASE
vsup_en vdd_en_src 0 {vdd}
vidd_en vdd_en_src vdd_en 0
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en_en 1k
xen vdd_en 0 en_en vbp_en vbpc_en vbnc_en vcmb_en vicm_en bias

* WORKING POINT
* A third copy, enabled and nodeset to its running point, gives the .op current that the
* two start-up cases must reach.
vsup_op vdd_op_src 0 {vdd}
vidd_op vdd_op_src vdd_op 0
ren_op vdd_op_src en_op 1k
xop vdd_op 0 en_op vbp_op vbpc_op vbnc_op vcmb_op vicm_op bias
.nodeset v(vbp_op)={vdd - 0.45} v(vbpc_op)={vdd - 0.55} v(vbnc_op)=0.37 v(vcmb_op)=0.29 v(vicm_op)=0.2

* OTA GATE LOADS
* Gate capacitance of two OTAs from their operating point at tt (about 0.95 pF of
* tail and sources on VBP and 0.37 pF of cascodes on VBPC each), CMFB references and wire
xlbp_ramp vbp_ramp 0 cparasitic c=2p
xlbpc_ramp vbpc_ramp 0 cparasitic c=800f
xlbnc_ramp vbnc_ramp 0 cparasitic c=100f
xlcmb_ramp vcmb_ramp 0 cparasitic c=300f
xlicm_ramp vicm_ramp 0 cparasitic c=30f
xlbp_en vbp_en 0 cparasitic c=2p
xlbpc_en vbpc_en 0 cparasitic c=800f
xlbnc_en vbnc_en 0 cparasitic c=100f
xlcmb_en vcmb_en 0 cparasitic c=300f
xlicm_en vicm_en 0 cparasitic c=30f
xlbp_op vbp_op 0 cparasitic c=2p
xlbpc_op vbpc_op 0 cparasitic c=800f
xlbnc_op vbnc_op 0 cparasitic c=100f
xlcmb_op vcmb_op 0 cparasitic c=300f
xlicm_op vicm_op 0 cparasitic c=30f

.save vidd_ramp#branch vidd_en#branch vidd_op#branch vicm_ramp vicm_en
.control
set num_threads=1
option numdgt=7

* WORKING POINT CURRENT
op
let idd_op = vidd_op#branch
set idd_op_value = "$&idd_op"
let idd_op_ua = 1e6*idd_op
print idd_op_ua

* START-UP LEG
* Its current once running, from the pull-up that feeds the start node. An extracted cell's
* devices are renumbered, so the startup command puts the drawn device's name in place of xm11.
let leg_na = 1e9*abs(@n.xop.xm11.nsg13_lv_pmos[ids])
print leg_na
if idd_op < 1e-7
  echo working point did not converge to the running state
end

* START-UP RECORD
tran 10n $&t_stop 0 20n
let idd_ref = $idd_op_value
let t_last = $&t_stop - 2u
meas tran ramp_final avg vidd_ramp#branch from=t_last to=$&t_stop
meas tran en_final avg vidd_en#branch from=t_last to=$&t_stop

* SETTLING TO 5 PERCENT
* The error is taken against the final current, so a stuck bias settles at once and only
* the ratios below catch it.
let ramp_error = abs(vidd_ramp#branch - ramp_final)/abs(ramp_final + 1e-12)
let en_error = abs(vidd_en#branch - en_final)/abs(en_final + 1e-12)
meas tran ramp_settled when ramp_error=0.05 cross=last
meas tran en_settled when en_error=0.05 cross=last
let ramp_delay = ramp_settled - $&t_ramp
let en_delay = en_settled - $&t_en
let ramp_us = 1e6*(ramp_delay + abs(ramp_delay))/2
let enable_us = 1e6*(en_delay + abs(en_delay))/2
print ramp_us enable_us

* CURRENT 50 US AFTER EACH EVENT
let t_ramp_check = $&t_ramp + 50u
let t_en_check = $&t_en + 50u
meas tran ramp_check find vidd_ramp#branch at=t_ramp_check
meas tran en_check find vidd_en#branch at=t_en_check
let ramp_ratio = ramp_check/idd_ref
let enable_ratio = en_check/idd_ref
print ramp_ratio enable_ratio

* REFERENCE LEVELS
meas tran vicm_ramp_end find v(vicm_ramp) at=t_last
meas tran vicm_en_end find v(vicm_en) at=t_last
let ramp_final_ua = 1e6*ramp_final
let en_final_ua = 1e6*en_final
print ramp_final_ua en_final_ua vicm_ramp_end vicm_en_end
.endc
.end
