kelvin-crest slope detector error, 100 ms hold, test mux attached

* CORE STAND-IN
* vref and vref_tap come from one source, the tap 110 ppm lower, each behind 800k.
.param ktap = 110e-6
.param vref0 = 1.2
.param thold = 100m
.param hold_time = {thold}
.param tcool = 20u
.param ttrack = {tcool + 256u}
.param theat = {ttrack + 2u}
.param tsettle = {theat + hold_time}
.param taz = {tsettle + 32u}
.param tcmp = {taz + 64u}
.param tend = {tcmp + 1u}
.param tr = 5n
.param strobe_delay = 1
.csparam vref0_c = {vref0}
.csparam ktap_c = {ktap}
.csparam vdd_c = {vdd}
.csparam tcmp_c = {tcmp}
.csparam tend_c = {tend}
.csparam tread_c = {tend - 20n}
.csparam tstep1_c = {theat + 10u}
.csparam tstep2_c = {theat + 15u}

vsup vbench 0 {vdd}
vdet vdd_det 0 {vdd}
vmux vdd_mux 0 {vdd}
vlog vdd_log 0 {vddd}

vbase vb 0 {vref0}
vstep vs vb pwl(0 0 {theat + 10u} 0 {theat + 15u} 0)
rref vs vref 800k
cref vref 0 20p
etap ts 0 vs 0 {1 - ktap}
rtap ts vref_tap 800k
ctap vref_tap 0 0.5p
vptat ptat 0 0.7

* bias sources of the core, cascoded PMOS mirrors that saturate at VDD when unused
iref pref 0 2u
xmref pref pref vbench vbench sg13_hv_pmos w=4u l=2u
xmdet ib_det pref vbench vbench sg13_hv_pmos w=2u l=2u
xmtm ib_tm pref vbench vbench sg13_hv_pmos w=2u l=2u

* CONTROLS
* Level-shifter outputs, 5 ns edges behind 1k.
* The extra corner 2 us before SETTLE is a breakpoint, so the solver meets the det_en
* edge with short steps after the 100 ms hold.
vdeten den 0 pwl(0 0 {tcool} 0 {tcool + tr} {vdd} {theat} {vdd} {theat + tr} 0 {tsettle - 2u} 0 {tsettle} 0 {tsettle + tr} {vdd} {tend} {vdd} {tend + tr} 0)
vtrkbot tbot 0 pwl(0 {vdd} {ttrack} {vdd} {ttrack + tr} 0)
vtrktop ttop 0 pwl(0 {vdd} {ttrack + 1u} {vdd} {ttrack + 1u + tr} 0)
vaz azs 0 pwl(0 0 {taz} 0 {taz + tr} {vdd} {tcmp} {vdd} {tcmp + tr} 0)
vcmp cmps 0 pwl(0 0 {tcmp} 0 {tcmp + tr} {vdd} {tend} {vdd} {tend + tr} 0)
rdeten den det_en 1k
rtrkbot tbot trk_bot 1k
rtrktop ttop trk_top 1k
raz azs az 1k
rcmp cmps cmp 1k

* test mode off, TEST pulled to 0 or to VDD
vtm tm 0 0
vsel sel 0 0
vtst tsrc 0 dc 0
rtst tsrc TEST 1k
ctst TEST 0 100p

* DEVICE UNDER TEST
xdet vdd_det 0 vref vref_tap ib_det det_en trk_top trk_bot az cmp slope_n hold slope_detector
xmux vdd_mux 0 tm sel sel sel vref hold ptat ib_tm TEST test_mux

* level_down input as the load on slope_n
xmlp slope vdd_out vdd_log vdd_log sg13_hv_pmos w=1u l=0.45u
xmln slope vdd_out 0 0 sg13_hv_nmos w=0.5u l=0.45u
vout slope_n vdd_out 0

* STEP GRID
* Breakpoints 6 ns apart around the strobe hold each step there near 2 ns. They
* must stay more than 5 ns apart, or ngspice merges them at the 100 us maximum
* step. The first transient takes vgridw over most of COMPARE and measures the
* strobe delay, and the others take vgrid from 60 ns before the strobe to 120 ns
* after it, because the delay does not depend on the input.
vgridw gridw 0 pulse(0 1 {tcmp + 150n} 6n 6n 0 12n)
rgridw gridw 0 1meg
vgrid grid 0 pwl(0n 0 6n 1 12n 0 18n 1 24n 0 30n 1 36n 0 42n 1 48n 0 54n 1 60n 0 66n 1 72n 0 78n 1 84n 0 90n 1 96n 0 102n 1 108n 0 114n 1 120n 0 126n 1 132n 0 138n 1 144n 0 150n 1 156n 0 162n 1 168n 0 174n 1 180n 0) td={tcmp + strobe_delay - 60n}
rgrid grid 0 1meg

.control
* Bisection on the vref step; alter keeps the circuit and its mismatch draw.
* TEST at 0 V is searched over 128 uV either side of the ideal step, TEST at
* VDD over 8 uV either side of that result, each to a 4 or 2 uV bracket. A
* search that never leaves one edge of its window is repeated once over 512 uV
* either side, so an error beyond the window is still measured. The maximum
* step is 100 us: at 1 ms ngspice merges breakpoints closer than 50 ns and gives
* up below 10 fs, and runs stopped on a time step as the latch resolved.
*
* Without the grid ngspice took steps of about 7 ns down the last ramp of the
* strobe delay, and one step could span the strobe edge, the latch and the NOR
* pair. PSP has no voltage limiting, so Newton ran off to NaN, and each shorter
* retry started again from that iterate until the step fell below 1 fs.
save v(slope_n) v(xdet.strobe_b)
let ideal = vref0_c * ktap_c / (1 - ktap_c)
let half_vdd = vdd_c / 2
let delay_found = 0
let worst = 0
let centre = ideal
let span = 128e-6
let steps = 6
let retried = 0
let case = 0
while case < 2
  if case = 0
    alter vtst dc = 0
  else
    alter vtst dc = $&vdd_c
  end
  let low = centre - span
  let high = centre + span
  let moved_low = 0
  let moved_high = 0
  let step = 0
  while step < steps
    let mid = (low + high) / 2
    alter @vstep[pwl] = [ 0 0 $&tstep1_c 0 $&tstep2_c $&mid ]
    tran 100u $&tread_c 0 100u
    let slope = v(slope_n)[length(v(slope_n)) - 1]
    if delay_found = 0
      meas tran strobe_time when v(xdet.strobe_b)=$&half_vdd fall=1 from=$&tcmp_c
      let delay = strobe_time - tcmp_c
      alterparam strobe_delay = $&delay
      reset
      alter @vgridw[pulse] = [ 0 0 1 6e-9 6e-9 0 1.2e-8 ]
      let delay_found = 1
    end
    if slope > vdd_c / 2
      let low = mid
      let moved_low = 1
    else
      let high = mid
      let moved_high = 1
    end
    let step = step + 1
  end
  let result = (low + high) / 2
  let error = (result - ideal) * 1e6
  if retried = 0 & (moved_low = 0 | moved_high = 0)
    let centre = ideal
    let span = 512e-6
    let steps = 8
    let retried = 1
  else
    if abs(error) > worst
      let worst = abs(error)
    end
    if case = 0
      echo error_test_low_uv = $&error
    else
      echo error_test_high_uv = $&error
    end
    let centre = result
    let span = 8e-6
    let steps = 3
    let retried = 0
    let case = case + 1
  end
end
echo error_uv = $&worst
.endc

.end
