* zarbiq switch sweep: charge left on the integrating capacitor against summing-node level and gate fall
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.include build/xschem/driver.spice
.include build/xschem/vgswitch.spice
.include build/xschem/tgate.spice
.include build/xschem/cmfb.spice
.include build/layout/top_loads.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* SETTINGS
* gate_load is added to every early output, so the driver's own fall is the run with
* the smallest load. The script that runs the sweep sets it for each fall.
.param gate_load=1e-18
.param level_step=0.05
.param ca_units=54
.param vocm_level=0.58
.param period=5u
.param t_en=0.5u
.param t_edge=59.925u
.param t_count={t_edge + 75n}
.param t_stop={t_count + 2*period + 0.1u}
.csparam vdd={vdd}
.csparam t_edge={t_edge}
.csparam t_count={t_count}
.csparam t_stop={t_stop}
* Step limit; a command that runs this deck runs it again at half if ngspice stops on a NaN
.param t_max=2n
.csparam t_max={t_max}
.csparam period={period}
.csparam level_step={level_step}

* SUPPLY, ENABLE AND CLOCK
* As in the switch bench: bias enabled from the start, driver at t_en, edges counted at
* the twelfth phase 1, past the driver's slowest release.
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k
vphi1 phi1_src 0 pulse(0 {vdd} 2.575u 2n 2n 2.348u {period})
vphi2 phi2_src 0 pulse(0 {vdd} 0.075u 2n 2n 2.348u {period})
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* BIAS
xbias vdd 0 vdd vbp vbpc vbnc vcmb vicm bias
xlbp vbp 0 cparasitic c=300f
xlbpc vbpc 0 cparasitic c=300f
xlbnc vbnc 0 cparasitic c=300f
xlcmb vcmb 0 cparasitic c=300f
xwicm vicm 0 cparasitic c=30f

* OUTPUT COMMON MODE
vocm vocm_src 0 {vocm_level}
rocm vocm_src vocm 10k
cocm vocm 0 2p

* DRIVER
xdrv vdd 0 en vcmb phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb driver

* SUMMING-NODE LEVELS
* Each level follows the bias cell's VICM, so the grid sits on the corner's own VICM. Each
* carries VICM's own 30 x 30 um decoupling, because a switch splits its charge by the
* impedance on either side: through 1 kOhm alone the count moved by 30 aC.
elevel_low level_low_src 0 value={v(vicm) - level_step}
elevel_mid level_mid_src 0 value={v(vicm)}
elevel_high level_high_src 0 value={v(vicm) + level_step}
rlevel_low level_low_src level_low 1k
rlevel_mid level_mid_src level_mid 1k
rlevel_high level_high_src level_high 1k
xdlow level_low 0 cap_cmim w=30u l=30u
xdmid level_mid 0 cap_cmim w=30u l=30u
xdhigh level_high 0 cap_cmim w=30u l=30u

* PLATES
* One C1 plate at each level. Both of its switches see that level, the one to the summing
* node in phase 1 and the one in place of VICM in phase 2, so the plate carries no signal
* charge and the count holds only what the two switches and their dummies leave on CA.
* The 10 GOhm resistors only set the DC level of the floating nodes.
.subckt sweep_plate level vocm p1e p1eb p2e p2eb ca ca_units=54
xc plate vocm cap_cmim w=6.5u l=6.5u m=2
xwp plate 0 cparasitic c=3f
xgs plate sum p1e p1eb 0 vgswitch
xgr plate level p2e p2eb 0 vgswitch
xca sum ca cap_cmim w=6.5u l=6.5u m={ca_units}
xws sum 0 cparasitic c=12f
rp plate level 10g
rs sum level 10g
.ends sweep_plate
xplow level_low vocm p1e p1eb p2e p2eb ca_low sweep_plate ca_units={ca_units}
xpmid level_mid vocm p1e p1eb p2e p2eb ca_mid sweep_plate ca_units={ca_units}
xphigh level_high vocm p1e p1eb p2e p2eb ca_high sweep_plate ca_units={ca_units}
vca_low ca_low 0 0
vca_mid ca_mid 0 0
vca_high ca_high 0 0

* GATE LOADS
* Eight switch or dummy gates on every early output, counting the plates above, and the
* late and reset loads of the switch bench, then the swept load
xl1 vicm vicm p1e p1eb 0 vgswitch
xl2 vicm vicm p1e p1eb 0 vgswitch
xl3 vicm vicm p1e p1eb 0 vgswitch
xl4 vicm vicm p1e p1eb 0 vgswitch
xl5 vicm vicm p1e p1eb 0 vgswitch
xl6 vicm vicm p2e p2eb 0 vgswitch
xl7 vicm vicm p2e p2eb 0 vgswitch
xl8 vicm vicm p2e p2eb 0 vgswitch
xl9 vicm vicm p2e p2eb 0 vgswitch
xl10 vicm vicm p2e p2eb 0 vgswitch
xt1 vocm vocm p1l p1lb vdd 0 tgate
xt2 vocm vocm p1l p1lb vdd 0 tgate
xt3 vocm vocm p1l p1lb vdd 0 tgate
xt4 vocm vocm p1l p1lb vdd 0 tgate
xt5 vocm vocm p1l p1lb vdd 0 tgate
xt6 vocm vocm p1l p1lb vdd 0 tgate
xt7 vocm vocm p1l p1lb vdd 0 tgate
xt8 vocm vocm p1l p1lb vdd 0 tgate
xt9 vocm vocm p2l p2lb vdd 0 tgate
xt10 vocm vocm p2l p2lb vdd 0 tgate
xt11 vocm vocm p2l p2lb vdd 0 tgate
xt12 vocm vocm p2l p2lb vdd 0 tgate
xt13 vocm vocm p2l p2lb vdd 0 tgate
xt14 vocm vocm p2l p2lb vdd 0 tgate
xt15 vocm vocm p2l p2lb vdd 0 tgate
xt16 vocm vocm p2l p2lb vdd 0 tgate
xt17 vocm vocm rst rstb vdd 0 tgate
xt18 vocm vocm rst rstb vdd 0 tgate
xt19 vocm vocm rst rstb vdd 0 tgate
xt20 vocm vocm rst rstb vdd 0 tgate
* PHASE-LINE WIRING
* Each line's extracted wiring in the top and both integrators. Two CMFB cells add
* their switch gates to the late and reset lines.
xphase 0 p1e p1eb p1l p1lb p2e p2eb p2l p2lb rst rstb phase_loads
xcmfbl1 vdd 0 vocm vocm vcmb vocm vcmb p1l p1lb p2l p2lb rst rstb cmfb
xcmfbl2 vdd 0 vocm vocm vcmb vocm vcmb p1l p1lb p2l p2lb rst rstb cmfb
xgp1e p1e 0 cparasitic c={gate_load}
xgp1eb p1eb 0 cparasitic c={gate_load}
xgp2e p2e 0 cparasitic c={gate_load}
xgp2eb p2eb 0 cparasitic c={gate_load}

.save p1e p1eb p1l vicm vca_low#branch vca_mid#branch vca_high#branch
.control
set num_threads=1
option numdgt=7
tran 0.1n $&t_stop 0 $&t_max

* CORNER LEVELS AND EDGES
meas tran vicm_v find v(vicm) at=$&t_edge
let v10 = 0.1*vdd
let v50 = 0.5*vdd
let v90 = 0.9*vdd
let t_from = t_edge - 100n
meas tran t_p1e90 when v(p1e)=$&v90 fall=1 td=$&t_from
meas tran t_p1e10 when v(p1e)=$&v10 fall=1 td=$&t_from
meas tran t_p1e50 when v(p1e)=$&v50 fall=1 td=$&t_from
meas tran t_p1eb50 when v(p1eb)=$&v50 rise=1 td=$&t_from
meas tran t_p1l50 when v(p1l)=$&v50 fall=1 td=$&t_from
let fall_ns = 1e9*(t_p1e10 - t_p1e90)
let skew_ns = 1e9*(t_p1eb50 - t_p1e50)
let lag_ns = 1e9*(t_p1l50 - t_p1e50)
let level_low_v = vicm_v - level_step
let level_high_v = vicm_v + level_step
print vicm_v level_low_v level_high_v fall_ns skew_ns lag_ns

* CHARGE PER SWITCH
* Charge into each summing-node capacitor over two periods from the same point of phase 1,
* which holds four switch openings, positive as charge added to the summing-node plate
let t_a = t_count
let t_b = t_count + 2*period
meas tran q_low integ vca_low#branch from=$&t_a to=$&t_b
meas tran q_mid integ vca_mid#branch from=$&t_a to=$&t_b
meas tran q_high integ vca_high#branch from=$&t_a to=$&t_b
let charge_low_fc = 0.25e15*q_low
let charge_mid_fc = 0.25e15*q_mid
let charge_high_fc = 0.25e15*q_high
print charge_low_fc charge_mid_fc charge_high_fc
.endc
.end
