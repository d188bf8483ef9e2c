kelvin-crest test-mux readings into the tester's load
* Ideal sources stand in for VREF, the held sample and the PTAT node, and the mux
* selects each in turn for 300 us. TEST is compared with its source over the last
* 50 us of each window. The PTAT node falls with temperature, from 0.69 V at -40 C
* to 0.45 V at 100 C in the macro's testmode_load bench, and its source follows.

.param cload=100p

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vvref vref 0 1.2
vhold hold 0 1.19
bptat ptat 0 v = 0.576 - 1.7m * (temper - 27)

* BIAS
* the core's 1 uA, from a PMOS mirror that saturates at VDD while the mux is off
iref pref 0 1u
xmref pref pref vdd vdd sg13_hv_pmos w=2u l=2u
xmib ib pref vdd vdd sg13_hv_pmos w=2u l=2u

* SELECT PINS
* Level-shifted pins at VDD, as at the mux's ports in the macro. Test mode is on
* from the start, so the operating point holds working followers.
vtm tm 0 {vdd}
vsv sel_vref 0 pwl 0 {vdd} 300u {vdd} 301u 0
vsh sel_hold 0 pwl 0 0 300u 0 301u {vdd} 600u {vdd} 601u 0
vsp sel_ptat 0 pwl 0 0 600u 0 601u {vdd}

xmux vdd 0 tm sel_vref sel_hold sel_ptat vref hold ptat ib test test_mux

* TESTER LOAD
rtester test 0 10meg
ctester test 0 {cload}

* KLU, as in the core operating-point bench. With Sparse 1.3 every stepping method
* fails at ss_cold on the followers' long load stacks, and the transient operating
* point that follows has not settled.
.option klu

.tran 1u 900u
.meas tran test_vref avg v(test) from=250u to=300u
.meas tran test_hold avg v(test) from=550u to=600u
.meas tran test_ptat avg v(test) from=850u to=900u
.meas tran node_ptat avg v(ptat) from=850u to=900u
.meas tran vref_error_mv param='(test_vref - 1.2) * 1000'
.meas tran hold_error_mv param='(test_hold - 1.19) * 1000'
.meas tran ptat_error_mv param='(test_ptat - node_ptat) * 1000'
.meas tran vref_ptat_error_mv param='max(abs(vref_error_mv), abs(ptat_error_mv))'
.meas tran hold_reading_error_mv param='abs(hold_error_mv)'
.meas tran reading_error_mv param='max(vref_ptat_error_mv, hold_reading_error_mv)'
.end
