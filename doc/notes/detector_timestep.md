# Detector: time step failures while the latch resolves

The three detector benches (detector, detector_long and detector_isothermal) run each mismatch sample in two parts. benches/detector.py writes both from one template deck and runs them through ngspice:

- The hold run goes from power-up through TRACK, HOLD, HEAT, SETTLE and most of AZ with a 100 us maximum step, once for each TEST level, and ends 20 ns before cmp rises. It writes every node voltage at its end.
- Each compare deck starts from those voltages with .ic (nodes set by a source are left out) and runs a bisection. Every trial starts 20 ns before cmp with a 5 ns maximum step (2 ns in the first trial), and reads slope_n 50 ns after the strobe.

The bisection moves the held sample down by the trial value, which stands for a live VREF that much higher, so the search no longer needs a hold run for each trial. The windows are the decks' own: the first TEST level is searched over 128 uV either side of zero (256 uV for the long and isothermal decks), TEST at VDD over 8 uV either side of that result, and a window whose search never leaves one edge is searched again over 512 uV.

A run is one sample, and its hold and compare decks are separate ngspice runs with the same header. Each deck prints the threshold shifts of the preamp pair and of one latch device and the values of both 20 pF capacitors, and the bench fails when they differ between decks. Each trial also checks that the held sample starts within 10 nV of the hold's end minus the trial, and that the latch has resolved at the read time. The first trial runs to the end of COMPARE and checks that the decision read 50 ns after the strobe is the one at the end.

On tt samples 1 and 2 the split gave 18 and 14 uV with TEST at 0 V and 17 and 15 uV at VDD, where the continuous deck gave 18, 14, 19 and 17 uV. The search with TEST at VDD has a 2 uV bracket. detector_isothermal read 5 uV, as before.

## Symptom

With the whole run in one transient at a 100 us maximum step, 2 of the 90 detector_error runs stopped with "Timestep too small" as the latch resolved (4 of 90 in an earlier run), so the row had no figure. ngspice named vref, the first free node of the deck, because every node had failed the convergence test at once.

## Causes found and fixed earlier

- The decision NOR pair had no defined state while the detector was off, and one sample's operating point sat at its balance point. en_b now clears qb while the detector is off.
- The latch tail node floated in reset. It is now discharged with the other latch nodes.
- The strobe left the loaded delay stages as a slow ramp into the latch's reset devices. Three plain inverters now square it.
- A 1e16 ohm shunt on every node did not help and is gone from the decks.

## Cause

A stop starts in the first try of a step across the strobe chain's last inverters (d5 to strobe_b) or across the NOR pair. PSP has no voltage limiting, so Newton leaves for NaN, and every shorter retry starts again from that iterate until the step falls below 1e-20 s. In one transient the solver arrived at the strobe on steps shaped by the 100 ms hold, and ngspice's smallest step (1e-11 of the maximum step) and breakpoint merging (5e-5 of it) follow the maximum step as well.

A short maximum step alone does not cure it. With the split and a 2 ns maximum step, 1 of the 90 runs stopped (tt sample 12, 2 ns before the strobe). We replayed 120 trials near the flip: at a 2 ns step none stopped, and at 1 ns two stopped, again about 1.5 ns before the strobe.

## Fix

- The long hold and the compare are split as described above, so the latch only ever runs with short steps.
- Trials after the first get breakpoints 0.5 ns apart from 6 ns before the strobe to 10 ns after it, on a source of their own. ngspice restarts with a tenth of the gap after each breakpoint. The strobe time does not depend on the input, so the first trial measures it for the rest of the run.
- The first trial runs with trtol = 1 in place of 7, which shortens the steps as the strobe chain speeds up.

We replayed the full search (6 trials over 128 uV either side, both TEST levels of the 90 samples, about 1080 trials) with each remedy:

| Later trials | Stops | CPU against 2 ns alone |
|---|---|---|
| 2 ns, breakpoints | 0 | +3 % |
| 2 ns, trtol = 1 | 0 | +21 % |
| 5 ns, breakpoints | 0 | about -18 % |

With 5 ns and breakpoints, 173 of the 179 searches ended in the same bracket as with 2 ns, and 6 one 4 uV bracket away, 3 either way. The later trials therefore run at 5 ns with breakpoints, and the tighter truncation error is used for the first trial only.

## Runs

The 90 detector_error runs, 30 mismatch samples at each corner, 70 C:

| Corner | Runs finished | Worst error | Earlier worst finished |
|---|---|---|---|
| tt | 30 of 30 | 50 uV (sample 14) | 51 uV |
| ss_cold | 30 of 30 | 51 uV (sample 13) | 54 uV |
| ff_hot | 30 of 30 | 106 uV (sample 20) | 106 uV |

detector_long read 74, 94 and 26 uV at tt, ss_cold and ff_hot (98 uV worst before), and detector_isothermal 5 uV.

With an off 2/0.45 um HV NMOS added from the hold node to VSS in a scratch copy of the detector, the hold node fell 9.0 mV over the hold at tt, and detector_error read 510 uV (the edge of the 512 uV window) on both samples and failed.

A detector run costs 22 to 25 s of CPU when it runs alone (tt), and 21 to 37 s with three runs in parallel on a shared machine (medians 24 to 29 s). Of a run alone, the two hold runs take about 8 s, the compare deck for TEST at 0 V about 10 s (the first trial alone about 3 s) and the one at VDD about 4 s. A detector_long run takes about 30 s.

## Still open

The droop over the hold in these figures is partly numerical (see "Detector: held sample drifts with the time step"). Once the two floating capacitors converge, the hold can run at a 1 ms step, which saves about 4 s a run.
