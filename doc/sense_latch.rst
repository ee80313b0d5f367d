Sense latch
===========

The sense latch compares ``inp`` with ``inn`` on every rising edge of ``ck`` and holds the
decision on ``q`` and ``qb`` for the rest of the cycle. It has three stages, named as in
"Samplers, senselatch". Stage 1 is a StrongARM with an nmos input pair, a clocked nmos tail,
cross-coupled nmos and pmos pairs, and pmos precharge devices on ``s1_bp``, ``s1_bn``,
``s1_xp`` and ``s1_xn``. Stage 2 is a smaller StrongARM driven by ``s1_xp`` and ``s1_xn``.
Stage 3 is an SR latch that keeps the decision while both StrongARM stages precharge during
the low half of the clock.

The design point in ``designs/sense_latch.toml`` is written by ``lynx size latch``, which also
chooses among the structures that the layout draws. The point taken through sign-off (attempt 6)
has one stage 1 tail on ``ck1``, an nmos stage 2 on ``ck2``, the NAND SR latch of the first cut,
and an nmos capacitor on each integrating node (``s1_cap_bp``, ``s1_cap_bn``, gates on ``s1_bp`` and
``s1_bn``, everything else on ``vss``). The block buffers its own clock, ``ck`` to ``ck_b``,
``ck1``, ``ck1_b`` and ``ck2``, so that stage 2 fires only after stage 1 has built up its output.
This is the fix of "Samplers, Testing, sim9" for a stage 2 that could otherwise decide before
stage 1. The first cut, with the same structure but no capacitors, is kept in
``designs/first_cut.toml`` as the reference of the studies.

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
     - Differential input around the design point's common mode (0.877 V), from a
       low-impedance differential source (see Preamp interface).
   * - ``q``, ``qb``
     - output
     - Latched decision. ``q`` is high when ``inp`` is above ``inn``.
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground.

The schematic view ``cells/sense_latch.spice`` is one flat subcircuit. Its internal nets keep
the names of "Samplers, Testing" (``s1_bp``, ``s1_xn``, ``s2_bp``, ``s3_xpb`` and so on), and the
``[names]`` table of ``designs/sense_latch.toml`` maps every name of the reference document to
the net of the block, for example ``s2_ap`` to ``s1_xp`` and ``s3_qbar`` to ``qb``.

First cut
---------

The first cut (``designs/first_cut.toml``) was chosen from the first-order offset, delay and
energy equations of the architecture before the device tables and the sizer existed. It was
laid out and signed off first, and its figures stand beside the sized point's in the trust
table below. Widths are totals over the fingers.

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

Design point
------------

``make design-point`` runs ``lynx size latch`` and writes its point to ``designs/sense_latch.toml``
with the schematic and benches. In CI the sizer runs again from the tables of the same run, and
sign-off holds the committed point equal to what it writes. The point of 2026-12-24 is attempt 6
in the Sizing document: the dense floor plan as the area model, the floor plan's wiring in every
prediction, the ``b`` node capacitors, and the rows that were met held as constraints. Of the two
structures the layout draws, the one with capacitors scored 31.7 and the one without 114.6, and
nothing was refused. Its two ``delay`` runs on the schematic gave 657.2 ps at ``ff_hot`` and
974.7 ps at ``ss_hot``, 0.84 and 0.78 times the prediction with the floor plan's wiring.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 10 20

   * - Devices
     - W (um)
     - L (um)
     - Fingers
     - Count
   * - Input pair units ``s1_in_{p,n}_{a,b}``
     - 5.65
     - 0.465
     - 2
     - 4
   * - Input pair dummies
     - 2.825
     - 0.465
     - 1
     - 4
   * - Capacitors on ``s1_bp`` and ``s1_bn``
     - 3.16
     - 0.5
     - 2
     - 2
   * - Stage 1 tail on ``ck1``
     - 2.84
     - 0.195
     - 2
     - 1
   * - Stage 1 latch nmos / pmos
     - 4.875 / 0.94
     - 0.2 / 0.36
     - 3 / 1
     - 2 / 2
   * - Stage 1 precharge
     - 0.89
     - 0.13
     - 1
     - 4
   * - Stage 2 tail and input pair
     - 2.2
     - 0.13
     - 2
     - 3
   * - Stage 2 latch nmos and pmos
     - 1.1
     - 0.13
     - 2
     - 4
   * - Stage 2 precharge
     - 0.55
     - 0.13
     - 1
     - 4
   * - SR latch nmos (set and feedback) / pmos
     - 0.625 / 1.255
     - 0.13
     - 1
     - 4 / 4
   * - Clock inverters ``ckb``, ``ck1``, ``ck1b``, ``ck2`` (nmos / pmos)
     - 0.52 / 1.04, 1.04 / 2.08, 0.3 / 1.04, 0.52 / 0.3
     - 0.13
     - 1, 2, 1, 1
     - 8

The common mode is 0.8862 V. The search put every spare square micron into the offset, which is
held, and let the delay and energy, which are pending, go. Its models give 3.3 mV to 4.2 mV of
offset sigma, 713 ps to 1254 ps of delay and 487 fJ to 499 fJ, with the reset rule at 1.0005 at
``ss_hot``, just broken, and every other rule kept. The offset with its margins (6.4 mV against
5 mV) is the row the search could not meet, so the design point records it as missed.

Preamp interface
----------------

The preamp must hold the latch inputs at the design point's common mode of 0.8862 V and drive
the load below. The figures are of attempt 5's layout, because ``make input-load-extracted`` did
not run on attempt 6's (2026-12-24 23:20): its stage 1 had not split by the bench's held step at
``tt_hot``, 0.7 ns after the clock, and the bench stops there. They come from that target on the
extracted netlist of attempt 5's layout (``reports/input_load_extracted.md``, ``signoff extract``
of 2026-12-24 01:10, run at 01:11): the capacitance that a 2 mV step of one input sees within 150 ps late in
the reset phase and after the decision, and the larger of the two inputs' charges from the
clock's rising edge to its falling edge at 5 mV of overdrive. The charge returns during reset.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Reset, ``inp`` / ``inn`` (fF)
     - Decided, ``inp`` / ``inn`` (fF)
     - Charge per decision (fC)
   * - tt
     - 29.38 / 29.09
     - 90.57 / 90.40
     - 49.65
   * - tt_cold
     - 29.32 / 29.04
     - 92.58 / 92.40
     - 47.97
   * - tt_hot
     - 29.92 / 29.64
     - 87.58 / 87.41
     - 52.80
   * - ss_cold
     - 29.13 / 28.85
     - 89.55 / 89.40
     - 43.06
   * - ss_hot
     - 30.10 / 29.84
     - 83.97 / 83.83
     - 47.61
   * - ff_cold
     - 29.51 / 29.22
     - 95.66 / 95.47
     - 53.25
   * - ff_hot
     - 29.91 / 29.63
     - 90.17 / 89.96
     - 58.16

Each input draws 43 fC to 58 fC in every decision, mostly common mode, and seven latches share
each preamp output in the slice. ``inn`` carries 0.3 fF less than ``inp`` in reset, and the
differential charge at the end of a decision is up to 0.8 fC, with a peak of 1.3 fC within it
(``ff_hot``). At ``tt`` the capacitance with the clock stopped (28.5 fF) was held against the
gate capacitance of the eight devices on ``inp`` at the bench's operating point plus the wiring
on ``inp`` (30.9 fF), a ratio of 0.92. The input pair of this point is 8.92 um by 0.425 um a
unit against 6.54 um by 0.41 um for attempt 4, whose layout presented 22.4 fF to 23.3 fF in
reset and 67 fF to 74 fF once decided (``make input-load-extracted`` of 2026-12-23 21:55), and
the first cut's 12.1 fF to 12.6 fF and 38 fF to 42 fF.

Every bench of this document drives the inputs from ideal sources, so both offset rows are shown
only for a source of low differential impedance. In the layout ``s1_tail``, which falls as
``ck1`` rises, couples unequally into ``inp`` and ``inn`` (the ``inp``/``inn`` pair of ``make
captable``), and each clock edge therefore kicks a differential charge into the driver while
stage 1 integrates. An ideal source
absorbs that charge. A source resistance turns it into systematic offset and can raise the
random offset as well. No bench of ours drives the inputs through a resistance, and the size of
that offset is not measured here. The driver must hold the two inputs together at the clock
edges, which in the slice will be the job of the MIM capacitor across the two taps of each latch. The
slice bench must show both offset rows with the preamp's real output impedance, together with
the common-mode dip that the kickback causes (design review R20).

Layout
------

``layout/sense_latch.py`` draws the kit's PCells where the floor plan of ``lynx/latch_floorplan.py``
puts them for the design point's sizes, and writes ``build/gds/sense_latch.gds`` (``make gds``).
The block is mirrored about the vertical axis through the input pair. Every device of the p half
has its twin on the n half, and every wire on one side has its mirror on the other. The input
pair is a cross-quad of source-drain-source units, ``s1_in_p_a`` and ``s1_in_n_a`` over
``s1_in_n_b`` and ``s1_in_p_b``, with dummies at both row ends. The rows, from the bottom, are a
substrate tie, the stage 1 tail, the two rows of the cross-quad, the stage 1 latch nmos with the
capacitors beyond them, the stage 1 pmos, a well tie, the stage 2 pmos and nmos rows, a substrate
tie, one nmos and one pmos row that hold the clock buffer about the axis with a NAND half of the
SR latch on each side, and a well tie. Metal2 runs across and Metal3 up. Each capacitor's gate
bar meets the source bar of the latch nmos beside it, which is its ``b`` node, and its strips go
to ``vss`` on a Metal1 bar out to the supply column. ``ck1`` comes down the axis from the top
band to the precharge gates and the tail, and ``ck2`` goes down two mirrored columns to the
stage 2 reset gates. The clock buffer sits behind stage 2 and a tap strip, away from the
integrating nodes (design review R27).

The layout is 10.25 um by 29.255 um, 299.86 um2, against a limit of 300 um2. Attempt 5's layout
was 12.99 um by 38.63 um (501.7 um2), with the clock buffer and the SR latch in bands of their
own and five tap strips.

Where a p net and its n twin must cross the axis, they cannot be mirror images of each
other, so the layout keeps their surroundings alike instead.

- ``ck1`` runs between the two cross-coupling tracks of the stage 1 latch, at the same
  distance from ``s1_xp`` and ``s1_xn``.
- Both drain nets of the cross-quad cross the axis on Metal2 in the lower row, and the upper
  row carries twin stubs that give each net the same load. ``s1_bn`` takes the upper of the
  two tracks in both rows.
- The inputs cross under the stage 1 tail, over the substrate rail and away from the drain
  tracks, and rise to the lower gates on Metal3.
- In the stage 2 channel, ``s1_xp`` and ``s1_xn`` take the middle track between the
  ``s2_xp`` and ``s2_xn`` crossings.

Before these changes the extracted block carried 0.28 fF more from ``ck1`` onto ``s1_xn`` than
onto ``s1_xp``, and its offset was near -17 mV, so the ``delay`` bench could not resolve 5 mV.
With ``s1_bp`` on the upper drain track of both rows, the ``offset_ramp`` bench still read
-1.25 mV to -1.75 mV at the seven corners (``signoff sim signoff/sense_latch.toml
offset_ramp`` of 2026-12-22 on that layout). To find where it came from, we reran that
bench's ``tt`` deck on copies of the extracted netlist with some capacitors removed or
added, using a script kept outside the project.

- Without any wiring capacitor the offset was 0.05 mV, and with every wiring resistor
  shorted it stayed at -1.65 mV, so the offset came from capacitance alone.
- Removing every capacitor on ``s1_bp`` and ``s1_bn`` brought it to -0.45 mV, those on the
  inputs to -1.05 mV and those on ``s1_xp`` and ``s1_xn`` to -1.25 mV. Removing those on
  the stage 2 and SR latch nodes changed nothing.
- One femtofarad moved the offset by about 15 mV from ``s1_bp`` to ``vss``, by 32 mV from
  ``s1_bp`` to ``ck1`` and by -10 mV from ``s1_bp`` to ``s1_xp``. A coupling to a node that
  moves during integration therefore counts with its own weight, and a sum of
  capacitances does not predict the offset.

Swapping the two tracks of only the lower row moved the offset to +1.65 mV, and of only
the upper row to -3.25 mV. With both swapped, ``s1_bn`` takes the upper track in both rows
and the offset is -0.15 mV to -0.05 mV at every corner, which is the layout in the
repository now.

Trust table
-----------

Every figure the sizer predicted for the design point is held here against the signed-off
figure after extraction, at every corner, with the first cut's beside it. The fragment is
written by ``make trust`` from the sign-off run that it names.

.. include:: sense_latch_trust.rst

With the floor plan's wiring in every prediction, every model but the noise held within the
sizer's margins at every corner after extraction. The offset is 0.83 to 0.90 of its prediction
against a margin of 1.52, so the offset with margins that the design point records as missed
(6.4 mV) was met with room: 2.72 mV to 3.47 mV (``tt_hot``). The delay is 0.86 to 1.01 of its
prediction against 1.43, where attempt 5's was 1.33 to 1.52 times low without the wiring. Its
two acceptance runs on the schematic (657.2 ps at ``ff_hot`` and 974.7 ps at ``ss_hot``) lay
0.84 and 0.78 times the prediction, and extraction added 1.13 and 1.22. The energy is 0.67 to
0.77 of its prediction, so the energy model with the wiring estimate is 1.3 to 1.5 times high
for this point, and it pushed the search towards less energy than it had to. The noise model is
out at ``ss_cold`` and ``ss_hot`` (1.29 and 1.21 against 1.19), where the row is met with 0.67 mV
to spare. Each noise figure is the fit of one ``trnoise`` run, with a standard error of about
11 %.

The area model gives the drawn box: 299.8637 um2 predicted against 299.86 um2 drawn, printed
to six figures as a ratio of 1.000000 just outside the margin of 1.0. The systematic offset,
which the models do not predict, is -0.65 mV to +0.15 mV on the rising ramp, and it depends on
the decision before it (section Decisions that follow the last one).

In the same run the layout was clean in DRC and matched the schematic in LVS, and the three
planted faults failed their rows on it: the opened tail net in LVS, the 10 um Metal1 stub on
``s1_bn`` with a systematic offset of 2.55 mV to 3.55 mV, and the 10 % wider input unit with
5.45 mV to 7.35 mV, against 1 mV. ``make captable`` on the netlist of the same extraction gives
an ``s1_bp`` less ``s1_bn`` wiring capacitance of +0.020 fF, under the layout target of 0.05 fF,
and +0.105 mV from the first-order equation at ``ff_hot``, its worst corner. ``inp`` carries
0.081 fF less than ``inn``, of which ``s1_tail`` couples 0.074 fF more into ``inp``. The largest
p/n differences are on the outputs (``q`` 0.424 fF more than ``qb``) and on the stage 2 outputs
(``s2_xp`` 0.324 fF more than ``s2_xn``), where the outputs cross the axis.

``make mc SAMPLES=200`` was run on the same layout in the scratch build of 2026-12-24 (sign-off
of 22:49 to 23:28, whose extraction is the one above). The sigma over 200 samples was 3.27 mV
(``tt``), 3.05 mV (``tt_cold``), 3.68 mV (``tt_hot``), 3.43 mV (``ss_hot``), 3.23 mV (``ff_cold``)
and 3.86 mV (``ff_hot``). At ``ss_cold`` sample 187 ended without a figure, its operating point
failing with "timestep too small", so signoff gave the row no value, ``lynx offsets mc`` refused
the run, and ``reports/offset_mc.md`` is still the report of attempt 5's layout. That sample is
not explained yet.

``make reports`` was run for the design point on the same sign-off run. The energy hand check
(``reports/energy_check.md``) gives 338.4 fJ against 347.6 fJ at ``tt``, a ratio of 1.03, inside
the check's bounds of 0.7 to 1.4. The first-order equations of
``reports/sense_latch_predictions.md`` take this point's structure, and their delay is 1.49 to
1.69 times below the signed-off one (568.8 ps against 915 ps at ``tt``), so for the sized point
they are a comparison of those equations only.

Results
-------

The results below are of the first cut, as signed off on 2026-12-22. Run A is ``signoff run signoff/sense_latch.toml`` of 2026-12-22, ended 18:32 (signoff 1.6c), on
the layout with ``s1_bn`` on the upper drain tracks, which simulates the benches on the
extracted RC netlist. Run B is ``signoff sim
signoff/sense_latch.toml delay --schematic`` and the same for ``energy``, on the same day.
Run P is ``lynx predict`` on the extracted netlist of run A (``make reports``), which
evaluates the plan's first-order equations from one operating-point deck per corner and
the node capacitances. Its tables were in ``reports/sense_latch_predictions.md``, since written
again for the design point.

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
     - 511.2
     - 619.3
     - 405.5
     - 478.3
     - 428.6
     - 529.6
   * - ``tt_cold``
     - 496.7
     - 603.2
     - 391.4
     - 461.9
     - 422.7
     - 523.1
   * - ``tt_hot``
     - 537.8
     - 653.0
     - 436.8
     - 516.7
     - 441.4
     - 548.5
   * - ``ss_cold``
     - 606.9
     - 733.5
     - 515.2
     - 603.4
     - 518.2
     - 638.2
   * - ``ss_hot``
     - 657.3
     - 796.9
     - 544.3
     - 645.0
     - 538.0
     - 667.3
   * - ``ff_cold``
     - 406.9
     - 495.1
     - 302.2
     - 359.2
     - 346.1
     - 428.6
   * - ``ff_hot``
     - 443.7
     - 539.6
     - 355.1
     - 421.0
     - 367.7
     - 458.3

The specification allows 500 ps for the worse edge, so the first cut misses the ``delay``
row at six corners after extraction, by up to 297 ps at ``ss_hot``, and meets it only at
``ff_cold``. Extraction adds 15 % to 22 % to the schematic's figures. The prediction is low by
a factor of 1.18 to 1.38 on the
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
     - 281.6
     - 269.2
     - 234.8
   * - ``tt_cold``
     - 276.2
     - 269.2
     - 229.9
   * - ``tt_hot``
     - 294.0
     - 269.2
     - 245.9
   * - ``ss_cold``
     - 266.8
     - 269.2
     - 218.8
   * - ``ss_hot``
     - 282.3
     - 269.2
     - 232.8
   * - ``ff_cold``
     - 285.9
     - 269.2
     - 242.5
   * - ``ff_hot``
     - 307.2
     - 269.2
     - 261.9

The specification allows 250 fJ, so the first cut misses the ``energy`` row at every corner
after extraction, by up to 57 fJ at ``ff_hot``. The outputs of the first two clock inverters
take about a third of the predicted energy (``ck_b`` 30 fJ and ``ck1`` 58 fJ in the first cut's
``reports/energy_check.md``, since written again for the design point), which points the sizer at those inverters. Both rows stay in ``signoff/pending`` with
these figures until the sizer's design point meets them.

The energy check of ``make energy-check`` compares the prediction with run A's figure at
``tt`` on every CI run. It passes when the bench lies between 0.7 and 1.4 times the hand
sum, so a count of half-periods or a lost factor of ``vdd`` fails. In run A the ratio is
1.05.

Offset
~~~~~~

The slow ramp of ``offset_ramp`` steps ``inp`` by 1 mV a clock from -25 mV to +24 mV
around ``inn`` at 0.9 V, in the low phase of the clock, and takes the crossing of the first
rising decision as the coarse offset. A second ramp of 0.1 mV a clock over 20 cycles,
starting 1 mV below the coarse value, refines it. A decision that keeps one sign over a
ramp ends the run without a figure. ``offset_mc`` finds the offset of one mismatch sample
within +/-40 mV to an interval of 0.05 mV, with one ``tran`` for each step. Each step starts
from the operating point with the clock low, makes one decision, resets for a low half
period and reads the second decision 1.5 ns after the clock edge. A reset that follows a
decision leaves the latch about 4 % of the offset away from the operating point, so a single
decision per step disagreed with the ramp by 0.4 mV on two of five samples. An offset
outside the starting range leaves every decision on one side and ends the run without a
figure, and signoff names the sample.

The steps are placed by a secant search. The first goes to 0 mV and the second 5 mV to the
side of the trip point that the first decision shows. Stage 1 stays linear in the input until it regenerates, so
``s1_xp`` less ``s1_xn`` of the last two steps, read at the last print point where both are
under 0.35 of the supply, gives a straight-line estimate of the trip point. The next step
goes to that estimate, or 0.045 mV inside the bracket where the estimate lies that close to
one end, so that one more step can close it. A closing step that decides like the end it
sits by shows the estimate wrong, and the steps then go out from that end twice as far each
time until one decides the other way, and bisect from there. Every decided step moves one
end of the bracket, so the figure always lies between two decisions at most 0.05 mV apart,
as with the plain bisection. With no usable estimate the search is a plain bisection.
``tests/test_offset_benches.py`` runs it on an ideal latch whose stage 1 zero is moved away
from its trip point, which misleads the estimate, and on one with no stage 1 gain.

Run S is ``signoff sim signoff/sense_latch.toml offset_mc --corner tt --samples 40`` of
2026-12-23, run twice on the same extracted netlist, once with the plain bisection of
commit ab8d50e and once with the secant search. Both commits were made on an earlier machine
and never landed; the secant search landed in 1a61120. The 40 figures agree within 0.038 mV, and
the sigma is 7.754 mV and 7.759 mV. The secant search took 4 to 6 steps a sample (4.7 on
average, against 11) and 127 CPU s for the 40 samples, against 284 CPU s.

Run R is ``make ramp-schematic`` of 2026-12-22, whose report ``reports/offset_ramp.md``
sets the schematic ramp beside the extracted ramp of run A. Run M is ``signoff sim
signoff/sense_latch.toml offset_mc`` of 2026-12-22, ended 18:45, on the netlist of run A, with 40
fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Schematic, R (mV)
     - Extracted, A (mV)
     - Sigma, M (mV)
   * - ``tt``
     - -0.05
     - -0.05
     - 7.75
   * - ``tt_cold``
     - -0.05
     - -0.05
     - 7.12
   * - ``tt_hot``
     - 0.05
     - -0.15
     - 8.83
   * - ``ss_cold``
     - -0.05
     - -0.05
     - 6.55
   * - ``ss_hot``
     - 0.05
     - -0.15
     - 8.14
   * - ``ff_cold``
     - -0.05
     - -0.05
     - 7.78
   * - ``ff_hot``
     - 0.25
     - -0.05
     - 9.62

The ``systematic_offset`` row (1 mV) is met at every corner with a margin of 0.85 mV. The
``random_offset`` row (5 mV) is missed at every corner, by up to 4.6 mV at ``ff_hot``. The
input pair alone would give about 3.2 mV, so most of the spread comes from the stage 1
latch pairs, whose mismatch the low integration gain of the first cut (0.93 to 2.41 in
run P) hardly divides down. The sizer's points of attempts 5 and 6 meet the row after
extraction, and the row has left ``signoff/pending`` (Trust table).

Run L is ``make mc SAMPLES=200`` of 2026-12-22, ended 19:40, with 200 samples at every
corner (its ``reports/offset_mc.md`` has since been written again for attempt 5's point). Its sigma runs from 6.42 mV at ``ss_cold`` to 9.42 mV at
``ff_hot``, within 3 % of run M at every corner, and every mean lies within 0.16 mV of zero.
16 of its 1400 runs ended on an undecided step.

``make offset-compare`` runs both benches on the same five mismatch samples at ``tt`` in CI.
On 2026-12-22 the coarse ramp lay within 0.4 mV of the bisection and the refined ramp within
0.07 mV, against limits of 1 mV and 0.2 mV.

In run M, two of the 280 runs had a step whose outputs had not settled at the read (at
``ss_cold`` with ``q`` at 0.31 of the supply, and at ``ff_hot`` with stage 2 at 0.16). Both
lay within 0.16 mV of their trip point, and the bench takes such a step as the offset. Note
that at ``ff_hot`` one stage 2 output can stay near mid supply after ``q`` has latched, with
an input a few millivolts from the trip point. The stage 1 output that falls turns off the
stage 2 input device that was pulling that node down. ``q`` is right in every such case
seen, but the node keeps the SR latch input between the rails until the clock falls, and
the sizer must look at the timing of ``ck2`` against stage 1.

``make captable`` prints every p/n pair of the extracted netlist with each coupling set
against its mirror, and the offset that the ``s1_bp``/``s1_bn`` difference would give by the
plan's first-order equation (dC/Cb)/(gm/ID). On the netlist of run A the difference is
+0.036 fF, inside the layout target of 0.05 fF, and the equation gives +1.17 mV at ``tt``
against -0.05 mV from the ramp. It counts every coupling as a load to ground, while the
couplings to ``s1_xp``, ``s1_xn`` and ``ck1`` move with the integration, as the study above
shows. Its scale was compared with the stub fault of run A, which adds 0.075 fF from
``s1_bn`` to ``vss`` and moved the ramp from -0.05 mV to -1.65 mV at ``tt``. The equation gives
-2.44 mV for that stub, 1.5 times the simulated shift, so the printed figure is a first-order
estimate of the right sign and scale and not a prediction of the bench.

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
   * - Metal1 stub of 1 um on ``s1_bn`` (``tests/faults/stub_s1_bn.patch``)
     - caught by ``systematic_offset``, 1.35 mV to 1.95 mV
     - none
     - A
   * - One input unit 10 % wider (``tests/faults/input_size.patch``)
     - caught by ``systematic_offset``, 5.05 mV to 6.65 mV
     - none
     - A
   * - ``s1_bp`` less ``s1_bn`` wiring capacitance (``make captable``)
     - +0.036 fF
     - 0.05 fF, the layout target
     - netlist of A

The kit's KLayout deck extracts every ``ntap1`` and ``ptap1`` as a device between the
supply and its well, and keeps the two n-wells and the substrate as nets of their own. The
layout script therefore writes ``build/gds/sense_latch.wells.toml`` beside the GDS with
each well, its ties and its devices, and ``make klayout-lvs`` moves the bulk of each device
in a copy of the schematic onto its well's net and adds the ties before it runs the deck.

Decisions that follow the last one
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``offset_ramp`` reaches the trip point from below, after decisions of 0, as the slow ramp of the
customer requirements does. Its fine ramp starts after two cycles at -25 mV, so that it enters
its range after a decision of 0 as the coarse ramp does. ``tests/test_offset_benches.py`` runs it
on an ideal latch with +/-2 mV of hysteresis about 0.5 mV, which powers up holding neither
decision and so decides 1 at the fine ramp's first step. The bench finds the rising trip point
of 2.5 mV. The bench before, whose fine ramp started from the operating point, ended there
without a figure.

It ended so on attempt 6's schematic at ``ff_hot`` in ``make ramp-schematic`` of 2026-12-24:
the coarse ramp crossed at +3.5 mV, and from the operating point the latch decided 1 at +2.5 mV.
The trip point of this point depends on the decision before it. A one-off script kept outside
the project set six cycles at -25 mV or +25 mV and then found the trip point of the seventh to
0.03 mV by bisection (2026-12-25), on the schematic and on the extracted netlist of attempt 6's
layout (``signoff extract``, the layout that CI signs off).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Schematic, after 0 / after 1 (mV)
     - Extracted, after 0 / after 1 (mV)
   * - ``tt``
     - +0.05 / -0.05
     - -0.58 / -0.67
   * - ``tt_cold``
     - +0.02 / -0.02
     - -0.52 / -0.58
   * - ``tt_hot``
     - +0.73 / -0.73
     - -0.55 / -0.70
   * - ``ss_cold``
     - +0.08 / -0.08
     - -0.23 / -0.61
   * - ``ss_hot``
     - +0.20 / -0.20
     - -0.05 / -1.05
   * - ``ff_cold``
     - +0.05 / -0.05
     - -0.67 / -0.67
   * - ``ff_hot``
     - +3.52 / -3.52
     - -0.02 / -0.55

Two causes showed in copies of these netlists. In the NAND SR latch the input nmos sits between
the output and the series node, so whether its channel conducts depends on the decision held,
and the stage 2 output on its gate carries a load that follows the last decision. At ``ff_hot``
stage 1 has hardly begun to split when ``ck2`` rises, so stage 2 decides almost on its own: on
the schematic 0.5 fF on one stage 2 output moved the trip point by 3.7 mV at ``ff_hot`` and by
under 0.03 mV at ``tt``. With the input nmos moved to the rail in a copy of the netlist, the
spread at ``ff_hot`` fell to +/-0.67 mV on the schematic and to 0.06 mV after extraction, but at
``ss_hot`` after extraction it stayed at 1.0 mV. There the cause is time. A fraction of a
millivolt in, stage 2 has not pulled its output down far enough to set the SR latch when ``ck2``
falls, and the latch keeps the decision before. Clock periods of 3 ns and 5 ns with the same
high phase left it unchanged, and so did precharge devices twice as wide.

Moving the input nmos to the rail also moves it in the floor plan, and with that wiring the
sizer chose another point (score 28.98: a smaller stage 2, a larger SR latch, wider precharge).
Drawn, DRC and LVS clean and extracted in a scratch build, it tripped at +2.27 mV after a 0 and
at -3.11 mV after a 1 at ``ss_hot``, and on its schematic at +0.5 mV stage 2 was still at 0.26 V
as ``ck2`` fell. The sizer's decision rule, the delay at 0.1 mV against the time until ``ck2``
falls, read 0.95 for that point and 0.98 for this one, so it does not see the effect (Sizing,
section Next correction). The design point keeps the input nmos at the output. After extraction
both of its trip points lie within the ``systematic_offset`` row's 1 mV at every corner but
``ss_hot``, where a run of ones moves the trip point to -1.05 mV. The row is taken on the rising
ramp, as the specification's method is. ``tests/test_latch_memory.py`` holds the schematic at
``tt``, ``ss_hot`` and ``ff_hot`` to deciding +/-1 mV by its sign, whatever the latch held before,
and ``ff_hot`` is a listed miss.

Noise
~~~~~

ngspice has no device noise in a transient, so the ``noise`` bench adds the thermal noise of
the stage 1 input pair as a ``trnoise`` source on ``inp`` and counts decisions. signoff runs
it as a command bench (``lynx noise``) at every corner on the extracted netlist, and it
writes three decks of its own from the corner's header.

The density comes from ``benches/noise_replica.sp``, a static copy of the input pair and
tail of the design point in the state where integration starts. The tail gate is at
``vdd``, both gates at 0.9 V and both drains are held at ``vdd`` by zero-volt sources, where
the precharge leaves them. The current through those sources is the pair's current at the
start of integration, and ``.noise`` on the difference of the two drain currents, referred
to ``inp``, gives the one-sided density. At ``tt`` in run N below the replica carries
745 uA, within 2 %
of the operating point deck of the prediction (``tests/test_noise_bench.py``), and the
density lies between 1.0 and 1.8 times the long-channel figure 2 x 4kT (2/3) / gm of that
deck. The density at 1 GHz sizes the source, with an RMS amplitude of sqrt(S / 2T) for a
step T of 10 ps.

The source's density at low frequency goes as its amplitude squared times its step, so a
longer step needs a smaller amplitude. ``make noise-check`` drives an RC of 1 ns with the
same source and holds the variance of the transient output against the ``.noise`` integral
of the same output within 10 %. On 2026-12-23 ``make noise-check`` read 0.982 at 10 ps with
2.88 mV, and the same check called once with a 40 ps step (``lynx.noise_check.check``) read
1.002 with half that amplitude, 1.44 mV. The planted patch
``tests/faults/noise_amplitude.patch`` doubles the amplitude and the check then reads near 4
and fails (``tests/test_noise_check.py``).

The step is short because the integration of this cut is short. The pair's current pulls
the ``b`` nodes down by the threshold of the latch nmos and then the ``x`` nodes by that of
the latch pmos in 32 ps to 61 ps in run N, with the node capacitances of the extracted
netlist. A numerical integral of the source's sinc^4 spectrum against the sinc^2 of an ideal
integrating window of 44 ps shows that a linearly interpolated source keeps 90 % of its
variance with a 10 ps step and 59 % with 40 ps, so 40 ps would read sigma about 19 % below
10 ps.

The bench first finds the offset without noise by the ``offset_mc`` search. It then sets
``inp`` 1.1 predicted sigma below and above it, for 104 clock cycles each, and counts the
ones of the last 103 at each level. The prediction is sqrt(S / 2T) for the integration time
T above. A schematic has no node capacitance, so for a run on a schematic
``lynx noise --levels-from-tables build/tables`` takes T from the sizer's latch models. Its error is least near 1.57 sigma, but the prediction was 35 % high at ``ff_hot``
in the earlier run named below, and at 1.57 a level would then end with no ones or no zeros in about one run of
four. A probit fit of the two fractions gives sigma and its standard error, and 103
decisions a level give a standard error of 10 % where the prediction holds. A level with no
ones or no zeros gives no estimate, and it means that the prediction was far above the true
sigma, so the bench then moves both levels in by half and runs the decisions again, at most
twice, and ``noise.md`` gives the number of moves. On the schematic of three of the study points
of the sizer's models (the study runs of 2026-12-23 in the sizing document, section Sense latch
models) the first levels at ``ff_hot`` gave no ones at all. A fraction of 0 or 1 after the last move, or a level that is
not the fixed count, fails the run.

The clock of this bench is high for 1.45 ns of 2.5 ns, and ``q`` is read 50 ps before the
next rising edge, where the SR latch holds the decision. In a one-off run at ``ss_hot`` on
2026-12-23, with the input stepped between +/-20 mV and points 0.02 mV to 0.1 mV from the
trip point, the 0.95 ns high phase of the other benches left stage 2 unresolved at 0.02 mV
when the clock fell, and the SR latch kept the previous decision. A low phase of 0.45 ns left the latch deciding
like the cycle before, so the low phase stays 0.95 ns. A cycle whose stage 2 is within 0.25
of the supply of balance as the clock falls is counted as late and reported. A ``q`` that
has not latched by the read fails the run.

The source covers the thermal noise of the input pair, with the excess noise of the kit's
model, up to about 25 GHz, where the 10 ps source is 1.8 dB down. It leaves out the latch
pairs of stage 1, the tail, the precharge devices and the noise they leave on the ``b`` and
``x`` nodes, stage 2 and the SR latch, and flicker noise. It also holds the density of
1 GHz over the whole band, although at 10 GHz the pair's density is 5 % to 13 % lower in
nV/rtHz. With the integration gain of 0.93 to 2.41 of run P the latch pairs' noise is
divided down little, so the whole latch will show more noise than this figure.

Run N is ``signoff sim signoff/sense_latch.toml noise`` of 2026-12-23, ended 03:11, on the
extracted netlist of the committed layout. ``trnoise`` does not repeat from run to run in
ngspice 45, so every figure moves by about its standard error between runs. An earlier run
the same morning, with 94 decisions a level at 1.2 predicted sigma, gave 0.31 mV to 0.56 mV,
within 1.6 combined standard errors of run N at every corner. The sign-off of the two-core CI
run of commit 288163c, named in the design review, gave 0.311 mV to 0.579 mV, highest at
``ss_hot``.

.. list-table::
   :header-rows: 1
   :widths: 13 13 13 13 12 12 12 12

   * - Corner
     - Pair current (uA)
     - Density at 1 GHz (nV/rtHz)
     - Source (mV rms)
     - Integration (ps)
     - Predicted sigma (mV)
     - Sigma, N (mV)
     - Standard error (mV)
   * - ``tt``
     - 745.3
     - 4.200
     - 0.939
     - 44.5
     - 0.445
     - 0.372
     - 0.035
   * - ``tt_cold``
     - 815.6
     - 3.318
     - 0.742
     - 44.3
     - 0.352
     - 0.373
     - 0.038
   * - ``tt_hot``
     - 627.3
     - 5.726
     - 1.281
     - 44.3
     - 0.608
     - 0.535
     - 0.050
   * - ``ss_cold``
     - 672.5
     - 3.558
     - 0.796
     - 59.9
     - 0.325
     - 0.281
     - 0.026
   * - ``ss_hot``
     - 529.9
     - 6.035
     - 1.350
     - 60.7
     - 0.548
     - 0.452
     - 0.042
   * - ``ff_cold``
     - 967.7
     - 3.139
     - 0.702
     - 32.9
     - 0.387
     - 0.334
     - 0.031
   * - ``ff_hot``
     - 720.4
     - 5.503
     - 1.231
     - 32.4
     - 0.684
     - 0.535
     - 0.049

The ``noise`` row (1 mV) is met at every corner, at most 0.535 mV at ``tt_hot`` with a
standard error of 0.050 mV, so the limit lies more than nine standard errors away. No cycle
of run N was late. The prediction lies between 0.94 and 1.28 times the fitted sigma, high at
every corner but ``tt_cold``, so the short-window model places the levels but is not an
estimate of the figure.
