kelvin-crest test-mux follower stability into the tester load
* Middlebrook double injection between a follower's output and its feedback input,
* with its transmission gate on and 10 Mohm with cload on TEST. The three followers
* are one design, so one is broken at a time at the highest and lowest input that
* the mux carries (VREF and the held sample near 1.2 V, the PTAT node near 0.7 V).

.param cload=100p
.param vin=1.2
.param mv=1 mi=0

* SUPPLY AND BIAS
* The core's 1 uA into the mux's PMOS diode, as in test_mux.
vdd vdd 0 {vdd}
iref pb 0 1u
xmppb pb pb vdd vdd sg13_hv_pmos w=2u l=2u

vsig in 0 {vin}
voff off 0 0

* FOLLOWER AND ITS TRANSMISSION GATE
xbuf vdd 0 pb off in fb out test_mux_buffer
vinj fb out dc 0 ac {mv}
iinj 0 fb dc 0 ac {mi}
xgn out vdd test 0 sg13_hv_nmos w=2u l=0.45u
xgp out 0 test vdd sg13_hv_pmos w=4u l=0.45u

* the two gates that are off, their buffers at the same level
voth other 0 {vin}
xon1 other 0 test 0 sg13_hv_nmos w=2u l=0.45u
xop1 other vdd test vdd sg13_hv_pmos w=4u l=0.45u
xon2 other 0 test 0 sg13_hv_nmos w=2u l=0.45u
xop2 other vdd test vdd sg13_hv_pmos w=4u l=0.45u

* TESTER LOAD
rtester test 0 10meg
ctester test 0 {cload}

.control
* ac1 and ac2 at 1.2 V, ac3 and ac4 at 0.7 V
ac dec 40 10 100meg
alterparam mv=0
alterparam mi=1
reset
ac dec 40 10 100meg
alterparam vin=0.7
alterparam mv=1
alterparam mi=0
reset
ac dec 40 10 100meg
alterparam mv=0
alterparam mi=1
reset
ac dec 40 10 100meg

setplot ac2
let tv = -ac1.v(out)/ac1.v(fb)
let ix = -vinj#branch
let ti = -ix/(1 + ix)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_high_hz when loop_db=0
meas ac phase_high find loop_deg at=unity_high_hz
let margin_high = 180 + phase_high

setplot ac4
let tv = -ac3.v(out)/ac3.v(fb)
let ix = -vinj#branch
let ti = -ix/(1 + ix)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_low_hz when loop_db=0
meas ac phase_low find loop_deg at=unity_low_hz
let margin_low = 180 + phase_low

let phase_margin_deg = min(ac2.margin_high, margin_low)
echo phase_margin_1v2_deg = $&ac2.margin_high
echo phase_margin_0v7_deg = $&margin_low
echo phase_margin_deg = $&phase_margin_deg
.endc
.end
