* CONTROLLER PINS AT RESET
* The controller's outputs after reset (ladder at mid-scale, every phase low), each
* through a cell buffer on VDDD as the synthesised controller drives them.
vpin_hi pin_hi 0 {vddd}
vpin_lo pin_lo 0 0
xbuf_en en pin_hi vddd 0 sg13g2_buf_1
xbuf_lad0 lad0 pin_lo vddd 0 sg13g2_buf_1
xbuf_lad1 lad1 pin_lo vddd 0 sg13g2_buf_1
xbuf_lad2 lad2 pin_lo vddd 0 sg13g2_buf_1
xbuf_lad3 lad3 pin_lo vddd 0 sg13g2_buf_1
xbuf_lad4 lad4 pin_hi vddd 0 sg13g2_buf_1
xbuf_heat heat_on pin_lo vddd 0 sg13g2_buf_1
xbuf_alive heat_alive pin_lo vddd 0 sg13g2_buf_1
xbuf_det det_en pin_lo vddd 0 sg13g2_buf_1
xbuf_top trk_top pin_lo vddd 0 sg13g2_buf_1
xbuf_bot trk_bot pin_lo vddd 0 sg13g2_buf_1
xbuf_az az pin_lo vddd 0 sg13g2_buf_1
xbuf_cmp cmp pin_lo vddd 0 sg13g2_buf_1
xbuf_tm tm pin_lo vddd 0 sg13g2_buf_1
xbuf_sv sel_vref pin_lo vddd 0 sg13g2_buf_1
xbuf_sh sel_hold pin_lo vddd 0 sg13g2_buf_1
xbuf_sp sel_ptat pin_lo vddd 0 sg13g2_buf_1
xdut vdd 0 vddd en lad0 lad1 lad2 lad3 lad4 heat_on heat_alive det_en trk_top trk_bot az cmp
+ tm sel_vref sel_hold sel_ptat slope_d por_n_d vref test kelvin_crest
cload vref 0 20p
rtester test 0 10meg
