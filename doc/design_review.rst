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
     - The layout in ``layout/sense_latch.py`` (DRC and LVS clean in ``signoff run``), the
       ``systematic_offset`` row on the extracted netlist at seven corners, ``make captable``
       in CI, and the planted faults ``stub_s1_bn`` (a 10 um Metal1 stub on ``s1_bn``) and
       ``input_size``, which that row must catch.
   * - R2
     - The CI budget undercounted the noise bench (657 or more decisions for a 5 % probit
       error, 275 s or more a corner) and the slice ramp, for 110 to 130 CPU minutes against
       60 minutes on two cores.
     - high
     - The noise bench aims at a 10 % error with levels near plus and minus 1.1 predicted
       sigma (1.57 leaves a level with no ones too often where the prediction is high), the slice uses a
       coarse ramp and a fine ramp around each tap, and the budget is rebuilt from a
       measured clock-cycle rate.
     - The measured rates and the rebuilt budget in the CI time budget section below.
       The noise and Monte Carlo methods change as that section says when they are built.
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
     - ``make captable`` on every extracted build in CI, which looks every name up through
       the map and prints both, and ``tests/test_captable.py`` (a pair missing from the
       netlist, a garbled line and a net with no mirror each fail).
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

Review of the sized sense latch
-------------------------------

The plan's review of the sizer's change lists R9 to R12. R11 (the preamp's base level sets the
floor of the latch's common mode) and R12 (a search drawn to the weak tails that failed at
``ff_hot``) are covered here. ``lynx size latch`` takes the common mode as a variable from
0.87 V to 0.9 V, and it holds every point to the ``ck2`` rule and a reset rule at all seven
corners and simulates the point it takes with the ``delay`` bench at ``ff_hot`` and ``ss_hot``
(the sizing document, Search, and ``tests/test_latch_size.py``, where a point the models prefer
to the first cut is refused by its delay runs). R9 (slice time) and R10 (ladder headroom) belong
to the slice work and stay open with it.

The structure the sizer chose (symmetric SR latch, one current-limited stage 1 tail, nmos
stage 2 on ``ck2``, common mode near 0.88 V) was then given to one reviewer with the customer's
requirements, a page describing the change, and the locked limits, and nothing else. The
reviewer ran small ngspice decks of its own, one core, and reasoned the rest.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The page sends to layout a point that its own models say misses delay (631 ps at
       ``ss_cold``), energy (300 fJ), area (337 um2) and, with margins, offset (7.8 mV), after a
       single search. A true sigma of exactly 5 mV reads above 5 mV in about 45 % of 40-sample
       estimates.
     - high
     - The point stays a candidate. It is confirmed on the schematic, the models are corrected
       from each confirmation, and the search runs again, three times in all, before any row is
       called out of reach. The rows stay pending with the best figures.
     - Attempts 1 to 5 in the sizing document, ``reports/sense_latch_candidate.md`` and the
       ``sense_latch:`` and ``sizing:latch`` rows of ``signoff/pending``.
   * - R19
     - The ``ck2`` rule is evaluated at the seven corners of the specification, but the
       reviewer's stage 1 deck built up 17 % less at ``mos_sf`` and 125 C (6.9 mV at ``ck2``)
       than at ``ff_hot`` (8.2 mV), because the inverter chain to ``ck2`` does not track the
       nmos integration.
     - medium
     - Not fixed. The device tables hold ``tt``, ``ss`` and ``ff`` only, so the sizer cannot
       evaluate the rule at the crossings.
     - The crossing runs, ``latch:crossings`` in ``signoff/pending``, which now names the
       ``ck2`` rule at ``mos_sf`` and ``mos_fs``. At ``ff_hot`` itself the stage order runs of
       attempt 5 (the sizing document, section Attempts) found stage 2 ending opposite to
       stage 1 in 15 and 9 of 40 samples at 0.1 mV, so the rule at 5 mV is too weak there too.
   * - R20
     - Through an assumed 2 kOhm and 30 fF source, the 17.5 um input pair moved the input
       common mode from 0.883 V to 0.714 V during evaluation and to 1.135 V at reset, against
       13 mV above the preamp's floor; seven latches share one preamp output.
     - medium
     - The latch's input capacitance and kickback charge at every corner go to the preamp's
       part of the plan (the sense latch document, Preamp interface), and the preamp and the
       ladder are sized for them.
     - The slice bench with the preamp and seven latches (``slice:spec`` in
       ``signoff/pending``).
   * - R21
     - Both stage 2 outputs fall together before they separate, so both pull-ups of the
       symmetric SR latch conduct for a moment and a decision of the same sign as the last can
       lift the output that is low. The candidate of attempt 2 lifted ``q`` to 0.146 V (12 % of
       VDD) at ``ff_hot`` during its second low decision in the ``delay`` bench, and to 0.031 V
       and 0.029 V at ``ss_cold`` and ``tt`` (that bench's decks rerun with ``q`` written out,
       2026-12-23).
     - medium
     - Not fixed. The glitch stays below the threshold of the gates that follow, but it is
       past the reviewer's 10 % bound at ``ff_hot``. Gating the pull-ups or going back to the
       NAND latch costs about 80 ps at ``ss_hot`` on the first cut's sizes.
     - A listed miss. No row measures it; the slice's encoder bench will see any bit that
       flips.
   * - R22
     - The ``ck2`` delay comes from two inverters at the kit's minimum width of 0.15 um, whose
       VT sigma is tens of millivolts, and any wiring on their nets after extraction lengthens
       ``ck2`` and the delay row.
     - low
     - The clock devices carry their mismatch in every ``offset_mc`` sample, so the spread of
       ``ck2`` is inside the offset sigma and the stage order count. Extraction is the next
       step's.
     - The 40-sample ``offset_mc`` and ``stage_order`` runs of each candidate, and the
       extracted sign-off of the laid-out point.
   * - R23
     - The page gave the input pair as two 8.7 um units a side in six fingers, which is
       17.4 um and cannot be shared among the four units of a cross-quad.
     - low
     - Each unit is 8.73 um in six fingers of 1.455 um, two units a side, 17.46 um in all.
       The page was wrong, not the design point.
     - LVS of the laid-out point, which compares every device's width and finger count.

Review of attempt 6, the front and the CI budget
------------------------------------------------

The plan's review of the dense floor plan, the front and the rebuilt CI budget lists R24 to R28.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The two-core run of attempt 5's point used 139 CPU minutes in 76 minutes, 91 % of two
       cores, so a budget of 120 CPU minutes overruns 60 minutes, and a ``ci:time`` row closed
       with the latch alone would fail once the preamp and the slice come.
     - high
     - The budget is 109 CPU minutes, 66 of them the latch's.
     - ``ci:time`` in ``signoff/pending``, with the measured time (section below).
   * - R25
     - The noise bench took 37 CPU minutes against a line of 20, and a 40 ps step reads sigma
       19 % low.
     - medium
     - The noise line is 27 CPU minutes with the 10 ps step.
     - ``ci:time``; not yet met.
   * - R26
     - A dense floor plan takes away the wiring on the integrating nodes that held attempt 5's
       random offset at 4.71 mV (5.68 mV with none of it, ``ff_hot``).
     - high
     - The offset was rerun on attempt 5's extracted netlist with its wiring scaled to the dense
       estimate (4.97 mV), and the sizer chooses a mirrored nmos capacitor on each ``b`` node,
       counted in area and energy.
     - The Sizing document, sections Capacitors and Attempts, and the ``random_offset`` row of
       attempt 6's sign-off.
   * - R27
     - A clock inverter in a stage 1 row would couple unmatched charge into the integrating
       nodes, where 0.027 fF is all the systematic offset row leaves.
     - medium
     - The clock buffer shares the top band with the SR latch, behind stage 2 and a tap strip,
       and ``ck1`` comes down the axis.
     - The ``systematic_offset`` row of attempt 6's sign-off and ``make captable``.
   * - R28
     - A front drawn at ``ss_hot`` sits up to 50 ps under the row where ``ss_cold`` is slower.
     - medium
     - The front takes the worst of the seven corners.
     - The front issue, not yet built (``sizing:latch``).
   * - R29
     - A pytest case gated CI on the centre of the noise bench's moved levels, a draw of
       ``trnoise``, and failed one fresh-clone CI of 2026-12-25.
     - medium
     - The gate reads the run before from its log; the 0.2 mV bound stays as a listed miss.
     - The noise bench's pytest cases, run by CI.

CI time budget
--------------

CI must end within 60 minutes on a two-core machine, which is 120 CPU minutes. The budget
below is rebuilt from the cycle rate of the extracted latch at ``tt``, measured on
2026-12-22 by ``lynx rate --netlist build/extracted/sense_latch.spice --cycles 20
--noise-step 10p`` and again with ``--noise-step 40p``, each pinned to one core by
``taskset`` while other runs used the other cores. Each figure is the CPU time of ngspice
with a print step of 10 ps, split into a cost per clock cycle and a cost to start a run from
runs of 1 and 20 cycles. The rows without a source are from the 10 ps run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source on ``inp``
     - CPU s per cycle
     - CPU s per simulated ns
     - CPU s to start a run
   * - none
     - 0.69
     - 0.34
     - 0.45
   * - ``trnoise`` with a 10 ps step
     - 2.88
     - 1.44
     - 0.36
   * - ``trnoise`` with a 40 ps step
     - 1.18
     - 0.59
     - 0.34

A 10 ps print step gave the same delay as a 1 ps step within 0.3 ps at ``tt`` and ran 6.6
times faster, so every bench uses 10 ps. The plan assumed 0.2 s per simulated ns with the
10 ps ``trnoise`` source, and the measured rate is seven times that.

.. list-table::
   :header-rows: 1
   :widths: 18 34 12 12 24

   * - Step
     - Work
     - Plan (CPU min)
     - Measured rate (CPU min)
     - Fits
   * - ``offset_ramp``
     - 7 runs of 70 cycles, and 7 on the schematic
     - 7
     - 6.9
     - yes
   * - ``offset_mc``
     - 280 runs of 4 to 6 secant steps, 2 decisions each (run S)
     - 28
     - 15
     - yes
   * - offset comparison
     - 5 ramp and 5 ``offset_mc`` runs at ``tt``
     - none
     - 4.8, with the bisection
     - yes
   * - ``noise``
     - 7 runs of 208 cycles of 2.5 ns with a 10 ps source, and the offset first (run N)
     - 12
     - 37
     - see below
   * - ``delay``, ``energy``
     - 7 runs of 4.25 cycles and 7 of 22
     - 2
     - 2.2
     - yes
   * - faults
     - 14 ramp runs of 70 cycles, two builds, one LVS
     - 16
     - 11.4
     - yes

Runs S and N are named in the sense latch document. Both ran on a machine with no other
load, while the older figures were taken with other runs on the other cores, so the two
sets differ by up to 1.6 times for the same work. In run S the plain bisection took 7.1 CPU s
a run, against 11.4 in run M.

- ``offset_mc`` now starts from a secant estimate of the trip point, read from ``s1_xp``
  minus ``s1_xn`` before regeneration, and closes the bracket with a step on each side of
  it. In run S it takes 4.7 steps a sample on average at ``tt``, against 11, and 3.2 CPU s
  a run.
- ``noise`` keeps the 10 ps step. The plan's 40 ps step assumed an integration of 150 ps to
  250 ps, but this cut integrates for 32 ps to 61 ps in run N, and for a 44 ps window a
  40 ps step reads sigma about 19 % below a 10 ps one (the noise section of the sense latch
  document gives the calculation). The static check of 2026-12-23 also shows that a 40 ps
  step needs half the RMS amplitude of a 10 ps one for the same density, not twice. The noise
  bench's clock is high for 1.45 ns of 2.5 ns so that every decision has resolved, and it
  takes 103 decisions a level, so the row costs three times its plan.

With the tables (2.2, from a build on two cores in the Sizing document), pytest and the
layout checks (2), the rebuilt total of the sense latch is about 81 CPU minutes. With the
preamp (5) and the slice (20) as planned it is about 106 CPU minutes, or 53 minutes on two
cores, which leaves about 7 minutes. The noise bench is now the largest line, and the slice's
zero-input case with the noise source must be costed from its rate before it is built.

The whole CI run after the noise bench and the secant search, ``.ci/run`` on a fresh clone
of commit 288163c (an earlier machine's commit that never landed; the same sources landed in
1a61120) under ``taskset -c 0,1`` with an empty HOME on 2026-12-23, started at
03:12, took 38 min 33 s of wall time and passed. The sign-off's ``spec`` group took 1945 s
of it. It held the tables, pytest, the layout with both LVS runs, the ``delay``, ``energy``,
``offset_ramp`` and ``noise`` benches at seven corners, ``offset_mc`` on 40 samples at seven
corners, three planted faults, the energy and noise checks, the capacitance table, the
schematic ramp and the offset comparison. Short pytest runs used the machine's other six
cores at times.

The latch models and their tests raised pytest from 79 s in the fresh-clone CI of commit
1a61120 (8 cores, 2026-12-23) to 111 s on the same machine, and the noise bench now runs its
decisions again only where a level gives no ones or no zeros, which the extracted first cut
has not needed in any run so far.

The sizer now runs in CI, with its acceptance runs, so that the committed candidate is rebuilt
from the tables of the same run. In the fresh-clone CI of commit ed1c9f1 (8 cores, 2026-12-23,
24 min 6 s in all) it took 245 s of wall time and 11.7 CPU minutes, most of it in the longer
search of the two best structures, which use one core each; on two cores that is about six
minutes more than before.

The sized design point makes the sign-off slower. Its ``signoff run`` of 2026-12-23, 20:35 to
20:52 on 8 cores, took 17 min of wall time and 111 CPU minutes, against about 13 min for the first
cut's run at 18:47 the same day, so the sign-off alone is close to the whole budget of 120 CPU
minutes. The fresh-clone CI of commit e6eb154 (8 cores, 2026-12-23 22:14) took 24 min 12 s of
wall time and 131 CPU minutes.

``.ci/run`` on a fresh clone of commit 4daa6a8, which holds attempt 4's point, under ``taskset -c
0,1`` with an empty HOME on 2026-12-24 from 00:37, passed with ``SIGNOFF OPEN`` after 101 min 59 s
of wall time and 187 CPU minutes. The sign-off's ``spec`` group took 4617 s of it and the faults
419 s. The other six cores ran the sign-off, the 200-sample Monte Carlo and the schematic runs of
attempt 5 all the while, so memory and cache were shared, and an idle two-core machine would be
somewhat faster. The same run on a fresh clone of commit 7675e13, which holds attempt 5's point,
started at 03:26 on an otherwise idle machine and passed with ``SIGNOFF OPEN`` after 76 min 2 s
of wall time and 139 CPU minutes, with 3309 s in ``spec`` and 301 s in the faults. That is 16
minutes over the budget of 60 minutes. Meeting it needs less sense latch work in CI, most of
which is the noise bench and the 40-sample Monte Carlo at seven corners. No cut is made yet.

On a fresh clone of commit 6934f27, which holds attempt 6's point, the same run under ``taskset
-c 0,1`` with an empty HOME started at 03:37 on 2026-12-25 and passed with ``SIGNOFF OPEN`` after
93 min 4 s of wall time and 154 CPU minutes, with 4070 s in ``spec`` and 353 s in the faults.
Another fresh-clone CI ran on the other six cores for its first 57 minutes. The file times of
that run's sign-off folder put ``noise`` from 04:09 to 04:59 and ``offset_mc`` from 03:51 to
04:07, so the noise bench is still the largest step. The run is 33 minutes over the budget of
60 minutes, and no cut is made yet.

The run before it, on 2026-12-22 at 18:53 without the noise bench and with the plain
bisection, took 41 min 51 s while the other six cores ran ``make mc``. The run before the
offset benches took 2 min 45 s.
