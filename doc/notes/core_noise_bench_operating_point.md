# Noise bench operating point failed at ss_cold

## Symptom

At ss_cold the `noise` bench's operating point failed (gmin stepping, source stepping and the transient op all gave up), and an earlier form of the deck converged to VREF at 0.79 V with the hold and tap nodes near 0.1 V. The same core with one detector converged.

## Cause

The deck's second detector copy, which measures the preamp as in COMPARE, has az low. Its six storage nodes then have no DC path but off switches, and the solver cannot place them at -40 °C. A bad guess there also pulls the tap node, which carries the switches' n-wells, below its source.

## Fix

The deck ties each storage node of the copy to its vcm through 100 GΩ, which stands in for the switches' leakage. The high-pass corner this adds is below 10 Hz, well under the 1 kHz where the gains are read. The deck also prints `op_vref_v` and forces `sigma_one_uv` to 1e6 when VREF is more than 0.1 V from 1.2 V, so that a wrong operating point cannot pass.
