# Test mux: two-stage followers for the tester's load

## Symptom

Into the tester's 10 Mohm, the five-transistor followers read VREF and the held sample 14.5 mV low and the PTAT node 5.8 mV low (see the note on the followers reading low into the tester's load). A forced code moves VREF by about 2.6 mV, so a reading on TEST must lie within 1 mV of its node, mismatch included.

## Cause

A one-stage follower at a 1 uA tail has about 7.5 uS of transconductance, and the 120 nA that 10 Mohm draws at 1.2 V needs I/gm = 16 mV at its input. The current-mirror OTA that was tried had enough gain but 6.8 mV of random offset, because its pair was small and its mirrors ran in weak inversion.

## Design

Each follower is now a two-stage Miller amplifier (`test_mux_follower`) whose loop gain into 10 Mohm is far above the 1200 needed for 1 mV. The VREF and PTAT followers use a wide pair sized for offset. The held-sample follower is the same circuit with the old 8u/2u pair, because of its kick onto C_H.

| part | VREF and PTAT followers | held-sample follower | reason |
|---|---|---|---|
| input pair | 120u/10u, ng=12 | 8u/2u | 0.18 mV threshold sigma between the halves of the wide pair |
| tail | 0.25 uA | 0.25 uA | weak inversion, gm about 2.6 uS |
| loads | 16 NMOS in series, 2u/10u each | same | W/L of 1/80 in strong inversion, gm about a fifth of the pair's |
| second stage | NMOS 20u/1u, ng=2, at 8 uA | same | output pole above the crossing with 100 pF |
| Miller capacitor | 9.7 pF in series with 196 kohm of rppd | same | the zero cancels the pole of the loads' gate node |
| output capacitor | 5 pF | same | stable while the transmission gate is open |
| transmission gates | NMOS 8u, PMOS 16u, L = 0.45u | same | 30 uV drop at 120 nA |

The pairs' wells are tied to VDD rather than to the tail. With the well on the tail, a 0.55 V input left the tail 1 mV above the loads' gate node at ff_hot, so the pair had no headroom and the loop did not close. The PTAT node reaches 0.45 V at 100 C in `testmode_load`. The body effect now lifts the tail by about 0.3 V. With the well on VDD, the gate-to-well capacitance of the held-sample pair also stays still when its tail moves.

The long loads put about 3 pF on their gate node, and its pole lies below the loop's crossing. With a plain 6 pF Miller capacitor the margin was 50 deg at tt with 100 pF. A resistor in series with the Miller capacitor puts a left-half-plane zero near the crossing. More resistance flattens the loop gain above the crossing. At 245 kohm and with the gate open, the loop gain came back above 0 dB near 8 MHz before the 5 pF output capacitor was added, and the unselected followers oscillated in the reading testbench. At 196 kohm the loop gain above 300 kHz stays below -5.7 dB in every case of `mux_loop`, the open gate included.

All three followers run while TM is high, and the mux then draws about 26 uA from VDD (three 8 uA second stages, three 0.25 uA tails and the 1 uA bias diode) besides the core's 1 uA into ib. With TM low the mux draws only leakage.

The wide pairs load their nodes by about 1.4 pF, mostly to their wells on VDD. The PTAT node is an input of the core's op-amp, so the `stability` deck was run at every corner with 1.5 pF added on that node. The core's worst margin then drops from 81.3 to 76.7 deg. A first NMOS switch in front of each wide pair, with no parking device, was tried and removed. Its floating inner node drew current from VREF through the 800 kohm that stands in for the core in that bench, and the `detector` bench read -510 uV at TEST low and stopped on a time step at node vref in two of four samples. The PTAT switch below parks its inner node.

The mux benches use KLU. With Sparse 1.3, every stepping method fails at ss_cold on the long load stacks, and the transient operating point that follows stops before the 100 pF load has charged.

## PTAT input switch

With the PTAT follower's wide pair tied straight to the core's PTAT node, `make crossings` found VREF chattering between 0.5 and 0.77 V through the whole 1 ms supply ramp at fast devices, -40 C and 3.6 V (crossing ff_cold_high), so that it came within 1 % only when the ramp ended and `por_release_margin` read -1.08 V. The 1 ms `startup` run at ss_bcs stopped on a time step at 0.76 ms. With the earlier five-transistor mux the same runs passed, and the earlier start-up pull-up did not change the result (`signoff sim crossings/kelvin_crest_crossings.toml por_release --corner ff_cold_high --schematic` in copies of the tree: -0.50 V with this mux and either pull-up, +0.52 V with the five-transistor mux). The PTAT node is an input of the core's op-amp, and 1.4 pF from it to VDD is a load that the core was never designed for.

The PTAT follower's input now reaches the node through an NMOS switch (0.3u/2u, gate on TM), and a second NMOS parks the pair's gate at VSS while TM is low. The switch leaks about 20 pA at ff and 100 C and 2 pA at 57 C (operating point of the device alone), which is about 1 uV on the PTAT node. The same copies then read a margin of +0.52 V at ff_cold_high and 0.012 % for the 1 ms start-up at ss_bcs, and `mux_reading` without mismatch at tt read the same figures as before (PTAT -0.071 mV). A switch on the VREF input made no further difference and was left out, because VREF carries its 20 pF pin load. In test mode the 1.4 pF stays on the PTAT node, so the `stability` deck carries it.

## Held sample

A test step selects the held-sample follower for the whole step, and its tail falls as the die warms. The charge that the input device's gate-to-tail capacitance carries then lands on C_H. We estimate it from two operating points of the mux at 27 and 57 C with the held-sample follower selected (tt, schematic):

| quantity | value |
|---|---|
| gate-to-tail capacitance of the input device | 15.0 fF |
| tail change from 27 to 57 C | -25 mV |
| estimated kick on the 20 pF C_H | 19 uV |
| same estimate for the five-transistor follower (41.8 fF, 35 mV) | 73 uV |

The small pair sets a random offset of 1.44 mV (one sigma) on the held-sample reading, so its row is not met over mismatch. The kick was not measured in the search bench's test steps.

## Figures

Every figure is from the schematic of the test mux, run as `signoff sim signoff/kelvin_crest.toml BENCH --corner CORNER`. The reading errors are the worst of 30 mismatch samples with 10 and 100 pF, and both loads give the same readings.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF and PTAT reading, worst of 30 samples (mV) | 0.551 | 0.532 | 0.588 |
| VREF reading, sigma over 30 samples (mV) | 0.228 | 0.220 | 0.233 |
| PTAT reading, sigma over 30 samples (mV) | 0.188 | 0.186 | 0.188 |
| held-sample reading, worst of 30 samples (mV) | 3.15 | 3.15 | 3.16 |
| held-sample reading, sigma over 30 samples (mV) | 1.44 | 1.44 | 1.44 |
| VREF, held sample, PTAT without mismatch, `mux_reading` (mV) | -0.083, -0.211, -0.071 | -0.075, -0.178, -0.058 | -0.111, -0.271, -0.103 |
| VREF, held sample, PTAT in `testmode_load`, schematic core (mV) | -0.089, -0.232, -0.079 | -0.077, -0.188, -0.061 | -0.134, -0.325, -0.130 |
| mux_phase_margin, worst of 10 and 100 pF (deg) | 80.7 | 88.3 | 73.8 |
| loop gain above 300 kHz, worst case (dB) | -8.5 | -5.8 | -11.2 |

`testmode_load` is not in the configuration, so it was run from a copy with a bench entry added and `--schematic`. With the extracted core it still stops on a time step on a core HBT at 100.5 us at tt, also with KLU (at 300 us).

## Checks

| check | figure |
|---|---|
| `idle` at tt, TM low | 11.6131 uA, the same as with the five-transistor mux |
| `detector_isothermal` at tt | 5 uV (at most 60) |
| `detector` at tt, 70 C, 4 of the 30 mismatch samples (`--samples 4`) | 10 to 27 uV (at most 200) |
| `stability` at every corner, 1.5 pF added on the PTAT node (a copy of the deck) | 76.7 deg worst, against 81.3 without |
| `mux_loop` at tt with the Miller capacitor removed (a copy of the schematic) | -31.2 deg at 10 pF, -8.9 deg at 100 pF |
| `mux_reading` at tt with the Miller capacitor removed, no mismatch | VREF -11.9 mV, PTAT -12.2 mV |

In test mode, the second stages' current sources see at most 3.05 V between drain and source (0.55 V out at 3.6 V). With TM low the tail and second-stage sources are off with their drains parked at VSS, so they hold the whole VDD, as the logic does.
