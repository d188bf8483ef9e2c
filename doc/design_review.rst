Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a second review of the plan
added five cases. We keep each finding here with the case that showed it, what we changed and the run that
covers it. A finding whose part is not built yet names that part, and its run is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A VBE plus scaled delta-VBE leg is flat near 1.05 V with the kit's npn13G2 card, so a 1.2 V output has a
       positive slope at every code and the search never flips.
     - serious
     - Current-mode core, VREF = R3 (dVBE/R1 + VBE/R2), with R2 trimmed.
     - ``search`` bench, reference sweep: typical flip at code 16 (must lie in 2 to 29).
   * - S2
     - One instance per transistor gives a slope sigma of about ten codes, beyond the trim range.
     - serious
     - Q1 is 16 and Q2 128 unit instances.
     - Landing-code range over 200 samples of the model bench (model not built yet, pending).
   * - S3
     - A 640 ms hold at 71 C drifts the sample by up to 320 uV at 5 fA.
     - serious
     - Hold-node junctions biased by at most the VREF change (switch wells on the tap filter); 0.008 fA at 70 C
       from an operating point.
     - Own row ``detector_long`` (not built yet, pending).
   * - S4
     - The test mux leaks from and loads the hold node and R1's top.
     - serious
     - TM-enabled buffers between those nodes and the transmission gates; buffer nodes parked at VSS with TM low.
     - ``detector`` deck, test mux attached, TEST at 0 V and at VDD.
   * - S5
     - VDD up with VDDD absent leaves every level shifter random, so the heater can run and the ladder sits off code.
     - serious
     - ``por`` holds every level shifter in its safe state (ladder at mid-scale, heater and detector off).
     - Own row ``por_early``; the start-up row with VDDD 1 ms late is pending.
   * - S6
     - A clock that stops in HEAT leaves the heater on, and EN cannot act without the clock.
     - serious
     - EN gates the heater in the analog domain; a one-shot on ``heat_alive`` turns it off within about 8 us.
     - Own row ``heater_stop`` (clock stopped mid-HEAT); the controller case with EN low mid-HEAT is in the
       smoke test, and its full bench is pending.
   * - S7
     - A TM edge in the middle of a step changes the code before COMPARE and latches a wrong code.
     - serious
     - TM rising aborts a search; CODE_FORCE is registered only in IDLE and at STEP.
     - Controller bench (pending); checked once in a scratch run of the RTL.
   * - S8
     - The exact-code row had no budget: heater power and detector error could move the flip by a code.
     - serious
     - Flip placed mid-step by the last fixed strip of R2, own row ``detector_nominal``, cool runs start at the
       heat left from the last step. The heater gives 0.293 W at code 0 rather than 0.306 W (listed).
     - ``search_lands_tt``, ``detector_nominal``.
   * - S9
     - Ladder switches at 10 % of their segment cost PSRR at code 31 and the code step's TC.
     - serious
     - Each switch below 1 % of its segment at ss, -40 C, 3.0 V.
     - ``psrr_dc`` at codes 0 and 31, worst of the two.
   * - M1
     - EN low cleared the trim.
     - moderate
     - CODE and DONE clear only on por_n; reset code mid-scale.
     - Smoke test (EN low mid-HEAT keeps code and done); controller bench pending.
   * - M2
     - A landing at code 0 with SLOPE 0 looks like a good trim.
     - moderate
     - DONE with code 0 and SLOPE 0, or code 31 and SLOPE 1, is a range failure for the tester.
     - Controller bench cases at both ends and the model's landing range (pending).
   * - M3
     - The preamp's moving sources couple into the hold node through Cgs.
     - moderate
     - The hold node reaches the preamp only through a switch closed at COMPARE; AZ at live ``vref_tap``.
     - ``detector`` deck, which toggles ``det_en`` as a step does.
   * - M4
     - An unbounded VREF load breaks start-up and settling.
     - moderate
     - 20 pF at most; every bench loads VREF with 20 pF.
     - ``startup``, ``stability``, ``search``.
   * - M5
     - The cmim TC moves a 1 V sample by about 110 uV over the heat step.
     - moderate
     - Comparison against a tap 110 ppm below VREF, which cancels the TC at a 30 K step.
     - ``search`` carries charge, not voltage, across its temperature split.
   * - M6
     - The model cannot run 600 searches in an event-driven simulator.
     - moderate
     - Verilator, parameters read at run time.
     - Model bench (pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - C_H to VSS carries 1.2 V, so its TC lowers the held value by about 130 uV over the heat step and the search
       lands a code late.
     - serious
     - The detector compares the sample with ``vref_tap``, 110 ppm below VREF on R3, so both shift alike.
     - ``search`` (charge scaled by C(T_cold)/C(T_hot)); the model's residue term comes with the model.
   * - C2
     - An op-amp offset can hold the core at a low-current state while a start-up released by VREF's level has let
       go, and the start-up row has no mismatch samples.
     - serious
     - Not fixed yet. The start-up bench compares VREF with its own end value and with 1.1 to 1.3 V, so a stuck
       nominal core fails, but the release still follows the mirror current.
     - Start-up with offset samples of both signs (pending).
   * - C3
     - The core's resistors alone exceed the 300 nV/rtHz VREF noise budget, so about 1 % of trims stop two codes
       early.
     - serious
     - Not fixed yet.
     - Own ``noise`` row and the decision-noise estimate (pending).
   * - C4
     - The first test-mode step after power-on samples VREF before C_H has charged.
     - moderate
     - The track switches are closed through COOL as well as TRACK.
     - Test-mode case with C_H starting at 0 V (pending, with the controller bench).
   * - C5
     - TEST connects the 800 kohm VREF node to the tester directly.
     - moderate
     - VREF has its own TM-enabled buffer in the test mux. The buffers still read 7 to 16 mV low into 10 Mohm.
     - Test-mode step with a tester load on TEST (pending).
