# Start-up after a 10 us ramp missed 1 %

## Symptom

After the detector was attached, the `startup` bench at tt read VREF 3.9 % low 100 us after a 10 us supply ramp. Before that the same bench gave 0.64 %.

## Cause

The core had settled within 20 us. VREF itself followed an RC: R3 (then 963 kohm) with the 20 pF pin load, plus the detector's tap filter, which hung 20 pF on `vref_tap` behind 200 kohm at all times. The time constant grew from about 19 us to over 30 us.

## Fix

- The detector connects its tap filter only while `trk_top` or `det_en` is high, which is COOL, TRACK and the compare phases. This alone brought the 10 us case to 2.9 %.
- The detector's PMOS switches keep their wells on the tap filter, so at power-up their junctions still charge it from VREF through the filter resistor. The output leg is therefore three unit legs into a 321 kohm R3, which brings VREF's time constant with all of that load to about 14 us. A first try at 2.5 legs (one wide device) moved the typical flip by four codes, because the wide device's ratio to a unit leg drifts with temperature; unit devices do not.

The 10 us case reads 0.28 % at tt and 0.37 % at ss_cold, the worst corner (schematic, `startup` bench at three corners).
