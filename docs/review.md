# The project's design-review table

Each finding of the first design review of the plan (D1 to D10), with the test or run that covers it
today, or "not yet" and the step of the plan (section 9) that will. The second review's five cases
are in doc/design_review.rst.

| # | finding | covered by | state |
|---|---|---|---|
| D1 | CI never extracted or characterised | `make test` runs, in order: `elm build`, `signoff extract` (elm and devices), pytest, `signoff run` whole; `.ci/run` calls it | extraction covered; `elm char` not yet (step 2, the first characteriser) |
| D2 | the nwell row could not fail | benches/nwbias.sp sweeps PAD 0 to 3.6 V at VDDIO 2.8 V and at 0 V; the fault nwb_tied_to_vddio (tests/faults/nwb_tied_to_vddio.patch) ties NWB to VDDIO in a copy, and signoff's faults check requires spec:nwell to fail there | covered in CI: faults PASS in `signoff run signoff/elm.toml` |
| D3 | swing-limit mode broke logic and arcs | rows voh_sl and t_rise_sl (and their _ocd rows) are written in signoff/elm.limits.toml and stand pending | not yet: SL held at 0 for logic and arcs comes with elm_pu3st_x8 (step 4) and the slice's Liberty (step 6) |
| D4 | cut_qp2 may not fail ring_count | rows node4 and node4_ocd are written and pending; the faults cut_qp2 and cut_qp2_node4 stand in signoff/pending | not yet: step 3 (elm_pd2dio_x8 with its bench and both faults) |
| D5 | heights that can be negative fail a lone max | nwbias.deficit_v and nwbias_ramp.deficit_v are clamped at 0 in their decks | covered for the figures built; overshoot, undershoot and ls.hold_v come with steps 2 to 4 |
| D6 | VDDIO-first power-up left the shifters undefined | rows ls_hold, powerup_hiz, powerup_supply (30 samples at tt) and powerdown_hiz are written and pending | not yet: step 2 (elm_ls12_33's hold) and step 7 (the slice's power-up rows) |
| D7 | no corner reached the level shifter's hardest flip | corner ls_worst (sf, VDD 1.08 V, VDDIO 3.6 V, -40 C) in signoff/corners-full.toml | corner written; `make corners` ran on elm_nwbias only (nwell met at all ten corners) |
| D8 | a miss only at extended corners could not stand in pending | signoff/elm.toml is named elm-$corners with [vars] corners = "ci"; `make corners` passes -D corners=full and reports as elm-full | covered: both names seen in the runs of this issue |
| D9 | the spec rows put the whole load grid into CI | every load row lists the same five loads (15, 30, 50, 100 and 200 pF); the t_fall rows take one load each, at the corner's VDDIO and at 2.8 V | not yet: the pulldown bench that prints every figure of a point in one run, and its time in docs/budget.md, come with step 3 |
| D10 | two plan steps were larger than a three-hour issue | the plan's section 9; this issue is step 1 | covered by the plan |

The figures above were made by `signoff run signoff/elm.toml` (tt and ss) and `make corners` (ten
corners) on the drawn and extracted elm_nwbias, in the session that closed issue 2.
