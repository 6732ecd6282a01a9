* zarbiq transmission gate on-resistance against signal level, and C4 settling through its gate and virtual-ground switch
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/tgate.spice
.include build/xschem/vgswitch.spice
.param vdd=1.14
.param vocm_level=0.58
.param swing=0.22
.param c4_units=6
.param phase=2.2u
.csparam vocm_level={vocm_level}
.csparam swing={swing}
.csparam c4_units={c4_units}
.csparam phase={phase}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ren vdd en 1k
xbias vdd 0 en vbp vbpc vbnc vcmb vicm bias

* TRANSMISSION GATE
* Both ends at the sweep level, 1 mV apart; gates fully on through 1 kOhm
vlevel level 0 0.5
vprobe level tg_a dc 1m
xtg tg_a level tg_g tg_gb vdd 0 tgate
rtg_g vdd tg_g 1k
rtg_gb 0 tg_gb 1k

* VIRTUAL-GROUND SWITCH AT VICM
* The bias cell's VICM, held by a follower copy so the probe current does not load it
evg vg_level 0 value={v(vicm)}
vvg_probe vg_level vg_a dc 1m
xvg vg_a vg_level vg_g 0 0 vgswitch
rvg_g vdd vg_g 1k

* ONE UNIT CAPACITOR
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=6.5u l=6.5u m=1

.control
set num_threads=1
option numdgt=7

* ON-RESISTANCE SWEEP
dc vlevel 0.25 0.95 0.005
let ron_kohm = 1e-3*abs(1m/i(vprobe))
let level_v = v(level)
meas dc ron_peak_kohm max ron_kohm
let slope = deriv(ron_kohm)
meas dc peak_level_v find level_v when slope=0 fall=1
let low = $&vocm_level - $&swing
let high = $&vocm_level + $&swing
meas dc ron_window_kohm max ron_kohm from=low to=high
meas dc ron_vocm_kohm find ron_kohm at=$&vocm_level
foreach millivolts 350 450 500 530 550 570 590 610 650 700 790
  let at_level = $millivolts/1000
  meas dc ron_{$millivolts}_kohm find ron_kohm at=at_level
end
set ron_window = "$&ron_window_kohm"

* VIRTUAL-GROUND SWITCH AND UNIT
op
let vg_ron_kohm = 1e-3*abs(1m/i(vvg_probe))
let vicm_v = v(vicm)
set vg_ron = "$&vg_ron_kohm"
print vg_ron_kohm vicm_v
ac lin 1 1meg 1meg
let unit_ff = 1e15*mag(i(vunit))/(2*pi*1e6)
set unit_ff = "$&unit_ff"
print unit_ff

* SETTLING OF C4
* The worst gate resistance over the window and the switch at VICM in series,
* with the bottom-plate wire (8 fF); 9 time constants give 0.01%.
let tau_ns = 1e-3*($ron_window + $vg_ron)*($&c4_units*$unit_ff + 8)
let settle_us = 9*tau_ns/1e3
let settle_margin = $&phase/(settle_us*1e-6)
print tau_ns settle_us settle_margin
.endc
.end
