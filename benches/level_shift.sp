kelvin-crest level shifters: safe state under por_n and both edges at the corner's supplies

.param window = 100n                ; a tenth of the 1 MHz controller clock period
.csparam vdd_c = {vdd}
.csparam vddd_c = {vddd}
.csparam window_c = {window}

* SUPPLIES
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}

* RESET
* por_n rises at 2 us. Until then in_up is high and in_set low, so both latches
* are held against their inputs.
vpor por_n 0 pwl(0 0 2u 0 2.005u {vdd})

* CONTROLLER PINS
vpin_up pin_up 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 4u 0 4.001u {vddd} 5u {vddd} 5.001u 0 6u 0 6.001u {vddd})
vpin_set pin_set 0 pwl(0 0 3u 0 3.001u {vddd} 4u {vddd} 4.001u 0 5u 0 5.001u {vddd} 6u {vddd} 6.001u 0)
xbuf_up in_up pin_up vddd 0 sg13g2_buf_1
xbuf_set in_set pin_set vddd 0 sg13g2_buf_1

* SHIFTERS
xup in_up out_up por_n vdd vddd 0 level_up
xset in_set out_set por_n vdd vddd 0 level_up_set
xdown out_up out_down vddd 0 level_down

* LOADS
* A control line across the macro on each VDD output, a controller input on
* the VDDD output.
cline_up out_up 0 50f
cline_set out_set 0 50f
xpin_down pin_down out_down vddd 0 sg13g2_buf_1

.control
tran 1n 7u 0 2n

* SAFE STATE
meas tran safe_up find v(out_up) at=1.9u
meas tran safe_set find v(out_set) at=1.9u
let safe_state_errors = (safe_up gt 0.1*vdd_c) + (safe_set lt 0.9*vdd_c)
print safe_state_errors

* EDGES
* Every output must hold within 10 % of its old rail over the 100 ns before an
* edge and come within 10 % of the new one by window after it. The delay runs
* from the pin's edge (the start of por_n's rise for the first), so the down
* shifter's includes the up shifter that drives it. Arrivals are taken on the
* time points, and one that never comes reads 1 s, so a missing edge can't pass.
compose edges values 2e-6 3e-6 4e-6 5e-6 6e-6
compose level_up values 1 0 1 0 1
compose level_set values 0 1 0 1 0
let failed_flips = 0
let worst_delay = 0
let k = 0
while k < length(edges)
  let after = time ge edges[k]
  let before = (time lt edges[k])*(time ge edges[k] - 100n)
  let shifter = 0
  while shifter < 3
    if shifter eq 0
      let output = v(out_up)
      let rail = vdd_c
      let high = level_up[k]
    end
    if shifter eq 1
      let output = v(out_set)
      let rail = vdd_c
      let high = level_set[k]
    end
    if shifter eq 2
      let output = v(out_down)
      let rail = vddd_c
      let high = 1 - level_up[k]
    end
    let arrived = after*((output ge 0.9*rail)*high + (output le 0.1*rail)*(1 - high))
    let delay = vecmin(time*arrived + (1 - arrived)) - edges[k]
    let old_high = vecmin(output*before + rail*(1 - before)) ge 0.9*rail
    let old_low = vecmax(output*before) le 0.1*rail
    let held = old_high*(1 - high) + old_low*high
    if (delay gt window_c) or (held eq 0)
      let failed_flips = failed_flips + 1
    end
    if delay gt worst_delay
      let worst_delay = delay
    end
    let shifter = shifter + 1
  end
  let k = k + 1
end
let worst_delay_ns = worst_delay*1e9
print failed_flips worst_delay_ns
.endc

.end
