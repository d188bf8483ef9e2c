# Core noise and the slope decision

## Design

The slope decision compares VREF held at the end of TRACK with VREF one heat time (80 ms) later. The core's own noise enters both readings, so it counts through 4 sin²(πfT), which passes flicker from about 6 Hz upwards in full. The hold and tap filters add the kT/C of their 20 pF capacitors, and the preamp adds its noise over its bandwidth after auto-zero. The `noise` bench estimates the three parts from .noise and prints them with their root sum of squares as `sigma_one_uv`. ngspice's devices are silent in transient, so no run of the search or detector benches sees any of this.

In the first core the op-amp set the noise. Its input is multiplied by about 11 at VREF (3·R3/R1 plus the R2 terms), and its NMOS load mirror had a gm close to the pair's, so the loads' flicker counted almost in full. The mirror's b leg came next.

We changed the core as follows:

- The op-amp pair is 120u/10u a side (1200 µm²) at 1.2 µA a side in weak inversion, from a 2.4 µA tail.
- The NMOS loads are 40u/10u with 247 kΩ rppd source resistors (0.3 V). Their gm is about a fifth of the pair's, so their flicker no longer counts. The second stage is half the load's width with twice its resistor, so the systematic offset stays near zero.
- Every PMOS mirror device is 8u/10u with its own rppd source resistor of about 0.5 V (412 kΩ at 1.2 µA). The cascode bias diode has a longer resistor so that the mirror keeps about 0.3 V of Vds at ss_cold.
- The Miller capacitor is 5.4 pF with a 1 MΩ nulling resistor (see the note on the Miller zero).
- The detector's filter resistors are 400 kΩ instead of 200 kΩ, which halves the filter bandwidth (9 µs with C_H).

The supply current rose from 10.0 to 11.2 µA at tt, nearly all of it in the op-amp tail. The mirror and op-amp resistors add about 0.02 mm² of rppd.

## Results

Schematic, `signoff sim signoff/kelvin_crest.toml noise --corner CORNER`, code 16, 20 pF on VREF.

| Corner | core_uv | ktc_uv | preamp_uv | sigma_one_uv |
|---|---|---|---|---|
| tt, first core and 200 kΩ filters | 485.6 | 17.6 | 61.5 | 489.8 |
| ss_cold, first core | 414.5 | 14.7 | 49.4 | 417.7 |
| ff_hot, first core | 556.7 | 20.8 | 77.3 | 562.4 |
| tt | 115.9 | 18.1 | 59.7 | 131.6 |
| ss_cold | 95.9 | 15.1 | 48.3 | 108.5 |
| ff_hot | 138.3 | 21.3 | 74.8 | 158.7 |

The first-core rows come from the same deck on the first core and the 200 kΩ filters, with a 96 fF storage bound in the preamp part. At tt the remaining core noise is mostly white: the pair (50 µV each, of which 24 µV flicker), R1 (52 µV for its four strips), the b leg's mirror resistor and device (30 and 27 µV) and the load resistors (20 µV each). No device's flicker exceeds 25 µV.

The other core figures after the change, all schematic at tt, ss_cold and ff_hot:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin, code 16, 20 pF (deg) | 88.3 | 85.1 | 90.3 |
| phase margin, worst of codes 0 and 31 with 0 and 20 pF (deg) | 88.0 | 84.4 | 89.1 |
| DC PSRR, worst of codes 0 and 31 (dB) | 76.4 | 76.3 | 76.6 |
| swept flip code (ambient to ambient + 30 K) | 16 | 19 | 14 |
| VREF error 100 µs after a 10 µs ramp (%) | 0.41 | 0.55 | 0.02 |
| VREF error 100 µs after a 1 ms ramp (%) | 0.014 | 0.016 | 0.012 |
| start-up release ratio, replica over pull-up current | 4.5 | 4.8 | 4.3 |
| ΔVREF at flip - 1 and flip (µV) | +102, -134 | +147, -90 | +70, -164 |

The trim ambients are 27, 20 and 35 °C. The flip codes are those of the first core. The 10 µs start-up figures were 0.28, 0.37 and 0.20 % with the first core, which had a lighter VREF path at power-up through the 200 kΩ filters. The release ratio is 3.3 at ff, -40 °C and 3.6 V (1.7 with the first core), since the replica leg now carries 0.34 µA. The pull-up stack is still four 100 µm PMOS, outside the kit's model range. VDD current with the heater and detector off is 11.2 µA at tt.

## Filter settling

With 400 kΩ the hold side has a 9 µs time constant, so TRACK (256 µs) is 28 of them. The live side has SETTLE and AZ (96 µs), 10.7 time constants, which leaves 2.3e-5 of the step that VREF makes when the heater turns off. Steps below 40 mV therefore settle to under 1 µV, and no longer SETTLE is needed. A 600 kΩ filter would take the core part down by a further 7 % but leaves 7.6e-4 of the step.

## Estimate and its limits

- The core part takes the mean of the held-side and live-side spectra and weights it by the exact integral of 4 sin²(πfT) over each interval of the 40-points-a-decade grid, from 10 mHz to 100 MHz.
- The filter part sums the filter resistors, the T-switch and tap switch, and the capacitors' series resistance on both sides, unweighted, because the two sides are independent.
- The preamp part comes from a second detector in the deck with cmp high and az low, as in COMPARE. Stages 1 and 2 count, referred through the three-stage gain at 1 kHz and weighted by 4 sin²(πf·1 µs) for auto-zero. The kT/C of the first storage pair (0.29 pF, parasitics left out) is referred through stage 1.
- No fully-on HV NMOS is in the summed paths, and no summed device shows negative noise. rppd makes thermal noise and no flicker in the kit's model.
