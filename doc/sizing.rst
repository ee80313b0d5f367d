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
exactly once and every column present. A ``Tables`` set finds a table by device, corner and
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
