Design review
=============

The plan of elm-drive ("elm-drive: architecture") has been read for faults in three rounds, and
every case raised is listed below with its severity, its fix, and the test or run that covers it.
The cases come from these sources:

- "Design review of the plan", round 1: findings D1 to D10.
- The second review, filed against the plan as an issue: cases 1 to 5. Each case was run on a
  small ngspice deck, and the decks and their figures are kept in `The second review's decks`_
  below.
- "Design review of the plan", round 3, a reading of the amended plan (sections 3, 6, 7 and 9):
  findings R1 to R5.

Round 3 gives each finding a severity. Round 1 and the second review give none, so their
severities are rated here from what each case risks. High means that a cell could fail in use or
that a check could pass a broken cell. Medium means that a figure, a view or a budget would miss
its limit. Low means that only the bookkeeping or the schedule is at stake.

"Step N" is step N of the order of work ("elm-drive: architecture", section 9). A case that is
not covered yet names the step that will cover it. The runs named below are those that closed
step 3 (elm_pd2dio_x8, its benches and ``elm sim``).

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
     - ``signoff run signoff/elm.toml``: cut_qp2_node4 is caught by node4 (3.93 ns at ss, limit
       1 ns). cut_qp2 is not caught. The pull-down rings 0 times at 15 to 200 pF at tt and ss
       with QP2 and without it on the RC extraction, and 0 times in all 80 points of the ten
       corners on the schematic (``signoff sim ... --schematic -D corners=full``). Its entry
       stays and the miss stands in signoff/pending as elm:faults:cut_qp2. node4_ocd: step 7.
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
     - elm_ls12_33's hold is made certain by design (an active reset on loss of VDD). The rows
       powerup_hiz and powerup_supply run on elm_ocd_x8 with 30 mismatch samples at tt.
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
     - Not yet: step 4 (hiz on elm_pu3st_x8) and step 7 (hiz_current on the slice and the
       fault pullup_gates_to_vdd).
   * - Case 3
     - The pull-up was sized at ss, but ss_hot (VDDIO 2.8 V, 150 C) gives 10.3 mA where the
       ioh row needs 16 mA.
     - Medium
     - elm_pu3st_x8 is sized for ioh at ss_hot, about 2 x 880 um of stacked pMOS.
     - Not yet: step 4 (ioh on elm_pu3st_x8).
   * - Case 4
     - No figure measured the VDDIO bounce of the rising edge. With every stage on at once, the
       estimate is 0.85 V against a limit of 0.4 V.
     - Medium
     - The pull-up stages turn on in sequence, as in the paper's Figures 7 and 8. The row
       pullup_bounce (at most 0.4 V at every load) is written in the specification.
     - Not yet: step 4.
   * - Case 5
     - No corner was both fast and hot, so the leakage rows might never see their worst case.
     - Low
     - The corner ff_hot (ff, VDD 1.32 V, VDDIO 3.6 V, 125 C) is added to the full corner
       set. The decks show every leakage about 30 times under the 1 uA rows.
     - The corner is in signoff/corners-full.toml, and ``make corners`` runs it. hiz_current_pd
       is at its worst there (0.041 uA on elm_pd2dio_x8, limit 1 uA). The leakage rows of the
       pull-up and the slice: steps 4 and 7.
   * - R1
     - The driver's own pMOS defeats the pull-up's gate tracking: with OE low and PAD above
       VDDIO the gate stays at VDDIO, and I(PAD) reaches 0.67 mA at tt and 19 to 24 mA at
       VDDIO 0 V.
     - High
     - The drivers' pMOS sources and bodies sit on a rail VPG that an nwbias-type switch holds
       at max(VDDIO, PAD). hiz is swept in 10 mV steps from VDDIO to VDDIO + 0.8 V at tt, ss
       and ff_hot on the schematic.
     - Not yet: step 4.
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
     - Not yet: step 4. voh_sl_light is not in the specification yet.
   * - R4
     - Each bounce figure watched one rail on one edge. On the fall, the pull-up's drivers
       recharge the stack's gates from on-chip VDDIO (0.53 V at ff, -40 C), which no row saw.
     - Low
     - pulldown.bounce_v and pullup.bounce_v both take the larger deviation of the two rails
       over the whole window.
     - pulldown.bounce_v takes the larger deviation of on-chip VSSIO and VDDIO over the whole
       window (sim/waves.py; tests/test_waves.py picks the worse rail in both orders). The bounce
       row is met at tt and ss in ``signoff run signoff/elm.toml`` (worst 0.208 V at tt). pullup:
       step 4.
   * - R5
     - The fault nwb_tied_to_vddio proves the bench, not the cell: the tie is in the bench's
       copy, and the 0 V leg reads 3.6 V whatever the cell does.
     - Low
     - A second fault, nwbias_no_pad_switch, removes the PAD-to-NWB device from copies of the
       schematic and layout. Its 2.8 V leg reads about 0.8 V.
     - Not yet: step 4.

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
