Design review
=============

The plan was reviewed before design work by reviewers who read only the specification, the plan and the locked limits. The table keeps each fault they showed, with the fix taken into the design and the run that covers it. A second reading of the plan added S1 to S4. The review of the first landed circuit added R11 to R16, the review of the revised plan R17 to R21, the review of the third landing R22 to R30 and R36, and the review of the fourth-design plan R31 to R35, the review of the fourth linearisation design R37 to R41, and the review of the quadrature plan Q1 to Q5. D1 was found while redesigning, D2 while repairing the benches, and D3 in a hold bench. "Exists" says whether the covering run is in the project now. Figures in the last column name their run and say whether they come from the schematic or from the extracted gm and quad.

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
     - yes: the model's Thevenin source sits at SP/SN with the switches off, and its gain is held against ``conv_gain``'s own settled run at -30 dBm (R24), 0.08, 0.08 and 0.07 dB at tt, ss_cold and ff_hot (``model``, extracted, CI); the pytest case with a resistive source and ideal switches runs at the model's own 11 LO harmonics, where it gives 0.976 of 2/pi (0.9996 at 81 harmonics), and known-answer cases run the whole ``chain`` (R28)
   * - R3
     - high
     - A DC fit of the IF amplifier sees only its own loads, since the 1 kohm is AC-coupled, so its gain reads 2 to 4 dB high.
     - Fit the pair's drain currents and apply the load impedance at 20 MHz from an .ac with the bench load.
     - ``model_agreement``; ``ifamp_op`` gives the .ac gain into the bench load.
     - yes: the model fits the IF amplifier's output currents against both gates and both outputs and applies the 20 MHz impedances of an .ac with the bench load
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
     - The DC-fit residual table in the design notes (``make dc-fit``, since removed); ``iip3_hl`` at three corners; ``make aux-sweep``.
     - superseded: the PMOS aux never nulled at any corner (R19), and the fourth design uses an NMOS differential pair whose tail keeps its even order off the drains, biased at the model's null from the aux sweep at three corners; ``iip3_hl`` is met by the model at +14.56, +7.19 and +15.16 dBm (``phasors``, extracted)
   * - R6
     - high
     - At the drain node the aux's g2 acting on the second-order drain swing is as large as its g3, so a model with only 8g3 - c1^3 g3c shows a null the transistors lack.
     - The model solves the drain node with every third-order cross term; a transistor two-tone record in both modes calibrates it.
     - ``two_tone`` in both modes at three corners against the model; ``iip3_gain``.
     - yes: the model keeps every cross term and the second-order feedback; it prints the shift of the improvement for aux current 10% off (at most 0.05 dB, because this aux is too weak to matter); the swept two-tone record is set beside the model's lines; ``iip3_gain`` is unmet (-0.08 dB, model) and listed
   * - R7
     - high
     - A PMOS IF pair at ss_cold leaves under 0.2 V for its tail, and a 0.5 V quad channel lifts the LO gate past VDD + 0.1 V.
     - AC-coupled NMOS IF pair with a replica-set input common mode; quad channel near 0.3 V.
     - ``ifamp_op`` row ``ifamp_headroom`` (Vds - Vdsat at least 50 mV) at three corners; ``conv_gain`` prints the tail voltage and the quad gate peak.
     - yes
   * - R8
     - medium
     - The inductor's series resistance lifts the main sources, so the main current falls to 0.4 to 0.86 mA of the replica's.
     - The replica's source carries 8 times the inductor's DC resistance. Replaced in the redesign: each gate's replica is a main finger inside gm whose source sits on the opposite input, so the inductor's drop no longer enters (D1).
     - ``s11`` prints ``main_ma`` and the main current over eleven times the replica's (eight for the width, about 1.37 for the replica's lower Vds); row ``main_current`` (0.9 to 1.1) at three corners.
     - yes: met at three corners (1.03 at tt, extracted gm, ``signoff sim ... s11``); 1.22 at the crossing ff, 85 C, resistors high, listed in the pending list
   * - R9
     - medium
     - A start-up device left on at 3% moves the reference by 9 to 15%, yet a ratio against the same circuit reads 1.00.
     - The reference copy has no start-up cell and is started by a bench kick; the bench prints the start-up current and the zero-current state.
     - ``startup`` at three corners; planted fault ``startup_stuck_on`` must fail it.
     - yes
   * - R10
     - medium
     - The IF amplifier's own offset and the common-mode IM2 of both pairs set IIP2, and neither is in a model fed only by switch and load mismatch.
     - The IIP2 model takes each sample's own fits of every device, the IF amplifier's offset acting through its fit, and the sample's switch mismatch in the quad's solution; it prints the common-mode to differential transfer at 20 MHz beside its terms, and does not use it. The IF pair is sized for an offset sigma of at most 2.9 mV.
     - ``iip2`` with its terms.
     - yes: worst of 20 samples +40.6 dBm (model, extracted fits, CI), set by the IF amplifier's term in the sample with the largest offset; a known-answer case runs ``iip2.terms`` on a synthetic mixer (R28)
   * - S1
     - high
     - With the quad running, DP/DN carry the commutated IF voltage, so an aux sized for 8g3 = c1^3 g3c with the quad off cancels only about 40% of the main pair's IM3.
     - The model solves the drain node with the running quad and hold capacitance attached, and the aux is sized from that; the transistor two-tone record comes before layout.
     - ``two_tone`` in both modes at three corners, rows ``iip3_tran_hl`` and ``iip3_tran_gain``; the DC fit's quad-off c1 beside the running c1.
     - yes; the case held (running c1 2.3 against 5.4 with the quad off). The aux is now judged on the running two-tone only, and ``iip3_tran_gain`` stays unmet (D1, R11)
   * - S2
     - high
     - A configuration of kind models alone never holds the drawn core to DRC, LVS or extraction.
     - A configuration of kind analog for ``gm`` and ``quad`` comes with their layout, and the benches then simulate the extracted netlists.
     - ``signoff run`` on ``gm.toml`` and ``quad.toml``.
     - yes: both drawn, DRC clean, LVS matched, ``s11_gm`` and ``conv_gain_quad`` met at three corners on the extracted cells
   * - S3
     - medium
     - IM2 read at 1 MHz is filtered by the IF coupling high-pass, so IIP2 reads high; the harmful product lands at the 20 MHz IF.
     - The IIP2 record uses tones 20 MHz apart (2.395 and 2.415 GHz), so the model's IM2 falls at 20 MHz; the common-mode to differential transfer at 20 MHz is printed, not used.
     - ``ifamp_op`` prints the gain at 1 MHz beside 20 MHz; ``iip2``.
     - yes: the case holds, and more so since the input corner moved to about 2 MHz for settling (D2): -0.69 against 5.64 dB at tt (``ifamp_op``, schematic); ``iip2`` uses 2.395 and 2.415 GHz
   * - S4
     - medium
     - A model IIP3 from the main, aux and IF pairs alone leaves out the quad's own third-order term.
     - The model fits switch current against gate and channel voltages at each corner and includes its cubic term in both modes.
     - ``two_tone`` prints the drains' and XP/XN's IIP3 at every corner; ``iip3_hl`` at three corners.
     - yes: the model keeps each switch's g1, g2 and g3 along its gate waveform; the switches' cubic share is +13.7, +12.9 and +14.9 dBm at tt, ss_cold and ff_hot, 4 to 8 dB behind the Gm stage's (model)
   * - R11
     - high
     - LIN_EN improves the landed mixer's two-tone IIP3 by 0.1 to 0.7 dB, and forcing the aux bias anywhere moves it by under 1 dB.
     - The two-tone of the running mixer became the measure of the aux. The main pair's gate bias now follows the inputs' common mode (D1), which lifts HL IIP3 to +5.4 dBm or more. Three aux designs were tried on it; none gives a usable improvement.
     - ``two_tone`` rows ``iip3_tran_hl`` and ``iip3_tran_gain``; ``aux_sweep`` in the design notes; the three records in ``doc/attempts``.
     - yes; ``iip3_tran_hl`` met (+4.98, +3.08 and +6.69 dBm with gm and quad extracted, tones at -15 dBm; the bench first read +9.5 dBm at ss_cold at -25 dBm, where its products sat near a component that grows with the tones); ``iip3_tran_gain`` unmet (0.11 dB at tt), pending with its best figure of 5.4 dB
   * - R12
     - high
     - The IF amplifier alone refers to 0.79 V of input IIP3 at ff_hot and limits the mixer there.
     - More degeneration (230 ohm), more current and a lower tail; gain moved out of the amplifier.
     - ``ifamp_op`` prints the two-tone IIP3 at its input for tones 1 and 5 MHz apart; ``two_tone`` prints the XP/XN IIP3 beside the output's.
     - yes: 2.23 to 2.62 V (1 MHz apart) and 2.09 to 2.43 V (5 MHz apart), schematic; the back end refers to about +7.9 dBm at tt. ``ifamp_gain`` (7 dB) is missed at 5.0 to 6.2 dB and listed
   * - R13
     - medium
     - ``ifamp_op`` biased the IF amplifier from an ideal 20 uA at every corner.
     - The bench takes its bias from ``bias`` and ``startup`` and prints IBIF and the pair current.
     - ``ifamp_op`` at three corners.
     - yes: IBIF 18.5, 28.9 and 44.3 uA at ss_cold, tt and ff_hot
   * - R14
     - high
     - With the quad held the Gm stage reads several dB better than running at ss_cold, and the switches' own IM3 is not separated.
     - The breakdown takes the drains from the running two-tone; the switches' overdrive was raised (R20); the model's switch fits come with the model.
     - ``two_tone`` prints drains, XP/XN and output; ``quad_two_tone`` isolates the quad and IF amplifier.
     - yes: both run, and the model separates the switches' share (S4); the model's HL IIP3 is within 0.70 dB of the transient at every corner
   * - R15
     - high
     - IIP2 read with tones 1 MHz apart lands at the IF coupling corner and reads high.
     - IIP2 uses tones 2.395 and 2.415 GHz.
     - ``iip2``.
     - yes: ``iip2`` at 20 samples
   * - R16
     - medium
     - A deck that includes only ``mixer.spice`` fails in a configuration of kind analog.
     - Every deck includes every cell file.
     - ``signoff run`` on ``gm.toml`` and ``quad.toml``.
     - yes: both pass
   * - R17
     - high
     - The aux's IM3 carries the drain's phase, so a perfect aux leaves sin(phase) of the main pair's IM3.
     - Complex c1 with the quad running is printed; a phase-lead aux gate network was tried (attempt 3).
     - ``two_tone`` prints c1's magnitude and phase.
     - yes: c1 lags by 9.3 to 10.4 degrees on the schematic and 14.1 to 17.0 degrees with gm and quad extracted, so the drain's time constant is 0.28 and 0.30 at tt and ss_cold, over the 0.25 asked. The phase is not what stops the aux here: the stage's IM3 lies 55 to 164 degrees off the drain axis (D1). The model solves the drain with the running quad and gives c1 of 2.67, 2.55 and 2.85 at -15.6, -17.9 and -13.8 degrees at tt, ss_cold and ff_hot, against 2.49, 2.23 and 2.76 at -14.9, -14.7 and -14.0 degrees on the transient at -15 dBm a tone
   * - R18
     - high
     - The quad and IF coupling were budgeted at -4.5 dB, but XP/XN sit 0.1 to 0.9 dB above the drains, so the IF amplifier sees 5 dB more than planned.
     - Gain moved out of the IF amplifier; V(XP-XN)/V(DP-DN) printed running.
     - ``two_tone`` prints the ratio and the XP/XN IIP3; ``ifamp_op`` its IIP3 with its real bias.
     - yes: -0.39 to +0.35 dB from drains to XP/XN, schematic; the IF amplifier refers to about +11.5 dBm at tt
   * - R19
     - high
     - A bias law tied to the master current misses the aux null by -33% and +80% at ss_cold and ff_hot.
     - The aux bias was to follow the running null at each corner. No null exists on the running circuit at any corner, so the landed replica law stays.
     - ``aux_sweep`` at three corners in the design notes, with the bias beside it.
     - yes, and the case cannot be closed: the sweep shows no null (design notes)
   * - R20
     - medium
     - The switches get only about 0.45 V peak of overdrive at 1.71 V.
     - Switches 12 um, gate coupling about 250 fF, channel level 0.15 V; the gate peaks at 1.78 V at ss_cold.
     - ``quad_two_tone`` at three corners; ``conv_gain`` prints the gate peak and the spread of the LO over the four gates.
     - yes: the quad's IIP3 rose by 2.6, 4.4 and 3.6 dB at tt, ss_cold and ff_hot (schematic); 2.6 dB at tt is short of the 3 dB aimed for
   * - R21
     - medium
     - The first breakdown took the Gm stage with LO_HOLD asserted, a state that never occurs.
     - The breakdown reads the running drains.
     - The breakdown table in the design notes.
     - yes
   * - D1
     - high
     - The running Gm stage is compressive at every size tried, because the common-mode IM2 current at the tone spacing crosses the inductor's 60 ohm while the gates are held by their bias resistors.
     - Each gate is biased from a one-finger replica on the opposite input, so it follows the sources' common mode. An aux fed from its drain still cannot cancel the rest, whose IM3 phasor lies off the drain axis.
     - ``two_tone``; the three records in ``doc/attempts``.
     - yes: HL IIP3 +5.4 to +7.4 dBm at the three corners against +2.1, -1.1 and +4.4 dBm landed (schematic)
   * - R22
     - high
     - LIN_EN gains almost nothing (-0.08 dB model, 0.11 dB transient at tt on the third landing), because the back end's shares hold the mixer near +9 dBm even with the Gm stage's IM3 removed.
     - The fourth linearisation design, measured first as phasors (R31 to R35): an NMOS differential pair on the drains, its gates from their own drains through a capacitive divider, its tail from the master current and off in HG.
     - The model's breakdown in both modes; the phasor table; a fourth record in ``doc/attempts``.
     - yes, with a caveat: 7.82 dB in the model at tt (``model``) and 4.65 dB on the transistors at -20 dBm a tone (``two_tone``), both extracted; on the transistors it reads 3.40 dB at -25 dBm, because the aux is not small-signal at these levels (pending ``two_tone_level``), and the model's HL IIP3 stands 3.80 dB above the transistors' at tt (pending ``iip3_error``)
   * - R23
     - high
     - ``startup_lo`` sliced the gate with a clipped ramp about its bias, so a gate sitting still read exactly 50 %.
     - The gate is sliced at its own mean, and the own row ``startup_lo_swing`` holds its peak-to-peak swing at 1.2 V or more.
     - ``startup`` at three corners; planted fault ``lo_selfbias_open`` (self-bias resistor opened), which must fail ``startup_lo_swing``.
     - yes: the opened copy read 42.7, 39.5 and 42.5 % of duty and 1 uV of swing at tt, ss_cold and ff_hot (schematic); in CI the swing reads 1.68, 1.65 and 1.74 V at tt, ss_cold and ff_hot and the planted fault fails the row
   * - R24
     - medium
     - ``model_agreement`` held the model's small-signal gain against the two-tone's tone gain at -15 dBm, 0.2 to 0.8 dB compressed.
     - The model bench runs ``conv_gain``'s deck at -30 dBm with its window after 400 ns and holds the model against that.
     - ``model`` at three corners.
     - yes: 0.08, 0.08 and 0.07 dB at tt, ss_cold and ff_hot (``model``, extracted, CI)
   * - R25
     - medium
     - Windows opened while the bias still moved: the quad gate bias nets settled over microseconds at ss_cold, the channel in about 200 ns, the IF amplifier's input in about 0.3 us, and the drift read as a component at the IM3 frequencies that grows 1:1 with the tones.
     - A replica on each gate bias net with no pass gate, 4.9 kohm channel resistors, 26 kohm IF input bias resistors (D2); every window opens after 400 ns; IIP3 read at -20 dBm a tone, where the products grow 3:1 within 0.3 at every corner.
     - ``conv_gain``, the two-tone inside ``model``; ``make two-tone`` from -45 to -10 dBm (design notes, Settling after the LO starts and Two-tone level).
     - yes: slopes 3.11, 2.98 and 3.15 at -20 dBm in HL at tt, ss_cold and ff_hot (extracted); below -30 dBm a second component from the LO buffer's drive remains, at least 30 dB under the products at -20 dBm
   * - R26
     - medium
     - LO_HOLD asserted with the LO running put about 2.6 V on the held-on quad gates at ff_hot.
     - LO_HOLD stops the LO buffer's drive: its taper is a NAND with the buffer's own inverse of LO_HOLD.
     - Own row ``hold_gate_peak`` (at most 1.99 V at ff_hot) from ``hold``.
     - yes: 2.60 V on the landed cells, 1.892 V at ff_hot (CI) now (extracted)
   * - R27
     - medium
     - ``startup`` turned the IF mirror's current into the master current with a constant left from an older mirror, and held only a ratio.
     - The factor comes from the devices' widths; the own row ``startup_master`` holds the master current at 10 uA or more.
     - ``startup`` at three corners.
     - yes: 24.7, 15.8 and 37.8 uA at tt, ss_cold and ff_hot (CI, schematic bias)
   * - R28
     - medium
     - No pytest case called the code that makes the gated figures, and six slips on a copy left every case passing; the runner took a log with "no such command".
     - Known-answer cases through ``chain``, ``iip2.terms`` and ``noise_figure`` on a synthetic mixer, each with a sign-flipped and a factor-of-2 variant; canned bad logs and a non-zero exit.
     - pytest (``tests/test_model_known.py``, ``tests/test_model_chain.py``).
     - yes: each of the six slips fails at least one case (design notes, Model tests); the cases also found the upper sideband of 5 f_LO missing from the noise estimate, now mended
   * - R29
     - low
     - The 2/pi case ran 81 LO harmonics while the model runs 11, and the table's wording for R2, R6, R10 and S3 ran ahead of the code.
     - The case runs at the model's own count and says what it gives; the rows are reworded.
     - pytest.
     - yes: 0.976 of 2/pi at 11 harmonics
   * - R30
     - high
     - A whole ``.ci/run`` took 49 minutes on 8 cores in its record and 101 minutes, failing, at review, with the two-tone and one iip2 sample timed out; 252 CPU-minutes cannot fit a 2-core machine.
     - Each two-tone mode is its own ngspice run inside the model bench, which no longer runs its own third copy, and HG runs at tt alone, where its improvement row is judged; 4 ps steps, windows after 400 ns, one .ac sweep for each run of LO sidebands, the mismatch figures taken from the iip2 samples' own runs; the main-bias fault judged by ``s11``, the shortest bench that shows it.
     - ``.ci/run`` on a clean clone, its time in the README.
     - yes: 19.5 minutes of wall time and 119 CPU-minutes in the clean-clone run of the fourth design on the 8-core development machine (27.6 and 30.4 minutes, 165 and 177 CPU-minutes for the third design on the same machine in an earlier session), every row judged at every corner it names, each bench's limit at least three times its wall time (README); about 60 minutes a core on 2 cores (estimate)
   * - R31
     - high
     - With the Gm stage's share 6 dB below the back end's and 15 degrees of aux phase error, the best improvement over all angles is 3.1 dB; the model and the transistors must pass with one aux setting although their HL IIP3 differed by 0.7 dB.
     - The ``phasors`` bench prints the stage's, the aux's and the back end's IM3 as phasors for both products at the output and the drains, and the improvement a perfect aux would give. The aux setting is swept on the transistors beside the model's null (``aux_sweep``).
     - ``make phasors`` and ``make aux-sweep`` at three corners; ``model`` at tt.
     - partly: on the landed circuit a perfect aux gave 4.92 dB at tt, with the stage (156 degrees) and the back end (159 degrees) aligned, so an aux opposite both can cancel both; the design kept gives 7.71 dB in the model at tt (``phasors``, extracted). The model's null lies at 0.85 of the bias's tail current and the transistors' at 1.18 (-20 dBm) and 0.69 (-25 dBm), not within 10 %
   * - R32
     - high
     - A wider main pair and a weak-inversion aux of hundreds of um add 200 to 300 fF at the drains, and an RC lead of poly and MIM moves with process while the drain's lag does not.
     - The angles are measured first. The aux kept is 16 um a side with a 100 fF and 20 fF divider, about 30 fF on each drain, and the extracted lag is 16.6 degrees at tt in HL. No phase network was added: its two products lie within 1 degree of each other and 5 to 15 degrees from opposite the stage in the model.
     - The phasor table and ``aux_sweep`` at three corners.
     - partly: on the transistors the aux still lacks about 15 to 18 degrees of IM3 lag at tt and leaves 0.7 per V^2 in quadrature (attempt 4); the lag network that would give it was not built
   * - R33
     - high
     - Beyond about 100 um a device the main pair's input capacitance leaves S11 at ss_cold over its limit, and at that width the stage's IM3 lay 55 degrees off.
     - S11 at ss_cold is checked on every width tried, and the landed 48 um pair was kept.
     - ``s11`` at ss_cold on every width tried.
     - yes: -9.58 dB landed (extracted, CI), -10.86 dB at 96 um (schematic gm), -9.57 dB with the new aux (extracted); at 96 um the perfect aux gives 3.67 dB at tt against 4.92 dB at 48 um (``phasors``)
   * - R34
     - high
     - The switches' two shares already add to +12.4 dBm at tt, gain at fixed current lowers the IF amplifier's IIP3, and the offset row needs about three times the pair area at a DC gain of 14.
     - The IF amplifier takes its gain from current and width, its degeneration bridges two tails, and its offset is cut by segmented degeneration and lower loads. The quad and c1 were not changed, because the aux cancels the back end's in-phase share too.
     - ``ifamp_op`` at three corners; the offset over the 20 ``iip2`` samples.
     - yes: gain 7.44, 7.28 and 7.53 dB and input two-tone IIP3 4.39, 4.44 and 3.33 V at tt, ss_cold and ff_hot against 2.62, 2.23 and 2.33 V before (``ifamp_op``, schematic); worst-of-20 offset 33.0 mV against 70.5 mV before (``iip2``, extracted)
   * - R35
     - medium
     - ``two_tone`` ran both modes in one deck, 24 CPU-minutes a corner and 38 once its window opened after the bias settled.
     - One ngspice run a mode and corner of 4 to 6 CPU-minutes (on the earlier and the present development machine), HG at tt alone; the quad gate bias is within 1 mV from about 350 ns at ss_cold (R25). No trim is needed: the model's null lies at 0.73 to 0.85 of the bias's tail current at the three corners, so the master current's law follows it within about 8 % either side.
     - ``.ci/run`` time in the README; ``make aux-sweep``.
     - yes, for the two-tone; there is no trim table because the sweep found no process spread beyond the law in the model, while the transistors' null moves more with the tone level than with the corner
   * - R36
     - low
     - ``make conv-gain`` on a fresh clone stopped with "there is no file build/layout/gm.gds".
     - Every simulation target depends on ``layout``.
     - ``make conv-gain`` on a fresh clone.
     - yes: ``make conv-gain`` draws the layout first; run on a fresh clone, it ended with the conversion gain at tt
   * - R37
     - medium
     - No planted fault moved a figure of the model once the main-bias fault was judged by ``s11``.
     - The planted fault ``aux_gates_crossed`` couples each aux gate from the opposite drain in gm's schematic and drawn layout, and is judged by ``iip3_gain``, a row at tt alone.
     - ``.ci/run`` faults of ``mixer.toml``.
     - yes: on a patched copy the model's improvement read -1.82 dB and the two-tone's -1.83 dB at tt (``model``, extracted); DRC and LVS of ``gm.toml`` pass the patched copy
   * - R38
     - medium
     - ``signoff/pending`` did not list the quadrature pair, its divider or the divider's fault.
     - Keys with no colon for each unbuilt part, removed as each was built and run; the pair's rows still to build (its two-tone and the phase over mismatch) stay listed.
     - The list printed in CI.
     - yes
   * - R40
     - medium
     - Below about -30 dBm a tone the single mixer's products stop falling 3:1 near -92 dBm at the output; the pair's LO path can carry the same effect.
     - Not addressed in this landing; it belongs to the pair's two-tone record.
     - Two-tone record of ``mixer_iq`` at tt.
     - no: the pair's two-tone is not built (``iq_two_tone`` in ``signoff/pending``)
   * - R41
     - low
     - ``crossings.toml`` had no corner at slow process, low supply and high temperature.
     - ``ss_hot_lv`` (ss, 1.71 V, 85 C, resistors and capacitors high) in ``crossings.toml`` and in ``crossings_iq.toml``, the pair's crossings.
     - ``make lodiv-crossings``, ``make iq-crossings``.
     - yes: ``lodiv`` divides there at 1.64 and 5.04 GHz, but its lines stop 0.53 V short of VDD at 5.04 GHz; the pair converts at 14.56 dB on its worse path at 4.84 GHz (schematic lodiv, extracted gm and quad)
   * - Q2
     - medium
     - With one IBIF output, two IF amplifiers would split it and each run at half current.
     - ``iqbias`` gives the second IF amplifier its own seven-unit mirror from PB; ``mixer`` and ``bias`` are unchanged.
     - Rows ``iq_ifamp_current_i`` and ``iq_ifamp_current_q``: each tail current over a ``mixer``'s in the same deck, within 10 %.
     - yes: 1.000 and 1.000 at tt, ss_cold and ff_hot (``iq_s11``)
   * - Q3
     - medium
     - A fixed gate offset either overlaps the 25 % phases or lifts the gate peak past VDD + 0.1 V at ss_cold.
     - Each phase's bias net sits a replica switch's Vgs above VQCH less a shift current through 20 kohm, the shift current taken from a res_high_po on VDD, so the level follows the driver's supply and the threshold. Rows on the overlap above threshold and the gate peak at every corner.
     - Rows ``iq_overlap`` (at most 3 %) and ``iq_gate_peak`` (at most VDD + 0.1 V) on ``iq_gain``; ``make iq-crossings``.
     - yes: overlap 1.77, 0 and 2.56 % and gate peak 0.27 to 0.34 V under VDD at tt, ss_cold and ff_hot; 0 to 2.44 % at the five crossings (``iq_gain``, extracted gm and quad)
   * - Q5
     - high
     - The pair's rows and the model's fault add about 80 CPU-minutes to a 128-minute CI run.
     - The hold peak, the IF pair currents and S11 share one deck (``iq_s11``); power in HL comes from ``iq_gain``, and HG power alone takes a short run at tt; the pair's benches run at a 4 ps step; each iip2 sample starts its LO run at a coarse step and fits with device bypass.
     - ``.ci/run`` on a clean clone, with wall and CPU time and the CPU time of each new bench in the README.
     - yes: 21.3 minutes of wall time and 112 CPU-minutes on 8 cores (``.ci/run`` on a clean clone of 07c870f), against 19.5 minutes and 119 CPU-minutes before the pair; the pair's configuration took 4.4 minutes
   * - D2
     - medium
     - Once the quad's bias settled quickly, the IF amplifier's input coupling (3 pF into 50 kohm to an 8 kohm VCM) still moved the IM3 products by up to 0.45 dB between windows opening at 0.4 and 1.0 us (ss_cold, -25 dBm, schematic).
     - Input bias resistors of 26 kohm; the input corner moves from about 1 to about 2 MHz.
     - Design notes, Settling after the LO starts.
     - yes: within 0.1 dB for every window from 0.4 to 2.0 us (schematic)
   * - D3
     - high
     - Releasing LO_HOLD with the LO running lifted quad gates to 3.5 V.
     - Lines held at their gate nets' hold levels; delayed restart.
     - Rows ``hold_release_*``, ``iq_hold_release_*``.
     - yes: 1.89 V at worst (``hold``, extracted gm and quad)
