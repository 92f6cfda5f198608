Design review
=============

The plan was reviewed before design work by reviewers who read only the specification, the plan and the locked limits. The table keeps each fault they showed, with the fix taken into the design and the run that covers it. A second reading of the plan added S1 to S4. "Exists" says whether the covering run is in the project now. Every figure in the last column is from the schematic, made by the bench it names at the three corners in CI.

.. list-table::
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Exists
   * - R1
     - high
     - With one gate-bias net for the whole quad, every switch sits at threshold at the operating point, so .ac and .noise never see a held quad.
     - Two gate-bias nets, VGQA and VGQB, which LO_HOLD drives to VDD and VSS inside ``bias``.
     - ``s11`` prints each switch's Vgs - Vth; rows ``switch_on`` (at least 0.5 V) and ``switch_off`` (at most -0.3 V).
     - yes
   * - R2
     - high
     - An RF gain taken with the quad held on reads 2 to 11 dB below the switching quad.
     - The model takes the Gm stage's Thevenin source with the quad held off and commutates it by the harmonic sum.
     - ``model_agreement`` at three corners; a pytest in which a resistive source gives 2/pi.
     - no, the model is pending
   * - R3
     - high
     - A DC fit of the IF amplifier sees only its own loads, since the 1 kohm is AC-coupled, so its gain reads 2 to 4 dB high.
     - Fit the pair's drain currents and apply the load impedance at 20 MHz from an .ac with the bench load.
     - ``model_agreement``; ``ifamp_op`` gives the .ac gain into the bench load.
     - partly (``ifamp_op``)
   * - R4
     - high
     - The bench balun gives +0.2 to +1.1 dB and about -9.3 dB of S11 on its own, so a 2gm 30% off misses -8 dB.
     - Balun budgeted at +0.5 dB, RF amplitude taken as the available amplitude, gain moved into the Gm stage, input network designed with the balun.
     - ``s11`` prints the balun alone (``balun_s11_max_db``, ``balun_gain_2g4_db``) beside the mixer; ``conv_gain`` at ss_cold.
     - yes
   * - R5
     - high
     - An NMOS aux adds its g2 to the main pair's, and a weak-inversion aux cannot follow the main pair's g3 as it changes sign over corners.
     - PMOS aux pair sourcing current into DP/DN; aux bias chosen from DC fits at three corners.
     - The DC-fit residual table in the design notes (``make dc-fit``); ``iip3_hl`` at three corners.
     - the table, yes; it shows no null for the landed aux at any corner, so the bias scheme waits for the redesign; ``iip3_hl`` is pending with the model
   * - R6
     - high
     - At the drain node the aux's g2 acting on the second-order drain swing is as large as its g3, so a model with only 8g3 - c1^3 g3c shows a null the transistors lack.
     - The model solves the drain node with every third-order cross term; a transistor two-tone record in both modes calibrates it.
     - ``two_tone`` in both modes at three corners against the model; ``iip3_gain``.
     - partly: ``two_tone`` runs in CI; the DC fit shows the aux's g2 cross term as large as the main pair's cubic term at tt; the model is pending
   * - R7
     - high
     - A PMOS IF pair at ss_cold leaves under 0.2 V for its tail, and a 0.5 V quad channel lifts the LO gate past VDD + 0.1 V.
     - AC-coupled NMOS IF pair with a replica-set input common mode; quad channel near 0.3 V.
     - ``ifamp_op`` row ``ifamp_headroom`` (Vds - Vdsat at least 50 mV) at three corners; ``conv_gain`` prints the tail voltage and the quad gate peak.
     - yes
   * - R8
     - medium
     - The inductor's series resistance lifts the main sources, so the main current falls to 0.4 to 0.86 mA of the replica's.
     - The replica's source carries 8 times the inductor's DC resistance.
     - ``s11`` prints ``main_ma`` and the main current over eight times the replica's; row ``main_current`` (0.9 to 1.1) at three corners.
     - yes, and missed: the ratio is 1.21, 1.27 and 1.17 at tt, ss_cold and ff_hot, because the replica sits at 0.8 V of Vds against 1.47 V on the main device; listed in the pending list
   * - R9
     - medium
     - A start-up device left on at 3% moves the reference by 9 to 15%, yet a ratio against the same circuit reads 1.00.
     - The reference copy has no start-up cell and is started by a bench kick; the bench prints the start-up current and the zero-current state.
     - ``startup`` at three corners; planted fault ``startup_stuck_on`` must fail it.
     - yes
   * - R10
     - medium
     - The IF amplifier's own offset and the common-mode IM2 of both pairs set IIP2, and neither is in a model fed only by switch and load mismatch.
     - The IIP2 model takes each sample's IF amplifier fit and common-mode transfer; the IF pair is sized for an offset sigma of at most 2.9 mV.
     - ``iip2`` with its terms.
     - no, pending
   * - S1
     - high
     - With the quad running, DP/DN carry the commutated IF voltage, so an aux sized for 8g3 = c1^3 g3c with the quad off cancels only about 40% of the main pair's IM3.
     - The model solves the drain node with the running quad and hold capacitance attached, and the aux is sized from that; the transistor two-tone record comes before layout.
     - ``two_tone`` in both modes at three corners, rows ``iip3_tran_hl`` and ``iip3_tran_gain``; the DC fit's quad-off c1 beside the running c1.
     - yes; the case holds and is open: the running c1 is 2.3 against 5.4 with the quad off at tt, and LIN_EN improves IIP3 by 0.34 dB at tt
   * - S2
     - high
     - A configuration of kind models alone never holds the drawn core to DRC, LVS or extraction.
     - A configuration of kind analog for ``gm`` and ``quad`` comes with their layout, and the benches then simulate the extracted netlists.
     - ``signoff run`` on ``gm.toml`` and ``quad.toml``.
     - no, the layout is pending
   * - S3
     - medium
     - IM2 read at 1 MHz is filtered by the IF coupling high-pass, so IIP2 reads high; the harmful product lands at the 20 MHz IF.
     - The IIP2 record uses tones 20 MHz apart (2.395 and 2.415 GHz) and the model's common-mode transfer at 20 MHz.
     - ``ifamp_op`` prints the gain at 1 MHz beside 20 MHz; ``iip2``.
     - partly: the case holds (5.33 against 7.83 dB at tt, so 2.5 dB of a 1 MHz product is lost); ``iip2`` is pending
   * - S4
     - medium
     - A model IIP3 from the main, aux and IF pairs alone leaves out the quad's own third-order term.
     - The model fits switch current against gate and channel voltages at each corner and includes its cubic term in both modes.
     - ``two_tone`` prints the drains' and XP/XN's IIP3 at every corner; ``iip3_hl`` at three corners.
     - partly: the running two-tone loses 0.4 dB of IIP3 from the drains to XP/XN at ss_cold and 2.8 dB at ff_hot, so the quad and hold nodes carry a share the model must keep; the model is pending
