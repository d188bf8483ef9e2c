kelvin-crest slope decision noise, one compare
* ngspice has no periodic noise analysis and its devices are silent in transient, so
* this figure is an estimate from .noise of the tracking circuit, not a simulation of
* the sampled compare.
*
* The decision is the sign of (held - live). Held is VREF through the hold-side
* filter sampled at the end of TRACK, live is VREF through the tap-side filter one
* heat time later. The core's noise is common to both readings and counts through
* 4 sin^2(pi f T). The filter resistors and switches of each side are independent
* and count in full, which is the kT/C of the hold and tap capacitors. The preamp
* counts with its own auto-zero interval.
*
* Largest core contributors at tt (weighted, per device): the pair xp1 and xp2 about
* 50 uV each (white, with 24 uV flicker), xrm_b 30 uV, xpm_b 27 uV (mostly flicker),
* the four R1 strips 26 uV each, and the load resistors xrn3 and xrn4 20 uV each.

* CORE AT CODE 16
* The heater leg sits on VDD as in the idle macro. The test-mux leg biases the preamp
* copy below.
vdd vdd 0 {vdd} ac 1
vlow low 0 0
xcore vdd 0 vref vref_tap ptat ib_det vdd ib_pre low low low low vdd gate gate bgr_core
xwv vref 0 cparasitic c=60f
xwt vref_tap 0 cparasitic c=40f
cload vref 0 20p

* DETECTOR, FILTERS TRACKING
* det_en, trk_top, trk_bot and az high, cmp low. The filters are as in TRACK, and az
* holds the storage nodes so that no preamp node floats.
xdet vdd 0 vref vref_tap ib_det vdd vdd vdd vdd low slope_n hold slope_detector

* PREAMP COPY
* A second detector with cmp high and az low compares vpre_hold with vpre_tap, as in
* COMPARE. Only its gains and its first two stages' noise are used. Its bias is the
* test-mux leg of the core, which is idle during a trim and equals the detector's leg.
vpre_hold pre_hold 0 1.2 ac 1
vpre_tap pre_tap 0 1.2
xpre vdd 0 pre_hold pre_tap ib_pre vdd vdd vdd low vdd pre_slope_n pre_hold_node slope_detector
* The storage nodes float with az low, and the operating point does not converge at
* ss_cold without a path. 100 Gohm to vcm stands in for the switches' leakage and
* puts its corner below 10 Hz, well under the 1 kHz where the gains are read.
rleak_g2a xpre.g2a xpre.vcm 100g
rleak_g2b xpre.g2b xpre.vcm 100g
rleak_g3a xpre.g3a xpre.vcm 100g
rleak_g3b xpre.g3b xpre.vcm 100g
rleak_lp xpre.lp xpre.vcm 100g
rleak_ln xpre.ln xpre.vcm 100g

* DIE TEMPERATURE FOR kT/C
btemp die_temp 0 v=temper
rtemp die_temp 0 1meg

.control
let tw = 80m                                     $ heat time at WAIT = 00
let ta = 1u                                      $ end of AZ to the latch strobe
let cs = 294f                                    $ 14 x 14 um cmim, parasitics left out as a bound

* OPERATING POINT
op
let op_vref_v = v(vref)
let kt = 1.380649e-23*(273.15 + v(die_temp))
echo op_vref_v = $&op_vref_v

* HELD SIDE
noise v(hold) vdd dec 40 0.01 100meg 1
setplot noise1
let det_h = onoise_n.xdet.xrf.nr1^2 + onoise_n.xdet.xrt.nr1^2 + onoise_n.xdet.xmsf.nsg13_hv_pmos^2
+ + onoise_n.xdet.xmsg.nsg13_hv_pmos^2 + onoise_n.xdet.xmsmp.nsg13_hv_pmos^2 + onoise_n.xdet.xmtap.nsg13_hv_pmos^2
+ + onoise_r.xdet.xch.r1^2 + onoise_r.xdet.xct.r1^2 + onoise_r.xdet.xcf.r1^2
let core_h = onoise_spectrum^2 - det_h

* LIVE SIDE
noise v(xdet.tapf) vdd dec 40 0.01 100meg 1
setplot noise3
let det_l = onoise_n.xdet.xrf.nr1^2 + onoise_n.xdet.xrt.nr1^2 + onoise_n.xdet.xmsf.nsg13_hv_pmos^2
+ + onoise_n.xdet.xmsg.nsg13_hv_pmos^2 + onoise_n.xdet.xmsmp.nsg13_hv_pmos^2 + onoise_n.xdet.xmtap.nsg13_hv_pmos^2
+ + onoise_r.xdet.xch.r1^2 + onoise_r.xdet.xct.r1^2 + onoise_r.xdet.xcf.r1^2
let core_l = onoise_spectrum^2 - det_l

* WEIGHTS
* Each interval of the grid takes the exact integral of 4 sin^2(pi f T) over it, with
* the density held at its mean. Above about 1/T the weight turns faster than the grid,
* and the exact integral then tends to twice the interval, its mean of 2.
let nf = length(frequency)
let fl = frequency[0,nf-2]
let fh = frequency[1,nf-1]
let w_heat = 2*(fh - fl) - (sin(2*pi*tw*fh) - sin(2*pi*tw*fl))/(pi*tw)

* CORE, COMMON TO BOTH READINGS
let core = (noise1.core_h + core_l)/2
let core_mid = (core[0,nf-2] + core[1,nf-1])/2
let core_uv = 1e6*sqrt(mean(core_mid*w_heat)*(nf-1))
echo core_uv = $&core_uv

* FILTERS, INDEPENDENT ON EACH SIDE
let det_both = noise1.det_h + det_l
let det_mid = (det_both[0,nf-2] + det_both[1,nf-1])/2
let ktc_uv = 1e6*sqrt(mean(det_mid*(fh - fl))*(nf-1))
echo ktc_uv = $&ktc_uv

* PREAMP
* Stage 1 and 2 noise at the latch input, so the three stages set the bandwidth
noise v(xpre.lp, xpre.ln) vpre_hold dec 40 1 100meg 1
setplot noise5
let i1k = 120                                    $ 1 kHz, above the storage nodes' leak corner
let gain = onoise_spectrum[i1k]/inoise_spectrum[i1k]
let pre = (onoise_n.xpre.xm1a.nsg13_hv_pmos^2 + onoise_n.xpre.xm1b.nsg13_hv_pmos^2
+ + onoise_n.xpre.xr1a.nr1^2 + onoise_n.xpre.xr1b.nr1^2
+ + onoise_n.xpre.xm2a.nsg13_hv_pmos^2 + onoise_n.xpre.xm2b.nsg13_hv_pmos^2
+ + onoise_n.xpre.xr2a.nr1^2 + onoise_n.xpre.xr2b.nr1^2)/gain^2
let np = length(frequency)
let pl = frequency[0,np-2]
let ph = frequency[1,np-1]
let w_az = 2*(ph - pl) - (sin(2*pi*ta*ph) - sin(2*pi*ta*pl))/(pi*ta)
let pre_mid = (pre[0,np-2] + pre[1,np-1])/2
let pre_power = mean(pre_mid*w_az)*(np-1)

* The first storage pair keeps its kT/C when az falls, referred back through stage 1
noise v(xpre.o1a, xpre.o1b) vpre_hold dec 40 1 100meg 1
setplot noise7
let gain1 = onoise_spectrum[noise5.i1k]/inoise_spectrum[noise5.i1k]
let preamp_uv = 1e6*sqrt(noise5.pre_power + 2*op1.kt/cs/gain1^2)
echo preamp_gain = $&noise5.gain
echo preamp_stage1_gain = $&gain1
echo preamp_uv = $&preamp_uv

* ONE COMPARE
let sigma_one_uv = sqrt(noise3.core_uv^2 + noise3.ktc_uv^2 + preamp_uv^2)
* a core away from its operating point gives no figure that can pass
if abs(op1.op_vref_v - 1.2) > 0.1
  let sigma_one_uv = 1e6
end
echo sigma_one_uv = $&sigma_one_uv
.endc
.end
