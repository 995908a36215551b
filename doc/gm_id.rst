gm/ID tables
============

The gm/ID tables describe the kit's 3.3 V devices, sg13_hv_nmos and sg13_hv_pmos, for sizing by the gm/ID method. A table holds six quantities of one device at one corner, one temperature and one finger width, swept over gate length, body bias, drain voltage and gate voltage. There are 180 tables, one for each device, corner, temperature and finger width, and a manifest that describes them.

Contents
--------

Every table is taken on a single device in one finger, with its source at 0 V and its bulk reverse-biased by VSB (below the source for the NMOS, above it for the PMOS). The corners are the sections mos_tt, mos_ss, mos_ff, mos_sf and mos_fs of the kit's HV corner library, cornerMOShv.lib. For the PMOS the gate and drain are swept negative, and the VGS, VDS and VSB axes hold magnitudes.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Axis
     - Values
   * - Device
     - nmos (sg13_hv_nmos), pmos (sg13_hv_pmos)
   * - Corner
     - tt, ss, ff, sf, fs
   * - Temperature
     - -40, 27 and 85 C
   * - L, NMOS
     - 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10, 20 and 40 um
   * - L, PMOS
     - 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10, 20 and 40 um
   * - Finger width
     - 0.5, 1, 2, 2.5, 5 and 10 um
   * - \|VSB\|
     - 0, 0.5, 1, 1.5, 2, 2.5 and 3 V
   * - \|VDS\|
     - 0.1, 0.2, 0.4, 0.8, 1.65, 2.4 and 3.3 V
   * - \|VGS\|
     - 0 to 3.3 V in 10 mV steps (331 points)

The shortest lengths are the rated minimums of the two devices, and the longest serve the current array's mirror devices, which weak inversion at 24 nA would otherwise make too unequal. The finger width is an axis because narrow fingers carry less current per um at the same bias (nmos tt 27 C, L = 10 um, VGS = 0.603 V: a 1 um finger carries 15.8 % less current per um than a 5 um one, and a 2.5 um finger 4.9 % less), so a mirror is sized from the table of its own finger width. The body axis serves devices whose well sits away from their source, such as the comparator's input pair with its n-well on VDD, about 1.85 V above the pair's common source. For that pair (pmos tt 27 C, L = 1 um, 5 um fingers, \|VDS\| = 1 V, gm/ID 24.1 /V) the lookup gives \|VGS\| = 1.288 V at \|VSB\| = 1.85 V and 0.548 V at VSB = 0. The operating point of the comparator cell at its trip point has 1.289 V. The quantities are computed from the model's operating-point values ids, gm, gds, cgg and vth, taken as magnitudes. Each is stored in single precision as an array over L, VSB, VDS and VGS, in that order.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Name
     - Unit
     - Quantity
   * - id_w
     - A/um
     - Drain current over the width
   * - gm_id
     - 1/V
     - Transconductance over drain current
   * - gm_gds
     -
     - Intrinsic gain, gm over gds
   * - cgg_w
     - F/um
     - Total gate capacitance Cgg over the width
   * - vt
     - V
     - Threshold voltage as the model reports it
   * - ft
     - Hz
     - Transit frequency, gm / (2 pi Cgg)

Building the tables
-------------------

You build the tables with::

   make tables

It runs ``jinn-slope tables --out build/tables --jobs N --pdk-root PDK_ROOT``, with N the number of cores and PDK_ROOT defaulting to ``/opt/pdk``. Each table is one ngspice deck, ``sweep.sp``, that places every length of the device side by side at one finger width and sweeps VGS once for each VSB and VDS (49 sweeps). The build runs one ngspice (batch mode, one thread) on each of its workers. Every deck runs in its own folder under ``build/tables/runs`` (for example ``build/tables/runs/nmos_tt_+27C_5um``), with a copy of the kit's ``.spiceinit`` beside it and PDK=ihp-sg13g2 in its environment. The ``.spiceinit`` loads the PSP models and finds the model library through PDK_ROOT and PDK, and the build passes ``--pdk-root`` to ngspice as PDK_ROOT. The build stops with an error if ngspice exits with a non-zero status or writes an error line into ``sweep.log``. Once a table is stored, the text files of its sweeps are deleted, and its folder keeps the deck and the log.

The tables are written to ``build/tables`` as one NumPy archive each, named after device, corner, temperature and finger width (``nmos_tt_+27C_5um.npz``, about 6 MB, 1.1 GB in all). The manifest ``build/tables/manifest.json`` is written last, so a build that fails leaves none. It holds the kit and library, the axes, the units, the definitions of fT and of the axes, the command line of the build, the ngspice version and the list of tables. Each worker is a process that runs ngspice on one table, reads its 49 sweeps with NumPy's text reader and writes the table, so the reading runs in parallel as the sweeps do. Before this change the sweeps were read in threads of one Python process, one line at a time, and that reading waited on itself. Measured one after the other on the same 8-core machine with nothing else running (``jinn-slope tables --jobs 8``, 2026-12-24), the earlier build took 177.3 s (904 s user and 32 s system CPU) and this one 90.3 s (679 s user and 25 s system). All 180 tables of the two builds were compared array by array and are equal. The 90 s are now the sweeps themselves, about 3.2 s of ngspice a table. A VGS step of 20 mV would halve them, but the lookup's linear interpolation between grid points then misses ID/W by up to 1.5 % and gm/ID by up to 1.7 % at the midpoints (the 10 mV tables read at every other point, all 180 tables, conducting branch below gm/ID 40 /V), against under 0.5 % at 10 mV, so the step was kept.

The sweeps hold Cgg only, so the manifest also carries the gate overlap capacitance of one side (source or drain) of each device at each corner, read from the kit's PSP card ``sg13g2_moshv_parm.lib`` as epsroxo eps0 lov / toxovo a um of width, with pre_layout = 1 and the corner's toxovo factor from ``cornerMOShv.lib``. At tt it is 0.297 fF/um for the NMOS and 0.173 fF/um for the PMOS. ``Tables.overlap`` reads it, and the charging path's step prediction uses it (page "Charging path (ss_charge and ss_core)").

Looking up a point
------------------

You look a bias point up by device, corner, temperature in C, L in um and \|VDS\| in V, the body bias \|VSB\| in V (``--vsb``) and the finger width in um (``--finger-w``), and exactly one of gm/ID (``--gm-id``), ID/W (``--id-w``) or \|VGS\| (``--vgs``). The body bias and the finger width are required, so a lookup never assumes a bulk on the source or a finger of the tables' choosing. The answer holds every quantity at that point::

   $ jinn-slope lookup nmos tt 27 2 0.8 --vsb 0 --finger-w 5 --gm-id 20
   vgs      0.594348
   id_w     7.44417e-08
   gm_id    20
   gm_gds   261.571
   cgg_w    3.88848e-15
   vt       0.58586
   ft       6.10261e+07

From Python the same point is::

   from jinn_slope.lookup import Tables

   point = Tables("build/tables").point("nmos", "tt", 27, 2.0, 0.8, vsb_v=0.0, w_um=5.0, gm_id=20)

which returns a dictionary with the same keys. ``vsb_v`` and ``w_um`` are keyword arguments without a default. ``--tables`` selects another build folder.

Between grid points the curves against VGS are interpolated linearly in temperature, in ln L and in VDS, with ln(ID/W) interpolated in place of ID/W. The body bias moves the curves along VGS, so the two curves either side of a VSB are first shifted along VGS to the threshold at that VSB and then mixed, with weights linear in VSB. The threshold at that VSB comes from a parabola through the mean threshold of three neighbouring grid points, because the threshold bends with VSB. Mixed at equal VGS, the curves gave 6 % too little current at VSB = 1.75 V in moderate inversion (nmos ff 85 C, L = 0.8 um), and with the threshold interpolated linearly the lookup gave 2 % too little at VSB = 1.2 V in weak inversion (pmos fs -40 C, L = 2 um). The finger width is not interpolated, and a width that has no table is refused. The requested value is then found on the combined curve, and every quantity is read there.

Only the conducting branch answers. At high VDS the current first falls with VGS (gate-induced drain leakage) before the channel turns on, and on that leakage branch gm/ID has a peak of its own, at VGS near 0. The conducting branch therefore starts at the least current of the curve and, from there, at the first point that carries at least 1e-12 A/um. A gm/ID is inverted on the part of that branch from its gm/ID peak up to VGS = 3.3 V, so that every gm/ID has one answer on the strong-inversion side. The peak is searched among points whose gm/ID is below 1/UT, the bound of weak inversion. At \|VDS\| = 2.9 V, pmos tt 27 C, L = 2 um and gm/ID 20 /V the lookup gives VGS = 0.636 V and 1.94e-8 A/um, where the whole curve's peak would have given 0.031 V and 8.9e-15 A/um on the leakage branch. The lookup never extrapolates. These requests are refused with an error (exit status 2 from ``jinn-slope``, TableError from Python):

* a temperature, L, VSB, VDS, VGS or ID/W outside the table's axis or range,
* a finger width that has no table,
* a VGS below the conducting branch, or an ID/W below 1e-12 A/um,
* a gm/ID above the peak of the conducting branch, that is beyond weak inversion,
* a gm/ID below the least value, which is at VGS = 3.3 V,
* an unknown device or corner.

The message of a refused gm/ID names the peak or the least value. The peaks below were read that way, with ``jinn-slope lookup nmos tt 27 2 0.8 --vsb 0 --finger-w 5 --gm-id 40`` and its equivalents for the other device and temperatures, at L = 2 um, 5 um fingers, VSB = 0 and \|VDS\| = 0.8 V. The slope factor is n = 1/(UT gm/ID) with UT = kT/q.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Temperature
     - UT
     - NMOS peak gm/ID
     - NMOS n
     - PMOS peak gm/ID
     - PMOS n
   * - -40 C
     - 20.09 mV
     - 37.52 /V
     - 1.33
     - 33.12 /V
     - 1.50
   * - 27 C
     - 25.86 mV
     - 28.46 /V
     - 1.36
     - 25.06 /V
     - 1.54
   * - 85 C
     - 30.86 mV
     - 23.21 /V
     - 1.40
     - 20.41 /V
     - 1.59

In weak inversion gm/ID does not stay flat but creeps up with current towards its peak. The n above, taken at the peak, is therefore the smallest that the curve implies. At 27 C, L = 2 um and \|VDS\| = 0.8 V the least gm/ID is 0.2824 /V for the NMOS and 0.3511 /V for the PMOS (``--gm-id 0.1`` is refused with these values).

Checks against the simulator
----------------------------

``tests/test_tables.py`` holds the lookup to direct ngspice operating points of two-finger devices at VGS values off the table's grid. In each case ID/W and gm/ID must agree within 1 %. The table below gives the lookup's error against the direct value.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 15 15

   * - Device, corner, temperature
     - L
     - Finger width
     - \|VSB\|
     - ID/W
     - gm/ID
   * - nmos tt 27 C
     - 2 um
     - 5 um
     - 0
     - -0.09 %
     - +0.04 %
   * - pmos ss -40 C
     - 1 um
     - 5 um
     - 0
     - -0.05 %
     - +0.04 %
   * - pmos tt 27 C
     - 1 um
     - 5 um
     - 2 V
     - -0.12 %
     - -0.05 %
   * - nmos ff 85 C
     - 0.8 um
     - 2.5 um
     - 1.75 V
     - -0.34 %
     - -0.01 %
   * - nmos tt 27 C
     - 10 um
     - 1 um
     - 0
     - -0.08 %
     - +0.02 %
   * - nmos tt 27 C
     - 10 um
     - 2.5 um
     - 0
     - -0.08 %
     - +0.03 %
   * - pmos fs -40 C
     - 2 um
     - 2 um
     - 1.2 V
     - -0.23 %
     - -0.08 %
   * - pmos ff -40 C
     - 1 um
     - 5 um
     - 2.6 V
     - -0.04 %
     - -0.02 %

The same tests hold the answer to a gm/ID of 15 /V at \|VDS\| = 2.9 and 3.3 V, for both devices at -40, 27 and 85 C, within 50 mV of VGS of the answer at 0.8 V.

Charts
------

The charts are drawn from the tables by::

   make tables-doc

It installs the ``doc`` extra (matplotlib) into ``build/venv`` and runs ``python -m jinn_slope.charts --tables build/tables --out doc/figures``, which writes ``doc/figures/gmid_nmos.svg``, ``doc/figures/gmid_pmos.svg`` and ``doc/figures/body.svg``. Each file names in its first lines the command that made it, the kit and the ngspice version of the tables. A rerun on the same tables writes the same files. A missing or garbled table stops the run with the table's error, and the files already in ``doc/figures`` are left as they were.

Every chart is at corner tt, \|VDS\| = 0.8 V, VSB = 0 and 5 um fingers. The curves are drawn from every second VGS point (20 mV). The ID/W axes start at 1e-11 A/um. The gm/gds and fT panels show only the branch above the gm/ID peak of the conducting branch, the one that the lookup inverts.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Panel
     - Curves
     - Conditions
   * - Top left
     - gm/ID against ID/W
     - L = 0.6 (NMOS) or 0.5 (PMOS), 1, 2, 5 and 10 um, 27 C
   * - Top right
     - gm/gds against gm/ID
     - Same lengths, 27 C
   * - Bottom left
     - fT against gm/ID
     - Same lengths, 27 C
   * - Bottom right
     - gm/ID against ID/W
     - L = 1 um, -40, 27 and 85 C

.. image:: figures/gmid_nmos.svg

.. image:: figures/gmid_pmos.svg

A longer device reaches a given gm/ID at a lower current density, and all lengths meet on the weak-inversion plateau. gm/gds rises with L, and the PMOS has the higher gain at every length drawn. At gm/ID = 20 /V and L = 2 um the NMOS (the lookup above) gives a gm/gds of 262 and an fT of 61 MHz at 74.4 nA/um, and the PMOS (``jinn-slope lookup pmos tt 27 2 0.8 --vsb 0 --finger-w 5 --gm-id 20``) a gm/gds of 2521 and an fT of 14.6 MHz at 19.2 nA/um. At the low end of gm/ID the overdrive is large enough that the device leaves saturation at \|VDS\| = 0.8 V, and gm/gds falls below 1. fT falls steeply with L, and towards the gm/ID peak as the current, and with it gm, becomes small. With temperature the weak-inversion gm/ID scales roughly as 1/T, as the table of peaks shows, while in strong inversion the three curves close up.

The body chart holds the current density at 10 nA/um (tt, 27 C, \|VDS\| = 0.8 V, 5 um fingers) and reads \|VGS\| along the body axis, for L = 1 and 10 um. A reverse body bias of 3 V raises the gate voltage by 0.61 V (NMOS) and 1.03 V (PMOS) at L = 1 um, from 0.513 to 1.119 V and from 0.562 to 1.589 V. This is the shift that a pair with its n-well on VDD carries, and the reason the body bias is an axis of the tables.

.. image:: figures/body.svg
