kelvin-crest VDD current with heater and detector off
* Taken from a transient after power-up, because an operating point can leave the
* level shifters' latches undecided.

.include ../analog/kelvin_crest.spice
.include pins_idle.inc
vsupply vdd 0 pwl 0 0 20u {vdd}
vdigital vddd 0 {vddd}

.tran 0.5u 2m
.meas tran idd_avg avg i(vsupply) from=1.8m to=2m
.meas tran idd_ua param='-idd_avg*1e6'
.end
