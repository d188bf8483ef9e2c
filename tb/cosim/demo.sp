trim_ctrl in d_cosim driving the level shifters

* Run from a directory beside build/cosim/trim_ctrl_cosim.vvp (demo.sh does
* this). ctrl_state.in in that directory sets the starting state.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../../analog/level_up.spice
.include ../../../analog/level_down.spice
.option reltol=1e-4 method=gear
.temp 27

* SUPPLIES
vvdd vdd 0 3.3
vvddd vddd 0 1.2
vpor_hv por_n_hv 0 3.3

* CONTROLLER INPUTS
* The clock is a pulse source read through an adc bridge, so each edge is
* an analog breakpoint. A d_osc clock let the analog step run past the edge,
* and the run then stopped with 'timestep too small' when cmp rose.
vclock clock 0 pulse 0 1.2 0.5u 1n 1n 0.499u 1u
aclock [clock] [clk] logic_in

vhigh pin_high 0 1.2
vlow pin_low 0 0
apins [pin_high pin_low] [one zero] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6

* CONTROLLER
* pins: clk por_n en trim_start wait_sel[1:0] tm code_force[4:0] step slope_in
* outs: code[4:0] slope done lad[4:0] heat_on heat_alive det_en trk_top
*       trk_bot az cmp sel_vref sel_hold sel_ptat phase[3:0]
actrl [clk one one zero zero zero zero zero zero zero zero zero zero slope_d]
+ [code4 code3 code2 code1 code0 slope done d_lad4 d_lad3 d_lad2 d_lad1 d_lad0
+  d_heat_on d_heat_alive d_det_en d_trk_top d_trk_bot d_az d_cmp
+  d_sel_vref d_sel_hold d_sel_ptat phase3 phase2 phase1 phase0] trim_ctrl
.model trim_ctrl d_cosim simulation="ivlng" sim_args=["../trim_ctrl_cosim.vvp"]

* BRIDGES
adac [d_lad4 d_lad3 d_lad2 d_lad1 d_lad0 d_heat_on d_heat_alive d_det_en d_trk_top
+     d_trk_bot d_az d_cmp d_sel_vref d_sel_hold d_sel_ptat]
+    [b_lad4 b_lad3 b_lad2 b_lad1 b_lad0 b_heat_on b_heat_alive b_det_en b_trk_top
+     b_trk_bot b_az b_cmp b_sel_vref b_sel_hold b_sel_ptat] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n
aadc [slope_in] [slope_d] logic_in

* CELL BUFFERS ON VDDD
xbuf_lad4 l_lad4 b_lad4 vddd 0 sg13g2_buf_1
xbuf_lad3 l_lad3 b_lad3 vddd 0 sg13g2_buf_1
xbuf_lad2 l_lad2 b_lad2 vddd 0 sg13g2_buf_1
xbuf_lad1 l_lad1 b_lad1 vddd 0 sg13g2_buf_1
xbuf_lad0 l_lad0 b_lad0 vddd 0 sg13g2_buf_1
xbuf_heat_on l_heat_on b_heat_on vddd 0 sg13g2_buf_1
xbuf_heat_alive l_heat_alive b_heat_alive vddd 0 sg13g2_buf_1
xbuf_det_en l_det_en b_det_en vddd 0 sg13g2_buf_1
xbuf_trk_top l_trk_top b_trk_top vddd 0 sg13g2_buf_1
xbuf_trk_bot l_trk_bot b_trk_bot vddd 0 sg13g2_buf_1
xbuf_az l_az b_az vddd 0 sg13g2_buf_1
xbuf_cmp l_cmp b_cmp vddd 0 sg13g2_buf_1
xbuf_sel_vref l_sel_vref b_sel_vref vddd 0 sg13g2_buf_1
xbuf_sel_hold l_sel_hold b_sel_hold vddd 0 sg13g2_buf_1
xbuf_sel_ptat l_sel_ptat b_sel_ptat vddd 0 sg13g2_buf_1

* LEVEL SHIFTERS
* lad4 resets high, so the ladder sits at mid-scale while por_n is low.
xup_lad4 l_lad4 c4 por_n_hv vdd vddd 0 level_up_set
xup_lad3 l_lad3 c3 por_n_hv vdd vddd 0 level_up
xup_lad2 l_lad2 c2 por_n_hv vdd vddd 0 level_up
xup_lad1 l_lad1 c1 por_n_hv vdd vddd 0 level_up
xup_lad0 l_lad0 c0 por_n_hv vdd vddd 0 level_up
xup_heat_on l_heat_on heat_on por_n_hv vdd vddd 0 level_up
xup_heat_alive l_heat_alive heat_alive por_n_hv vdd vddd 0 level_up
xup_det_en l_det_en det_en por_n_hv vdd vddd 0 level_up
xup_trk_top l_trk_top trk_top por_n_hv vdd vddd 0 level_up
xup_trk_bot l_trk_bot trk_bot por_n_hv vdd vddd 0 level_up
xup_az l_az az por_n_hv vdd vddd 0 level_up
xup_cmp l_cmp cmp por_n_hv vdd vddd 0 level_up
xup_sel_vref l_sel_vref sel_vref por_n_hv vdd vddd 0 level_up
xup_sel_hold l_sel_hold sel_hold por_n_hv vdd vddd 0 level_up
xup_sel_ptat l_sel_ptat sel_ptat por_n_hv vdd vddd 0 level_up

* LOADS
xload_c4 c4 0 cparasitic c=20f
xload_c3 c3 0 cparasitic c=20f
xload_c2 c2 0 cparasitic c=20f
xload_c1 c1 0 cparasitic c=20f
xload_c0 c0 0 cparasitic c=20f
xload_heat_on heat_on 0 cparasitic c=20f
xload_heat_alive heat_alive 0 cparasitic c=20f
xload_det_en det_en 0 cparasitic c=20f
xload_trk_top trk_top 0 cparasitic c=20f
xload_trk_bot trk_bot 0 cparasitic c=20f
xload_az az 0 cparasitic c=20f
xload_cmp cmp 0 cparasitic c=20f
xload_sel_vref sel_vref 0 cparasitic c=20f
xload_sel_hold sel_hold 0 cparasitic c=20f
xload_sel_ptat sel_ptat 0 cparasitic c=20f

* SLOPE RETURN
* Stand-in for the detector latch: slope_n falls while cmp is high, which
* reads as a positive slope, and rises again once cmp falls.
xlatch_n slope_n cmp 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlatch_p slope_n cmp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xload_slope_n slope_n 0 cparasitic c=20f
xdown slope_n slope_in vddd 0 level_down

.control
save v(c4) v(c3) v(c2) v(c1) v(c0) v(heat_on) v(heat_alive) v(det_en) v(trk_top)
+ v(trk_bot) v(az) v(cmp) v(slope_n) v(slope_in)
tran 100n 320u
eprint phase3 phase2 phase1 phase0 > phases.txt
meas tran trk_bot_fall when v(trk_bot)=1.65 fall=1
meas tran trk_top_fall when v(trk_top)=1.65 fall=1
meas tran det_en_fall when v(det_en)=1.65 fall=1
meas tran heat_on_rise when v(heat_on)=1.65 rise=1
meas tran heat_alive_rise10 when v(heat_alive)=1.65 rise=10
meas tran det_en_rise when v(det_en)=1.65 rise=1
meas tran az_rise when v(az)=1.65 rise=1
meas tran cmp_rise when v(cmp)=1.65 rise=1
meas tran slope_in_rise when v(slope_in)=0.6 rise=1
meas tran trk_bot_rise when v(trk_bot)=1.65 rise=1
meas tran c0_fall when v(c0)=1.65 fall=1
meas tran c1_rise when v(c1)=1.65 rise=1
.endc
.end
