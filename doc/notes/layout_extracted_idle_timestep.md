# Idle bench on the extracted core stopped on a time step

## Symptom

With bgr_core taken from its first layout (a 1.4 mm long routing channel), in a scratch copy of the models configuration with the core's layout key and without the schematic's wire loads, the `idle` bench at tt stopped at 39.2 us with "Timestep too small ... trouble with node en". The same bench on the schematic core reads 10.02 uA.

## Cause

Not found. The stop fell during power-up, at the enable input's level shifter, not inside the core. That extraction had no net held by capacitors alone, and `maxord=2` stopped at the same instant.

## Status

- Adding `rshunt=1e15` to the simulator options let that run finish, at 10.02 uA.
- The second layout (737 um by 162 um, drawn from the core before its mirror and op-amp got source resistors) ran without it and read 10.02 uA at tt. The `psrr` bench on it read 76.2 dB at tt, 74.9 dB at ss_cold and 74.3 dB at ff_hot. The present layout (1245 um by 185 um) runs without it too: 11.23 uA in `idle` and 76.4 dB in `psrr`, both at tt.

The core is now simulated on its folded netlist (see the note on floating resistor bodies), which reads 11.61 uA at tt, as the schematic does, without `rshunt`. A trial netlist with its smallest couplings moved to VSS stopped at 17.8 us in an npn of the POR. The stop may come back with another extraction, so `rshunt=1e15` is the first thing to try if it does.
