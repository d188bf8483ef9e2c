.subckt por VDD VSS VDDD por_n por

* DIVIDER
* The base tap is 0.464 of VDD in reset and 0.5 once released, which puts the
* rising trip near 2.4 V and the falling one near 2.1 V. The upper tap holds the
* HBT collectors near 1 V through the cascodes, inside their 1.6 V VCE rating.
xrdiv_top VDD cas_tap VSS rppd w=0.5u l=4283u       ; 2.2 Mohm
xrdiv_mid cas_tap base VSS rppd w=0.5u l=7204u      ; 3.7 Mohm
xrdiv_low base hyst VSS rppd w=0.5u l=9930u         ; 5.1 Mohm
xrdiv_bot hyst VSS VSS rppd w=0.5u l=1558u          ; 0.8 Mohm
xhyst_short hyst por VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* VDD DETECTOR
* A Brokaw cell. Its two collector currents are equal when the base tap reaches
* the HBTs' bandgap voltage, so the trip follows the divider ratio and not the MOS
* thresholds. The wide side has eight times the narrow side's area and R1 in its
* emitter. Each HBT unit is its own instance for the kit's per-instance mismatch.
xqa_0 col_a base emit VSS npn13G2 selft=0
xqa_1 col_a base emit VSS npn13G2 selft=0
xqb_0 col_b base emit_b VSS npn13G2 selft=0
xqb_1 col_b base emit_b VSS npn13G2 selft=0
xqb_2 col_b base emit_b VSS npn13G2 selft=0
xqb_3 col_b base emit_b VSS npn13G2 selft=0
xqb_4 col_b base emit_b VSS npn13G2 selft=0
xqb_5 col_b base emit_b VSS npn13G2 selft=0
xqb_6 col_b base emit_b VSS npn13G2 selft=0
xqb_7 col_b base emit_b VSS npn13G2 selft=0
xqb_8 col_b base emit_b VSS npn13G2 selft=0
xqb_9 col_b base emit_b VSS npn13G2 selft=0
xqb_10 col_b base emit_b VSS npn13G2 selft=0
xqb_11 col_b base emit_b VSS npn13G2 selft=0
xqb_12 col_b base emit_b VSS npn13G2 selft=0
xqb_13 col_b base emit_b VSS npn13G2 selft=0
xqb_14 col_b base emit_b VSS npn13G2 selft=0
xqb_15 col_b base emit_b VSS npn13G2 selft=0
xr1 emit_b emit VSS rppd w=0.5u l=2609u             ; 1.34 Mohm, 40 nA a side at the trip
xr2 emit VSS VSS rppd w=0.5u l=12461u               ; 6.4 Mohm
xcas_a bias cas_tap col_a VSS sg13_hv_nmos w=1u l=2u ng=1
xcas_b col_b_up cas_tap col_b VSS sg13_hv_nmos w=1u l=2u ng=1

* OUTPUT MIRRORS
* A copy of the wide side's current pulls vdd_bad up and a copy of the narrow
* side's pulls it down, so it swings rail to rail below and above the trip. The
* narrow side's diode also biases every pull-up below.
xmirror_a bias bias VDD VDD sg13_hv_pmos w=2u l=10u ng=1
xmirror_a_out sink bias VDD VDD sg13_hv_pmos w=2u l=10u ng=1
xsink_in sink sink VSS VSS sg13_hv_nmos w=2u l=10u ng=1
xsink_out vdd_bad sink VSS VSS sg13_hv_nmos w=2u l=10u ng=1
xmirror_b col_b_up col_b_up VDD VDD sg13_hv_pmos w=2u l=10u ng=1
xmirror_b_out vdd_bad col_b_up VDD VDD sg13_hv_pmos w=2u l=10u ng=1
xcvdd_bad vdd_bad VDD cap_cmim w=4u l=4u

* VDDD DETECTOR
* Only gates see VDDD. The second pull-down joins once released, for hysteresis.
* Each 16 um pull-down is two 8 um devices in series, inside the model's range.
xvddd_load vddd_bad bias VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
xvddd_sense_a vddd_bad VDDD sense_mid VSS sg13_hv_nmos w=0.5u l=8u ng=1
xvddd_sense_b sense_mid VDDD VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1
xvddd_extra_a vddd_bad VDDD extra_mid VSS sg13_hv_nmos w=0.5u l=8u ng=1
xvddd_extra_b extra_mid VDDD vddd_mid VSS sg13_hv_nmos w=0.5u l=8u ng=1
xvddd_join vddd_mid por_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xcvddd_bad vddd_bad VDD cap_cmim w=7u l=7u

* COMBINE
xnor_p1 nor_mid vdd_bad VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xnor_p2 good vddd_bad nor_mid VDD sg13_hv_pmos w=1u l=0.45u ng=1
xnor_n1 good vdd_bad VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xnor_n2 good vddd_bad VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* good carries only the inverter's gates, and at the trip on a slow ramp it jumped
* 0.4 V in under a microsecond, where the transient's step collapsed. The MIM slows it.
xcgood good VSS cap_cmim w=4u l=4u
xinv_bad_p bad good VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xinv_bad_n bad good VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* RELEASE DELAY
* ready charges from a starved pull-up and falls at once, so por_n rises a
* few tens of microseconds after both supplies pass and drops without delay.
* The pull-up's bias current grows with VDD above the trip, hence its 10 um length.
xready_source ready_mid bias VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
xready_p ready bad ready_mid VDD sg13_hv_pmos w=1u l=0.45u ng=1
xready_n ready bad VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xcready ready VSS cap_cmim w=20u l=20u

* OUTPUTS
xinv_por_p por ready VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xinv_por_n por ready VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xinv_por_n_p por_n por VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinv_por_n_n por_n por VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends por
