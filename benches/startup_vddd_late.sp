kelvin-crest start-up with VDDD arriving 1 ms after VDD
* While VDDD is missing, por_n must hold the level shifters in their safe state, so
* the ladder sits at its reset code and the heater stays off. VREF is read before
* VDDD arrives and at the end, and both readings must agree within 1 % with VREF
* near 1.2 V. por_n must be low before VDDD and high at the end.

.param tramp=10u
.param tlate=1m
.csparam t_wait = {tlate-100u}
.csparam t_end = {tlate+1m}
.csparam vdd_v = {vdd}
.include ../analog/kelvin_crest.spice
.include pins_idle.inc
vsupply vdd 0 pwl 0 0 {tramp} {vdd}
vdigital vddd 0 pwl 0 0 {tlate} 0 {tlate+10u} {vddd}

.control
* 2 us step limit, as in the start-up bench
tran 0.5u $&t_end 0 2u
meas tran vref_wait find v(vref) at=$&t_wait
meas tran vref_end find v(vref) at=$&t_end
meas tran por_n_wait find v(xdut.por_n) at=$&t_wait
meas tran por_n_end find v(xdut.por_n) at=$&t_end
meas tran idd_wait avg i(vsupply) from=500u to=$&t_wait
let idd_wait_ua = -idd_wait * 1e6
echo idd_wait_ua = $&idd_wait_ua

let wrong_reset = (por_n_wait gt 0.1 * vdd_v) + (por_n_end lt 0.9 * vdd_v)
let wrong_level = (vref_end lt 1.1) + (vref_end gt 1.3)
let vddd_late_error_pct = abs(vref_wait - vref_end) / vref_end * 100 + 100 * (wrong_reset + wrong_level)
echo vddd_late_error_pct = $&vddd_late_error_pct
.endc
.end
