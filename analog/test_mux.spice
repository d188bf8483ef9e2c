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

* BUFFERS
xbv    VDD VSS pb tm_b vref buf_vref buf_vref test_mux_buffer
xbh    VDD VSS pb tm_b hold buf_hold buf_hold test_mux_buffer
xbp    VDD VSS pb tm_b ptat buf_ptat buf_ptat test_mux_buffer

* TRANSMISSION GATES
xmgvn   buf_vref on_vref TEST VSS sg13_hv_nmos w=2u l=0.45u
xmgvp   buf_vref on_vref_b TEST VDD sg13_hv_pmos w=4u l=0.45u
xmghn   buf_hold on_hold TEST VSS sg13_hv_nmos w=2u l=0.45u
xmghp   buf_hold on_hold_b TEST VDD sg13_hv_pmos w=4u l=0.45u
xmgpn   buf_ptat on_ptat TEST VSS sg13_hv_nmos w=2u l=0.45u
xmgpp   buf_ptat on_ptat_b TEST VDD sg13_hv_pmos w=4u l=0.45u
.ends test_mux

* Five-transistor follower. The load capacitance sets the dominant pole, and the
* 2 pF at the output keeps it stable with the transmission gate open. The
* feedback input has its own port (fb, tied to out) so that a testbench can
* break the loop.
.subckt test_mux_buffer VDD VSS pb off in fb out
xmt     tail pb VDD VDD sg13_hv_pmos w=2u l=2u         ; 1 uA
xmia    mir in tail tail sg13_hv_pmos w=8u l=2u
xmib    out fb tail tail sg13_hv_pmos w=8u l=2u
xmma    mir mir VSS VSS sg13_hv_nmos w=2u l=4u
xmmb    out mir VSS VSS sg13_hv_nmos w=2u l=4u
xcc    out VSS cap_cmim w=36u l=36u
* Every inner node is parked at VSS while off, so no drifting source couples into the input.
xmot    tail off VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmom    mir off VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmoo    out off VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends test_mux_buffer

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
