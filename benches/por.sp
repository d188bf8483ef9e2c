Power-on reset: release delay, thresholds and supply current

* CASE A: VDD RAMPS IN 10 US, VDDD PRESENT
vdd_a vdd_a 0 pwl(0 0 10u {vdd})
vddd_a vddd_a 0 {vddd}
xpor_a vdd_a 0 vddd_a por_n_a por_a por

* CASE B: VDDD ARRIVES 1 MS AFTER VDD
vdd_b vdd_b 0 pwl(0 0 10u {vdd})
vddd_b vddd_b 0 pwl(0 0 1m 0 1.01m {vddd})
xpor_b vdd_b 0 vddd_b por_n_b por_b por

* CASE C: VDD RAMPS UP AND DOWN IN 1 MS, VDDD PRESENT
vdd_c vdd_c 0 pwl(0 0 1m {vdd} 1.5m {vdd} 2.5m 0)
vddd_c vddd_c 0 {vddd}
xpor_c vdd_c 0 vddd_c por_n_c por_c por

bmargin_c margin_c 0 v = v(por_n_c)-0.5*v(vdd_c)

.tran 0.2u 2.6m

* FIGURES
.meas tran t_release_a when v(por_n_a)='0.5*vdd' rise=1
.meas tran t_release_b when v(por_n_b)='0.5*vdd' rise=1
.meas tran delay_a_us param='(t_release_a-10u)*1e6'
.meas tran delay_b_us param='(t_release_b-1.01m)*1e6'
.meas tran por_delay_us param='max(delay_a_us, delay_b_us)'
.meas tran por_delay_min_us param='min(delay_a_us, delay_b_us)'
.meas tran por_rise_v find v(vdd_c) when v(margin_c)=0 rise=1 td=0.2m
.meas tran por_fall_v find v(vdd_c) when v(margin_c)=0 fall=1 td=1.5m
.meas tran por_hyst_v param='por_rise_v-por_fall_v'
.meas tran idd_por avg i(vdd_a) from=0.8m to=1m
.meas tran por_ua param='-idd_por*1e6'

.end
