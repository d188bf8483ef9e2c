.subckt trim_ladder a b c0 c1 c2 c3 c4 VSS

* FIXED PART
* 24.7 kohm strips, same width as the segments so the ratio holds over temperature.
* The last one is short, which puts the typical flip in the middle of a code step.
xrf0 a rf_1 VSS rppd w=1u l=96u
xrf1 rf_1 rf_2 VSS rppd w=1u l=96u
xrf2 rf_2 rf_3 VSS rppd w=1u l=96u
xrf3 rf_3 rf_4 VSS rppd w=1u l=96u
xrf4 rf_4 rf_5 VSS rppd w=1u l=96u
xrf5 rf_5 rf_6 VSS rppd w=1u l=96u
xrf6 rf_6 rf_7 VSS rppd w=1u l=96u
xrf7 rf_7 rf_8 VSS rppd w=1u l=96u
xrf8 rf_8 rf_9 VSS rppd w=1u l=96u
xrf9 rf_9 rf_10 VSS rppd w=1u l=96u
xrf10 rf_10 rf_11 VSS rppd w=1u l=96u
xrf11 rf_11 rf_12 VSS rppd w=1u l=96u
xrf12 rf_12 rf_13 VSS rppd w=1u l=96u
xrf13 rf_13 rf_14 VSS rppd w=1u l=96u
xrf14 rf_14 rf_15 VSS rppd w=1u l=96u
xrf15 rf_15 rf_16 VSS rppd w=1u l=96u
xrf16 rf_16 rf_17 VSS rppd w=1u l=96u
xrf17 rf_17 rf_18 VSS rppd w=1u l=96u
xrf18 rf_18 rf_19 VSS rppd w=1u l=96u
xrf19 rf_19 rf_20 VSS rppd w=1u l=96u
xrf20 rf_20 rf_21 VSS rppd w=1u l=96u
xrf21 rf_21 rf_22 VSS rppd w=1u l=96u
xrf22 rf_22 rf_23 VSS rppd w=1u l=96u
xrf23 rf_23 rf_24 VSS rppd w=1u l=96u
xrf24 rf_24 rf_25 VSS rppd w=1u l=96u
xrf25 rf_25 rf_26 VSS rppd w=1u l=96u
xrf26 rf_26 rf_27 VSS rppd w=1u l=96u
xrf27 rf_27 rf_28 VSS rppd w=1u l=96u
xrf28 rf_28 rf_29 VSS rppd w=1u l=96u
xrf29 rf_29 rf_30 VSS rppd w=1u l=96u
xrf30 rf_30 rf_31 VSS rppd w=1u l=96u
xrf31 rf_31 s4 VSS rppd w=1u l=76.4u

* SEGMENTS
* one unit strip is 3.46 kohm, the LSB, about 0.41% of R2
* bit 4, 16 units
xrs40 s4 rs4_1 VSS rppd w=1u l=13.2u
xrs41 rs4_1 rs4_2 VSS rppd w=1u l=13.2u
xrs42 rs4_2 rs4_3 VSS rppd w=1u l=13.2u
xrs43 rs4_3 rs4_4 VSS rppd w=1u l=13.2u
xrs44 rs4_4 rs4_5 VSS rppd w=1u l=13.2u
xrs45 rs4_5 rs4_6 VSS rppd w=1u l=13.2u
xrs46 rs4_6 rs4_7 VSS rppd w=1u l=13.2u
xrs47 rs4_7 rs4_8 VSS rppd w=1u l=13.2u
xrs48 rs4_8 rs4_9 VSS rppd w=1u l=13.2u
xrs49 rs4_9 rs4_10 VSS rppd w=1u l=13.2u
xrs410 rs4_10 rs4_11 VSS rppd w=1u l=13.2u
xrs411 rs4_11 rs4_12 VSS rppd w=1u l=13.2u
xrs412 rs4_12 rs4_13 VSS rppd w=1u l=13.2u
xrs413 rs4_13 rs4_14 VSS rppd w=1u l=13.2u
xrs414 rs4_14 rs4_15 VSS rppd w=1u l=13.2u
xrs415 rs4_15 s3 VSS rppd w=1u l=13.2u
* bit 3, 8 units
xrs30 s3 rs3_1 VSS rppd w=1u l=13.2u
xrs31 rs3_1 rs3_2 VSS rppd w=1u l=13.2u
xrs32 rs3_2 rs3_3 VSS rppd w=1u l=13.2u
xrs33 rs3_3 rs3_4 VSS rppd w=1u l=13.2u
xrs34 rs3_4 rs3_5 VSS rppd w=1u l=13.2u
xrs35 rs3_5 rs3_6 VSS rppd w=1u l=13.2u
xrs36 rs3_6 rs3_7 VSS rppd w=1u l=13.2u
xrs37 rs3_7 s2 VSS rppd w=1u l=13.2u
* bit 2, 4 units
xrs20 s2 rs2_1 VSS rppd w=1u l=13.2u
xrs21 rs2_1 rs2_2 VSS rppd w=1u l=13.2u
xrs22 rs2_2 rs2_3 VSS rppd w=1u l=13.2u
xrs23 rs2_3 s1 VSS rppd w=1u l=13.2u
* bit 1, 2 units
xrs10 s1 rs1_1 VSS rppd w=1u l=13.2u
xrs11 rs1_1 s0 VSS rppd w=1u l=13.2u
* bit 0, 1 units
xrs00 s0 b VSS rppd w=1u l=13.2u

* SWITCHES
* each below 1% of its segment at ss, -40 C, 3.0 V (LSB about 30 ohm)
xsw4 s4 c4 s3 VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
xsw3 s3 c3 s2 VSS sg13_hv_nmos w=5u l=0.45u ng=1
xsw2 s2 c2 s1 VSS sg13_hv_nmos w=10u l=0.45u ng=2
xsw1 s1 c1 s0 VSS sg13_hv_nmos w=20u l=0.45u ng=4
xsw0 s0 c0 b VSS sg13_hv_nmos w=40u l=0.45u ng=8
.ends trim_ladder
