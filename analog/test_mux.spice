.subckt test_mux VDD VSS tm sel_vref sel_hold sel_ptat vref hold ptat ib TEST

* SELECT DECODE
xtmb   VDD VSS tm tm_b test_mux_inv
xsvn   VDD VSS tm sel_vref on_vref_b test_mux_nand2
xshn   VDD VSS tm sel_hold on_hold_b test_mux_nand2
xspn   VDD VSS tm sel_ptat on_ptat_b test_mux_nand2
xsv    VDD VSS on_vref_b on_vref test_mux_inv
xsh    VDD VSS on_hold_b on_hold test_mux_inv
xsp    VDD VSS on_ptat_b on_ptat test_mux_inv

* BIAS
xmnen   ib tm nb VSS sg13_hv_nmos w=2u l=0.45u
xmnb    nb nb VSS VSS sg13_hv_nmos w=2u l=4u           ; takes the 1 uA from the core
xmnoff  nb tm_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmnpb   pb nb VSS VSS sg13_hv_nmos w=2u l=4u
xmppb   pb pb VDD VDD sg13_hv_pmos w=2u l=2u
xmpoff  pb tm VDD VDD sg13_hv_pmos w=0.5u l=0.45u

* INPUT SWITCHES
* The wide pair's gate sits 1.4 pF from its well on VDD. On the core's PTAT node,
* an input of its op-amp, that made VREF chatter near 0.6 V through a 1 ms supply
* ramp at fast devices and -40 C, so the pair is switched off the node while TM
* is low and its gate parked at VSS.
xmsp    ptat tm ptat_in VSS sg13_hv_nmos w=0.3u l=2u      ; 20 pA off at 100 C
xmpp    ptat_in tm_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* FOLLOWERS
* The held sample keeps a small pair, because its gate charge moves with the tail onto C_H.
xbv    VDD VSS pb tm_b vref buf_vref buf_vref test_mux_follower
xbh    VDD VSS pb tm_b hold buf_hold buf_hold test_mux_follower pair_w=8u pair_l=2u pair_ng=1
xbp    VDD VSS pb tm_b ptat_in buf_ptat buf_ptat test_mux_follower

* TRANSMISSION GATES
* The selected follower's 120 nA into 10 Mohm flows through its gate after the
* feedback point, so the gates are wide to keep that drop near 30 uV.
xmgvn   buf_vref on_vref TEST VSS sg13_hv_nmos w=8u l=0.45u
xmgvp   buf_vref on_vref_b TEST VDD sg13_hv_pmos w=16u l=0.45u ng=2
xmghn   buf_hold on_hold TEST VSS sg13_hv_nmos w=8u l=0.45u
xmghp   buf_hold on_hold_b TEST VDD sg13_hv_pmos w=16u l=0.45u ng=2
xmgpn   buf_ptat on_ptat TEST VSS sg13_hv_nmos w=8u l=0.45u
xmgpp   buf_ptat on_ptat_b TEST VDD sg13_hv_pmos w=16u l=0.45u ng=2
.ends test_mux

* Two-stage Miller follower. The feedback input has its own port (fb, tied to out)
* so that a testbench can break the loop.
.subckt test_mux_follower VDD VSS pb off in fb out pair_w=120u pair_l=10u pair_ng=12

* FIRST STAGE
xmt     tail pb VDD VDD sg13_hv_pmos w=1u l=4u         ; 0.25 uA
* The default pair, 1200 um2 a side in weak inversion, has 0.18 mV of threshold sigma
* between its halves. Its wells sit on VDD, because with the well on the tail the
* pair had no headroom above the loads at 0.55 V in, and the PTAT node falls to
* 0.45 V at 100 C.
xmia    mir fb tail VDD sg13_hv_pmos w={pair_w} l={pair_l} ng={pair_ng}
xmib    first in tail VDD sg13_hv_pmos w={pair_w} l={pair_l} ng={pair_ng}
* Long loads in strong inversion keep their gm well below the pair's, so their
* threshold mismatch reaches the input divided by that ratio.
xmma    mir mir VSS VSS test_mux_long_nmos
xmmb    first mir VSS VSS test_mux_long_nmos

* SECOND STAGE
* About 130 uS at 8 uA, which keeps the output pole above the crossing with 100 pF.
xms     out first VSS VSS sg13_hv_nmos w=20u l=1u ng=2
xmsp    out pb VDD VDD sg13_hv_pmos w=16u l=2u ng=2    ; 8 uA
xcc     out cz cap_cmim w=80u l=80u                    ; 9.7 pF
xco     out VSS cap_cmim w=58u l=58u                   ; 5 pF, stable with the gate open
* The zero resistor, about 196 kohm, adds lead near the crossing against the pole of
* the loads' 3 pF gate node. More resistance flattens the loop gain above the
* crossing, and with the gate open it came back above 0 dB near 8 MHz.
xrz1    cz rz1 VSS rppd w=0.5u l=96u
xrz2    rz1 rz2 VSS rppd w=0.5u l=96u
xrz3    rz2 rz3 VSS rppd w=0.5u l=96u
xrz4    rz3 first VSS rppd w=0.5u l=96u

* Every inner node is parked at VSS while off, so no drifting source couples into the input.
xmot    tail off VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmom    mir off VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmof    first off VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmoo    out off VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends test_mux_follower

* Sixteen devices in series, each with its own threshold draw.
.subckt test_mux_long_nmos d g s b
xm1     d g n1 b sg13_hv_nmos w=2u l=10u
xm2     n1 g n2 b sg13_hv_nmos w=2u l=10u
xm3     n2 g n3 b sg13_hv_nmos w=2u l=10u
xm4     n3 g n4 b sg13_hv_nmos w=2u l=10u
xm5     n4 g n5 b sg13_hv_nmos w=2u l=10u
xm6     n5 g n6 b sg13_hv_nmos w=2u l=10u
xm7     n6 g n7 b sg13_hv_nmos w=2u l=10u
xm8     n7 g n8 b sg13_hv_nmos w=2u l=10u
xm9     n8 g n9 b sg13_hv_nmos w=2u l=10u
xm10    n9 g n10 b sg13_hv_nmos w=2u l=10u
xm11    n10 g n11 b sg13_hv_nmos w=2u l=10u
xm12    n11 g n12 b sg13_hv_nmos w=2u l=10u
xm13    n12 g n13 b sg13_hv_nmos w=2u l=10u
xm14    n13 g n14 b sg13_hv_nmos w=2u l=10u
xm15    n14 g n15 b sg13_hv_nmos w=2u l=10u
xm16    n15 g s b sg13_hv_nmos w=2u l=10u
.ends test_mux_long_nmos

.subckt test_mux_inv VDD VSS a y
xmp     y a VDD VDD sg13_hv_pmos w=1u l=0.45u
xmn     y a VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends test_mux_inv

.subckt test_mux_nand2 VDD VSS a b y
xmpa    y a VDD VDD sg13_hv_pmos w=1u l=0.45u
xmpb    y b VDD VDD sg13_hv_pmos w=1u l=0.45u
xmna    y a mid VSS sg13_hv_nmos w=1u l=0.45u
xmnb    mid b VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends test_mux_nand2
