# Heater current loop and test-mux followers: stability

The heater driver regulates the sink current with an NMOS-pair error amplifier that drives the 2000 um sink's gate. The loop is broken for a Middlebrook double injection between the amplifier output (gate) and the sink's gate (sink_gate). The driver is split into heater_driver, which ties the two together, and heater_driver_loop, which has both as ports, so the rest of the macro is unchanged. The one-shot's timing node is held low in the testbench, as the heat_alive edges keep it while heating.

The test-mux followers have a separate feedback port (fb) for the same reason. Each follower is broken between its output and fb, with its transmission gate on, the two other gates off and 10 Mohm with 10 or 100 pF on TEST, at inputs of 1.2 V and 0.7 V.

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| heater, phase margin | 89.2 deg at 105 kHz | 89.2 deg at 118 kHz | 89.4 deg at 88 kHz |
| heater, DC loop gain | 39.5 dB | 40.1 dB | 38.0 dB |
| follower, 10 pF, worst input | 91.0 deg at 100 kHz | 90.9 deg at 116 kHz | 91.1 deg at 86 kHz |
| follower, 100 pF, worst input | 91.3 deg at 12 kHz | 91.2 deg at 14 kHz | 91.4 deg at 10 kHz |

Both loops have one dominant pole, set by the gate capacitors in the heater and by the tester load in the followers.

We checked that the rows can fail. A 34 pF capacitor added on the heater amplifier's shifted input (shift_b) put a second pole near the crossover, and the heater margin fell to 45.9 deg at tt. The same capacitor on a follower's mirror node only lowered its margin to 74.8 deg, because the mirror pole of a five-transistor follower comes with a zero at twice its frequency. A follower break that fails the row was not found.
