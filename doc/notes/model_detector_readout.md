# Model bench: reading the detector's offset

## Symptoms

- The preamp's reading at the strobe moved by 13 mV (8 uV at the input) when 100 Gohm resistors were added to the storage nodes, although they move nothing within one COMPARE.
- Two runs from the end of AZ to the strobe, with held and live equal and 60 uV apart, took about 0.6 s of CPU each.

## Causes

- The latch starts to regenerate as strobe_b falls, and its input pair kicks lp and ln back. A reading taken at that instant depends on where the solver placed its steps.
- Most of a run's steps go to the strobe chain's slow inverters, which the gain measurement does not need.

## Fixes

- The reading is taken 20 ns before the strobe.
- One run gives the reading with held and live equal, and stops at the strobe. The gain comes from a small-signal point in COMPARE at 100 Hz, with the storage nodes held at vcm by 100 Gohm. In the same sample the two methods gave gains of 1571 and 1599 V/V, and offsets of -25.0 and -24.6 uV.

## Time-step failures at the strobe

In 8 of 200 samples at tt the run stopped on a time step 6 to 9 ns before the strobe, where the strobe chain's last slow inverter switches, after a step of 10 ns. The same samples ran through with 2 ns steps, and a passing sample read the same within 0.05 mV at both steps. A run that stops on a time step is therefore repeated once with 2 ns steps, which costs about 1.5 s of CPU. Taking 2 ns for every run would cost that in every sample. A failure of the repeat still fails the sample.
