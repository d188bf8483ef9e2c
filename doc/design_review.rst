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
     - Own row ``detector_long`` (benches/detector_long.sp, 640 ms at 71 C, at most 200 uV), 98 uV worst at
       ss_cold, and 254 uV at ff_hot with the hold switch's well moved to VDD by hand.
   * - S4
     - The test mux leaks from and loads the hold node and R1's top.
     - serious
     - TM-enabled buffers between those nodes and the transmission gates; buffer nodes parked at VSS with TM low.
     - ``detector`` deck, test mux attached, TEST at 0 V and at VDD.
   * - S5
     - VDD up with VDDD absent leaves every level shifter random, so the heater can run and the ladder sits off code.
     - serious
     - ``por`` holds every level shifter in its safe state (ladder at mid-scale, heater and detector off).
     - Own rows ``por_release``, ``por_delay`` and ``startup_vddd_late`` (VREF before and after a VDDD that
       arrives 1 ms late, with por_n low before it).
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
     - Flip placed mid-step by the last fixed strip of R2, own row ``detector_isothermal``, cool runs start at the
       heat left from the last step. The heater gives 0.293 W at code 0 rather than 0.306 W (listed).
     - ``search_lands_tt``, ``detector_isothermal``.
   * - S9
     - Ladder switches at 10 % of their segment cost PSRR at code 31 and the code step's TC.
     - serious
     - Each switch below 1 % of its segment at ss, -40 C, 3.0 V.
     - ``psrr_dc`` at codes 0 and 31, worst of the two.
   * - M1
     - EN low cleared the trim.
     - moderate
     - CODE and DONE clear only on por_n; reset code mid-scale.
     - Smoke test (EN low in IDLE keeps CODE and DONE, EN low in a search keeps CODE); controller bench pending.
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
     - Fixed in the core. The replica's pull-down passes through a device whose gate is VREF, so the start-up
       holds on until VREF is well above an HV threshold. Before the fix, +2 mV on the pair (about ten sigma) held
       the core at 0.33 V at ss_cold (72.1 %); after it, both signs start there within 0.021 % on the extracted
       core (``signoff sim``, 2026-12-23).
     - Own row ``startup_offset`` at every corner in make test.
   * - C3
     - The core's resistors alone exceed the 300 nV/rtHz VREF noise budget, so about 1 % of trims stop two codes
       early.
     - serious
     - The low-noise core and the controller's vote of R1.
     - Own rows ``decision_noise`` and ``decision_noise_stretch`` (an estimate from .noise).
   * - C4
     - The first test-mode step after power-on samples VREF before C_H has charged.
     - moderate
     - The track switches are closed through COOL as well as TRACK.
     - Own row ``search_testmode``: the search bench's first test-mode step starts from IDLE with C_H at 0 V.
   * - C5
     - TEST connects the 800 kohm VREF node to the tester directly.
     - moderate
     - VREF has its own TM-enabled buffer in the test mux. The buffers still read up to 14.5 mV low into 10 Mohm,
       and a higher-gain follower that was tried had a larger random offset.
     - ``benches/testmode_load.sp``, outside CI because it stops on a time step with the extracted core (listed).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The core's noise, differenced over the 80 ms heat time, is about 500 uV rms at the compare, two code steps,
       while transients are noiseless and pass.
     - serious
     - A quieter core: a 120/10 um op-amp pair with twelve fingers a side, NMOS loads degenerated by rppd, an
       rppd source resistor on every mirror device and 400 kohm detector filters. One compare's sigma from .noise
       fell from 490, 418 and 562 uV to 131.6, 108.5 and 158.7 uV (tt, ss_cold, ff_hot). The controller votes at
       the codes next to the flip: a code that first reads a negative slope is compared again until one sign leads
       by three, with a cap of 15, and so is the code below it once that is confirmed.
     - Own rows ``decision_noise`` (at most 70 uV, an estimate from .noise) and ``decision_noise_stretch``; the
       smoke test's vote cases.
   * - R2
     - The search powered the macro up at every step and could not finish in CI.
     - serious
     - A chain starts from the core's own operating point with the macro settled around it, and each step moves
       to its code and temperature by 400 us of tracking from the last segment's end, since the whole macro's
       operating point does not converge reliably; the reference sweep is a DC sweep; the loop starts three codes
       below the swept flip.
     - ``search`` at every corner: in make test on a clean clone with the extracted core (commit f288c7c) it
       landed on the swept flip at tt, ss_cold and ff_hot (codes 16, 19 and 14), 58 to 59 minutes a corner (the
       time is listed in ``signoff/pending``).
   * - R3
     - A search that ends at a range end passes ``search_lands``.
     - serious
     - The bench fails when the swept flip is missing or outside codes 2 to 29, or the landing is code 0 with
       SLOPE 0 or code 31 with SLOPE 1.
     - pytest cases in ``tests/test_search.py``.
   * - R4
     - DONE stays high through a second search.
     - moderate
     - DONE clears when a search starts and is kept through EN low.
     - Smoke test cases.
   * - R5
     - ``por_early`` cannot fail.
     - moderate
     - Replaced by rows on the VDD at which por_n releases on a 1 ms ramp (at most 2.9 V), its margin over the VDD
       at which VREF is within 1 %, and the release delay (at least 5 us). The VDD detector is a Brokaw cell, so
       the release lies at 2.55 to 2.58 V at every corner with 0.47 V of margin or more.
     - Own rows ``por_release``, ``por_release_margin`` and ``por_delay``, each seen to fail with its circuit
       broken by hand.
   * - R6
     - ``detector_isothermal`` runs isothermally with an ideal tap source.
     - moderate
     - Renamed ``detector_isothermal``; the search bench prints the detector's own error at every step, heat terms
       included.
     - ``search`` log and its ``detector_step_uv`` figure.
   * - R7
     - The start-up pull-up and the VDDD detector use devices outside the model range.
     - moderate
     - The VDDD detector's 16 um pull-downs are two 8 um devices in series. The start-up pull-up keeps its
       100 um devices: a stack of forty 10 um devices reached a release ratio of 3.24 at ff, -40 C and 3.6 V but
       stopped the 1 ms start-up at ss_cold on a time step. The ratio at that crossing is now 3.28.
     - The crossing runs (``make crossings``); the pull-up's range is listed in ``signoff/pending``. The por block's
       devices are all inside the model range.
   * - R8
     - The core's operating point fails in four of ten mismatch samples.
     - moderate
     - The schematic core's operating point converges in all 30 mismatch samples at tt. On the extracted core one
       sample of 30 failed every homotopy with the Sparse solver and its transient op stopped at 1.05 V; with KLU
       all 30 converge, 1.185 to 1.211 V (``signoff sim``, 2026-12-23). The whole macro's point still fails
       from the kit's defaults at one corner or another, so the search bench starts each chain from one power-up
       and seeds every later point with a settled state.
     - Own row ``core_op_mismatch``; the ``search`` bench at every corner.
   * - R9
     - The heater regulator and the test-mux followers have no stability row, and the core loop is measured at one
       code and load.
     - moderate
     - Phase-margin benches for both, and the core loop at codes 0 and 31 with 0 and 20 pF.
     - Own rows ``heater_phase_margin``, ``mux_phase_margin`` and ``core_phase_margin_codes``.

Review after the drawn core
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - make test took 59.7 minutes and 348 core-minutes on 8 cores, so a 2-core machine could not finish inside
       CI's 120 minutes. The search set the wall time at 57 to 59 minutes a corner.
     - serious
     - The controller is clocked only at the edges where an output can change, and the cosimulation wrapper runs
       the skipped cycles at the next edge, failing the run if an output would have changed in one of them.
       Settling runs take 5 us steps, the first state starts from the core and the por solved alone, and the
       reference sweep runs on KLU. A step's analog run depends only on its code and the die's rise, so each is
       run once and later steps at that code replay its comparator reading through the controller's RTL, checked
       against the cosimulation at every analog step. Guessed steps run ahead. The start-up decks take a 2 us step
       limit.
     - ``search`` (``search_minutes``, ``analog_steps``); the wall and CPU time that ``.ci/run`` prints, recorded
       in the README.
   * - R11
     - heat_alive toggled every clock of HEAT, and each edge drove a capacitor kick about 3 V below VSS, clamped
       through an n+ junction next to the floating hold capacitors.
     - serious
     - heat_alive toggles every 8 cycles. The one-shot compares heat_alive with a copy delayed through an RC and
       two NOR gates, with no node outside the rails, and holds the heater for about 22 us.
     - Own rows ``heater_min_node`` (the old driver read -1.33 V) and ``heater_max_node``, ``heater_hold`` and
       ``heater_hold_ratio``, ``heater_stop``; the controller bench checks the toggle period.
   * - R12
     - 2 of 90 detector runs stopped on a time step as the latch resolved at the end of the 100 ms hold, so
       ``detector_error`` had no figure.
     - serious
     - The hold runs with long steps and ends in AZ, and the compare starts from its end state with a short step
       limit.
     - ``detector_error`` at every corner over 30 samples; ``detector_long``, ``detector_isothermal``.
   * - R13
     - The PSRR and stability decks read a figure from whatever operating point the AC analysis found, so a dead
       core passed.
     - moderate
     - Both decks read VREF's operating point in every run and print a failing figure outside 1.1 to 1.3 V. The
       stability deck runs on KLU.
     - ``psrr_dc``, ``core_phase_margin``, ``core_phase_margin_codes`` and ``core_phase_margin_extracted``, each
       seen to read 0 with R3 shorted and the start-up disabled.
   * - R14
     - The start-up pull-up is HV PMOS at L = 100 um and the output cascode one 12 um finger, outside the models'
       range.
     - moderate
     - The pull-up is forty 0.3u/10u devices in series, folded in two tiers in the layout, with a release ratio
       of 3.24 at ff, -40 C and 3.6 V (schematic). xpc_o has two 6 um fingers. The core is redrawn.
     - ``tests/test_device_range.py`` (every HV device of analog/ inside the model range, seen failing on the old
       pull-up); ``startup``, ``startup_offset`` (the row that fails with the pull-up removed, 81.5 %),
       ``startup_vddd_late``, ``por_release``; bgr_core's DRC, LVS and extracted rows.
   * - R15
     - TEST reads VREF and the held sample 14.5 mV low into the tester's 10 Mohm.
     - moderate
     - Two-stage Miller followers biased only in test mode, with 120u/10u pairs on VREF and PTAT and the 8u/2u
       pair kept on the held sample. The PTAT follower is switched off the core's PTAT node while TM is low. The
       search bench's test steps run with 10 Mohm and 100 pF on TEST.
     - Own rows ``mux_reading`` (VREF and PTAT, 30 samples, met) and ``mux_reading_hold`` (3.16 mV, listed),
       ``mux_phase_margin`` (seen failing at -31 deg without the Miller capacitor), ``search_testmode``.
   * - R16
     - The level shifters are not shown to flip at the slow, cold, high-VDD and low-VDDD crossing, and the
       crossings table predates the Brokaw por and the extracted core.
     - moderate
     - A level-shifter bench runs at every crossing, with ss_cold_high at VDDD 1.08 V, and the shifters flip
       within 4 ns. The crossings were run again, the detector's strobe delay became an RC of the preamp's own
       devices, and the demonstration deck was removed. The datasheet gives VREF's dip when the detector's
       capacitors first connect.
     - ``make crossings`` (doc/crossings.md, one stopped 1 ms start-up listed as ``crossing_startup_stop``);
       ``search`` prints the dip in its test chain.
   * - R17
     - The datasheet named no VDD feed, yet through 0.8 ohm undecoupled the typical search lands one code high.
       It gave VREF 800 kohm.
     - moderate
     - Datasheet gives the 0.2 ohm, 1 nF feed and R3's 321 kohm.
     - ``search`` (its feed).
