# Model bench: parameters from the sample's own circuits

The model bench (`benches/model.py`) runs once for each corner and mismatch sample. It takes the model's parameters from two ngspice runs at the sample's seed, writes them to a parameter file, and runs the Verilated model and controller through a self-trim search at 20 and 35 C ambient.

## Core

One ngspice run holds the extracted core with its 20 pF load and its heater leg ending in a 0.9 V source, the heater's input level. Two DC temperature sweeps give every point from one start each:

| Sweep | Points at code 0 | Points at code 31 |
|---|---|---|
| -40 to 100 C in steps of 20 K | -40, 0, 40, 80 C | -20, 20, 60, 100 C |
| 27 C and 1 mK above it | 27 C | 27.001 C |

A behavioural source sets the code from the sweep temperature. At every point the bench reads VREF, VBE at ptat, the tap, the heater leg's current and the five segment nodes of the output-side ladder R2b.

The output current is the PTAT current plus VBE over R2, so VREF = level + gain / ratio, where ratio is R2 over its fixed part. The segment nodes give each segment's share of R2, open at code 0 and closed at code 31, and each is fitted with a quadratic over its own points. The gain is K times VBE at ptat, with K (three times R3 over the fixed part, times the mirror) from the pair at 27 C. VREF enters the fit at -40, 0, 27, 80 and 100 C only, at the code taken there, so 57 C is not a fit point.

The model interpolates every row through the five fit temperatures on the terms 1, x, x^2, x ln x and a junction leakage term (x = T / 373.15 K), which the note on the leakage curvature explains.

## Detector and heater

A second run at 71 C, the hottest compare, holds the detector alone with the core replaced by sources behind 800 kohm:

- The hold node's leakage comes from an operating point with the detector off as in HEAT, the hold node set to the cold sample through a 1 Gohm switch and the floating tap node held at the cold tap. The leakage is the drop across the switch over 1 Gohm, and the droop rate is that current over C_H, which the run reads from the capacitor itself. Over the 200 samples at tt the current out of the node lies between -8 and +5 fA at 71 C, against the 1.6 fA that the architecture budgets.
- The offset after AZ is the preamp's reading 20 ns before the latch's strobe, in one run from the end of AZ with held and live equal, over the preamp's gain from a small-signal point in COMPARE at 100 Hz.
- The heater driver, fed with the core's heater leg current at 27 C and its one-shot held on, gives its supply current over its bias current. The model's heater power is VDD times that gain times the leg current, which follows VREF from code to code.

The decision noise of one compare is the noise bench's figure for the corner: 131.6 uV at tt, 108.5 uV at ss_cold and 158.7 uV at ff_hot. A .noise of the extracted core would take longer than the whole sample.

## Search

The controller and the model are compiled once with Verilator for a given set of sources, under `build/verilated/`, behind a lock. A C++ harness drives the 1 MHz clock, and each search runs from code 0 to DONE at full phase lengths (WAIT = 00). The bench prints the box TC from -40 to 100 C at the landed code, over VREF at 27 C, for each ambient and the worse of the two, the landed codes and slopes, the number of compares, VREF at 27 C before and after trim, and the CPU time of the sample.

## Results

Model bench, 200 samples at tt (one run of `signoff sim ... model --corner tt --samples 200 -j 2`):

| Figure | Value |
|---|---|
| box TC after trim, worst of 20 and 35 C ambient | 7.0 to 15.6 ppm/C, median 11.5, 99th percentile 15.1 |
| landed codes | 5 to 28, the same at both ambients in 38 samples |
| range failures (code 0 with SLOPE 0, code 31 with SLOPE 1) | 0 |
| VREF at 27 C before trim (code 16) | 1.1738 to 1.2274 V, sigma 9.0 mV |
| VREF at 27 C after trim | 1.1454 to 1.2589 V, sigma 19.0 mV |
| offset after AZ at 71 C | -45.9 to -0.3 uV |
| droop over an 80 ms hold at 71 C | -32.8 to +21.2 uV |
| compares a search | 11 to 61 |
| CPU a sample | 6.0 to 15.3 s, mean 8.3 s |

With 6 samples each at ss_cold and ff_hot the worst box TC was 12.1 and 12.5 ppm/C, and the landed codes 15 to 22 and 10 to 17.

The trim moves VREF's level by about 3.4 mV a code, so the spread of VREF at 27 C grows with the spread of the landed codes.

The agreement bench gives 16.4 uV at tt, 11.3 uV at ss_cold and 17.3 uV at ff_hot, worst at code 31 at every corner, against the 60 uV limit.

A sample spends on average 4.05 s of CPU in the core run, 2.14 s in the detector run and 2.13 s in the two searches. Eight of the 200 samples repeated the detector run with 2 ns steps, at 8.9 to 14.4 s a sample. The CPU times were taken on the 8-core machine with other simulations running beside the two runs of the bench. The core run's two starts, about 700 to 900 Newton iterations each with gmin stepping, cost most of its share, and the searches take 4 to 10 million clock cycles.
