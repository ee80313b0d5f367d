Sense latch
===========

The sense latch compares ``inp`` with ``inn`` on every rising edge of ``ck`` and holds the
decision on ``q`` and ``qb`` for the rest of the cycle. It has three stages, named as in
"Samplers, senselatch". Stage 1 is a StrongARM with an nmos input pair, a clocked nmos tail,
cross-coupled nmos and pmos pairs, and pmos precharge devices on ``s1_bp``, ``s1_bn``,
``s1_xp`` and ``s1_xn``. Stage 2 is a smaller StrongARM driven by ``s1_xp`` and ``s1_xn``.
Stage 3 is a NAND SR latch that keeps the decision while both StrongARM stages precharge
during the low half of the clock.

The block buffers its own clock. ``ck`` drives ``ck_b`` and then ``ck1`` for stage 1, and
two inverters later ``ck1`` gives ``ck2`` for stage 2. The second pair of inverters is
deliberately weak (``ck1b_n`` and ``ck2_p``), so that stage 2 fires only after stage 1 has
built up its output. This is the fix of "Samplers, Testing, sim9" for a stage 2 that could
otherwise decide before stage 1.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - ``ck``
     - input
     - Sampling clock. The latch evaluates while it is high.
   * - ``inp``, ``inn``
     - input
     - Differential input around a common mode of 0.9 V.
   * - ``q``, ``qb``
     - output
     - Latched decision. ``q`` is high when ``inp`` is above ``inn``.
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground.

The schematic view ``cells/sense_latch.spice`` is one flat subcircuit. Its internal nets keep
the names of "Samplers, Testing" (``s1_bp``, ``s1_xn``, ``s2_bp``, ``s3_nq`` and so on), and the
``[names]`` table of ``designs/sense_latch.toml`` maps every name of the reference document to
the net of the block, for example ``s2_ap`` to ``s1_xp`` and ``s3_qbar`` to ``qb``.

First design point
------------------

The sizes in ``designs/sense_latch.toml`` are a first cut. They were chosen from the
first-order offset, delay and energy equations of the plan before the device tables and the
sizer exist, and they will be replaced by the sizer's. Widths are totals over the fingers.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 10 20

   * - Devices
     - W (um)
     - L (um)
     - Fingers
     - Count
   * - Input pair units ``s1_in_{p,n}_{a,b}``
     - 3
     - 0.5
     - 2
     - 4
   * - Input pair dummies ``s1_dummy_1`` to ``_4``
     - 1.5
     - 0.5
     - 1
     - 4
   * - Stage 1 tail
     - 4
     - 0.13
     - 4
     - 1
   * - Stage 1 latch nmos and pmos
     - 2
     - 0.2
     - 2
     - 4
   * - Stage 1 precharge
     - 1
     - 0.13
     - 1
     - 4
   * - Stage 2 tail and input pair
     - 2
     - 0.13
     - 2
     - 3
   * - Stage 2 latch nmos and pmos
     - 1
     - 0.13
     - 2
     - 4
   * - Stage 2 precharge
     - 0.5
     - 0.13
     - 1
     - 4
   * - SR latch nmos / pmos
     - 1 / 2
     - 0.13
     - 1
     - 8
   * - Clock inverters ``ckb``, ``ck1``, ``ck1b``, ``ck2`` (nmos / pmos)
     - 1 / 2, 2 / 4, 0.5 / 2, 1 / 0.5
     - 0.13
     - 1, 2, 1, 1
     - 8

With the kit's AVT of 3.9 mV um, each side of the input pair (6 um by 0.5 um) gives about
2.3 mV of VT spread, so the pair alone accounts for about 3.2 mV of the 3.5 mV random
offset target. The length was kept at 0.5 um for delay. This is the main trade the sizer
has to revisit.

Layout
------

``layout/sense_latch.py`` places the kit's PCells from the same design point and writes
``build/gds/sense_latch.gds`` (``make gds``). The block is mirrored about the vertical axis
through the input pair. Every device of the p half has its twin on the n half, and every
wire on one side has its mirror on the other. The input pair is a cross-quad of
source-drain-source units, ``s1_in_p_a`` and ``s1_in_n_a`` over ``s1_in_n_b`` and
``s1_in_p_b``, with dummies at both row ends. The rows, from the bottom, are a substrate tie,
the stage 1 tail, the two rows of the cross-quad, the stage 1 latch nmos, the stage 1 pmos,
a well tie, the stage 2 pmos and nmos, a substrate tie, the SR latch with the clock buffer
in its nmos and pmos rows, and a well tie. Metal2 runs across and Metal3 up.

Where a p net and its n twin must cross the axis, they cannot be mirror images of each
other, so the layout keeps their surroundings alike instead.

- ``ck1`` runs between the two cross-coupling tracks of the stage 1 latch, at the same
  distance from ``s1_xp`` and ``s1_xn``.
- In each row of the cross-quad, one drain track lies next to the shared tail bar and the
  other next to a gate bar. ``s1_bp`` has the tail-side track in the lower row and
  ``s1_bn`` in the upper row.
- The inputs cross over the stage 1 tail, away from the drain tracks, and rise to the
  lower gates on Metal3.
- In the stage 2 channel, ``s1_xp`` and ``s1_xn`` take the middle track between the
  ``s2_xp`` and ``s2_xn`` crossings.

Before these changes the extracted block carried 0.28 fF more from ``ck1`` onto ``s1_xn`` than
onto ``s1_xp``, and its offset was near -17 mV, so the ``delay`` bench could not resolve 5 mV.
In the extracted netlist of run A, the coupling of ``s1_bp`` or ``s1_xp`` to any other net
differs from its twin's by at most 0.03 fF. The inputs still couple unequally to ``s1_tail``
(0.68 fF from ``inn``, 0.48 fF from ``inp``), which matters for kickback into a real source
but not for the benches, whose inputs are ideal sources. A stepped-ramp deck kept outside the
project, run on that netlist at 0.5 mV a clock, put the offset between -2 mV and -1.5 mV at
``tt`` and ``ff_hot`` and between -1.5 mV and -1 mV at ``ss_cold``, against between -0.5 mV
and 0 mV for the schematic at ``tt``. The offset benches and the capacitance table that will
measure this in sign-off are not built yet.

Results
-------

Run A is ``signoff run signoff/sense_latch.toml`` of 2026-12-22 (signoff 1.6c), which
simulates the benches on the extracted RC netlist. Run B is ``signoff sim
signoff/sense_latch.toml delay --schematic`` and the same for ``energy``, on the same day.
Run P is ``lynx predict`` on the extracted netlist of run A (``make reports``), which
evaluates the plan's first-order equations from one operating-point deck per corner and
the node capacitances. Its tables are in ``reports/sense_latch_predictions.md``.

The delay is clock at half supply to ``q`` at half supply with 5 mV of overdrive, after a
decision of the other sign. ``q`` falling is the slower edge, because the NAND SR latch must
first raise ``qb``. The benches print every 10 ps, which gave the same delay as 1 ps within
0.3 ps at ``tt``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Rise, A (ps)
     - Fall, A (ps)
     - Rise, P (ps)
     - Fall, P (ps)
     - Rise, B (ps)
     - Fall, B (ps)
   * - ``tt``
     - 499.6
     - 635.6
     - 405.4
     - 478.3
     - 428.6
     - 529.6
   * - ``tt_cold``
     - 486.1
     - 617.7
     - 391.4
     - 461.9
     - 422.7
     - 523.1
   * - ``tt_hot``
     - 525.8
     - 670.8
     - 436.8
     - 516.6
     - 441.4
     - 548.5
   * - ``ss_cold``
     - 592.6
     - 752.8
     - 515.1
     - 603.4
     - 518.2
     - 638.2
   * - ``ss_hot``
     - 641.5
     - 819.9
     - 544.3
     - 644.9
     - 538.0
     - 667.3
   * - ``ff_cold``
     - 398.6
     - 506.5
     - 302.2
     - 359.1
     - 346.1
     - 428.6
   * - ``ff_hot``
     - 433.5
     - 555.2
     - 355.1
     - 420.9
     - 367.7
     - 458.3

The specification allows 500 ps for the worse edge, so the first cut misses the ``delay``
row at every corner after extraction, by up to 320 ps at ``ss_hot``. Extraction adds 15 % to
23 % to the schematic's figures. The prediction is low by a factor of 1.15 to 1.41 on the
extracted netlist, and it orders the corners as the benches do. It has neither the second
stage's regeneration nor the slower edges of a partly switched driver, so it is a floor
rather than an estimate. Note that it puts the integration gain at ``ff_hot`` below 1
(0.93), so the regeneration term carries most of the decision there.

The energy is the charge drawn from ``vdd`` over 20 whole clock periods with the input
alternating in sign, times 1.2 V, divided by 20. It includes the bench's 10 fF on ``q`` and
``qb``. The prediction is C VDD squared over the switching nodes of the design point's
``[energy]`` table, with zero-bias device capacitance, so it is the same at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Energy, A (fJ)
     - Energy, P (fJ)
     - Energy, B (fJ)
   * - ``tt``
     - 281.8
     - 269.2
     - 234.8
   * - ``tt_cold``
     - 276.3
     - 269.2
     - 229.9
   * - ``tt_hot``
     - 294.4
     - 269.2
     - 245.9
   * - ``ss_cold``
     - 266.9
     - 269.2
     - 218.8
   * - ``ss_hot``
     - 282.5
     - 269.2
     - 232.8
   * - ``ff_cold``
     - 286.1
     - 269.2
     - 242.5
   * - ``ff_hot``
     - 307.7
     - 269.2
     - 261.9

The specification allows 250 fJ, so the first cut misses the ``energy`` row at every corner
after extraction, by up to 58 fJ at ``ff_hot``. The outputs of the first two clock inverters
take about a third of the predicted energy (``ck_b`` 30 fJ and ``ck1`` 58 fJ in
``reports/energy_check.md``), which points the sizer at those inverters. Both rows stay in ``signoff/pending`` with
these figures until the sizer's design point meets them.

The energy check of ``make energy-check`` compares the prediction with run A's figure at
``tt`` on every CI run. It passes when the bench lies between 0.7 and 1.4 times the hand
sum, so a count of half-periods or a lost factor of ``vdd`` fails. In run A the ratio is
1.05.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - Result
     - Limit
     - Run
   * - Bounding box
     - 285.87 um2
     - 300 um2
     - A
   * - DRC (the kit's rules, without density and antenna)
     - clean
     - none
     - A
   * - LVS against ``cells/sense_latch.spice`` (Magic and netgen)
     - match
     - none
     - A
   * - LVS with the kit's KLayout deck (``make klayout-lvs``)
     - match
     - none
     - ``make klayout-lvs`` of 2026-12-22
   * - Opened tail net (``tests/faults/open_tail.patch``)
     - caught by LVS
     - none
     - A

The kit's KLayout deck extracts every ``ntap1`` and ``ptap1`` as a device between the
supply and its well, and keeps the two n-wells and the substrate as nets of their own. The
layout script therefore writes ``build/gds/sense_latch.wells.toml`` beside the GDS with
each well, its ties and its devices, and ``make klayout-lvs`` moves the bulk of each device
in a copy of the schematic onto its well's net and adds the ties before it runs the deck.
Noise and offset have no bench yet, and their rows stay in ``signoff/pending``.
