* LEVEL_UP (OUT LOW WHILE POR_N IS LOW)
.subckt level_up in out por_n VDD VDDD VSS

* complementary input on VDDD
xinv_n inb in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_p inb in VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset polarity on VDD
xpor_n por por_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xpor_p por por_n VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1

* pull-downs
* Wide because their gates see only VDDD (1.08 V at ss and -40 C), a few
* hundred mV above the HV threshold, and they must overpower the latch PMOS.
xdown_a a_mid in VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xgate_a set_b por_n a_mid VSS sg13_hv_nmos w=4u l=0.45u ng=2
xdown_b b_mid inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xgate_b set_a por_n b_mid VSS sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled latch
* Long and narrow to keep the fight with the pull-downs short.
xlatch_a set_a set_b VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
xlatch_b set_b set_a VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1

* safe state, set_b high and set_a low
xsafe_p set_b por_n VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
xsafe_n set_a por VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* output
xout_n out set_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xout_p out set_b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends level_up

* LEVEL_UP_SET (OUT HIGH WHILE POR_N IS LOW)
.subckt level_up_set in out por_n VDD VDDD VSS

* complementary input on VDDD
xinv_n inb in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_p inb in VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset polarity on VDD
xpor_n por por_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xpor_p por por_n VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1

* pull-downs
xdown_a a_mid in VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xgate_a set_b por_n a_mid VSS sg13_hv_nmos w=4u l=0.45u ng=2
xdown_b b_mid inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xgate_b set_a por_n b_mid VSS sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled latch
xlatch_a set_a set_b VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
xlatch_b set_b set_a VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1

* safe state, set_a high and set_b low
xsafe_p set_a por_n VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
xsafe_n set_b por VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* output
xout_n out set_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xout_p out set_b VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends level_up_set
