kelvin-crest test-mux follower stability into the tester load
* Middlebrook double injection between a follower's output and its feedback input,
* with its transmission gate on and 10 Mohm with cload on its own copy of TEST. The
* wide follower (VREF and the PTAT node) is broken at 1.2 V and at the lowest PTAT
* level, 0.45 V at 100 C; the held-sample follower is broken at 1.2 V. A third copy
* of the wide follower runs with its gate open, as the unselected followers do.

.param cload=100p
.param vin=1.2
.param mv=1 mi=0

* SUPPLY
vdd vdd 0 {vdd}
voff off 0 0

* WIDE FOLLOWER
* The core's 1 uA into the mux's PMOS diode, as in test_mux.
iwide pbw 0 1u
xmpbw pbw pbw vdd vdd sg13_hv_pmos w=2u l=2u
vwide inw 0 {vin}
xwide vdd 0 pbw off inw fbw outw test_mux_follower
vinjw fbw outw dc 0 ac {mv}
iinjw 0 fbw dc 0 ac {mi}
xgnw outw vdd testw 0 sg13_hv_nmos w=8u l=0.45u
xgpw outw 0 testw vdd sg13_hv_pmos w=16u l=0.45u ng=2
* the two gates that are off, their followers at the same level
xon1w inw 0 testw 0 sg13_hv_nmos w=8u l=0.45u
xop1w inw vdd testw vdd sg13_hv_pmos w=16u l=0.45u ng=2
xon2w inw 0 testw 0 sg13_hv_nmos w=8u l=0.45u
xop2w inw vdd testw vdd sg13_hv_pmos w=16u l=0.45u ng=2
rtesterw testw 0 10meg
ctesterw testw 0 {cload}

* HELD-SAMPLE FOLLOWER
ihold pbh 0 1u
xmpbh pbh pbh vdd vdd sg13_hv_pmos w=2u l=2u
vhold inh 0 1.2
xhold vdd 0 pbh off inh fbh outh test_mux_follower pair_w=8u pair_l=2u pair_ng=1
vinjh fbh outh dc 0 ac {mv}
iinjh 0 fbh dc 0 ac {mi}
xgnh outh vdd testh 0 sg13_hv_nmos w=8u l=0.45u
xgph outh 0 testh vdd sg13_hv_pmos w=16u l=0.45u ng=2
xon1h inh 0 testh 0 sg13_hv_nmos w=8u l=0.45u
xop1h inh vdd testh vdd sg13_hv_pmos w=16u l=0.45u ng=2
xon2h inh 0 testh 0 sg13_hv_nmos w=8u l=0.45u
xop2h inh vdd testh vdd sg13_hv_pmos w=16u l=0.45u ng=2
rtesterh testh 0 10meg
ctesterh testh 0 {cload}

* KLU, as in the core operating-point bench. With Sparse 1.3 every stepping method
* fails at ss_cold on the followers' long load stacks, and the transient operating
* point that follows has not settled.
.option klu

* WIDE FOLLOWER, GATE OPEN
iopen pbo 0 1u
xmpbo pbo pbo vdd vdd sg13_hv_pmos w=2u l=2u
vopen ino 0 1.2
xopen vdd 0 pbo off ino fbo outo test_mux_follower
vinjo fbo outo dc 0 ac {mv}
iinjo 0 fbo dc 0 ac {mi}
xgno outo 0 testo 0 sg13_hv_nmos w=8u l=0.45u
xgpo outo vdd testo vdd sg13_hv_pmos w=16u l=0.45u ng=2
rtestero testo 0 10meg

.control
* ac1 and ac2 at 1.2 V, ac3 and ac4 with the wide follower at 0.45 V
ac dec 40 10 100meg
alterparam mv=0
alterparam mi=1
reset
ac dec 40 10 100meg
alterparam vin=0.45
alterparam mv=1
alterparam mi=0
reset
ac dec 40 10 100meg
alterparam mv=0
alterparam mi=1
reset
ac dec 40 10 100meg

* WIDE FOLLOWER AT 1.2 V
setplot ac2
let tv = -ac1.v(outw)/ac1.v(fbw)
let ix = -vinjw#branch
let ti = -ix/(1 + ix)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_wide_high_hz when loop_db=0
meas ac phase_wide_high find loop_deg at=unity_wide_high_hz
meas ac peak_wide_high_db max loop_db from=300k to=100meg
let margin_wide_high = 180 + phase_wide_high

* HELD-SAMPLE FOLLOWER AT 1.2 V
let tv = -ac1.v(outh)/ac1.v(fbh)
let ix = -vinjh#branch
let ti = -ix/(1 + ix)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hold_hz when loop_db=0
meas ac phase_hold find loop_deg at=unity_hold_hz
meas ac peak_hold_db max loop_db from=300k to=100meg
let margin_hold = 180 + phase_hold

* WIDE FOLLOWER WITH ITS GATE OPEN
* The zero resistor flattens the loop gain above the crossing, so the peak beyond
* 300 kHz is printed as well.
let tv = -ac1.v(outo)/ac1.v(fbo)
let ix = -vinjo#branch
let ti = -ix/(1 + ix)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_open_hz when loop_db=0
meas ac phase_open find loop_deg at=unity_open_hz
meas ac peak_open_db max loop_db from=300k to=100meg
let margin_open = 180 + phase_open

* WIDE FOLLOWER AT 0.45 V
setplot ac4
let tv = -ac3.v(outw)/ac3.v(fbw)
let ix = -vinjw#branch
let ti = -ix/(1 + ix)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_wide_low_hz when loop_db=0
meas ac phase_wide_low find loop_deg at=unity_wide_low_hz
meas ac peak_wide_low_db max loop_db from=300k to=100meg
let margin_wide_low = 180 + phase_wide_low

let phase_margin_deg = min(min(ac2.margin_wide_high, ac2.margin_hold), margin_wide_low)
echo phase_margin_wide_1v2_deg = $&ac2.margin_wide_high
echo phase_margin_wide_0v45_deg = $&margin_wide_low
echo phase_margin_hold_deg = $&ac2.margin_hold
echo phase_margin_open_deg = $&ac2.margin_open
echo phase_margin_deg = $&phase_margin_deg
let peak_db = max(max(ac2.peak_wide_high_db, ac2.peak_hold_db), max(ac2.peak_open_db, peak_wide_low_db))
echo loop_peak_db = $&peak_db
.endc
.end
