Design review
=============

The plan of elm-drive ("elm-drive: architecture") has been read for faults in four rounds, and
every case raised is listed below with its severity, its fix, and the test or run that covers it.
The cases come from these sources:

- "Design review of the plan", round 1: findings D1 to D10.
- The second review, filed against the plan as an issue: cases 1 to 5. Each case was run on a
  small ngspice deck, and the decks and their figures are kept in `The second review's decks`_
  below.
- "Design review of the plan", round 3, a reading of the amended plan (sections 3, 6, 7 and 9):
  findings R1 to R5.
- "Design review of the plan", round 4, a reading of the built cells and the slice ahead (sections
  2, 3, 6 and 9): findings S1 to S8.

Rounds 3 and 4 give each finding a severity. Round 1 and the second review give none, so their
severities are rated here from what each case risks. High means that a cell could fail in use or
that a check could pass a broken cell. Medium means that a figure, a view or a budget would miss
its limit. Low means that only the bookkeeping or the schedule is at stake.

"Step N" is step N of the order of work ("elm-drive: architecture", section 9). A case that is
not covered yet names the step that will cover it. The runs named below for S4 to S8 and D4 are
those that closed the repairs of round 4: ``make corners`` (ten corners, each with its resistor
corner) and ``.ci/run`` on a clean clone. The rows of the pull-up (cases 2 to 4, R1, R3, R4 and S3)
name the runs that closed step 4: ``make test`` on the extracted elm_pu3st_x8 at tt and ss, and
``signoff sim ... --schematic`` at the ten corners. The other rows name the runs that closed step 3.

The cases
---------

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - Case
     - What can go wrong
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - CI never extracted or characterised, so the rebuilt views had no fresh file to be
       compared with, and nothing was characterised on the extracted netlist.
     - High
     - ``make test`` runs ``elm build``, ``signoff extract``, ``elm char``, pytest and then
       ``signoff run`` whole, in that order. Views are built into build/ and copied for commit
       by ``make views``.
     - ``make test`` runs ``signoff extract`` for elm and devices, then ``elm char`` on
       elm_ls12_33's extracted netlist at all ten corners, then pytest and ``signoff run``, and
       .ci/run calls ``make test``. signoff's rebuilt check holds lib/ and verilog/ equal to what
       CI has just built.
   * - D2
     - The nwell row could not fail. A sweep of PAD to VDDIO + 0.3 V read exactly 0.3 V with
       NWB tied to VDDIO.
     - High
     - PAD is swept to 3.6 V at VDDIO 2.8 V and at VDDIO 0 V. A well tied to VDDIO then reads
       0.8 V and fails.
     - benches/nwbias.sp and the fault nwb_tied_to_vddio, which must fail spec:nwell. Both run
       in ``signoff run signoff/elm.toml``, where the faults check passes.
   * - D3
     - Swing-limit mode broke logic and arcs. With SL high, PAD stops 0.4 to 0.9 V below
       VDDIO, so no Liberty could pass.
     - Medium
     - SL is held at 0 for logic and arcs, and Liberty lists SL with its capacitance and no
       arc. SL high is judged by the rows voh_sl and t_rise_sl only.
     - Not yet: step 4 (elm_pu3st_x8) and step 6 (the slice's Liberty). The rows are written in
       the specification and stand in signoff/pending.
   * - D4
     - The fault cut_qp2 may not fail ring_count, because QN1 alone sets the ringing at the
       end of the fall, where QP2 is off.
     - Medium
     - The entry stays, and its miss is listed with the measured counts if it is not caught.
       The row node4 and the fault cut_qp2_node4 see QP2 directly.
     - ``make corners``: cut_qp2_node4 is caught by node4 (4.24 ns at ss_hot, limit 1 ns), and
       cut_qp2 is not. The pull-down rings 0 times at 15 to 200 pF at every corner with QP2 and
       without it on the RC extraction, and at step 3 it rang 0 times in all 80 points of the ten
       corners on the schematic (``signoff sim ... --schematic -D corners=full``). Its entry stays
       and the miss stands in signoff/pending as elm:faults:cut_qp2. node4_ocd: step 7.
   * - D5
     - A height that can be negative fails a lone max when it is met only by being negative.
     - Low
     - Every such figure is clamped at 0 (max(0, ...)).
     - nwbias.deficit_v and nwbias_ramp.deficit_v are clamped in their decks, which
       ``signoff run signoff/elm.toml`` runs, and so is ls_hold.hold_v in benches/ls_hold.sp
       (tests/test_benches.py holds a level 1 mV under ground at 0). pulldown.undershoot_v is
       clamped in sim/waves.py (tests/test_waves.py holds a load that never goes under ground at
       0). Overshoot: step 4.
   * - D6
     - With VDDIO up first, the level shifters were undefined. Their latches wake at random,
       and the pull-up and pull-down can both conduct or drive the bus.
     - High
     - elm_ls12_33 resets its latch on loss of VDD. The reset lags a fast VDDIO ramp, which
       leaves Y and YB both low meanwhile. powerup_hiz on the slice decides it. powerup_hiz and
       powerup_supply run on elm_ocd_x8 with 30 mismatch samples at tt.
     - ls_hold is met at tt and ss in ``signoff run signoff/elm.toml`` and at all ten corners
       in ``make corners`` (worst 0.49 uV at ff_hot), including VDDIO rising while VDD is 0 V.
       powerup_hiz, powerup_supply and powerdown_hiz: not yet, step 7.
   * - D7
     - No corner reached the level shifter's hardest flip (sf, VDD 1.08 V, VDDIO 3.6 V,
       -40 C), where the hv nMOS must beat the cross-coupled hv pMOS.
     - Medium
     - The corner ls_worst is added to the full corner set.
     - ``make corners``: elm_ls12_33's logic and arcs checks pass at ls_worst, and ls_iq is at
       its worst there (0.355 uA).
   * - D8
     - A miss at the extended corners only could not stand in signoff/pending, because CI
       would have to remove the same row.
     - Low
     - The configuration is named elm-$corners, and an extended miss is keyed
       elm-full:spec:ROW.
     - ``signoff run signoff/elm.toml`` reports as elm-ci and ``make corners`` as elm-full.
       Both names were seen in the runs of step 1.
   * - D9
     - The spec rows put the whole load grid into CI: 90 to 170 runs, over the 60 minutes
       that CI has on 2 cores.
     - Medium
     - One run at a (load, VDDIO) point prints every figure, and the rows' load lists
       coincide. pd3cs rows are in the full corner set only. The time step is 50 to 100 ps and
       the window depends on the load. Measured times go into the time budget.
     - The load lists coincide in the specification (15, 30, 50, 100 and 200 pF). One run of
       benches/pulldown.sp prints all five pulldown figures, so CI runs 8 points a corner. Its
       time is in the time budget ("Time budget" in doc/).
   * - D10
     - Two steps of the plan were larger than a three-hour issue.
     - Low
     - Step 1 was split in two (elm_nwbias first, then elm_ls12_33) and the slice in three
       (drawn; Liberty and Verilog; spec rows, fault and datasheet).
     - The order of work ("elm-drive: architecture", section 9). There is nothing to test.
   * - Case 1
     - With A high, Y is high. When VDD then falls to 0 V, both pull-downs (QN5, QN6) turn off
       and a plain cross-coupled latch keeps Y at VDDIO, so the slice goes on driving PAD.
     - High
     - elm_ls12_33 has an active reset: a VDDIO-domain detector of VDD pulls Y low and YB high
       while VDD is below its range, from either state. The rows ls_hold and powerdown_hiz are
       written for both directions.
     - ls_hold is met on the extracted cell at every corner, and the fault ls_no_reset, which
       removes the detector and the reset, reads 3.3 V there and is caught in
       ``signoff run signoff/elm.toml``. powerdown_hiz on the slice: not yet, step 7.
   * - Case 2
     - In high-Z every pull-up gate sits at VDDIO. When another driver takes PAD above VDDIO,
       the PAD-side pMOS turns on (388 uA at VDDIO 2.8 V, 63 mA at VDDIO 0 V). This is the
       failure that the paper describes for its Figure 6.
     - High
     - The off level of every PAD-side pull-up gate follows max(VDDIO, PAD), and hiz.ipad_ua
       sweeps PAD to 3.6 V at VDDIO 2.8 V and at 0 V. R1 sets how the gates get there.
     - hiz_current_pu on the extracted cell: 0.044 uA at tt and 0.040 uA at ss in
       ``make test`` (limit 1 uA), at most 0.24 uA on the schematic at the ten corners. The
       fault pullup_gates_to_vdd puts the gate drivers on core VDD and is caught:
       in ``.ci/run`` on a clean clone it reads 37592 uA at tt. hiz_current on the slice and the slice's own entry: step 7.
   * - Case 3
     - The pull-up was sized at ss, but ss_hot (VDDIO 2.8 V, 150 C) gives 10.3 mA where the
       ioh row needs 16 mA.
     - Medium
     - elm_pu3st_x8 is sized for ioh at ss_hot, about 2 x 880 um of stacked pMOS.
     - ioh on the extracted cell in ``make test``: 96.7 mA at tt and 44.8 mA at ss; on the
       schematic 28.9 mA at ss_hot (limit 16 mA). The stack is 1760 um of top devices over
       1320 um of bottom devices, wider than the 2 x 880 um of the estimate, for the swing-limit rise.
       tests/test_ioh_hand.py compares ioh at tt with a hand calculation of the stack.
   * - Case 4
     - No figure measured the VDDIO bounce of the rising edge. With every stage on at once, the
       estimate is 0.85 V against a limit of 0.4 V.
     - Medium
     - The pull-up stages turn on in sequence, as in the paper's Figures 7 and 8. The row
       pullup_bounce (at most 0.4 V at every load) is written in the specification.
     - pullup_bounce on the extracted cell in ``make test``: at most 0.165 V at tt and ss over
       the five loads; at most 0.245 V on the schematic at the ten corners (limit 0.4 V).
       The bottom devices turn on in sequence through the delay chain (delay2, delay4), each
       gate through its rhigh ramp.
   * - Case 5
     - No corner was both fast and hot, so the leakage rows might never see their worst case.
     - Low
     - The corner ff_hot (ff, VDD 1.32 V, VDDIO 3.6 V, 125 C) is added to the full corner
       set. The decks show every leakage about 30 times under the 1 uA rows.
     - The corner is in signoff/corners-full.toml, and ``make corners`` runs it. hiz_current_pd
       is at its worst there (0.041 uA on elm_pd2dio_x8, limit 1 uA). The leakage rows of the
       slice: step 7. hiz_current_pu on the schematic is at its worst there too (0.24 uA).
   * - R1
     - The driver's own pMOS defeats the pull-up's gate tracking: with OE low and PAD above
       VDDIO the gate stays at VDDIO, and I(PAD) reaches 0.67 mA at tt and 19 to 24 mA at
       VDDIO 0 V.
     - High
     - The drivers' pMOS sources and bodies sit on a rail VPG that an nwbias-type switch holds
       at max(VDDIO, PAD). hiz is swept in 10 mV steps from VDDIO to VDDIO + 0.8 V at tt, ss
       and ff_hot on the schematic.
     - elm_pu3st_x8 puts its gate drivers on VPG (QPD, QPS; QPV while it drives). The hiz bench's
       2.8 V leg sweeps PAD from VDDIO to VDDIO + 0.8 V in 10 mV steps; a scratch deck that probes
       VPG in it read VPG at most 0.117 V below max(VDDIO, PAD) at tt, 0.038 V at ss and
       0.038 V at ff_hot on the schematic. hiz_current_pu: see case 2. The user guide of
       elm_pu3st_x8 names the runs.
   * - R2
     - Two devices cannot hold the well while PAD moves: a 1 us ramp with 1 pF on NWB leaves a
       gap of 0.375 V at tt and 0.436 V at tt_cold.
     - Medium
     - A well switch beyond the two devices is decided on the pull-up's real well. The 1 us
       row keeps its limit of 0.3 V, and a 2 ns row is printed as a stretch row.
     - The row nwell_ramp runs in ``signoff run signoff/elm.toml`` and fails (0.383 V at tt),
       so it stands in signoff/pending. The well switch and the 2 ns row: not yet, step 4.
   * - R3
     - Swing-limit mode creeps under a light load: with no DC load PAD reaches 2.89 to 3.14 V,
       above the voh_sl range, while voh_sl at 1 mA passes.
     - Medium
     - A row voh_sl_light (1 uA, 2.0 to 2.9 V) is added, and the mode holds its level.
       t_rise_sl is sized at ss on the schematic.
     - voh_sl_light (1 uA) reads 2.577 V at tt and 2.659 V at ss on the extracted cell
       in ``make test``, and at most 2.76 V on the schematic at the ten corners (ff_hot),
       held by the keeper QNK. t_rise_sl at ss: 9.13 ns on the extracted cell (limit 10 ns).
   * - R4
     - Each bounce figure watched one rail on one edge. On the fall, the pull-up's drivers
       recharge the stack's gates from on-chip VDDIO (0.53 V at ff, -40 C), which no row saw.
     - Low
     - pulldown.bounce_v and pullup.bounce_v both take the larger deviation of the two rails
       over the whole window.
     - pulldown.bounce_v and pullup.bounce_v both take the larger deviation of on-chip VSSIO and
       VDDIO over the whole window (sim/waves.py, tests/test_waves.py). pullup_bounce is met at tt
       and ss on the extracted cell in ``make test``: see case 4.
   * - R5
     - The fault nwb_tied_to_vddio proves the bench, not the cell: the tie is in the bench's
       copy, and the 0 V leg reads 3.6 V whatever the cell does.
     - Low
     - A second fault, nwbias_no_pad_switch, removes the PAD-to-NWB device from copies of the
       schematic and layout. Its 2.8 V leg reads about 0.8 V.
     - Not yet: step 4.
   * - S1
     - Pull-up and pull-down overlap on every edge, because the two shifters' edges differ by 2x.
       The crowbar lifts on-chip VSSIO by 0.61 to 0.66 V at ff on a rise.
     - Medium
     - Break before make in the VDDIO domain, proved on the slice's schematic at ss and ff
       before it is drawn.
     - Not yet: step 5. The row release on elm_pd2dio_x8 (S6) times the pull-down's part.
   * - S2
     - Measured from A, the slice cannot meet the pull-down's limits: the decode and shifter add
       0.65 ns and more.
     - Medium
     - The slice's pulldown rows take activation at DN, labelled in the top cell, and A to DN is
       its own figure.
     - Not yet: step 5. The rows of the slice stand in signoff/pending.
   * - S3
     - VPG cannot both supply the pull-up's turn-off charge and follow PAD.
     - High
     - While driving, VPG is tied to VDDIO by an enable-gated switch. The rows release_pu and
       hiz_edge watch both failures.
     - release_pu on the extracted cell in ``make test``: 0.61 ns at tt and 0.68 ns at ss
       (limit 2 ns), at most 0.91 ns on the schematic at the ten corners. hiz_edge_pu:
       0.56 uA at tt and 0.57 uA at ss on the extracted cell, at most
       0.28 uA on the schematic. QPV ties VPG to VDDIO from the moment the stage drives
       until delay6 has fallen after a release; the XG1R to XG3R pull-ups on drive_io turn the
       bottom devices off one inverter after UPB. An extraction with wire resistance read the
       release 20 % slower (1.67 ns at ss_hot); the user guide of elm_pu3st_x8 gives the runs.
   * - S4
     - A bus edge in high-Z at VDDIO 0 V turned QN2 on: node 8 starts at 0 V, so QP2 lifted node 4
       to 3.4 V, and QN9 needed over 100 ns to pull it back. The DC sweep of hiz could not see it.
     - High
     - The bench hiz_edge and its row (at most 1 uA from 20 to 200 ns after the edge). QP9 is now
       2/0.45 um (was 0.3/5) and QN9 1/0.45 um, so that node 8 follows PAD through the edge. A new
       QN10 (1/0.45 um, gate on node 8) drains the charge that the edge couples into QN1's gate
       while I3N is off. In the sizing runs, the bench on the schematic of step 3 read 3 to
       124 uA at the ten corners.
     - ``make corners``: hiz_edge is met at every corner, worst 0.082 uA at ff_hot, with at most
       0.024 pC beyond PAD's own charge. Node 4 still peaks at 0.55 to 0.64 V for about 1 ns,
       above QN2's threshold, so that part of the fix stands in signoff/pending
       (plan:design:node4_edge). tests/test_post.py and tests/test_waves.py cover the measure; a
       stand-in of known capacitance covers the charge.
   * - S5
     - No corner set the resistor corner, so R1 was typical in every run. With the kit's res_bcs,
       ff missed undershoot (0.508 V), and with res_wcs, ss_hot came within 1 % of t_fall at
       100 pF.
     - High
     - Every corner of signoff/corners-ci.toml and corners-full.toml names res (wcs at ss and
       ss_hot, bcs at ff and ff_hot, typ elsewhere), and ``elm char`` and ``elm sim`` read it
       from the same files (src/elm_drive/corners.py). The pull-down was re-sized: R1 is now
       rhigh, whose resistance falls with temperature, and I3P is 10 um wide.
     - ``make corners``: undershoot 0.465 V at ff and 0.369 V at ff_hot, t_fall 7.32 and
       10.07 ns at 50 and 100 pF at ss_hot, every row met. In the sizing runs on the RC
       extraction, R1 in rppd (0.5/16 um) with the new hold devices read 0.515 V and 10.61 ns
       with the resistor corners, both over. tests/test_corners.py holds the
       model lines of each res value.
   * - S6
     - No row timed the pull-down's release: I3N at 0.3 um in place of 4 um turned QN1 off in
       8.3 ns and passed every row.
     - Medium
     - The figure pulldown.release_ns and the row release (at most 2 ns). The fault weak_i3n
       sets I3N to 0.3 um in copies of the schematic and layout.
     - ``make corners``: release is met at every corner, worst 1.13 ns at ss_hot. The fault
       weak_i3n is caught in ``signoff run signoff/elm.toml`` (8.88 ns at ss against 1.04 ns
       for the real cell). tests/test_waves.py covers the measure, and
       tests/test_post_simulation.py compares it with QN1's gate charge over I3N's current
       (0.65 ns by hand, 0.84 ns simulated at tt).
   * - S7
     - A random mutant, QP9's gate on VSSIO, passed every row and may be equivalent.
     - Low
     - The case is written (tests/cases/review4/) and run on the schematic at tt, ss, ff and
       ss_hot.
     - No row tells it from the real cell. Node 4's lag grows by 0.05 to 0.07 ns and bounce and
       release shrink a little, every figure within its limit, so the case is not equivalent
       and stands in signoff/pending (plan:case:qp9_gate_vssio).
   * - S8
     - The characteriser and its views imported each other, and the KLayout library's
       registration imported upwards.
     - Low
     - corners.py sits below char and sim, characterised.py below the views, and the library's
       registration in pcells/library.py. char finishes every figure, and the Liberty writer
       only formats it.
     - tests/test_imports.py fails on any import cycle in src/elm_drive (and on two made-up
       packages with one). Before the corners changed, ``elm char`` at all ten corners wrote
       Liberty and Verilog byte for byte as before the change, on one extraction.

The second review's decks
-------------------------

Each case of the second review was put to the shortest ngspice run that could show whether it
holds. The runs use small hand-written decks in ``tests/cases/review2/``. The level shifter and
the pull-up stack were not built then, so each deck models them with the smallest circuit that
shows the case: a cross-coupled sg13_hv_pmos pair over sg13_hv_nmos pull-downs, or a stack of two
sg13_hv_pmos of 520 um each (52 fingers) in an n-well held by ``elm_nwbias``. Every deck says at
its top what you should see.

A deck runs from a scratch folder that holds the kit's ngspice ``.spiceinit``::

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b REPO/tests/cases/review2/DECK.sp

Every figure below is printed by that command with the deck named beside it, at the corner that
the deck sets.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Case
     - Deck, corner and figures
     - Held?
   * - 1
     - ``case1_ls_hold_a_high.sp``; tt, 25 C, VDDIO 3.3 V, VDD 1.2 V to 0 V in 1 us, then
       100 us at 0 V. ``y_before_v`` = 3.3 V, ``hold_v`` = 3.3 V (the ls_hold limit is
       0.3 V).
     - Yes
   * - 2
     - ``case2_hiz_pad_above_vddio.sp``; tt, 25 C. PAD 0 V to 2.8 V at VDDIO 2.8 V:
       ``ipad_ua_to_vddio`` = 3.0e-5 uA. PAD 0 V to 3.6 V at VDDIO 2.8 V:
       ``ipad_ua_vddio_2v8`` = 388 uA. At VDDIO 0 V: ``ipad_ua_vddio_0v`` = 63 093 uA
       (63 mA). The hiz_current limit is 1 uA.
     - Yes
   * - 3
     - ``case3_ioh_ss_hot.sp``; ss, 150 C, VDDIO 2.8 V: ``ioh_ma`` = 10.3 mA,
       ``w_needed_um`` = 806 um for each of the two stacked devices. The same deck at ss,
       125 C, VDDIO 3.0 V: ``ioh_ma_ss`` = 16.0 mA.
     - Yes
   * - 4
     - A hand calculation: L di/dt = 5 nH x 60 mA / 0.5 ns = 0.6 V on the on-chip VDDIO. The
       bounce itself was not simulated. ``case4_pullup_peak_current.sp`` only checks the
       current: ff, -40 C, VDDIO 3.6 V, PAD at 0 V, the whole 2 x 520 um stack on:
       ``ipk_ma`` = 84.7 mA, so ``bounce_v`` = 0.85 V by the same calculation with the
       0.5 ns assumed.
     - Yes (an estimate)
   * - 5
     - ``case5_leak_ff_hot.sp``; ff, 125 C, VDDIO 3.6 V, PAD 0 V to VDDIO:
       ``stack_ipad_ua`` = 0.034 uA, ``nwbias_ipad_ua`` = 0.0024 uA, ``nwbias_iddio_ua`` =
       0.016 uA. ``case5_leak_tt.sp``; tt, 25 C, VDDIO 3.3 V: 9.6e-5 uA, 4.3e-6 uA and
       9.1e-5 uA.
     - Yes

What the numbers mean:

- Cases 1 to 4 were run on stand-in circuits, not on the cells that will be built, and on
  schematics with no extraction and no package model. They show that each case is real. The
  cells' own benches will measure the figures that bind.
- Case 1 was also run for 10 ms at ff, 125 C (the same deck with the corner lines and times
  changed). Y stayed at 3.3 V.
- Case 3 sized the stack at 806 um a device before extraction. In round 3 of the plan's review,
  a rough deck gave 17.5 mA at ss_hot with 2 x 880 um, the size the plan now gives.
- Case 5: ff_hot leaks about 350 times more than tt, 25 C, and about 6 times more than ss
  (125 C, VDDIO 3.0 V: ``stack_ipad_ua`` = 0.0055 uA). ss_hot (150 C, VDDIO 2.8 V) comes
  close, with ``stack_ipad_ua`` = 0.025 uA and ``nwbias_iddio_ua`` = 0.018 uA, a little
  above ff_hot's. Both were run with ``case5_leak_ff_hot.sp`` with its corner lines changed.
  Every value is about 30 times or more under the 1 uA of the hiz_current row at these sizes.
- Not run: the level shifter's other direction (VDDIO rising while VDD is 0 V), any transient
  of the pull-up, and any mismatch samples.
