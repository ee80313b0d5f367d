Design review
=============

The plan was reviewed once before any design work. The reviewers had the customer's
requirements, the plan, the locked specification and the reference notes, and nothing else.
Each finding below has a failing case that was worked through by hand, its severity, the
change made to the plan, and the test or run that now covers it. Where the covering part is
not built yet, the issue that will build it is named and the row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An input pair drawn as one ABBA row cannot be mirrored onto itself: a vertical mirror
       maps A onto A. The outer drains of A carry about 1.1 fF more junction and 0.13 to
       0.4 fF more strap than the inner drain of B, against an allowance of 0.07 to 0.23 fF
       for 1 mV, so every extracted ramp would read 2 to 16 mV.
     - high
     - Cross-quad of source-drain-source units (A B over B A) with row-end dummies, and the
       whole block mirrored about the axis through the pair.
     - The layout in ``layout/sense_latch.py`` (DRC and LVS clean in ``signoff run``). The
       capacitance table, the extracted ramp and the stub fault come with issue 5.
   * - R2
     - The CI budget undercounted the noise bench (657 or more decisions for a 5 % probit
       error, 275 s or more a corner) and the slice ramp, for 110 to 130 CPU minutes against
       60 minutes on two cores.
     - high
     - The noise bench aims at a 10 % error near plus and minus 1.57 sigma, the slice uses a
       coarse ramp and a fine ramp around each tap, and the budget is rebuilt from a
       measured clock-cycle rate.
     - Issue 3 measures the rate and rebuilds the budget table here.
   * - R3
     - Seven latches kick ``outp`` down by 60 to 126 mV at the clock edge while each tap
       moves about 6 mV, so every threshold shifts by two to four steps.
     - high
     - A floating ladder on ``outn`` with taps decoupled to ``outn`` and a matched current
       into ``outp``, so the kick is common mode at every latch.
     - The slice threshold row and its kickback case (slice work, not yet built).
   * - R4
     - Offset and noise budgets were set at ``ss_cold`` although ``(gm/ID) VT`` falls from
       4.8 to 1.9 towards ``ff_hot``, and the offset model lacked the current-factor and dL
       terms, so 3.5 mV modelled is about 4.0 mV in the kit.
     - medium
     - Every budget is evaluated at all seven corners, the tail is sized at ``ff_hot``, and
       the offset model takes every term of the kit's mismatch library.
     - The sizer and the prediction table of the latch datasheet (issue 5 and later).
   * - R5
     - The capacitance table asked for ``s1_ap``, ``s3_q`` and ``s2_ap``, which are the
       nets ``inp``, ``q`` and ``s1_xp`` of the flat block, so a correct build would stop
       with a missing pair.
     - medium
     - The design point keeps a map from each reference name to its net
       (``[names]`` in ``designs/sense_latch.toml``), and every net is labelled once.
     - The map and the labels exist now. ``lynx captable`` and its tests come with issue 5.
   * - R6
     - A CI that only looks for FAIL passes SIGNOFF ERROR (exit 2), a crash with no verdict,
       and SIGNOFF PARTIAL.
     - medium
     - CI runs every configuration, prints the pending list, and fails on a non-zero exit or
       a last line other than SIGNOFF PASS or SIGNOFF OPEN.
     - ``tests/test_verdict.py``, including a real ``signoff run`` on a configuration with an
       unknown key.
   * - R7
     - Seven taps centred on 0.9 V put tap 4 on the idle level, so pixels toggle between
       Gray 010 and 110 with no input.
     - medium
     - All thresholds sit 1 to 7 steps above ``outn``, on the pulse side, so the idle code
       is 0.
     - The zero-input slice case (slice work, not yet built).
   * - R8
     - A closed-loop gain of 4 (12 dB) cannot hold, because the loop gain is bounded by
       ``gm Rin`` of 8 to 19, which gives 11.0 to 11.6 dB.
     - medium
     - Rf/Rin is chosen from the predicted loop gain at every corner, aiming at 13.5 dB at
       the worst one.
     - The preamp gain and prediction rows (preamp work, not yet built).
