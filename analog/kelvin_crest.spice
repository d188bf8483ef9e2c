.subckt kelvin_crest VDD VSS VDDD en lad0 lad1 lad2 lad3 lad4 heat_on heat_alive det_en
+ trk_top trk_bot az cmp tm sel_vref sel_hold sel_ptat slope_d por_n_d VREF TEST

* RESET
xpor VDD VSS VDDD por_n por por
xpor_down por por_n_d VDDD VSS level_down

* LEVEL SHIFTERS
* The ladder resets to mid-scale (16) while por_n is low, so bit 4 uses the set variant.
xup_c0 lad0 c0 por_n VDD VDDD VSS level_up
xup_c1 lad1 c1 por_n VDD VDDD VSS level_up
xup_c2 lad2 c2 por_n VDD VDDD VSS level_up
xup_c3 lad3 c3 por_n VDD VDDD VSS level_up
xup_c4 lad4 c4 por_n VDD VDDD VSS level_up_set
xup_en en en_h por_n VDD VDDD VSS level_up
xup_heat heat_on heat_on_h por_n VDD VDDD VSS level_up
xup_alive heat_alive heat_alive_h por_n VDD VDDD VSS level_up
xup_det det_en det_en_h por_n VDD VDDD VSS level_up
xup_top trk_top trk_top_h por_n VDD VDDD VSS level_up
xup_bot trk_bot trk_bot_h por_n VDD VDDD VSS level_up
xup_az az az_h por_n VDD VDDD VSS level_up
xup_cmp cmp cmp_h por_n VDD VDDD VSS level_up
xup_tm tm tm_h por_n VDD VDDD VSS level_up
xup_sv sel_vref sel_vref_h por_n VDD VDDD VSS level_up
xup_sh sel_hold sel_hold_h por_n VDD VDDD VSS level_up
xup_sp sel_ptat sel_ptat_h por_n VDD VDDD VSS level_up
xdown_slope slope_n slope_d VDDD VSS level_down

* CORE
* amp_out and gate are one net here. They are separate ports only so that the
* stability bench can break the loop.
xcore VDD VSS VREF vref_tap ptat ib_det ib_tm ib_heat c0 c1 c2 c3 c4 gate gate bgr_core

* DETECTOR, HEATER, TEST
xdet VDD VSS VREF vref_tap ib_det det_en_h trk_top_h trk_bot_h az_h cmp_h slope_n hold slope_detector
xheat VDD VSS heat_on_h heat_alive_h en_h ib_heat heater_driver
xmux VDD VSS tm_h sel_vref_h sel_hold_h sel_ptat_h VREF hold ptat ib_tm TEST test_mux

* WIRE LOADS
* control lines run from the level shifter row across the macro, about 300 um each
xw_c0 c0 VSS cparasitic c=30f
xw_c1 c1 VSS cparasitic c=30f
xw_c2 c2 VSS cparasitic c=30f
xw_c3 c3 VSS cparasitic c=30f
xw_c4 c4 VSS cparasitic c=30f
xw_heat heat_on_h VSS cparasitic c=30f
xw_alive heat_alive_h VSS cparasitic c=30f
xw_en en_h VSS cparasitic c=30f
xw_det det_en_h VSS cparasitic c=30f
xw_top trk_top_h VSS cparasitic c=30f
xw_bot trk_bot_h VSS cparasitic c=30f
xw_az az_h VSS cparasitic c=30f
xw_cmp cmp_h VSS cparasitic c=30f
xw_vref VREF VSS cparasitic c=60f
xw_tap vref_tap VSS cparasitic c=40f
.ends kelvin_crest
