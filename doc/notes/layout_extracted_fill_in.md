# Extracted core slowed by floating resistor bodies

## Symptom

With the core's layout key in a scratch copy of the models configuration, the `stability` bench at tt took 1463 s of CPU for its five runs, against 7 s on the schematic, and a macro power-up took over five minutes. Nearly all of it was LU factorisation. ngspice reported 185,913 fill-in entries for 5264 equations in the extracted core's operating point, where the schematic has 2436 for 2599.

## Cause

Magic gives the body of every rppd strip a node of its own, joined to no device, and signoff holds each of these 400 nodes with 1e15 ohm. Each body couples to the bodies of its two neighbours, so the resistor field becomes one long chain of nodes joined by capacitors alone. The solver's matrix keeps those entries even at DC, and the chain fills it. The body's capacitance to the substrate (about 11 fF for a 96 um strip) also ends on that floating node, so it loads the circuit only through the small couplings to the neighbours. Altogether, 5.2 pF of the 9.9 pF that Magic extracts sat on floating nodes.

The other differences from the schematic were measured one at a time, with these results:

| Change to the extracted core | Operating point | One `stability` run |
|---|---|---|
| none | | about 290 s |
| `selft=0` on the npn units | 52 s | 146 s |
| the same, every coupling capacitor split into two capacitors to VSS | 1.3 s | |
| the same, floating nodes and their capacitors left out | 1.0 s | |
| bodies folded onto their strips' terminals | 0.9 s | 3.2 s |
| the same, with `selft=0` on the npn units | 1.0 s | 3.4 s |

The npn self-heating and the 52 shorted dummies cost little once the bodies are folded (the `idle` bench took 59 s with the dummies and 55 s without). The 400 rppd segments (the schematic has 160) remain. Every segment is an r3_cmc instance with a thermal node of its own, and a trial netlist with the long chains merged into single devices, which is not exact, ran `idle` in 55 s against 63 s.

## Fix

`layout/extracted.py` runs after `signoff extract` and writes the netlist that the configurations name as `extracted`:

- Each body is given to the strip whose two heads it couples to. Half of each of its capacitances goes to each of that strip's terminals, the pi model of the strip. A body that matches no strip, or more than one, stops the script.
- Capacitors between the same two nets are summed.
- The npn units get the schematic's own `selft=0`, and the shorted dummies are left out, as LVS leaves them out.

The folded netlist keeps 9.76 pF of Magic's 9.95 pF. What is lost is what the pi model puts between a net and itself: half of the substrate capacitance of each strip with an end on a rail, and each body's coupling to its own heads (0.10 and 0.09 pF). It matches the schematic (349 devices and 15 ports).

On the folded netlist at tt, each bench's CPU time against the schematic's (without wire loads) is:

| Bench | Schematic | Extracted | Figure, schematic and extracted |
|---|---|---|---|
| `idle` | 40 s | 55 s | 11.61 and 11.61 uA |
| `startup` | 155 s | 202 s | 0.411 and 0.409 % |
| `por_release` | 22 s | 29 s | 0.532 and 0.528 V of margin |
| `noise` | 8 s | 23 s | 51.5 and 51.7 uV |
| `stability` | 7 s | 19 s | 88.7 and 81.9 deg, worst of codes 0 and 31 |
| `psrr` | 1.7 s | 7.3 s | 76.4 and 76.4 dB |
| `core_op` | 1.6 s | 5.8 s | 1.1996 and 1.1996 V |

The transient benches take 1.3 to 1.4 times as long. The short ones are dominated by reading the larger netlist and by the operating point.

## Status

Splitting every coupling under 0.1 fF into two capacitors to VSS (695 of them) was tried as well. It kept each net's total, but the `idle` bench then stopped on a time step at 17.8 us, in an npn of the POR, so it is not used.

A snake rppd from Magic's generator (16 fingers of 100 um) would have given one device for each of the schematic's long resistors. Magic extracts that cell as two shorted devices of 3.2 mm and 0.55 um, so the long resistors stay as chains of straight strips.

## Operating point under mismatch

With the folded netlist in the models configuration, `core_op` over 30 mismatch samples at tt read 1.185 to 1.211 V in 29 samples and 1.051 V in sample 28. In that sample, gmin stepping and source stepping both failed and the transient op ended at 1.051 V. Every sample printed singular-matrix warnings on the heads of the long resistor chains in its first iterations. On the schematic, all 30 samples converged (1.182 to 1.210 V). Rerun alone, sample 28 reached 1.2059 V with a nodeset on VREF and in a 1 ms power-up transient, so the circuit has its working point there; and with `gminfactor=2`, `srcsteps=100`, `gminsteps=100` or `itl1=500` the operating point still failed and the transient op stopped at 1.05 to 1.06 V, a different value each time, so that point is where the transient op ends, not a state of the circuit. With `pivrel=1e-2` or with the KLU solver, the operating point converged at once to 1.2059 V. The failure is Sparse 1.3's choice of pivots on the long rppd chains of the extracted netlist.

The `core_op` deck now selects KLU. Over 30 samples at tt on the extracted core it read 1.1852 to 1.2112 V in every sample (`signoff sim`, 2026-12-23). The other benches keep Sparse 1.3, since their operating points converged at their corners; a bench that takes a core operating point under mismatch needs KLU as well.
