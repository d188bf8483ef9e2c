# Heater idle current at ff_hot

This is an open issue.

With heat_on low the VDD current is 0.24 nA at tt and 0.06 nA at ss_cold, but 81 nA at ff_hot. The current is the subthreshold leakage of the 2000 µm sink with its gate at VSS, at 3.6 V and 100 °C. A 0.6 µm channel cuts the leakage of a 2000 µm device from 81 nA to 14 nA. It would need about 2700 µm for the same gate drive, so it would still leak more than 10 nA. The remaining option is a stacked sink device, which costs headroom at ss_cold (1.59 V of drain voltage is available there now). The 81 nA is small against the core's idle budget, but it does not meet 10 nA at that corner.
