# Detector: floating preamp input disturbed the sample

## Symptom

In the first cut the positive preamp input (inp) was connected to vref_tap only during AZ and floated during TRACK and SETTLE. When det_en rose, the stage-1 tail pulled inp up by about 0.4 V through the input device's gate capacitance. The switch n-wells on the filtered node carried that step onto filt and hold, which were still tracking, so the hold node sat about 25 uV away from VREF at the end of TRACK.

## Cause

inp had no DC path outside AZ and COMPARE. Its movement coupled through junction and overlap capacitances into the tracking path.

## Fix

- inp is now parked on tapf by its input switch whenever cmp is low, including while the detector is off.
- The negative preamp input is wired to tapf directly.

After the fix the hold node equals VREF within 0.1 uV at the end of TRACK (tt, 70 C).
