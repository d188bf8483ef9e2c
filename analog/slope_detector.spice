.subckt slope_detector VDD VSS vref vref_tap ib det_en trk_top trk_bot az cmp slope_n hold

* CONTROL DECODE
xsmpn  VDD VSS trk_top trk_bot smp_b slope_detector_nand2
xsmp   VDD VSS smp_b smp slope_detector_inv
xtopb  VDD VSS trk_top top_b slope_detector_inv
xtop   VDD VSS top_b top slope_detector_inv
xenb   VDD VSS det_en en_b slope_detector_inv
xrstb  VDD VSS az en_b rst_b slope_detector_nor2
xrst   VDD VSS rst_b rst slope_detector_inv
* The input switches move a few gate delays after cmp, so the storage nodes are
* already released when inp leaves tapf.
xcmp1  VDD VSS cmp cmp1 slope_detector_inv_slow
xcmp2  VDD VSS cmp1 cmp2 slope_detector_inv_slow
xcmpb  VDD VSS cmp2 cmp_b slope_detector_inv
xcmpd  VDD VSS cmp_b cmp_d slope_detector_inv

* SAMPLE AND HOLD
xrf    vref filt VSS rppd w=0.5u l=800u b=0          ; 400k, 9 us with C_H, halves the noise bandwidth
xcf    filt VSS cap_cmim w=40u l=40u                 ; 2.4 pF keeps the switch's far side stiff
xch    hold VSS cap_cmim w=115u l=115u               ; C_H, 20 pF
* T switch. trk_bot opens the hold-side switch first and sets the sampling
* instant while mid is still driven from filt. trk_top then opens the filter
* side and parks mid on tapf, which equals the held value near the decision, so
* the hold-side switch leaks with no voltage across it. Its n-well sits on tapf
* for the same reason.
xmsf    filt top_b mid tapf sg13_hv_pmos w=0.6u l=0.45u
xmsg    tapf top mid tapf sg13_hv_pmos w=0.6u l=0.45u
xmsmp   mid smp_b hold tapf sg13_hv_pmos w=0.6u l=0.45u
xmsmpd  hold smp hold tapf sg13_hv_pmos w=0.3u l=0.45u   ; half-size dummy
xwh    hold VSS cparasitic c=30f

* TAP FILTER
xrt    vref_tap tapr VSS rppd w=0.5u l=800u b=0      ; same filter as the hold side
* tapf and its 20 pF leave vref_tap while the detector is idle, so VREF carries
* only its own load at power-up. The switch closes in COOL, long before TRACK,
* and floats tapf through HEAT, where it only biases the switch wells.
xtapn  VDD VSS trk_top det_en tap_off slope_detector_nor2
xmtap  tapr tap_off tapf tapf sg13_hv_pmos w=0.6u l=0.45u
xct    tapf VSS cap_cmim w=115u l=115u               ; matches C_H, so the input switches kick both sides alike
xwt    tapf VSS cparasitic c=30f

* PREAMP INPUT SWITCHES
* inp stays on tapf except during cmp, so it never floats. The two switches
* share the tapf well with opposite gate edges, so their well kicks cancel. The
* dummy returns the channel charge that the compare switch takes from hold, and
* its own well kick lands on filt, which no longer matters at that time.
xmsap  tapf cmp_d inp tapf sg13_hv_pmos w=0.6u l=0.45u
xmscp  hold cmp_b inp tapf sg13_hv_pmos w=0.6u l=0.45u
xmscpd inp cmp_d inp filt sg13_hv_pmos w=0.6u l=0.45u

* BIAS
xmnen   ib det_en nb VSS sg13_hv_nmos w=2u l=0.45u
xmnb    nb nb VSS VSS sg13_hv_nmos w=2u l=4u           ; takes the 1 uA from the core
xmnoff  nb en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmnpb   pb nb VSS VSS sg13_hv_nmos w=2u l=4u
xmppb   pb pb VDD VDD sg13_hv_pmos w=2u l=2u
xmpoff  pb det_en VDD VDD sg13_hv_pmos w=0.5u l=0.45u
xmpcm   vcm pb VDD VDD sg13_hv_pmos w=2u l=2u
xmncm1  vcm vcm VSS VSS sg13_hv_nmos w=1u l=4u         ; one diode, so stages 2 and 3 keep tail headroom at 3.0 V

* PREAMP STAGE 1
* The latch offset is not auto-zeroed, so the three stages need a gain above
* 1000 to keep it near ten microvolts at the input. Wide pairs near weak
* inversion at 2 uA a side give 10 to 14 a stage into 500k.
xmt1    s1 pb VDD VDD sg13_hv_pmos w=8u l=2u ng=2      ; 4 uA
xm1a    o1a inp s1 s1 sg13_hv_pmos w=20u l=1u ng=2
xm1b    o1b tapf s1 s1 sg13_hv_pmos w=20u l=1u ng=2
xr1a   o1a VSS VSS rppd w=0.5u l=980u b=0         ; 500k
xr1b   o1b VSS VSS rppd w=0.5u l=980u b=0

* OFFSET STORAGE 1
* The storage nodes are also held at vcm while the detector is off, so none floats.
xc1a   o1a g2a cap_cmim w=14u l=14u                ; 0.3 pF, about six times the next gate
xc1b   o1b g2b cap_cmim w=14u l=14u
xmz1a   g2a rst vcm VSS sg13_hv_nmos w=0.3u l=0.45u
xmz1b   g2b rst vcm VSS sg13_hv_nmos w=0.3u l=0.45u

* PREAMP STAGE 2
xmt2    s2 pb VDD VDD sg13_hv_pmos w=8u l=2u ng=2
xm2a    o2a g2a s2 s2 sg13_hv_pmos w=20u l=1u ng=2
xm2b    o2b g2b s2 s2 sg13_hv_pmos w=20u l=1u ng=2
xr2a   o2a VSS VSS rppd w=0.5u l=980u b=0
xr2b   o2b VSS VSS rppd w=0.5u l=980u b=0

* OFFSET STORAGE 2
xc2a   o2a g3a cap_cmim w=14u l=14u
xc2b   o2b g3b cap_cmim w=14u l=14u
xmz2a   g3a rst vcm VSS sg13_hv_nmos w=0.3u l=0.45u
xmz2b   g3b rst vcm VSS sg13_hv_nmos w=0.3u l=0.45u

* PREAMP STAGE 3
xmt3    s3 pb VDD VDD sg13_hv_pmos w=8u l=2u ng=2
xm3a    o3a g3a s3 s3 sg13_hv_pmos w=20u l=1u ng=2
xm3b    o3b g3b s3 s3 sg13_hv_pmos w=20u l=1u ng=2
xr3a   o3a VSS VSS rppd w=0.5u l=980u b=0
xr3b   o3b VSS VSS rppd w=0.5u l=980u b=0

* OFFSET STORAGE 3
xc3a   o3a lp cap_cmim w=14u l=14u
xc3b   o3b ln cap_cmim w=14u l=14u
xmz3a   lp rst vcm VSS sg13_hv_nmos w=0.3u l=0.45u
xmz3b   ln rst vcm VSS sg13_hv_nmos w=0.3u l=0.45u

* STROBE DELAY
* The latch fires 0.4 to 0.65 us after cmp rises, once the preamp has settled
* from the input switches' kick. An RC of the same rppd and MIM as the preamp
* sets the delay, so it follows the preamp's settling over the resistor and
* capacitor corners rather than the device speed. A Schmitt trigger on the
* ramp snapped ahead of the compare bench's breakpoints and stopped it on a
* time step, so a weak long-channel inverter takes the ramp instead, and two
* plain inverters square its output for the reset devices.
xrd    cmp_d dr VSS rppd w=0.5u l=980u b=0     ; 500k, as each preamp load
xcd    dr VSS cap_cmim w=34u l=34u             ; 1.7 pF, 0.4 us at bcs and fast devices
xd5    VDD VSS dr d5 slope_detector_inv_slow   ; weak, 5 uA at most through COMPARE
xd6    VDD VSS d5 d6 slope_detector_inv
xd7    VDD VSS d6 strobe_b slope_detector_inv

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
* The tail node is discharged with the rest rather than left to leakage in reset.
xmrlt   lt strobe_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* DECISION HOLD
* en_b clears qb while the detector is off, so the pair powers up with slope_n
* high and never starts from its balance point. The decision is registered on
* the edge that ends COMPARE, before det_en falls.
xsr1   VDD VSS on qb q slope_detector_nor2
xsr2   VDD VSS op q qb slope_detector_nor2
xsrclr  qb en_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xo1    VDD VSS q q_b slope_detector_inv
xo2    VDD VSS q_b slope_n slope_detector_inv
.ends slope_detector

.subckt slope_detector_inv VDD VSS a y
xmp     y a VDD VDD sg13_hv_pmos w=1u l=0.45u
xmn     y a VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends slope_detector_inv

.subckt slope_detector_inv_slow VDD VSS a y
xmp     y a VDD VDD sg13_hv_pmos w=0.5u l=4u
xmn     y a VSS VSS sg13_hv_nmos w=0.3u l=4u
.ends slope_detector_inv_slow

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
