Design review, second round
===========================

Five cases were filed against the plan after a reading of it. Each was put to the shortest
ngspice run that could show whether it holds. The runs use small hand-written decks in
``tests/cases/review2/``. The level shifter and the pull-up stack are not built yet, so each deck
models them with the smallest circuit that shows the case: a cross-coupled sg13_hv_pmos pair
over sg13_hv_nmos pull-downs, or a stack of two sg13_hv_pmos of 520 um each (52 fingers) in an
n-well held by ``elm_nwbias``. Every deck says at its top what a reader should see.

A deck runs from a scratch folder that holds the kit's ngspice ``.spiceinit``::

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b REPO/tests/cases/review2/DECK.sp

Every figure below is printed by that command with the deck named beside it, at the corner
that the deck sets.

.. list-table::
   :header-rows: 1
   :widths: 22 36 10 32

   * - Case
     - Deck, corner and figures
     - Held?
     - What the project does
   * - 1. With A high, Y is high. If VDD then falls to 0 V, both pull-downs (QN5, QN6) turn
       off and a plain cross-coupled latch keeps Y at VDDIO. The plan wants Y to settle low.
     - ``case1_ls_hold_a_high.sp``; tt, 25 C, VDDIO 3.3 V, VDD 1.2 V to 0 V in 1 us, then
       100 us at 0 V. ``y_before_v`` = 3.3 V, ``hold_v`` = 3.3 V (the ls_hold limit is
       0.3 V).
     - Yes
     - The level shifter is not built. A pending row sets its rule: Y settles low when VDD
       falls, whatever A was, so elm_ls12_33 needs an active reset on loss of VDD. The row
       ls_hold is written with both directions (A low and A high before VDD falls), and the
       row powerdown_hiz holds the slice's PAD current under 1 uA after VDD falls from either
       driven state.
   * - 2. In high-Z every pull-up gate sits at VDDIO. When another driver takes PAD above
       VDDIO, the PAD-side pMOS turns on (Vsg = PAD - VDDIO). The hiz sweep stops at VDDIO
       and never sees it. This is the failure that the paper describes for Figure 6
       ("Conventional multistage pull-up circuit using p-MOS devices in floating n-wells").
     - ``case2_hiz_pad_above_vddio.sp``; tt, 25 C. PAD 0 V to 2.8 V at VDDIO 2.8 V:
       ``ipad_ua_to_vddio`` = 3.0e-5 uA. PAD 0 V to 3.6 V at VDDIO 2.8 V:
       ``ipad_ua_vddio_2v8`` = 388 uA. At VDDIO 0 V: ``ipad_ua_vddio_0v`` = 63 093 uA
       (63 mA). The hiz_current limit is 1 uA.
     - Yes
     - The pull-up is not built. A pending row sets its rule: the off level of the pull-up
       gates follows max(VDDIO, PAD), and hiz.ipad_ua sweeps PAD to 3.6 V at VDDIO 2.8 V and
       at 0 V.
   * - 3. The plan sized the pull-up at ss, VDDIO 3.0 V, but the ioh row (16 mA at 2.4 V)
       binds at every corner, and ss_hot has VDDIO 2.8 V at 150 C.
     - ``case3_ioh_ss_hot.sp``; ss, 150 C, VDDIO 2.8 V: ``ioh_ma`` = 10.3 mA,
       ``w_needed_um`` = 806 um for each of the two stacked devices. The same deck at ss,
       125 C, VDDIO 3.0 V: ``ioh_ma_ss`` = 16.0 mA.
     - Yes
     - The pull-up is not built. A pending row sets its rule: elm_pu3st_x8 is sized for ioh
       at ss_hot, about 2 x 810 um before extraction, not 2 x 520 um.
   * - 4. No figure measures the VDDIO bounce of the rising edge. With all stages on at once,
       L di/dt = 5 nH x 60 mA / 0.5 ns = 0.6 V on the on-chip VDDIO. The paper turns its
       pull-up stages on in sequence to reduce this ("Low-noise pull-up circuitry").
     - A hand calculation; the bounce itself was not simulated. ``case4_pullup_peak_current.sp``
       only checks the current: ff, -40 C, VDDIO 3.6 V, PAD at 0 V, the whole 2 x 520 um
       stack on: ``ipk_ma`` = 84.7 mA, so ``bounce_v`` = 0.85 V by the same calculation
       with the 0.5 ns assumed.
     - Yes (an estimate)
     - The pull-up is not built. The row pullup_bounce (pullup.bounce_v, the on-chip VDDIO
       deviation during the rise, at most 0.4 V at all loads) is written into the
       specification and stands pending until elm_pu3st_x8 and its bench exist.
   * - 5. No corner is both fast and hot, so the leakage rows (high-Z, power-up, hold) may
       never see their worst case.
     - ``case5_leak_ff_hot.sp``; ff, 125 C, VDDIO 3.6 V, PAD 0 V to VDDIO:
       ``stack_ipad_ua`` = 0.034 uA, ``nwbias_ipad_ua`` = 0.0024 uA, ``nwbias_iddio_ua`` =
       0.016 uA. ``case5_leak_tt.sp``; tt, 25 C, VDDIO 3.3 V: 9.6e-5 uA, 4.3e-6 uA and
       9.1e-5 uA.
     - Yes
     - Corner ff_hot (ff, VDD 1.32 V, VDDIO 3.6 V, 125 C) is added to the full corner set.

What the numbers mean
---------------------

- Cases 1 to 4 were run on stand-in circuits, not on the cells that will be built, and on
  schematics with no extraction and no package model. They show that each case is real; the
  cells' own benches will measure the figures that bind.
- Case 1 was also run for 10 ms at ff, 125 C (the same deck with the corner lines and times
  changed): Y stayed at 3.3 V.
- Case 5: ff_hot leaks about 350 times more than tt, 25 C, and about 6 times more than ss
  (125 C, VDDIO 3.0 V: ``stack_ipad_ua`` = 0.0055 uA). ss_hot (150 C, VDDIO 2.8 V) comes
  close: ``stack_ipad_ua`` = 0.025 uA, and ``nwbias_iddio_ua`` = 0.018 uA, a little above
  ff_hot's. Both were run with ``case5_leak_ff_hot.sp`` with its corner lines changed. Every
  value is about 30 times or more under the 1 uA of the hiz_current row at these sizes.
- Not run: the level shifter's other direction (VDDIO rising while VDD is 0 V), any transient
  of the pull-up, and any mismatch samples.
