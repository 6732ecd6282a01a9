* zarbiq bias resistor noise: R2 and R3 of the bias cell at VICM, against an ideal resistor
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include build/xschem/bias.spice
.option method=gear reltol=1e-4
.param vdd=1.2
.param i_test=10n
.csparam i_test={i_test}

* CELL UNPOWERED
* With VDD at 0 V the transistors on VICM are off, so it sees R2 and R3 in series to VSS, and C1,
* whose pole lies near 160 kHz. EN is held high, so the enable inverter's NMOS holds enb and
* the gate of M21 at VSS; left floating, enb carries the inverter's leakage noise to M21's
* gate. At 125 C the channel of M21 still takes a sixth of the test current, with thermal
* noise of its own conductance, which the DC value takes in too, and with flicker noise that
* grows with the square of its current. The test current therefore holds VICM under 10 mV.
vsup vdd 0 0
ven en 0 {vdd}
itest 0 vicm dc {i_test} ac 1
xbias vdd 0 en vbp vbpc vbnc vcmb vicm bias

* IDEAL REFERENCE
* Set to the divider's DC value before its own noise run, at the same temperature
iref 0 ref dc 0 ac 1
rref ref 0 1meg

.control
set num_threads=1
option numdgt=7

* DIVIDER VALUE
op
let rohm = v(vicm)/$&i_test
let divider_kohm = rohm/1k
print divider_kohm
alter rref = $&rohm

* NOISE OF THE DRAWN AND THE IDEAL RESISTOR
* Each noise run leaves its spectrum one plot before the current one
noise v(vicm) itest lin 3 1k 3k
setplot previous
set drawn_plot = $curplot
noise v(ref) iref lin 3 1k 3k
setplot previous
let resistor_noise_ratio = mean({$drawn_plot}.onoise_spectrum/onoise_spectrum)
print resistor_noise_ratio
.endc
.end
