.subckt por VDD VSS VDDD por_n por

* DIVIDER AND BIAS
* The divider current sets every pull-up through the PMOS diode, so the block
* draws nothing else once settled.
xbias_diode bias bias VDD VDD sg13_hv_pmos w=4u l=4u ng=1
xrtop bias tap VSS rppd w=0.5u l=12850u            ; 6.6 Mohm
xrmid tap hyst VSS rppd w=0.5u l=6620u             ; 3.4 Mohm
xrbot hyst VSS VSS rppd w=0.5u l=780u              ; 0.4 Mohm
xhyst_short hyst por VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* VDD DETECTOR
xvdd_load vdd_bad bias VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
xvdd_sense vdd_bad tap VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xcvdd_bad vdd_bad VDD cap_cmim w=7u l=7u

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
xinv_bad_p bad good VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xinv_bad_n bad good VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* RELEASE DELAY
* ready charges from a starved pull-up and falls at once, so por_n rises a
* few tens of microseconds after both supplies pass and drops without delay.
xready_source ready_mid bias VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
xready_p ready bad ready_mid VDD sg13_hv_pmos w=1u l=0.45u ng=1
xready_n ready bad VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xcready ready VSS cap_cmim w=20u l=20u

* OUTPUTS
xinv_por_p por ready VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
xinv_por_n por ready VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xinv_por_n_p por_n por VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinv_por_n_n por_n por VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends por
