.subckt slope_detector VDD VSS vref vref_tap ib det_en trk_top trk_bot az cmp slope_n hold

* CONTROL DECODE
* The sample switch opens on the first falling edge of the pair (trk_bot).
xsmpn  VDD VSS trk_top trk_bot smp_b slope_detector_nand2
xsmp   VDD VSS smp_b smp slope_detector_inv
xenb   VDD VSS det_en en_b slope_detector_inv
xazb   VDD VSS az az_b slope_detector_inv
xcmpb  VDD VSS cmp cmp_b slope_detector_inv
xcmpd  VDD VSS cmp_b cmp_d slope_detector_inv
* input switches park the preamp inputs on vref_tap while the detector is off
xpark  VDD VSS az en_b park_b slope_detector_nor2
xparkp VDD VSS park_b park slope_detector_inv
xtapon VDD VSS park cmp tapon_b slope_detector_nor2

* SAMPLE AND HOLD
xrf    vref filt VSS rppd w=0.5u l=400u b=0          ; 200k filter resistor
xcf    filt VSS cap_cmim w=40u l=40u                 ; 2.4 pF keeps the switch's far side stiff
xch    hold VSS cap_cmim w=115u l=115u               ; C_H, 20 pF
* PMOS switch with its n-well on the filtered node, so no junction on hold sees more than the VREF change.
xmsmp   filt smp_b hold filt sg13_hv_pmos w=0.6u l=0.45u
xmsmpd  hold smp hold filt sg13_hv_pmos w=0.3u l=0.45u   ; half-size dummy
xwh    hold VSS cparasitic c=30f

* PREAMP INPUT SWITCHES
* The hold side gets the compare switch plus a dummy sized to absorb its channel
* charge less the half that the opening az switch leaves on inp.
xmsap   vref_tap park_b inp filt sg13_hv_pmos w=0.6u l=0.45u
xmscp   hold cmp_b inp filt sg13_hv_pmos w=0.6u l=0.45u
xmscpd  inp cmp_d inp filt sg13_hv_pmos w=0.3u l=0.45u
xmsan   vref_tap tapon_b inn filt sg13_hv_pmos w=0.6u l=0.45u
xwt    vref_tap VSS cparasitic c=20f

* BIAS
xmnen   ib det_en nb VSS sg13_hv_nmos w=2u l=0.45u
xmnb    nb nb VSS VSS sg13_hv_nmos w=2u l=4u           ; takes the 1 uA from the core
xmnoff  nb en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmnpb   pb nb VSS VSS sg13_hv_nmos w=2u l=4u
xmppb   pb pb VDD VDD sg13_hv_pmos w=2u l=2u
xmpoff  pb det_en VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xmpcm   vcm pb VDD VDD sg13_hv_pmos w=2u l=2u
xmncm1  vcm vcm vcm1 VSS sg13_hv_nmos w=1u l=4u         ; two diodes put vcm near 1.2 V
xmncm2  vcm1 vcm1 VSS VSS sg13_hv_nmos w=1u l=4u

* PREAMP STAGE 1
xmt1    s1 pb VDD VDD sg13_hv_pmos w=4u l=2u ng=2      ; 2 uA
xm1a    o1a inp s1 s1 sg13_hv_pmos w=8u l=1u
xm1b    o1b inn s1 s1 sg13_hv_pmos w=8u l=1u
xr1a   o1a VSS VSS rppd w=0.5u l=980u b=0         ; 500k, gain about 12
xr1b   o1b VSS VSS rppd w=0.5u l=980u b=0

* OFFSET STORAGE 1
xc1a   o1a g2a cap_cmim w=8u l=8u
xc1b   o1b g2b cap_cmim w=8u l=8u
xmz1a   g2a az vcm VSS sg13_hv_nmos w=0.3u l=0.45u
xmz1b   g2b az vcm VSS sg13_hv_nmos w=0.3u l=0.45u

* PREAMP STAGE 2
xmt2    s2 pb VDD VDD sg13_hv_pmos w=4u l=2u ng=2
xm2a    o2a g2a s2 s2 sg13_hv_pmos w=8u l=1u
xm2b    o2b g2b s2 s2 sg13_hv_pmos w=8u l=1u
xr2a   o2a VSS VSS rppd w=0.5u l=980u b=0
xr2b   o2b VSS VSS rppd w=0.5u l=980u b=0

* OFFSET STORAGE 2
xc2a   o2a g3a cap_cmim w=8u l=8u
xc2b   o2b g3b cap_cmim w=8u l=8u
xmz2a   g3a az vcm VSS sg13_hv_nmos w=0.3u l=0.45u
xmz2b   g3b az vcm VSS sg13_hv_nmos w=0.3u l=0.45u

* PREAMP STAGE 3
xmt3    s3 pb VDD VDD sg13_hv_pmos w=4u l=2u ng=2
xm3a    o3a g3a s3 s3 sg13_hv_pmos w=8u l=1u
xm3b    o3b g3b s3 s3 sg13_hv_pmos w=8u l=1u
xr3a   o3a VSS VSS rppd w=0.5u l=980u b=0
xr3b   o3b VSS VSS rppd w=0.5u l=980u b=0

* OFFSET STORAGE 3
xc3a   o3a lp cap_cmim w=8u l=8u
xc3b   o3b ln cap_cmim w=8u l=8u
xmz3a   lp az vcm VSS sg13_hv_nmos w=0.3u l=0.45u
xmz3b   ln az vcm VSS sg13_hv_nmos w=0.3u l=0.45u

* STROBE DELAY
* The latch fires about 0.5 us after cmp rises, once the preamp has settled on the held sample.
xrd    cmp_d dly VSS rppd w=0.5u l=1000u b=0
xcd    dly VSS cap_cmim w=30u l=30u
xd1    VDD VSS dly d1 slope_detector_inv
xd2    VDD VSS d1 d2 slope_detector_inv
xd3    VDD VSS d2 strobe_b slope_detector_inv

* LATCH
xmlt    lt strobe_b VDD VDD sg13_hv_pmos w=4u l=0.45u
xmla    x1 lp lt lt sg13_hv_pmos w=4u l=1u
xmlb    x2 ln lt lt sg13_hv_pmos w=4u l=1u
xmlc    op on x1 lt sg13_hv_pmos w=2u l=0.45u
xmld    on op x2 lt sg13_hv_pmos w=2u l=0.45u
xmle    op on VSS VSS sg13_hv_nmos w=1u l=0.45u
xmlf    on op VSS VSS sg13_hv_nmos w=1u l=0.45u
xmrx1   x1 strobe_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmrx2   x2 strobe_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmrop   op strobe_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmron   on strobe_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* DECISION HOLD
xsr1   VDD VSS on qb q slope_detector_nor2
xsr2   VDD VSS op q qb slope_detector_nor2
xo1    VDD VSS q q_b slope_detector_inv
xo2    VDD VSS q_b slope_n slope_detector_inv
.ends slope_detector

.subckt slope_detector_inv VDD VSS a y
xmp     y a VDD VDD sg13_hv_pmos w=1u l=0.45u
xmn     y a VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends slope_detector_inv

.subckt slope_detector_nand2 VDD VSS a b y
xmpa    y a VDD VDD sg13_hv_pmos w=1u l=0.45u
xmpb    y b VDD VDD sg13_hv_pmos w=1u l=0.45u
xmna    y a mid VSS sg13_hv_nmos w=1u l=0.45u
xmnb    mid b VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends slope_detector_nand2

.subckt slope_detector_nor2 VDD VSS a b y
xmpa    mid a VDD VDD sg13_hv_pmos w=2u l=0.45u
xmpb    y b mid VDD sg13_hv_pmos w=2u l=0.45u
xmna    y a VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmnb    y b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends slope_detector_nor2
