* zarbiq unit capacitance: one 6.5 x 6.5 um cap_cmim at the corner
.lib cornerCAP.lib cap_typ
.param vdd=1.2

xunit top 0 cap_cmim w=6.5u l=6.5u
vunit top 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_cap_ff = 1e15*abs(imag(i(vunit)))/(2*pi*1e6)
print unit_cap_ff
.endc
.end
