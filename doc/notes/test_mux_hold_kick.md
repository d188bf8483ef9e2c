# Test mux: the hold buffer's input pair kicked the held sample

## Symptom

In the search bench's test-mode steps, live minus held at COMPARE read 67 to 111 uV above the swept change at every corner (+91.5 and +95.6 uV at tt), while the normal-mode steps of the same run read +3.5 to +10.8 uV. Both test steps still read the right slope, but a test step at the code next to the flip could read it differently from the search.

## Cause

A test step selects the hold buffer on TEST, so the gate of its input device sits on C_H through HEAT. The buffer's tail is one source-gate voltage above the held sample and falls as the die warms: 35 mV between the cool and hot segments at tt. With the 8 um by 2 um input pair, the gate-source capacitance moved about 80 uV onto the 20 pF hold capacitor. The same charge moves on silicon, so this is an error of the test mode, not of the bench.

## Trials

The buffer's input pair was tried at 2 um by 1 um in a scratch copy of the test mux. In the test chain alone at tt, the two test steps then read +20.5 and +26.5 uV of detector error, against +91.5 and +95.6 uV. The follower's phase margin into 10 Mohm stayed at 91.1 deg or more at all three corners with 10 and 100 pF.

A current-mirror follower with a 4 um by 0.5 um pair was tried for the tester's load as well (see the note on the tester load). Its gate-to-tail capacitance is 5.4 fF, about 9 uV on C_H by a single-device estimate.

## Status

Neither is in the design. The small pair raises the follower's offset from mismatch (the kit's 4.5 mV um threshold sigma gives about 4.5 mV between the two halves of a 2 um by 1 um pair, against 1.6 mV for 8 um by 2 um), and that offset is what the tester reads on TEST. The test mux keeps its 8 um by 2 um pair, and the test-mode error stays listed. Both test steps still read the right slope.
