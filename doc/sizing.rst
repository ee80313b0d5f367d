Sizing
======

The sizer works from tables of the kit's devices rather than from the models directly. A
table holds the small-signal quantities of one device at one corner and one temperature on
a regular grid of bias points, and a lookup interpolates between grid points or inverts a
quantity such as gm/ID to find the bias that gives it.

Device tables
-------------

``lynx tables`` (``make tables``) writes one ngspice deck per device, corner and temperature
from the templates in ``lynx/templates/tables/``. Each deck runs in its own folder under
``build/runs/`` with the kit's ``.spiceinit`` beside it and ``PDK=ihp-sg13g2``, and a pool
of worker processes, one per core, runs ``ngspice -b`` with one thread each. The binary raw
files are read in one pass, and each table is written with pandas as gzip-compressed CSV to
``build/tables/<device>.<corner>.<temperature>C.csv.gz``. The comment lines at the top of
each file record the kit, the kit version and a hash of its model files, the device, corner,
temperature, grid, the ngspice and lynx versions, the units and the vectors each column
comes from.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Device
     - Grid
     - Columns
   * - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - L 0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1, 1.3, 1.6 and 2 um, VGS 0 V to
       1.2 V in 25 mV, VDS 0 V to 1.2 V in 50 mV, VSB 0 V to 0.6 V in 0.2 V, one finger of
       1 um
     - ``id``, ``gm``, ``gds``, ``gmb``, ``cgg``, ``cgs``, ``cgd``, ``cdd``, ``css`` per um of
       width, ``vt``, ``ft``, ``gm_id``
   * - ``npn13G2``
     - Nx 1 and 2, VBE 0.5 V to 1.0 V in 5 mV, VCE 0.2 V to 1.5 V in 0.1 V
     - ``ic``, ``ib``, ``gm``, ``gpi``, ``go``, ``cpi``, ``cmu``, ``ccs``, ``ft``, ``beta``,
       ``gm_ic``
   * - ``rppd``
     - W 0.5, 1 and 2 um, L 2, 5 and 10 um
     - ``r``, ``r_sq``, and per corner ``tc1`` and ``tc2`` about 27 C

The MOS corners are ``mos_tt``, ``mos_ss`` and ``mos_ff``, the npn corners ``hbt_typ``,
``hbt_bcs`` and ``hbt_wcs`` and the rppd corners ``res_typ``, ``res_bcs`` and ``res_wcs``, each
at -40 C, 27 C and 125 C. The MOS quantities are the PSP operating-point vectors saved during
the DC sweeps, with the overlap and junction parts added to the capacitances, so that
``cgg`` matches a 1 MHz AC run of the same device. ``ft`` is gm / (2 pi cgg) and is NaN where
``cgg`` is not positive, and ``gm_id`` is NaN where ``id`` is not positive. The pmos tables hold
magnitudes, with VGS, VDS and VSB taken from the source and ``id`` flowing from source to
drain, so a pmos table reads like an nmos one. The npn's ``gm`` is the model's intrinsic
value, without the emitter resistance.

Lookup
------

``lynx/lookup.py`` loads a table and first checks it against its own header: the device,
corner and temperature of the file name, every axis of the grid, every grid point present
exactly once and every column present. The data is parsed as numbers in one pass, and
field by field only where that pass finds something else, so that the error names the line. A ``Tables`` set finds a table by device, corner and
temperature and fails for one that is not built, naming the files that are.

A quantity at a bias point is interpolated linearly on the regular grid with scipy's
``RegularGridInterpolator``. A point outside the grid fails with the axis, the value and the
range, and nothing is extrapolated. For a gm/ID lookup at a given L, VDS and VSB, gm/ID is
inverted against VGS on its longest falling run, which excludes weak-inversion points where
leakage makes gm negative. For example, ``Tables("build/tables").table("sg13_lv_nmos", "tt",
27).by_gm_id(12, l_um=0.5, vds=0.6, vsb=0)`` returns the VGS that gives a gm/ID of 12 with
ID, gm, ft and the capacitances per um there, and ``width`` turns a target current or gm
into a width. The npn is looked up the same way by gm/IC at a given Nx and VCE. ``worst``
picks the least or greatest of a quantity over a list of corners and temperatures.

Plots
-----

The plots below are written by ``make plots`` (``lynx/plots.py``) from the ``mos_tt`` and
``hbt_typ`` tables at 27 C, at VDS = 0.6 V and VSB = 0 for the nmos and at VCE = 0.9 V for the
npn.

.. image:: plots/gm_id_density.png

.. image:: plots/ft_gm_id.png

.. image:: plots/gm_ic.png

Checks
------

The lookup is compared with direct ngspice operating points in ``tests/test_lookup.py``. On a
build of the full bias grid with L of 0.25 um and 0.3 um, a point off the grid in every axis
(L 0.27 um, VGS 0.7125 V, VDS 0.625 V, VSB 0.1 V) agrees within 1.3 % in ID and gm for both
MOS devices, and the npn at VBE 0.8025 V and VCE 0.95 V within 0.3 %. One gm/ID value is
checked by hand against two rows of the reduced table.

Linear interpolation does not hold 2 % in moderate inversion. At VGS near 0.41 V the pmos ID
is 8.8 % off and the nmos ID 1.8 % off, and near 0.31 V 21 % and 8 %. This case is kept in the
tests as an expected failure and stays listed until the lookup interpolates ID and gm on a
logarithmic scale or the VGS step is made finer there.

Notes on the kit's models
-------------------------

- PSP's ``gm`` includes gate and junction leakage, so below about 0.3 pA/um ``gm`` and
  ``gm_id`` turn negative, mostly for the pmos at -40 C.
- The npn13G2 model runs with self-heating. At 125 C and VBE = 1 V the junction rises up to
  220 K above ambient, and the ``hbt_bcs`` and ``hbt_wcs`` decks at 125 C fall back to gmin
  stepping near VBE = 1 V, beyond the model's stated range. The tables record the largest
  rise in their header.
- The npn13G2 model card sets ``ikp = '.00E-04*(Nx*0.25)'``, which evaluates to zero and may
  have lost a digit.
- The kit on the machine carries no version file. The version in the headers is the top
  entry of its change log, and the hash of its model files identifies it exactly.

Benchmark
---------

``make bench-tables`` builds the full set and prints its size and cost.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Run
     - Decks
     - Table rows
     - Wall time
     - Peak memory, lynx
     - Peak memory, a worker
   * - 8 cores, 2026-12-22
     - 36
     - 1,172,133
     - 17.3 s
     - 75 MB
     - 110 MB
   * - 2 cores (``taskset -c 2,3``), 2026-12-22
     - 36
     - 1,172,133
     - 65.9 s
     - 76 MB
     - 111 MB

CI builds the full set from source. On two cores it takes about 66 s of wall time, so about
2.2 CPU minutes against the 4 of the CI budget.

Sense latch models
------------------

``lynx size latch --predict DESIGN`` predicts the random offset, delay, energy, noise and
area of a sense latch design point at the seven corners of the specification. It reads the
device tables through ``lynx.lookup`` and runs no simulation. The devices fall into groups by
name (``ck`` clock buffer, ``s1_in_`` input pair, ``s1_tail``, ``s1_latch_n_``,
``s1_latch_p_``, ``s1_pre_``, ``s2_`` stage 2, ``s3_`` SR latch, and the dummies), and a design
point with a group missing or a device outside every group is refused. With ``--netlist`` the
wiring capacitance of an extracted netlist is added to each net. The worst corner of each
figure is the greatest over the seven.

Every node capacitance is summed from the tables over the devices on the net: ``cgg`` of each
gate at VGS = VDS = VDD/2, and ``cdd`` and ``css`` of each drain and source with the device off
and 0.6 V across it. The tables hold one finger of 1 um, so multi-finger devices, whose inner
diffusions are shared, get too much junction capacitance. The bench loads of 10 fF are added
on ``q`` and ``qb``.

Stage 1 is biased where integration starts. Both drains are at VDD, both gates at the 0.9 V
common mode and the tail gate at VDD, and the tail node voltage Vs is solved (scipy
``brentq``) so that the tail's triode current equals twice the current of one side of the
input pair at VGS = 0.9 V - Vs, VDS = VDD - Vs and VSB = Vs. This gives the current ID and the
gm of one side. The ``b`` nodes then fall by VTn, the threshold of the latch nmos at VGS = VDS
= VDD/2, after which the ``b`` and ``x`` nodes fall together by VTp of the latch pmos, where
regeneration takes over:

.. math::

   t_{int} = \frac{C_b V_{Tn} + (C_b + C_x) V_{Tp}}{I_D}, \qquad
   A_n = \frac{g_m}{I_D} V_{Tn}, \qquad A = \frac{g_m}{I_D} (V_{Tn} + V_{Tp})

A_n is the gain to the ``b`` nodes when the latch nmos turn on and A the gain when both pairs
regenerate.

Offset
~~~~~~

The kit gives each instance four independent terms in ``sg13g2_moslv_mismatch.lib``:
``delvto`` (3.9 mV um for the nmos and 2.2 mV um for the pmos, over the square root of the
gate area), ``factuo``, the mobility factor (0.5 % um and 0.33 % um over the same root), and
``dw`` and ``dl``, 4 nm and 2 nm absolute on the instance's drawn width and length. The model
reads them from that file. Each instance's sigma is taken to its gate as

.. math::

   \sigma_{V}^2 = \sigma_{VT}^2 + \frac{\sigma_{\mu}^2 + (\sigma_W / W)^2 + (\sigma_L / L)^2}{(g_m / I_D)^2}

at the gm/ID of its group. Units in parallel on one side are weighted by the square of their
share of the side's width, both sides add, and the group is referred to the input through the
gain ahead of it: 1 for the input pair (at its integration gm/ID), A_n for the latch nmos and
A for the latch pmos (both at gm/ID with VGS = VDS = VDD/2). Stage 2 is referred through the
gain stage 1 has built when stage 2 ends its own integration, A exp(t / tau), at most VDD / (2
x 5 mV), and its latch pairs also through its own A_n and A. The total is the root sum of
squares.

The model takes the precharge devices as off while the input is integrated, and the SR latch
as holding a decision that stage 2 has already made, so both give zero. It leaves out the
overlap of the ``ck1`` edge with the start of integration, when the precharge devices still
conduct, and the common-mode dependence of the gains.

Delay
~~~~~

Each step of the clock buffer and the SR latch lasts C VDD / (2 I_eff), where I_eff is the
mean of the driver's currents at (VGS, VDS) = (VDD, VDD/2) and (VDD/2, VDD), after Na et al.,
"The effective drive current in CMOS inverters" (IEDM 2002). ``ck1`` is two steps after ``ck``
and ``ck2`` four. Stage 1 decides at

.. math::

   t_1 = t_{ck1} + t_{int} + \tau \ln \frac{V_{DD}}{2 A V_{in}}, \qquad \tau = \frac{C_x}{g_{mn} + g_{mp}}

with V_in = 5 mV, as in the ``delay`` bench, and the latch pair's gm at VGS = VDS = VDD/2.
Stage 2 starts at the later of ``ck2`` and t_1 and takes its own integration time, with its
inputs at VDD - VTp, the stage 1 outputs' common mode when stage 1 starts to regenerate, plus a
regeneration from half the supply, which is mostly zero. ``q`` then rises through its pmos in
one step. In the NAND latch ``q`` falls once ``qb`` has risen, and then through the series nmos
pair taken at half the current of one of them. In the symmetric latch it falls through its own
pull-down one inverter step after ``s2_xp`` falls. The delay is the later of the two edges. With
a split tail, stage 2 is clocked by ``ck3``, two more steps after ``ck2``, and the weak tail on
``ck1`` alone sets the integration. A pmos stage 2 starts one step later, on the inverse of its
clock, with its inputs taken at mid supply, because it turns on as the stage 1 outputs fall. Its
outputs rise, so ``q`` then falls through its own pull-down in one step, and rises once ``qb``
has fallen, through the NOR latch's series pmos at half the current of one, or through the
symmetric latch's pull-up once the inverse of ``s2_xp`` has fallen.

The model leaves out the input slope of each step beyond the effective current, the dip of the
stage 1 outputs' common mode that starves stage 2 while stage 1 regenerates, and the kickback
of each stage on the one before.

Energy
~~~~~~

Energy is C VDD squared over every net of the design point's ``[energy]`` charge table (the
count of charges from ``vdd`` per decision), plus the crowbar charge of each stage, taken as its
tail current over its regeneration time, drawn straight from ``vdd`` through the latch pmos.
The clock buffer's share is reported apart. The model leaves out short-circuit current in the
clock buffer and the SR latch and charge that the tail draws before regeneration.

Noise
~~~~~

The input pair's thermal noise, integrated over t_int, gives

.. math::

   \sigma_{in}^2 = \frac{4 k T \gamma}{g_m t_{int}} = \frac{4 k T \gamma}{(g_m / I_D)\,(C_b V_{Tn} + (C_b + C_x) V_{Tp})}

with gm of one side and gamma = 2/3. The latch pairs add kT/C noise on the ``x`` nodes as
regeneration starts, 2kT / C_x, referred through A. The ``noise`` bench holds the input pair's
noise only, so it is compared with the first part. The model leaves out the kit's excess
channel noise, which put the replica's density 1.0 to 1.8 times the long-channel figure (see
the sense latch document, section Noise), and the tail and precharge devices.

Area
~~~~

The area is the bounding box of the dense floor plan in ``lynx/latch_floorplan.py``, which
places every device from the sizes alone. The layout script draws each device at the spot the
floor plan gives it and routes from there, so the model and the drawing share one placement.
Each device's active area is ng L + (ng - 1) 0.38 um + 2 x 0.34 um long and W/ng tall, as the
kit's PCell draws it, and every spot is snapped to the 5 nm grid.

The rows, from the bottom, are a substrate tie, the stage 1 tail, the two rows of the
cross-quad, the latch nmos with the ``b`` node capacitors beyond them, the latch pmos with the
reset devices, a well tie, the stage 2 pmos and nmos rows, a substrate tie, the clock buffer
with the two NAND halves of the SR latch beside it in one nmos and one pmos row, and a well tie.
Four tap strips serve eleven rows, where the old floor plan had five strips and separate bands
for the clock buffer and the SR latch. The reset device of ``s1_bp`` sits between the latch pmos
and the axis where it fits and is at least 0.75 um tall, and beyond the ``x`` reset device
otherwise. The frame lies 0.3 um past the outermost active area, 0.31 um past a pmos (the
PCell's own well), and far enough out that the vdd column clears the Metal3 columns of the stage
2 and SR latch outputs. A point whose stage 2 reset devices would reach its latch pmos is
refused.

The floor plan draws the NAND SR latch with one stage 1 tail on ``ck1`` and an nmos stage 2 on
``ck2``, with or without the ``b`` node capacitors. The sizer searches only these two
structures. The other six are still predicted, with no area. The layout of the design point is
10.25 um by 29.255 um (299.9 um2), the first cut's sizes take 9.89 um by 26.59 um (263.0 um2,
against 285.9 um2 in its own older layout and 376.8 um2 in attempt 5's floor plan), and attempt
5's sizes with the NAND latch take 328.7 um2. ``tests/test_latch_floorplan.py`` holds the outline
to the drawn box of these points and of the built layout in every run.

Wiring
~~~~~~

Every net but the supplies gets a wiring capacitance from the floor plan before any other
model runs: 0.196 fF per um of the half perimeter around the centres of the devices on the net,
plus 0.486 fF per device. The two factors are a least-squares fit to the extracted netlist of
attempt 6's first dense point, which a search without capacitors gave, drawn and extracted with
``signoff sim offset_mc`` in a scratch build on 2026-12-24. Against that netlist the estimate lies within 0.82 to 1.16 of the
extracted wiring on the integrating nodes (``s1_bp``, ``s1_bn`` 0.82, ``s1_xp``, ``s1_xn``
0.94), the stage 2 outputs, the outputs (0.99 and 1.07) and the clocks (``ck1`` 1.12, ``ck2``
1.02). It is half the extracted wiring on ``inp`` and ``inn``, whose pins run round the
cross-quad, and 0.69 on ``s1_tail``, and three times it on the tiny NAND nodes. With the
estimate in place of that netlist's wiring the models moved by under 2.5 % in offset and delay.
``lynx size latch --predict`` adds the same estimate unless ``--netlist`` names an extracted
netlist.

Capacitors
~~~~~~~~~~

A capacitor on each ``b`` node lengthens the integration and lowers the offset, and the dense
floor plan takes away much of the wiring that did so in attempt 5's layout. On attempt 5's
extracted netlist, with the same 40 mismatch samples (a scratch run with the netlist edited and
given to ``signoff sim offset_mc`` through a configuration of its own, 2026-12-24), the offset
sigma moved as follows.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Wiring and added capacitance
     - ``ff_hot`` (mV)
     - ``tt_hot`` (mV)
   * - As extracted
     - 4.71
     - 4.33
   * - Wiring on the ``s1_b`` and ``s1_x`` nodes halved
     - 4.96
     - 4.57
   * - Wiring on ``ck2`` times 0.3
     - 4.78
     - 4.38
   * - Wiring on ``ck1`` halved
     - 5.09
     - 4.73
   * - All three, the dense estimate
     - 4.97
     - 4.59
   * - The dense estimate and 4 fF on each ``b`` node
     - 4.51
     - 4.15
   * - The dense estimate and 8 fF on each ``b`` node
     - 4.19
     - 3.84
   * - The dense estimate and 4 fF on each ``x`` node
     - 4.81
     - 4.46

Capacitance on the ``b`` nodes is what helps, and the slower ``ck1`` edge of a long wire helps
too, which no model holds. The offset model therefore takes the whole offset times
(Cb / (Cb - C))^-0.63, where C is the capacitors' gate capacitance at VGS = VDD with no drain
voltage and Cb is the ``b`` node with them. The exponent fits both added capacitances at both
corners within 0.04. The fit covers ratios up to 1.33, and no more than a ratio of 2.5 is
credited. The design point sits at 1.92 to 2.02, and its offset after extraction came out at
0.83 to 0.90 of the prediction (section Attempts), so the model held that far. The capacitor is an nmos of 0.5 um
length whose width the search chooses, with its source, drain and body on ``vss``.

Held against simulation
~~~~~~~~~~~~~~~~~~~~~~~

``make study-runs`` writes the design points of ``designs/studies/latch_models.toml`` (the
first cut, and the input pair 1.5 times wider, the stage 1 latch pairs twice as long, the
stage 1 tail half as wide, the clock buffer half as wide, and the last three changes together)
with their schematics and benches under ``build/study/latch_models``, and runs ``signoff sim``
on each at ``tt``, ``ff_hot`` and ``ss_hot`` on the schematic, with 40 mismatch samples for the
offset. For the first cut it also runs six more offset sets, each with the kit's ``mm_ok`` left
on for one device group's instances only. ``make sizer-predictions`` then writes
``reports/sizer_predictions.md``, with the extracted first cut of the last sign-off run at all
seven corners. The first pass of the runs named in that report, on 2026-12-23, took 22
minutes on 8 cores (92 CPU minutes). Its noise runs were then made again, one corner to a run,
with the noise bench's level moves, from 05:54 to 06:17. The ratios of predicted over simulated
were as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Figure
     - Schematic, 6 points at 3 corners
     - Extracted first cut, 7 corners
     - Where it misses
   * - Offset sigma
     - 0.57 to 0.88
     - 0.73 to 0.96
     - low everywhere, least at ``tt`` and ``ss_hot``
   * - Delay
     - 0.67 to 0.93
     - 0.85 to 1.25
     - always low, worst for the long latch pairs
   * - Energy
     - 0.73 to 1.01
     - 0.99 to 1.16
     - low at ``ff_hot``
   * - Noise, input pair
     - 0.85 to 2.32
     - 0.80 to 1.09
     - high at ``ff_hot``

These are the physical models alone, after two changes made for the search: the latch nmos
threshold is read 0.6 V above its body (the ``b`` nodes sit near VDD - VTn when it turns on, and
the tables stop at 0.6 V of VSB), and the tail node is found on a grid of 120 steps in two table
lookups instead of by ``brentq``, which changed no figure by more than 0.01 % and made a
prediction a third faster. The body effect raised VTn by 17 % to 26 %, most at ``ff_hot``, so
the offset model, which was close at ``ff_hot`` and low elsewhere (0.65 to 1.05 before), is now
low by a similar factor at every corner, which a single factor can correct. One group at a time,
the input pair's share is predicted at 0.81 to 0.85 of the simulated one and the latch nmos at
0.77 to 1.14, while the latch pmos is predicted 1.4 to 1.7 times too high, and the precharge
devices (1.1 mV to 1.9 mV simulated) and stage 2 (0.3 mV to 0.5 mV) are missing or far too
small. The groups also do not add. The root sum of squares of the six single-group sets is
7.5 mV to 8.8 mV, against 9.4 mV to 11.3 mV with every group on, so the terms interact (one
group's mismatch moves the gain through which another acts), which a sum of independent
variances cannot show. Only the combined change moved the simulated sigma by more than two
standard errors of a 40-sample estimate (at ``tt`` and ``ff_hot``), and the model moved it the
same way.

The delay model is low everywhere and worst for the long latch pairs (0.67 to 0.71), whose
regeneration is slower than tau from gm at VDD/2 gives. It moves the right way for every
change the simulation can resolve. The input pair change moved the simulated delay by under
1 %, and energy by under 1 % for the combined change at ``ff_hot``. Energy moves the right way
for every other change.

The noise bench gave no figure at ``ff_hot`` for the long latch pairs and the half tail, even
after both level moves. There the lower level gave no ones at all, and the half tail still gave
14 zeros in 103 decisions at +0.8 mV. Under the noise bench's 2.5 ns clock these two points do not decide like
a latch with Gaussian noise at ``ff_hot``. Their trip point lies well away from the one that
``offset_mc`` finds with its 2 ns clock, and they show a memory of the last decision. This is
the corner where weak tails and long devices left ``q`` stuck on the schematic before, and the
models cannot see it, so the sizer must simulate each point it accepts.

The ``stage_order`` bench holds the input 0.1 mV above ``inn`` for two decisions, then below in
a second run, and prints whether stage 2 ended the second decision on the other side from stage
1, read on ``s1_xn - s1_xp`` and ``s2_xp - s2_xn`` as ``ck`` falls, which lean the same way for
an nmos and a pmos stage 2 (``tests/test_stage_order.py`` holds it against ideal stages). With
only stage 2's mismatch on (``python -m lynx.latch_study run --only order``, 2026-12-23 07:15), the
first cut ended opposite in 2 of 40 samples at +0.1 mV and 0 of 40 at -0.1 mV at ``ff_hot``, and
in none at ``ss_cold``.

Both decisions of a run see the same input, because a decision of the other sign just before
leaves the first cut deciding like that one at 0.1 mV and ``ff_hot``. In a one-off run of that
kind on 2026-12-23 without mismatch, stage 1 decided right and stage 2 and ``q`` followed the
previous decision at both signs, and with stage 2's mismatch on stage 1 itself followed it at
-0.1 mV. The first cut therefore carries more than 0.1 mV of memory at ``ff_hot``, which no row of
the specification measures directly and which the transient runs of each point the sizer
accepts must catch.

Extraction moved the first cut's figures, at ``tt``, ``ff_hot`` and ``ss_hot``, by 1.17 to 1.19
in delay, 1.17 to 1.21 in energy, 0.83 to 0.85 in offset sigma and 0.76 to 0.96 in noise
(extracted over schematic). The wiring raises the integrating capacitance, and with it the
integration gain, so the extracted offset and noise are lower than the schematic's. The model
with the wiring added holds the extracted first cut closer than the schematic points.

Structures
~~~~~~~~~~

``lynx/latch_design.py`` builds the device list and the ``[names]``, ``[mirror]`` and
``[energy]`` tables of a design point from one size per device role and two structural
choices, which it also reads back from a design point's devices:

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Choice
     - Values
     - Devices
   * - ``sr``
     - ``nand``, ``symmetric``
     - The NAND latch of the first cut, or a latch in which ``q`` is pulled up by ``s2_xn`` and
       pulled down by ``s3_xpb``, the inverse of ``s2_xp`` (and ``qb`` the other way round),
       with weak cross-coupled keepers
   * - ``tail``
     - ``switch``, ``split``
     - One stage 1 tail on ``ck1``, or ``s1_tail`` on ``ck1`` beside ``s1_tail_late`` on
       ``ck2``, with two more inverters making ``ck3`` for stage 2
   * - ``stage2``
     - ``nmos``, ``pmos``
     - The nmos StrongARM of the first cut, or a pmos one whose tail runs on the inverse of
       its clock (``ck2_b``, or ``ck3_b`` after a split tail) and whose nodes nmos devices
       hold at ground. Its outputs rise, so the NAND latch becomes a NOR latch and the
       symmetric latch pulls ``q`` down from ``s2_xn`` and up from the inverse of ``s2_xp``

The first cut built again from its own sizes equals ``designs/sense_latch.toml`` in every
table (``tests/test_latch_design.py``). A study point can
name a structure and the sizes of the roles it adds, and ``designs/studies/latch_structures.toml``
puts the first cut's sizes into each structure, with a 1 um tail on ``ck1`` and a 4 um one on
``ck2`` for the split tail, and a 4 um pmos tail and input pair for the pmos stage 2. In the runs
named in ``reports/latch_structures.md`` (``make study-runs STUDY=latch_structures``,
2026-12-23) the symmetric latch took 81 ps to 112 ps off the delay (441 ps, 377 ps and 555 ps
at ``tt``, ``ff_hot`` and ``ss_hot``) and left offset and energy where they were. The split
tail lowered sigma to 6.3 mV to 7.6 mV (from 9.4 mV to 11.3 mV), but cost 46 ps to 72 ps and
20 fJ with these sizes. The pmos stage 2 cost 20 ps to 44 ps and 22 fJ to 28 fJ, and its sigma
of 8.5 mV to 9.9 mV is within two standard errors of the first cut's. The split tail, pmos stage
2 and symmetric latch together gave 6.5 mV to 7.3 mV, 454 ps to 684 ps and 266 fJ to 300 fJ.

The models moved offset and delay the right way for every change the runs resolve, and noise
for all but the pmos stage 2 at ``ff_hot``. These figures are from the physical models before the
latch nmos threshold took the body effect; ``reports/latch_structures.md`` was written again
with it. The delay model holds the pmos stage 2 points at 0.81 to 1.08, closer than the nmos
ones, but it puts the cost of the pmos stage 2 alone at 47 ps
to 172 ps against 20 ps to 44 ps simulated. Energy rose by 19 fJ to 21 fJ with the split tail,
and the model predicted a fall at ``tt`` for both split points with an nmos stage 2 and at
``ff_hot`` for the one with the symmetric latch. The strong
tail's share of the crowbar charge during regeneration was added to the model after this run
showed the wrong way at all six split cases, and it turned three of them, so the other three
stay listed. The symmetric latch's delay is predicted 0.65 to 0.72 of the simulated one, lower
than the NAND latch's.

Search
~~~~~~

``lynx size latch`` (``lynx/latch_size.py``) reads the limits of the sense latch's rows from the
specification, the margins from ``designs/sizer/latch_margins.toml``, the factors of the models
from ``designs/sizer/latch_calibration.toml`` and the sizes of every role it does not vary from
``designs/sizer/latch_seed.toml``. A predicted figure times its extraction, model and sample
margins must meet the row's limit. Each margin names the run it was measured in: extraction over
schematic for the first cut (1.19 for delay and 1.21 for energy, none for offset and noise, which
extraction lowered), the calibration's own margin for offset, delay and energy (1.22, 1.20 and
1.15 in the committed file), 1.19 for noise from the study runs, and 1.25 on offset for the two
standard errors of a 40-sample sigma. The systematic offset is set by the layout's symmetry and
is not predicted.

The variables are the input pair's unit width and length, both stage 1 latch pairs' widths and
lengths, the stage 1 tail's width and length (a long tail is the current-limited tail), the stage 1
precharge, the late tail of a split, the width of the ``b`` node capacitors, one scale each for
the clock buffer, stage 2 and the SR latch, a scale on the inverters between ``ck1`` and stage 2's
clock (the ``ck2`` delay), and the input common mode from 0.87 V, the preamp's floor in design
review R11, to 0.9 V. The common
mode is written into the design point (``[design] common_mode``), and every bench takes it
from there.

The score is the largest share of its limit that any row takes at ``ff_hot``, ``ss_hot`` and
``ss_cold``, so that a score under 1 means every row is met. A row that has been met once must
stay met, so the sizer reads ``signoff/pending`` and holds every predicted row that is not
pending there (now the random offset, the noise and the area). Each unit by which a held row's
share exceeds 1 adds 100 to the score, more than any pending row can win back, and each unit of
the area adds a million, because the area is the drawn box itself and has no margin to trade.
The rules count as rows whose limit is 1, and each unit by which one is broken adds 1,000,
because a point that breaks one does not work:

- The ``ck2`` rule. Stage 1's difference at the 5 mV overdrive when stage 2's clock crosses mid
  supply must be at least ten times stage 2's own offset sigma. It uses the physical
  integration time and time constant, because the calibrated ones also carry the swing to the
  rail and stage 2's own time. Stage 2's sigma carries the calibration's stage 2 factor (0.33 on
  the sigma in the committed fit), which was fitted for stage 2's share of the input offset and
  makes the rule looser than the physical sigma would.
- The reset rule. 2.5 half-swing times, C VDD / (2 I_eff), of the slowest precharge device of
  either stage must fit in the 0.95 ns low phase of the benches' 2 ns clock. It was added after
  attempt 1 below with four half-swing times, and cut to 2.5 once the wiring came into the
  model, because attempt 6's first dense point read 1.47 on four at ``ss_hot`` and still reset
  fully in every cycle of the noise bench on its extracted layout.
- The decide rule. The delay, plus ln(50) regeneration time constants for an input of 0.1 mV
  rather than 5 mV, must end before stage 2's clock falls, 0.95 ns after ``ck`` plus the
  buffer's delay to stage 2's clock. Without it the search took weak tails whose ``q`` did not
  rise within the bench at ``ff_hot`` (the first two searches of attempt 6). It does not see
  decisions near the trip point that stay unfinished when stage 2's clock falls at ``ss_hot``
  after extraction (section Next correction).

The stage 1 tail is at most 0.3 um long. A later search point of attempt 6, with a 0.44 um tail,
gave no ones at 0.1 mV above the trip point that the noise bench had found at ``ff_hot``, and longer
tails left ``q`` stuck at ``ff_hot`` on the schematic before.

scipy's ``differential_evolution`` searches each structure the layout draws (population 4 per
variable, 10 generations), then the best one again from its own best point (population 8, 80
generations). With 30 generations the long search of the structure with capacitors stopped at a
score of 45, at a point whose acceptance runs it refused, where 80 generations found 32. Differential evolution was chosen because the
score has corners wherever the binding row changes and the structures' models are not smooth in
every size, and it needs no gradient. Its seed and population are fixed, so the same tables give
the same point, and the structures run side by side in processes with the same result
(``tests/test_latch_size.py``). Each structure's best point is predicted at all seven corners,
where the rules are checked again.

The points are then taken in order of score. Each is simulated with the ``delay`` bench at
``ff_hot`` and ``ss_hot`` on its schematic (``lynx/latch_accept.py``). A point is refused where
the bench gives no delay (``q`` stuck or wrong), or where the delay it gives is above the
prediction times the model's delay margin, because the models do not hold there. The next
structure's point is then tried. The runs, and each refusal with its reason, are written into
the design point's ``[sizer]`` table. A test takes the first cut and a point the models prefer to
it (a 1 um tail in one finger, ``ck1b_n`` of 1 um and ``ck2_p`` of 0.3 um) whose ``q`` stays low
at ``ff_hot``, and the sizer takes the first cut. When no point scores under 1, the command names
the binding row and exits 1, and ``--best`` writes the best accepted point, marked as missing
those rows.

Calibration
~~~~~~~~~~~

The physical models miss by factors that are alike over the study points (the table above), so
``python -m lynx.latch_calibrate`` (``make calibration``) fits factors on their parts to every
schematic study run: one factor each on stage 1's integration and regeneration times, a quarter
of stage 2's modelled time (a free fit takes it to zero, which would let the search shrink stage
2 at no cost), one variance factor each on the input pair, the stage 1 latch pairs together and
stage 2, and one factor each on the switching energy outside the clock buffer, the clock buffer
and the crowbar charge. The offset and energy factors are fitted on the calibrated times. The
noise keeps the physical integration window. A test fits model figures made with known factors
and gets them back. The greatest simulated over predicted figure after the fit is the model's
margin.

The committed fit (40 cases, the two studies at three corners and attempt 2 at seven) gives an
integration factor of 2.44, a regeneration factor of 2.09 and input-pair variance 3.58 times the
physical one, and predicted over simulated of 0.82 to 1.16 for offset, 0.83 to 1.14 for delay and
0.87 to 1.08 for energy. The fit before attempt 2 was added (33 cases) gave 0.81 to 1.14, 0.92 to
1.12 and 0.90 to 1.07. Attempt 1's runs are left out, because that point never reset.

Attempts
~~~~~~~~

Each attempt is a search, its point confirmed on the schematic at all seven corners with every
bench and 40 mismatch samples (``make candidate-runs ATTEMPT=N``, study
``designs/studies/latch_attemptN.toml``, the point in ``designs/sizer/attempts``), and the
models corrected from what the runs showed. The points of attempts 4 and 6 were laid out and
signed off without these runs, and only their two acceptance runs and the schematic ramp of
``make ramp-schematic`` are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 30 22 40

   * - Attempt
     - Point and models
     - Schematic, worst corner
     - What it showed
   * - 1
     - Symmetric SR latch, one tail, nmos stage 2, common mode 0.883 V, 0.33 um precharge on
       19 fF nodes. First calibration, no reset rule. Predicted 5.1 mV, 600 ps, 295 fJ, score 1.59.
     - No delay at any corner, 8.3 mV, 381 fJ
     - Stage 1 never reset in the low phase (``s1_xn`` back at 1.1 V after 0.9 ns), so every
       decision followed the last. The reset rule was added. Its figures measure no working
       latch and are left out of the calibration.
   * - 2
     - The same structure, common mode 0.883 V, input pair 17.5 um by 0.45 um a side, tail
       2.15 um by 0.31 um, 1.1 um precharge. Predicted 3.9 to 5.0 mV, 348 to 631 ps, 295 to
       300 fJ, score 1.62.
     - 5.34 mV (``ff_hot``), 708 ps (``ss_hot``), 354 fJ (``ff_hot``), 0.05 mV systematic
     - The best figures so far on every row. Offset predicted at 0.88 to 0.95, delay at 0.77
       to 0.89 (low at the ``ff`` corners), energy at 0.84 to 1.05. Its runs were added to the
       calibration.
   * - 3
     - Refit with attempt 2. The search's three best points (nmos stage 2) were refused,
       their ``ff_hot`` delays 1.5 to 1.9 times the prediction, and the symmetric SR latch with a
       pmos stage 2 was taken, score 2.06.
     - 7.50 mV (``ff_hot``), 678 ps (``ss_hot``), 381 fJ (``ff_hot``), 0.45 mV systematic
     - Offset predicted at 0.90 to 1.02, delay at 0.82 to 1.11, energy at 0.89 to 1.10. The
       pmos stage 2 costs offset and energy against attempt 2 for 30 ps. It could not be
       drawn as it stood (five fingers to an input unit, widths off the kit's grid, 0.155 um
       keepers).
   * - 4
     - The layout's limits in the search: even finger counts for the input units, sizes on
       the 5 nm grid, no finger under 0.3 um, keepers 0.3 um by 1.0 um. Two nmos-stage-2
       points refused (``ff_hot`` delay 1.5 times the prediction), the symmetric SR latch with
       a split tail and an nmos stage 2 taken, score 2.05, common mode 0.898 V.
     - After extraction: 7.34 mV (``ff_hot``), 723 ps (``ss_hot``), 475 fJ (``ff_hot``),
       0.65 mV systematic, 532 um2
     - Laid out and signed off. The grid and finger limits alone moved the search from the pmos
       stage 2 with one tail to a split tail with a pmos stage 2, and the keeper limit on to an
       nmos stage 2. The area model put the layout at 364.7 um2, 1.46 times low.
   * - 5
     - The layout script's floor plan as the area model (section Area), nothing else changed. The
       symmetric SR latch with one tail on ``ck1`` and an nmos stage 2 on ``ck2`` taken, score
       1.76, common mode 0.877 V, input units 8.92 um by 0.425 um. Predicted 4.20 to 5.75 mV,
       354 to 618 ps, 309 to 317 fJ, 501.7 um2.
     - 5.90 mV (``ff_hot``), 655 ps (``ss_hot``), 356 fJ (``ff_hot``), 0.05 mV systematic;
       after extraction 4.71 mV, 871 ps, 410 fJ, 0.15 mV, 501.7 um2
     - The design point (the sense latch document, Trust table). The first point to meet the
       random offset after extraction, with less energy and area than attempt 4's, for 148 ps
       more delay at ``ss_hot``. On the schematic the offset was predicted at 0.94 to 1.05,
       delay at 0.85 to 1.00 and energy at 0.89 to 1.10; after extraction at 1.19 to 1.41,
       0.66 to 0.75 and 0.78 to 0.89. The delay miss is mostly wiring the search does not
       count (section Next correction). Stage 2 ended opposite to stage 1 in 15 and 9 of 40
       stage order samples at ``ff_hot``.
   * - 6
     - The dense floor plan as the area model (section Area), its wiring in every prediction
       (section Wiring), the ``b`` node capacitors (section Capacitors), the rows met once held
       (section Search rules), the reset rule at 2.5 half-swing times and the decide rule. The
       NAND SR latch with one tail and an nmos stage 2, capacitors 3.16 um by 0.5 um, taken,
       score 31.68, common mode 0.886 V, input units 5.65 um by 0.465 um. Predicted 3.28 to
       4.19 mV, 713 to 1254 ps, 487 to 499 fJ, 299.86 um2.
     - Acceptance runs only, 657 ps (``ff_hot``) and 975 ps (``ss_hot``). After extraction 3.47 mV
       (``tt_hot``), 1186 ps (``ss_hot``), 386 fJ (``ff_hot``), 0.65 mV systematic, 299.9 um2
     - The design point (the sense latch document, Trust table), the first to meet the area and
       the random offset together. After extraction the offset was predicted at 0.83 to 0.90,
       the delay at 0.86 to 1.01 and the energy at 0.67 to 0.77. Its trip point depends on
       the decision before it, by up to +/-3.5 mV on the schematic at ``ff_hot`` and 1.0 mV after
       extraction at ``ss_hot`` (the sense latch document, section Decisions that follow the
       last one). ``make candidate-runs ATTEMPT=6`` was not run.

No point of any structure meets every row, in any attempt. Attempts 4, 5 and 6 are laid out and
signed off, and attempt 6's figures are held against its predictions in the trust table of the
sense latch document. Attempt 5's point was the first to meet the random offset, and the offset
row left ``signoff/pending`` with it. Attempt 6's meets the offset and the area, which the first
cut had met and attempts 4 and 5 missed. The best figures after extraction at their worst
corners are attempt 6's 3.47 mV of offset sigma and 299.9 um2, attempt 6's 386 fJ and attempt
4's 723 ps. On the schematic the best were attempt 2's 5.34 mV and 354 fJ and attempt 3's 678 ps. The rows move against each other
along one trade. The input pair and latch nmos that bring the offset under 5 mV load the ``b``
and ``x`` nodes (28 fF on each ``b`` node of attempt 5 with its wiring), which the precharge must
recharge in every cycle, so energy rises as the offset falls, and the current that would recover
the delay costs energy again. In attempt 6 the ``b`` node capacitors bought the offset in the
area, and the delay grew to 1186 ps. The delay and energy rows and ``sizing:latch`` stay pending
with these figures. Attempt 3's candidate also let stage 2 decide before stage 1 in more mismatch
samples than the first cut (5 and 7 of 40 at ``ff_hot``, against 2 and 0), and left one
noise-bench decision unresolved at ``tt_cold`` and at ``ss_cold`` (``make candidate-runs
ATTEMPT=3``).

``make bench-size`` loads the tables of the seven corners, predicts the first cut 20 times, and
runs the whole search with its acceptance runs. On 2026-12-23, on 8 idle cores, the tables
loaded in 3.0 CPU s and each prediction at seven corners took 291 ms. Finding the tail node on
a grid later took a prediction at three corners from 52 ms to 34 ms. The search with its
acceptance runs (``make size`` of 2026-12-23 12:40, the committed candidate) took 248 s of wall
time and 11.9 CPU minutes on 8 cores, most of it in the longer search of the best two
structures, which run one to a core. For attempt 6, with the floor plan and its wiring in every
prediction and 80 generations in the refinement, the search with its acceptance runs took 722 s
of wall time and 12.9 CPU minutes on 6 cores (2026-12-24). CI runs it once in ``make test``.

Next correction
~~~~~~~~~~~~~~~

The wiring of the floor plan is now in every prediction, and the area, the random offset and the
noise are held. What the search does not see is how long a decision near the trip point takes.
The decide rule holds the delay at 0.1 mV against the fall of ``ck2`` and read 0.98 at ``ss_hot``
for the design point, yet after extraction a decision within about a millivolt of the trip point
at ``ss_hot`` does not finish before ``ck2`` falls, and the SR latch keeps the decision before
(the sense latch document, section Decisions that follow the last one). The sizer's point for
the SR latch with its input nmos at the rail read 0.95 on the rule, and its layout tripped
5.4 mV apart after a 0 and after a 1 at ``ss_hot``. The rule needs the swing of stage 2 that sets
the SR latch, with stage 2's input pair falling with stage 1's common mode, and an acceptance run
of a run of ones followed by a small input, as the acceptance runs now hold the delay. Only then
can the SR latch take its input nmos at the rail, which removes the load that follows the last
decision at ``ff_hot``.

The next attempt also needs the calibration refit with the runs of attempts 3 to 6, the ``ck2``
rule taken at the input's noise level rather than at 5 mV (attempt 5's stage 2 ended opposite
to stage 1 in 15 of 40 samples at 0.1 mV and ``ff_hot``), and the delay margin measured again
against the wiring estimate. None of these was made in this round. The delay row stays the
trade of the Attempts section: the capacitors that hold the random offset at 300 um2 slow stage
1, and current that would win the delay back costs energy.
