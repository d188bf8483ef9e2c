kelvin-crest slope detector error, 100 ms hold, test mux attached

* CORE STAND-IN
* vref and vref_tap come from one source, the tap 110 ppm lower, each behind 800k.
* vref steps up by the ideal step early in the hold, so that the tap ends level
* with the held sample and the compare reads the detector's own error.
.param ktap = 110e-6
.param vref0 = 1.2
.param ideal = {vref0 * ktap / (1 - ktap)}
.param thold = 100m
.param tcool = 20u
.param ttrack = {tcool + 256u}
.param theat = {ttrack + 2u}
.param tsettle = {theat + thold}
.param taz = {tsettle + 32u}
.param tcmp = {taz + 64u}
.param tend = {tcmp + 1u}
.param tr = 5n
* benches/detector.py runs this deck in two parts and sets origin and test_level.
* The hold part runs from 0 to lead before cmp rises, and the compare part
* starts there with origin = tcmp - lead.
.param lead = 20n
.param origin = 0
.param test_level = 0
.csparam vdd_c = {vdd}
.csparam hold_end_c = {tcmp - lead}
.csparam read_c = {tend - 20n - origin}

vsup vbench 0 {vdd}
vdet vdd_det 0 {vdd}
vmux vdd_mux 0 {vdd}
vlog vdd_log 0 {vddd}

vbase vb 0 {vref0}
vstep vs vb pwl({-origin} 0 {theat + 10u - origin} 0 {theat + 15u - origin} {ideal})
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
* Level-shifter outputs, 5 ns edges behind 1k. Each part of the run starts at its
* own time zero, which is origin on this time scale. The extra corner 2 us before
* SETTLE is a breakpoint, so the solver meets the det_en edge with short steps
* after the 100 ms hold.
vdeten den 0 pwl({-origin} 0 {tcool - origin} 0 {tcool + tr - origin} {vdd} {theat - origin} {vdd} {theat + tr - origin} 0 {tsettle - 2u - origin} 0 {tsettle - origin} 0 {tsettle + tr - origin} {vdd} {tend - origin} {vdd} {tend + tr - origin} 0)
vtrkbot tbot 0 pwl({-origin} {vdd} {ttrack - origin} {vdd} {ttrack + tr - origin} 0)
vtrktop ttop 0 pwl({-origin} {vdd} {ttrack + 1u - origin} {vdd} {ttrack + 1u + tr - origin} 0)
vaz azs 0 pwl({-origin} 0 {taz - origin} 0 {taz + tr - origin} {vdd} {tcmp - origin} {vdd} {tcmp + tr - origin} 0)
vcmp cmps 0 pwl({-origin} 0 {tcmp - origin} 0 {tcmp + tr - origin} {vdd} {tend - origin} {vdd} {tend + tr - origin} 0)
rdeten den det_en 1k
rtrkbot tbot trk_bot 1k
rtrktop ttop trk_top 1k
raz azs az 1k
rcmp cmps cmp 1k

* test mode off, TEST pulled to 0 or to VDD
vtm tm 0 0
vsel sel 0 0
vtst tsrc 0 {test_level * vdd}
rtst tsrc TEST 1k
ctst TEST 0 100p

* DEVICE UNDER TEST
xdet vdd_det 0 vref vref_tap ib_det det_en trk_top trk_bot az cmp slope_n hold slope_detector
xmux vdd_mux 0 tm sel sel sel vref hold ptat ib_tm TEST test_mux

* level_down input as the load on slope_n
xmlp slope vdd_out vdd_log vdd_log sg13_hv_pmos w=1u l=0.45u
xmln slope vdd_out 0 0 sg13_hv_nmos w=0.5u l=0.45u
vout slope_n vdd_out 0

.end
