# Start-up after a 10 us ramp missed 1 %

## Symptom

After the detector was attached, the `startup` bench at tt read VREF 3.9 % low 100 us after a 10 us supply ramp. Before that the same bench gave 0.64 %.

## Cause

The core had settled within 20 us. VREF itself followed an RC: R3 (then 963 kohm) with the 20 pF pin load, plus the detector's tap filter, which hung 20 pF on `vref_tap` behind 200 kohm at all times. The time constant grew from about 19 us to over 30 us.

## Fix

- The detector connects its tap filter only while `trk_top` or `det_en` is high, which is COOL, TRACK and the compare phases. At power-up the controller is idle and VREF carries only its own load.
- The output leg is 1.25 times a core leg into a 770 kohm R3, so VREF's own time constant is about 16 us.

The 10 us case is back under 1 % at tt (schematic, `startup` bench).
