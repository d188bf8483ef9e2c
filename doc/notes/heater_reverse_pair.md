# Heater sink stays half on after a lost clock

## Symptom

With the clock stopped, the one-shot expired after about 8 µs and the gate clamp turned on, yet the gate settled at 0.43 V and the sink kept about 20 µA. With heat_on low the transient found an operating point that drew 16.5 µA from VDD, while a plain `.op` found 3 nA.

## Cause

The gate clamp pulls the error amplifier's output node below the tail node. The output-side NMOS of the input pair then conducts in reverse, so a path opens from VDD through the diode-connected load, both pair devices and the clamp to VSS. The tail current source is not in that path, so nothing limits it. When idle, the PMOS followers are unbiased and leave both shifted inputs floating near one threshold above ground, which is enough to keep the path alive.

## Fix

Both shifted inputs are cleared to VSS by NMOS switches on run_b. The pair is then off whenever the sink is off, whatever the followers do. After the fix the sink current fell below 1 µA 8.1 µs after the last heat_alive edge (tt), and the idle VDD current was 0.24 nA (tt).
