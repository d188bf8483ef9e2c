# Detector: strobe fires before the preamp settles at -40 C and 3.6 V

## Symptom

detector_isothermal (no mismatch, ideal tap source, 100 ms hold) is held to 60 uV at tt only. It reads well
inside that at the sign-off corners but not at the cold, high-VDD crossings. `signoff sim crossings/kelvin_crest_crossings.toml
detector_isothermal --corner CORNER`, schematic:

| Corner | Error | Strobe after cmp rises |
|---|---|---|
| tt | -5 uV | 359 ns |
| ss_cold | 11 uV | 378 ns |
| ff_hot | -21 uV | 340 ns |
| ss_cold_high | 61 uV | 305 ns |
| ff_cold_high | 103 uV | 210 ns |

The ff_cold_high run, which stopped on a time step in the earlier crossings run, now finishes.

## Cause

Two parts add up. The larger one is in the compare. When cmp rises, the input switches move inp from tapf to the
held sample with full VDD gate swings, and the kick drives the first preamp stage 9.8 mV apart 10 ns later (ff,
-40 C, 3.6 V). This decays with the RC of the 500 kohm loads and the offset storage, and at the strobe it is still
0.58 mV, which is about 50 uV at the input, while the input itself is 15 uV apart. The strobe comes from four
loaded long-channel inverters, which speed up with fast devices, low temperature and high VDD, so the latch
fires 210 ns after cmp in place of the 400 ns that the design expects.

The smaller part is the MIM capacitors' numerical drift over the hold (see "Detector: held sample drifts with the
time step"). With both 20 pF capacitors replaced by plain ones in a scratch netlist, the held sample ends 3.6 uV
(ff_cold_high) and 6.3 uV (ss_cold_high) above tapf, against 23.5 uV with the kit's capacitors at ff_cold_high,
and the errors become 83 and 57 uV.

We doubled the area of the four strobe delay capacitors (20 um to 28.3 um square) in a scratch copy:

| Corner | Capacitors | Strobe after cmp rises | Error |
|---|---|---|---|
| ff_cold_high | plain | 407 ns | 19 uV |
| ff_cold_high | kit MIM | 407 ns | 39 uV |
| ss_cold_high | plain | 597 ns | 17 uV |
| ss_cold | kit MIM | 741 ns | -7 uV |

The ss_cold line is the compare run alone from the unchanged hold run.

## Fix

The miss is in the circuit, so the bench is left as it is. The strobe delay is now an RC built from the same parts
as the preamp loads, so it follows the preamp's settling over the resistor and capacitor corners rather than the
speed of the devices:

- cmp_d drives a 500 kohm rppd (0.5 um by 980 um, as each preamp load) into a 34 um square cap_cmim (1.7 pF).
- A long-channel inverter (slope_detector_inv_slow) takes the ramp. It trips at 0.41 to 0.43 VDD over the corners
  and draws at most 5.3 uA during COMPARE (ff, -40 C, 3.6 V).
- The two plain inverters that follow square its output, which falls in 80 to 110 ns (ss_cold, ff_cold_high,
  tt), before the latch's reset devices.

The corners of rppd and MIM (10 % each) spread the RC from 0.81 to 1.21 times its typical value, a ratio of 1.5.
We sized the capacitor for about 400 ns at the bcs corners with fast devices, where the kick is largest, so the
wcs corners come at 610 to 630 ns. In a compare deck replayed by hand at ss_cold, the
latch resolved and slope_n moved within 2 ns of the strobe, so about 370 ns of COMPARE remain there. The capacitor
area is 1156 um², against 1600 um² for the four capacitors of the old chain.

The first plain inverter still sees a slow edge. At ff, -40 C, 3.6 V it draws up to 96 uA and 0.9 pC in a compare,
against 92 uA and 2.9 pC in the first plain inverter of the old chain. Nothing is drawn while the detector is
off, because cmp is low and the RC rests at VSS. The trip points come from a DC sweep of the inverter, and the
currents and edge times from a scratch deck of the detector alone with ideal control edges, both schematic.

We first tried a Schmitt trigger on the ramp. Its rising threshold stayed at 0.74 VDD within 1 % over the corners,
but its snap stopped the ff_wcs compare on a time step 10 ns before the strobe, ahead of the breakpoints that the
bench places from 6 ns before the strobe (see "Detector: time step failures while the latch resolves"). The
inverter has no positive feedback and finished at every corner.

## Results

`signoff sim crossings/kelvin_crest_crossings.toml detector_isothermal --corner CORNER -j 1`, schematic. The
strobe time is the first compare's strobe_at less its 20 ns lead.

| Corner | Error | Strobe after cmp rises |
|---|---|---|
| tt | -15 uV | 527 ns |
| ss_cold | -5 uV | 630 ns |
| ff_hot | -29 uV | 433 ns |
| ss_cold_high | 23 uV | 610 ns |
| ff_cold_high | 41 uV | 406 ns |
| ff_hot_low | -31 uV | 444 ns |
| ss_bcs | 35 uV | 438 ns |
| ff_wcs | 11 uV | 623 ns |

At tt and ff_hot the error moved from -5 and -21 uV to -15 and -29 uV, because the kick's positive remainder
no longer offsets the rest of the error there.

The sign-off rows were run with the same commands on the unchanged netlist (before) and on the new one, each
`signoff sim signoff/kelvin_crest.toml BENCH --corner CORNER -j 1`:

| Row | Bench | Corner | Before | After |
|---|---|---|---|---|
| detector_error, 30 samples, schematic | detector | tt | 2 to 50 uV | 2 to 38 uV |
| detector_error, 30 samples, schematic | detector | ss_cold | 2 to 51 uV | 2 to 39 uV |
| detector_error, 30 samples, schematic | detector | ff_hot | 3 to 106 uV | 2 to 58 uV |
| detector_long, schematic | detector_long | tt | -74 uV | -82 uV |
| detector_long, schematic | detector_long | ss_cold | -94 uV | -94 uV |
| detector_long, schematic | detector_long | ff_hot | -26 uV | -38 uV |
| supply_current, extracted core | idle | tt | 11.613 uA | 11.613 uA |

All 90 detector_error runs finished.

With the delay capacitor at a tenth of its area (10.75 um square) in a scratch copy, the strobe came 64 ns after
cmp and detector_isothermal read 510 uV at ff_cold_high.

## Status

detector_isothermal now meets 60 uV at every corner of the crossings configuration. The time step stop at
100.278 ms, as det_en rises at SETTLE, was not seen in any of these runs.
