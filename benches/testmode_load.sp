kelvin-crest test-mode readings into the tester's load
* In test mode the tester reads VREF, the held sample and the PTAT node on TEST through
* 10 Mohm and 100 pF. C_H first tracks VREF, then each source is selected in turn, and
* TEST is compared with its own node at the end of each window. A forced code moves
* VREF by about 2.6 mV, so every reading must lie within 1 mV of its node.

.include ../analog/kelvin_crest.spice
vsupply vdd 0 pwl 0 0 10u {vdd}
vdigital vddd 0 {vddd}

* CONTROLLER PINS
* Each pin comes through a cell buffer on VDDD, as in the idle pins. TM is high
* throughout, C_H tracks VREF from 100 to 300 us, and the mux then selects VREF,
* the held sample and the PTAT node for 300 us each.
vpin_hi pin_hi 0 {vddd}
vpin_lo pin_lo 0 0
vpin_top pin_top 0 pwl 0 0 100u 0 101u {vddd} 300u {vddd} 301u 0
vpin_bot pin_bot 0 pwl 0 0 100u 0 101u {vddd} 295u {vddd} 296u 0
vpin_sv pin_sv 0 pwl 0 0 400u 0 401u {vddd} 700u {vddd} 701u 0
vpin_sh pin_sh 0 pwl 0 0 701u 0 702u {vddd} 1000u {vddd} 1001u 0
vpin_sp pin_sp 0 pwl 0 0 1001u 0 1002u {vddd}
xbuf_en en pin_hi vddd 0 sg13g2_buf_1
xbuf_lad0 lad0 pin_lo vddd 0 sg13g2_buf_1
xbuf_lad1 lad1 pin_lo vddd 0 sg13g2_buf_1
xbuf_lad2 lad2 pin_lo vddd 0 sg13g2_buf_1
xbuf_lad3 lad3 pin_lo vddd 0 sg13g2_buf_1
xbuf_lad4 lad4 pin_hi vddd 0 sg13g2_buf_1
xbuf_heat heat_on pin_lo vddd 0 sg13g2_buf_1
xbuf_alive heat_alive pin_lo vddd 0 sg13g2_buf_1
xbuf_det det_en pin_lo vddd 0 sg13g2_buf_1
xbuf_top trk_top pin_top vddd 0 sg13g2_buf_1
xbuf_bot trk_bot pin_bot vddd 0 sg13g2_buf_1
xbuf_az az pin_lo vddd 0 sg13g2_buf_1
xbuf_cmp cmp pin_lo vddd 0 sg13g2_buf_1
xbuf_tm tm pin_hi vddd 0 sg13g2_buf_1
xbuf_sv sel_vref pin_sv vddd 0 sg13g2_buf_1
xbuf_sh sel_hold pin_sh vddd 0 sg13g2_buf_1
xbuf_sp sel_ptat pin_sp vddd 0 sg13g2_buf_1
xdut vdd 0 vddd en lad0 lad1 lad2 lad3 lad4 heat_on heat_alive det_en trk_top trk_bot az cmp
+ tm sel_vref sel_hold sel_ptat slope_d por_n_d vref test kelvin_crest
cload vref 0 20p

* TESTER LOAD
rtester test 0 10meg
ctester test 0 100p

.control
tran 0.5u 1300u 0 1u
meas tran test_vref avg v(test) from=650u to=700u
meas tran node_vref avg v(vref) from=650u to=700u
meas tran test_hold avg v(test) from=950u to=1000u
meas tran node_hold avg v(xdut.hold) from=950u to=1000u
meas tran test_ptat avg v(test) from=1250u to=1300u
meas tran node_ptat avg v(xdut.ptat) from=1250u to=1300u
let vref_error_mv = (test_vref - node_vref) * 1000
let hold_error_mv = (test_hold - node_hold) * 1000
let ptat_error_mv = (test_ptat - node_ptat) * 1000
echo vref_error_mv = $&vref_error_mv
echo hold_error_mv = $&hold_error_mv
echo ptat_error_mv = $&ptat_error_mv
let worst = max(abs(vref_error_mv), max(abs(hold_error_mv), abs(ptat_error_mv)))
echo reading_error_mv = $&worst
.endc
.end
