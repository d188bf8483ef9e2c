# Core locked with VREF at 2.2 V

## Symptom

With the op-amp tail raised from 2.4 to 3.6 µA (to lower the pair's white noise), the core's operating point came out with VREF at 2.21 V at tt and 2.41 V at ff_hot. The mirror gate sat near 0.6 V, the cascode bias near 0.2 V, and both op-amp outputs near the tail.

## Cause

The op-amp's tail, its second stage and the cascode bias are all mirrored from the core's own gate. Once the gate is low, every bias current rises. The degenerated NMOS loads can only sink about (V - Vgs)/247 kΩ each, so a large enough tail pulls both first-stage outputs up to the tail, the pair loses its gain, and the second stage holds the gate low. That is a second stable operating point. With the plain NMOS loads of the first core it could not form, because an undegenerated diode sinks any current.

## Fix

The tail stays at 2.4 µA, and the bias leg that sets it is a quarter-size device with a half-width resistor. A half-size device raised the tail enough to drop the loop gain at ff_hot from 74 to 55 dB and the PSRR from 77 to 57 dB. The project row core_op_mismatch checks that 30 mismatch samples at tt all reach VREF between 1.1 and 1.3 V from the kit's defaults. With the tail device at 12u it reads 2.21 V.
