.subckt bgr_core VDD VSS vref vref_tap ptat ib_det ib_tm ib_heat c0 c1 c2 c3 c4 amp_out gate

* PNP-LESS CORE
* Q1 is 16 unit npn13G2 and Q2 is 128, each unit its own instance, so that the
* kit's per-instance area mismatch averages out (one pair of single devices spreads
* the slope by about ten codes sigma). Collectors tie to bases, so they sit at VBE.
* Self-heating is off: at 34 nA a unit it is below 1 mK, and the kit's thermal node
* stalls the solver near zero current.
xq1_0 a a VSS VSS npn13G2 selft=0
xq1_1 a a VSS VSS npn13G2 selft=0
xq1_2 a a VSS VSS npn13G2 selft=0
xq1_3 a a VSS VSS npn13G2 selft=0
xq1_4 a a VSS VSS npn13G2 selft=0
xq1_5 a a VSS VSS npn13G2 selft=0
xq1_6 a a VSS VSS npn13G2 selft=0
xq1_7 a a VSS VSS npn13G2 selft=0
xq1_8 a a VSS VSS npn13G2 selft=0
xq1_9 a a VSS VSS npn13G2 selft=0
xq1_10 a a VSS VSS npn13G2 selft=0
xq1_11 a a VSS VSS npn13G2 selft=0
xq1_12 a a VSS VSS npn13G2 selft=0
xq1_13 a a VSS VSS npn13G2 selft=0
xq1_14 a a VSS VSS npn13G2 selft=0
xq1_15 a a VSS VSS npn13G2 selft=0
xq2_0 e2 e2 VSS VSS npn13G2 selft=0
xq2_1 e2 e2 VSS VSS npn13G2 selft=0
xq2_2 e2 e2 VSS VSS npn13G2 selft=0
xq2_3 e2 e2 VSS VSS npn13G2 selft=0
xq2_4 e2 e2 VSS VSS npn13G2 selft=0
xq2_5 e2 e2 VSS VSS npn13G2 selft=0
xq2_6 e2 e2 VSS VSS npn13G2 selft=0
xq2_7 e2 e2 VSS VSS npn13G2 selft=0
xq2_8 e2 e2 VSS VSS npn13G2 selft=0
xq2_9 e2 e2 VSS VSS npn13G2 selft=0
xq2_10 e2 e2 VSS VSS npn13G2 selft=0
xq2_11 e2 e2 VSS VSS npn13G2 selft=0
xq2_12 e2 e2 VSS VSS npn13G2 selft=0
xq2_13 e2 e2 VSS VSS npn13G2 selft=0
xq2_14 e2 e2 VSS VSS npn13G2 selft=0
xq2_15 e2 e2 VSS VSS npn13G2 selft=0
xq2_16 e2 e2 VSS VSS npn13G2 selft=0
xq2_17 e2 e2 VSS VSS npn13G2 selft=0
xq2_18 e2 e2 VSS VSS npn13G2 selft=0
xq2_19 e2 e2 VSS VSS npn13G2 selft=0
xq2_20 e2 e2 VSS VSS npn13G2 selft=0
xq2_21 e2 e2 VSS VSS npn13G2 selft=0
xq2_22 e2 e2 VSS VSS npn13G2 selft=0
xq2_23 e2 e2 VSS VSS npn13G2 selft=0
xq2_24 e2 e2 VSS VSS npn13G2 selft=0
xq2_25 e2 e2 VSS VSS npn13G2 selft=0
xq2_26 e2 e2 VSS VSS npn13G2 selft=0
xq2_27 e2 e2 VSS VSS npn13G2 selft=0
xq2_28 e2 e2 VSS VSS npn13G2 selft=0
xq2_29 e2 e2 VSS VSS npn13G2 selft=0
xq2_30 e2 e2 VSS VSS npn13G2 selft=0
xq2_31 e2 e2 VSS VSS npn13G2 selft=0
xq2_32 e2 e2 VSS VSS npn13G2 selft=0
xq2_33 e2 e2 VSS VSS npn13G2 selft=0
xq2_34 e2 e2 VSS VSS npn13G2 selft=0
xq2_35 e2 e2 VSS VSS npn13G2 selft=0
xq2_36 e2 e2 VSS VSS npn13G2 selft=0
xq2_37 e2 e2 VSS VSS npn13G2 selft=0
xq2_38 e2 e2 VSS VSS npn13G2 selft=0
xq2_39 e2 e2 VSS VSS npn13G2 selft=0
xq2_40 e2 e2 VSS VSS npn13G2 selft=0
xq2_41 e2 e2 VSS VSS npn13G2 selft=0
xq2_42 e2 e2 VSS VSS npn13G2 selft=0
xq2_43 e2 e2 VSS VSS npn13G2 selft=0
xq2_44 e2 e2 VSS VSS npn13G2 selft=0
xq2_45 e2 e2 VSS VSS npn13G2 selft=0
xq2_46 e2 e2 VSS VSS npn13G2 selft=0
xq2_47 e2 e2 VSS VSS npn13G2 selft=0
xq2_48 e2 e2 VSS VSS npn13G2 selft=0
xq2_49 e2 e2 VSS VSS npn13G2 selft=0
xq2_50 e2 e2 VSS VSS npn13G2 selft=0
xq2_51 e2 e2 VSS VSS npn13G2 selft=0
xq2_52 e2 e2 VSS VSS npn13G2 selft=0
xq2_53 e2 e2 VSS VSS npn13G2 selft=0
xq2_54 e2 e2 VSS VSS npn13G2 selft=0
xq2_55 e2 e2 VSS VSS npn13G2 selft=0
xq2_56 e2 e2 VSS VSS npn13G2 selft=0
xq2_57 e2 e2 VSS VSS npn13G2 selft=0
xq2_58 e2 e2 VSS VSS npn13G2 selft=0
xq2_59 e2 e2 VSS VSS npn13G2 selft=0
xq2_60 e2 e2 VSS VSS npn13G2 selft=0
xq2_61 e2 e2 VSS VSS npn13G2 selft=0
xq2_62 e2 e2 VSS VSS npn13G2 selft=0
xq2_63 e2 e2 VSS VSS npn13G2 selft=0
xq2_64 e2 e2 VSS VSS npn13G2 selft=0
xq2_65 e2 e2 VSS VSS npn13G2 selft=0
xq2_66 e2 e2 VSS VSS npn13G2 selft=0
xq2_67 e2 e2 VSS VSS npn13G2 selft=0
xq2_68 e2 e2 VSS VSS npn13G2 selft=0
xq2_69 e2 e2 VSS VSS npn13G2 selft=0
xq2_70 e2 e2 VSS VSS npn13G2 selft=0
xq2_71 e2 e2 VSS VSS npn13G2 selft=0
xq2_72 e2 e2 VSS VSS npn13G2 selft=0
xq2_73 e2 e2 VSS VSS npn13G2 selft=0
xq2_74 e2 e2 VSS VSS npn13G2 selft=0
xq2_75 e2 e2 VSS VSS npn13G2 selft=0
xq2_76 e2 e2 VSS VSS npn13G2 selft=0
xq2_77 e2 e2 VSS VSS npn13G2 selft=0
xq2_78 e2 e2 VSS VSS npn13G2 selft=0
xq2_79 e2 e2 VSS VSS npn13G2 selft=0
xq2_80 e2 e2 VSS VSS npn13G2 selft=0
xq2_81 e2 e2 VSS VSS npn13G2 selft=0
xq2_82 e2 e2 VSS VSS npn13G2 selft=0
xq2_83 e2 e2 VSS VSS npn13G2 selft=0
xq2_84 e2 e2 VSS VSS npn13G2 selft=0
xq2_85 e2 e2 VSS VSS npn13G2 selft=0
xq2_86 e2 e2 VSS VSS npn13G2 selft=0
xq2_87 e2 e2 VSS VSS npn13G2 selft=0
xq2_88 e2 e2 VSS VSS npn13G2 selft=0
xq2_89 e2 e2 VSS VSS npn13G2 selft=0
xq2_90 e2 e2 VSS VSS npn13G2 selft=0
xq2_91 e2 e2 VSS VSS npn13G2 selft=0
xq2_92 e2 e2 VSS VSS npn13G2 selft=0
xq2_93 e2 e2 VSS VSS npn13G2 selft=0
xq2_94 e2 e2 VSS VSS npn13G2 selft=0
xq2_95 e2 e2 VSS VSS npn13G2 selft=0
xq2_96 e2 e2 VSS VSS npn13G2 selft=0
xq2_97 e2 e2 VSS VSS npn13G2 selft=0
xq2_98 e2 e2 VSS VSS npn13G2 selft=0
xq2_99 e2 e2 VSS VSS npn13G2 selft=0
xq2_100 e2 e2 VSS VSS npn13G2 selft=0
xq2_101 e2 e2 VSS VSS npn13G2 selft=0
xq2_102 e2 e2 VSS VSS npn13G2 selft=0
xq2_103 e2 e2 VSS VSS npn13G2 selft=0
xq2_104 e2 e2 VSS VSS npn13G2 selft=0
xq2_105 e2 e2 VSS VSS npn13G2 selft=0
xq2_106 e2 e2 VSS VSS npn13G2 selft=0
xq2_107 e2 e2 VSS VSS npn13G2 selft=0
xq2_108 e2 e2 VSS VSS npn13G2 selft=0
xq2_109 e2 e2 VSS VSS npn13G2 selft=0
xq2_110 e2 e2 VSS VSS npn13G2 selft=0
xq2_111 e2 e2 VSS VSS npn13G2 selft=0
xq2_112 e2 e2 VSS VSS npn13G2 selft=0
xq2_113 e2 e2 VSS VSS npn13G2 selft=0
xq2_114 e2 e2 VSS VSS npn13G2 selft=0
xq2_115 e2 e2 VSS VSS npn13G2 selft=0
xq2_116 e2 e2 VSS VSS npn13G2 selft=0
xq2_117 e2 e2 VSS VSS npn13G2 selft=0
xq2_118 e2 e2 VSS VSS npn13G2 selft=0
xq2_119 e2 e2 VSS VSS npn13G2 selft=0
xq2_120 e2 e2 VSS VSS npn13G2 selft=0
xq2_121 e2 e2 VSS VSS npn13G2 selft=0
xq2_122 e2 e2 VSS VSS npn13G2 selft=0
xq2_123 e2 e2 VSS VSS npn13G2 selft=0
xq2_124 e2 e2 VSS VSS npn13G2 selft=0
xq2_125 e2 e2 VSS VSS npn13G2 selft=0
xq2_126 e2 e2 VSS VSS npn13G2 selft=0
xq2_127 e2 e2 VSS VSS npn13G2 selft=0

* R1, 100 kohm as four 24.7 kohm strips
xr1_0 ptat r1_1 VSS rppd w=1u l=96u
xr1_1 r1_1 r1_2 VSS rppd w=1u l=96u
xr1_2 r1_2 r1_3 VSS rppd w=1u l=96u
xr1_3 r1_3 e2 VSS rppd w=1u l=96u

* R2a and R2b, the trimmed CTAT resistors
xr2a a VSS c0 c1 c2 c3 c4 VSS trim_ladder
xr2b ptat VSS c0 c1 c2 c3 c4 VSS trim_ladder

* OUTPUT LEG
* The output leg is three unit legs into a 321 kohm R3. VREF charges its 20 pF pin
* load and the detector's filters at start-up, and the lower R3 keeps that within 1 %
* 100 us after a 10 us ramp. Unit devices keep the ratio's TC off VREF's slope.
* R3 sets 1.2 V. The top strip is the detector tap, 36 ohm or 110 ppm of R3, which
* cancels the hold capacitor's TC over a 30 K heat step.
xr3t vref vref_tap VSS rppd w=7u l=0.7u
xr3_0 vref_tap r3_1 VSS rppd w=1u l=96u
xr3_1 r3_1 r3_2 VSS rppd w=1u l=96u
xr3_2 r3_2 r3_3 VSS rppd w=1u l=96u
xr3_3 r3_3 r3_4 VSS rppd w=1u l=96u
xr3_4 r3_4 r3_5 VSS rppd w=1u l=96u
xr3_5 r3_5 r3_6 VSS rppd w=1u l=96u
xr3_6 r3_6 r3_7 VSS rppd w=1u l=96u
xr3_7 r3_7 r3_8 VSS rppd w=1u l=96u
xr3_8 r3_8 r3_9 VSS rppd w=1u l=96u
xr3_9 r3_9 r3_10 VSS rppd w=1u l=96u
xr3_10 r3_10 r3_11 VSS rppd w=1u l=96u
xr3_11 r3_11 r3_12 VSS rppd w=1u l=96u
xr3_12 r3_12 VSS VSS rppd w=1u l=96u

* MIRROR
* Every mirror device has its own rppd source resistor with about 0.5 V across it.
* This keeps the legs' flicker and channel noise out of VREF (gm Rs near 2) and
* leaves only the resistor's own 4kT/R. Resistor widths follow the leg currents.
* 8u/10u at 1.2 uA stays saturated with 0.3 V to spare at ss, -40 C, 3.0 V.
xrm_a VDD s_a VSS rppd w=1u l=1600u                 ; 412 kohm
xpm_a d_a gate s_a VDD sg13_hv_pmos w=8u l=10u
xpc_a a cas d_a VDD sg13_hv_pmos w=4u l=1u
xrm_b VDD s_b VSS rppd w=1u l=1600u
xpm_b d_b gate s_b VDD sg13_hv_pmos w=8u l=10u
xpc_b ptat cas d_b VDD sg13_hv_pmos w=4u l=1u
xrm_o0 VDD s_o0 VSS rppd w=1u l=1600u
xpm_o0 d_o gate s_o0 VDD sg13_hv_pmos w=8u l=10u
xrm_o1 VDD s_o1 VSS rppd w=1u l=1600u
xpm_o1 d_o gate s_o1 VDD sg13_hv_pmos w=8u l=10u
xrm_o2 VDD s_o2 VSS rppd w=1u l=1600u
xpm_o2 d_o gate s_o2 VDD sg13_hv_pmos w=8u l=10u
xpc_o vref cas d_o VDD sg13_hv_pmos w=12u l=1u ng=2    ; two fingers, 10 um at most each
xrm_det VDD s_det VSS rppd w=1u l=1600u
xpm_det d_det gate s_det VDD sg13_hv_pmos w=8u l=10u
xpc_det ib_det cas d_det VDD sg13_hv_pmos w=4u l=1u
xrm_tm VDD s_tm VSS rppd w=1u l=1600u
xpm_tm d_tm gate s_tm VDD sg13_hv_pmos w=8u l=10u
xpc_tm ib_tm cas d_tm VDD sg13_hv_pmos w=4u l=1u
* The heater's leg is 0.8 of a leg, 1 uA, since the heater current scales with it.
xrm_heat VDD s_heat VSS rppd w=0.8u l=1600u
xpm_heat d_heat gate s_heat VDD sg13_hv_pmos w=6.4u l=10u
xpc_heat ib_heat cas d_heat VDD sg13_hv_pmos w=3.2u l=1u

* BIAS
* half-size legs, about 0.55 uA each. The first has no cascode, since it makes the
* cascode bias. Its device is a quarter of a leg's: a half-size one raises the op-amp's
* tail towards the lock-up described below.
xrm_bias VDD s_bias VSS rppd w=0.5u l=1600u
xpm_bias nb gate s_bias VDD sg13_hv_pmos w=2u l=10u
xnb1 nb nb VSS VSS sg13_hv_nmos w=2u l=10u
xnb2 vbp nb VSS VSS sg13_hv_nmos w=2u l=10u
xpb2 vbp vbp VDD VDD sg13_hv_pmos w=2u l=10u
* The narrow diode and its longer resistor put cas about 0.6 V below the mirror gate,
* enough Vds for the degenerated mirror at ss_cold.
xnb3 cas nb VSS VSS sg13_hv_nmos w=2u l=10u
xrm_cas VDD s_cas VSS rppd w=0.5u l=2000u
xpb3 cas cas s_cas VDD sg13_hv_pmos w=1u l=10u

* OP-AMP
* Its input noise is multiplied by about 11 at VREF, so the pair is large (1200 um2
* each, for flicker) and runs at 1.2 uA a side in weak inversion. The NMOS loads are
* degenerated by 0.3 V, so their gm is a fifth of the pair's and their flicker does not
* count. A 3.6 uA tail locks the loop in a second operating point with gate near 0.6 V,
* where the degenerated loads cannot sink the tail. Keep the tail at 2.4 uA.
xpt tail vbp VDD VDD sg13_hv_pmos w=8u l=10u
xp1 o1 ptat tail tail sg13_hv_pmos w=120u l=10u ng=12
xp2 d2 a tail tail sg13_hv_pmos w=120u l=10u ng=12
xn3 d2 d2 s3 VSS sg13_hv_nmos w=40u l=10u ng=4
xn4 o1 d2 s4 VSS sg13_hv_nmos w=40u l=10u ng=4
xrn3 s3 VSS VSS rppd w=1u l=960u                    ; 247 kohm
xrn4 s4 VSS VSS rppd w=1u l=960u
* second stage, half the load's W and twice its resistor for zero systematic offset
xn5 amp_out o1 s5 VSS sg13_hv_nmos w=20u l=10u ng=2
xrn5 s5 VSS VSS rppd w=0.5u l=960u
xp6 amp_out vbp VDD VDD sg13_hv_pmos w=2u l=10u
* Miller capacitor and nulling resistor. The degenerated second stage has a gm near
* 2.5 uS, so the resistor (1 Mohm) must exceed 1/gm to keep the zero in the left half.
xcc o1 cz cap_cmim w=60u l=60u
xrz cz amp_out VSS rppd w=1u l=4000u

* START-UP
* The weak PMOS stack (about 75 nA) pulls y up and turns xsu on while no mirror
* current flows. The replica leg (0.34 uA) pulls y down once the core runs, 3.2 times
* the stack's current at ff, -40 C and 3.6 V. The replica's pull-down passes through
* xsv, whose gate is VREF: with a few mV of op-amp offset the loop has a second point
* where the mirror runs but VREF sits near 0.33 V, and there xsv stays off, so the
* start-up keeps pulling the gate down until VREF is well above the HV threshold.
* The stack is forty 10 um devices, 400 um in all, since the HV models end at L = 10 um.
* Keep its current. A 22-device stack with a replica twice as strong kept the ratio, but
* on a 10 us ramp y rose faster and xsu pulled the gate down far enough to leave VREF
* 4.7 % high at ff_hot 100 us after the ramp.
xpw0 w1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u          ; narrowest W and longest L in range
xpw1 w2 VSS w1 VDD sg13_hv_pmos w=0.3u l=10u
xpw2 w3 VSS w2 VDD sg13_hv_pmos w=0.3u l=10u
xpw3 w4 VSS w3 VDD sg13_hv_pmos w=0.3u l=10u
xpw4 w5 VSS w4 VDD sg13_hv_pmos w=0.3u l=10u
xpw5 w6 VSS w5 VDD sg13_hv_pmos w=0.3u l=10u
xpw6 w7 VSS w6 VDD sg13_hv_pmos w=0.3u l=10u
xpw7 w8 VSS w7 VDD sg13_hv_pmos w=0.3u l=10u
xpw8 w9 VSS w8 VDD sg13_hv_pmos w=0.3u l=10u
xpw9 w10 VSS w9 VDD sg13_hv_pmos w=0.3u l=10u
xpw10 w11 VSS w10 VDD sg13_hv_pmos w=0.3u l=10u
xpw11 w12 VSS w11 VDD sg13_hv_pmos w=0.3u l=10u
xpw12 w13 VSS w12 VDD sg13_hv_pmos w=0.3u l=10u
xpw13 w14 VSS w13 VDD sg13_hv_pmos w=0.3u l=10u
xpw14 w15 VSS w14 VDD sg13_hv_pmos w=0.3u l=10u
xpw15 w16 VSS w15 VDD sg13_hv_pmos w=0.3u l=10u
xpw16 w17 VSS w16 VDD sg13_hv_pmos w=0.3u l=10u
xpw17 w18 VSS w17 VDD sg13_hv_pmos w=0.3u l=10u
xpw18 w19 VSS w18 VDD sg13_hv_pmos w=0.3u l=10u
xpw19 w20 VSS w19 VDD sg13_hv_pmos w=0.3u l=10u
xpw20 w21 VSS w20 VDD sg13_hv_pmos w=0.3u l=10u
xpw21 w22 VSS w21 VDD sg13_hv_pmos w=0.3u l=10u
xpw22 w23 VSS w22 VDD sg13_hv_pmos w=0.3u l=10u
xpw23 w24 VSS w23 VDD sg13_hv_pmos w=0.3u l=10u
xpw24 w25 VSS w24 VDD sg13_hv_pmos w=0.3u l=10u
xpw25 w26 VSS w25 VDD sg13_hv_pmos w=0.3u l=10u
xpw26 w27 VSS w26 VDD sg13_hv_pmos w=0.3u l=10u
xpw27 w28 VSS w27 VDD sg13_hv_pmos w=0.3u l=10u
xpw28 w29 VSS w28 VDD sg13_hv_pmos w=0.3u l=10u
xpw29 w30 VSS w29 VDD sg13_hv_pmos w=0.3u l=10u
xpw30 w31 VSS w30 VDD sg13_hv_pmos w=0.3u l=10u
xpw31 w32 VSS w31 VDD sg13_hv_pmos w=0.3u l=10u
xpw32 w33 VSS w32 VDD sg13_hv_pmos w=0.3u l=10u
xpw33 w34 VSS w33 VDD sg13_hv_pmos w=0.3u l=10u
xpw34 w35 VSS w34 VDD sg13_hv_pmos w=0.3u l=10u
xpw35 w36 VSS w35 VDD sg13_hv_pmos w=0.3u l=10u
xpw36 w37 VSS w36 VDD sg13_hv_pmos w=0.3u l=10u
xpw37 w38 VSS w37 VDD sg13_hv_pmos w=0.3u l=10u
xpw38 w39 VSS w38 VDD sg13_hv_pmos w=0.3u l=10u
xpw39 y VSS w39 VDD sg13_hv_pmos w=0.3u l=10u
xrm_r VDD s_r VSS rppd w=0.5u l=1600u
xpr sr gate s_r VDD sg13_hv_pmos w=0.5u l=10u
xns1 sr sr VSS VSS sg13_hv_nmos w=2u l=10u
xns2 y sr ys VSS sg13_hv_nmos w=2u l=10u
xsv ys vref VSS VSS sg13_hv_nmos w=2u l=10u    ; 0.33 V is far below its threshold, 1.2 V well above
xsu gate y VSS VSS sg13_hv_nmos w=1u l=2u

.ends bgr_core
