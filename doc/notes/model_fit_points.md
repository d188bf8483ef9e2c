# Model bench: fit points off by 16 uV, and a start that failed at ss_cold

## Symptoms

- The agreement at tt was 24 uV at code 0, where a dense sweep of the same core in 1 K steps put the interpolation error below 3 uV. The fit point at 0 C, reached from the code-31 point at -20 C, was 16.5 uV below the dense sweep, and the one at 40 C 4.2 uV below.
- At ss_cold without mismatch, the 27 C sweep failed from the kit's defaults: dynamic and true gmin stepping, source stepping and the transient operating point all failed.

## Causes

- At the sign-off's reltol of 1e-4, Newton stops once a step moves VREF by less than about 120 uV. After the code changes by 31 the last iteration still leaves some microvolts.
- With KLU the first iteration met a singular matrix at an internal node of an rppd strip, and no stepping recovered. Sparse converged, but the core's operating-point deck uses KLU because Sparse met a singular matrix in one sample.

## Fixes

- The fit run sets reltol to 1e-6. Every fit point then lies within 0.25 uV of the dense sweep, for about the same number of iterations.
- The fit run adds rshunt of 1e15 ohm to KLU, as the search bench does. The 27 C start then converges at every corner (713 iterations at ss_cold). The shunt moves VREF by less than 1 nV.
