# POR VDD threshold spread over corners

This is an open issue.

The VDD detector compares a divider tap with the threshold of one NMOS, and its pull-ups mirror the divider current through a PMOS diode. The trip point therefore follows both threshold voltages, about -7 mV/K in total. We measured the rising threshold on a 1 ms ramp (the release delay is included):

| Corner | Rising (V) | Falling (V) |
|---|---|---|
| tt | 2.38 | 2.06 |
| ss_cold | 2.86 | 2.54 |
| ff_hot | 1.78 | 1.46 |

The divider is set so that the ss_cold threshold stays below the 3.0 V supply minimum with margin. As a result, the typical threshold is 2.4 V rather than 2.6 V, and at ff_hot por_n is released at 1.8 V. A tighter threshold needs a PTAT term against the threshold voltages, which a block without the core's bias cannot get cheaply. The VDDD detector trips at 0.78 V (tt), 0.88 V (ss_cold) and 0.67 V (ff_hot).
