# Heater driver: the heartbeat edges kicked nodes below VSS

The heater only conducts while a one-shot, retriggered by every edge of heat_alive, is running. A stopped clock
therefore turns the heater off within a bounded time. The controller now toggles heat_alive every 8 cycles of HEAT
(8 us at 1 MHz), with the first toggle at the first cycle of HEAT, and holds it low outside HEAT.

## Symptom

The design review found that each heat_alive edge drove kick_rise or kick_fall about 3 V below VSS for a moment.
With the new 8 us heartbeat in benches/heater.sp, the old driver reached -1.33 V at tt, -1.28 V at ss_cold and
-1.35 V at ff_hot. Its one-shot also held for only 8.0 us at tt and 7.6 us at ss_cold, so at ss_cold the heater
turned off between toggles (55.9 mA average instead of 92 mA), and the second HEAT never turned on in time for the
EN cut-off to be measured.

A scan of every net of the driver showed a second node below VSS. At the end of every HEAT the error amplifier's
tail went to -0.36 V at tt and stayed below -0.1 V for more than 20 us.

## Cause

- The edges were made by two 0.2 pF capacitors from the heat_alive buffers into kick_rise and kick_fall, each
  returned to VSS by a 100 kohm resistor and an NMOS clamp. A falling buffer output drove its kick node negative
  until the clamp's channel and its n+ to substrate junction conducted, and that junction injects electrons into
  the substrate while the detector's hold capacitors float.
- The one-shot's 1.5 pF timing capacitor was sized for a 1 us heartbeat.
- When the sink turns off, the tail source has already lost its bias, and the shift clears pull both inputs of the
  pair from 1.57 V to VSS in about 1.5 ns. The pair's gate capacitance couples the floating tail down with them.

## Fix

- Each heat_alive edge is now compared with a copy delayed through 210 kohm of rppd and a 0.6 pF cmim. Two NOR
  gates give a pulse of 70 to 95 ns on the rising and on the falling edge, which discharges the timing node through
  the existing kick devices. Every node of this logic is driven between the rails.
- In each NOR gate the delayed signal drives the top PMOS. The first version had the fast input on top, and the
  middle node rose 0.28 V above VDD when it was left floating by a rising input.
- The timing capacitor is now 54 um by 54 um (4.4 pF), charged by the same 0.25 uA from the bias mirror. The hold
  is 21.6 to 23.4 us at the three corners, which is between 2.7 times the toggle period and half the 50 us stop
  limit. The charging current follows ib, and the threshold of the inverter follows VDD, so the spread is small.
- A switch now clears the tail together with the shifted inputs, and the shift clears have 2 um channels so that
  the tail clear can absorb their edge. The tail now stays above -0.1 V.

The arming logic and the current loop are otherwise unchanged. The loop's phase margin is 89.2 deg at tt, as before.

## Bench

benches/heater.sp drives heat_alive every 8 us through 1 kohm. The first HEAT stops the clock after the edge at
116 us, resumes it at 204 us and ends 8 us after its last edge with EN high. The second HEAT is cut by EN. The bench
prints the lowest voltage of any net of the driver from the start of the first HEAT to 4 us after the end of the
second (min_node_v), the highest less VDD (max_over_vdd_v), the lowest sense voltage over ten toggles against its
average (hold_ratio), and the time after the last edge at which the current has fallen by 1 % (hold_us). A net that
is missing from the bench's list makes the run fail.

## Results

| Figure | tt | ss_cold | ff_hot | Old driver, tt |
|---|---|---|---|---|
| heater_ma | 92.82 | 92.34 | 93.39 | 92.84 |
| stop_us | 22.84 | 21.64 | 23.61 | 8.11 |
| hold_us | 22.72 | 21.55 | 23.36 | 8.02 |
| hold_ratio | 1.00000 | 1.00000 | 0.99998 | 0.99996 |
| min_node_v (V) | -0.169 | -0.184 | -0.179 | -1.332 |
| max_over_vdd_v (V) | 0.050 | 0.107 | 0.054 | 0.050 |
| ramp_us | 4.06 | 2.99 | 6.79 | 4.06 |
| en_off_us | 0.072 | 0.057 | 0.107 | 0.072 |

The rows were checked against broken circuits. The old driver gave -1.33 V for min_node_v. A 0.2 pF capacitor from
alive_b into pb gave 1.00 V for max_over_vdd_v. A 30 um by 30 um timing capacitor gave 7.1 us for hold_us and
-0.0001 for hold_ratio, with 55.6 mA of heater current.

## Remaining excursions

The lowest nets are now ib and run_mid, and only for a few nanoseconds when the driver is disarmed. When the driver
is disarmed, nb is cleared through the ib switch before the switch opens, and the switch's channel charge then takes
the port 0.17 V below VSS at tt. run_mid reaches -0.18 V at ss_cold when EN cuts a HEAT. Both are within the 0.3 V
row. The highest net is ib, 0.11 V above VDD at ss_cold as the driver is armed, because the bench's clamp holds
it near VDD before the switch closes.

## Model

The real-number model's ALIVE_HOLD is 22 us. The controller bench checks that heat_alive toggles at the first cycle
of HEAT and every 8 cycles after it, and that it is low outside HEAT. It reported failures with the first toggle moved
off the first cycle of HEAT, with a toggle every cycle, and with ALIVE_HOLD at 7 us. With the new controller and
model it reports no failures and no unknown outputs after reset.
