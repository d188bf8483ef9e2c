# Detector: switch wells carried gate kicks into the compared nodes

## Symptom

At the start of COMPARE, tapf moved by about 225 uV and filt by about 0.5 mV, which is far more than the channel charge of the small input switches can explain.

## Cause

An off PMOS switch couples its gate swing (3.3 V) into its n-well through the gate-to-body capacitance (about 1 fF for 0.6 um by 0.45 um). With the wells of the input switches on tapf and filt, every gate edge injected several fC into one side of the comparison.

## Fix

- The tapf-to-inp switch and the hold-to-inp switch share one n-well on tapf and switch with opposite gate edges, so their well kicks cancel.
- The dummy on inp has its n-well on filt, which is disconnected from hold at that time.
- The sampling switches have their wells on tapf, which settles again long before COMPARE.
