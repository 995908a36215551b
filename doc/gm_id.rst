gm/ID tables
============

The gm/ID tables describe the kit's 3.3 V devices, sg13_hv_nmos and sg13_hv_pmos, for sizing by the gm/ID method. A table holds six quantities of one device at one corner and one temperature, swept over gate length, drain voltage and gate voltage. There are 30 tables, one for each device, corner and temperature, and a manifest that describes them.

Contents
--------

Every table is taken on a single device 5 um wide in one finger, with source and bulk tied (VSB = 0). The corners are the sections mos_tt, mos_ss, mos_ff, mos_sf and mos_fs of the kit's HV corner library, cornerMOShv.lib. For the PMOS the gate and drain are swept negative, and the VGS and VDS axes hold magnitudes.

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
     - 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0 and 10 um
   * - L, PMOS
     - 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0 and 10 um
   * - \|VDS\|
     - 0.1, 0.2, 0.4, 0.8, 1.65 and 3.3 V
   * - \|VGS\|
     - 0 to 3.3 V in 10 mV steps (331 points)

The shortest lengths are the rated minimums of the two devices. The quantities are computed from the model's operating-point values ids, gm, gds, cgg and vth, taken as magnitudes. Each is stored as an array over L, VDS and VGS, in that order.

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

Because every table has VSB = 0, a device with its bulk reverse-biased against its source has a larger threshold than the tables show. The PMOS input pair of the comparator, with its n-well on VDD above its common source, is such a device.

Building the tables
-------------------

You build the tables with::

   make tables

It runs ``jinn-slope tables --out build/tables --jobs N --pdk-root PDK_ROOT``, with N the number of cores and PDK_ROOT defaulting to ``/opt/pdk``. Each table is one ngspice deck, ``sweep.sp``, that places every length of the device side by side and sweeps VGS once for each VDS. The build runs one ngspice (batch mode, one thread) on each of its workers. Every deck runs in its own folder under ``build/tables/runs`` (for example ``build/tables/runs/nmos_tt_+27C``), with a copy of the kit's ``.spiceinit`` beside it and PDK=ihp-sg13g2 in its environment. The ``.spiceinit`` loads the PSP models and finds the model library through PDK_ROOT and PDK, and the build passes ``--pdk-root`` to ngspice as PDK_ROOT. The build stops with an error if ngspice exits with a non-zero status or writes an error line into ``sweep.log``.

The tables are written to ``build/tables`` as one NumPy archive each, named after device, corner and temperature (``nmos_tt_+27C.npz``). The manifest ``build/tables/manifest.json`` is written last, so a build that fails leaves none. It holds the kit and library, the width, finger count and VSB, the axes, the units, the definition of fT, the command line of the build, the ngspice version and the list of tables. With 8 jobs on 8 cores the build takes about 3 s.

Looking up a point
------------------

You look a bias point up by device, corner, temperature in C, L in um and \|VDS\| in V, and exactly one of gm/ID (``--gm-id``), ID/W (``--id-w``) or \|VGS\| (``--vgs``). The answer holds every quantity at that point::

   $ jinn-slope lookup nmos tt 27 2 0.8 --gm-id 20
   vgs      0.594348
   id_w     7.44417e-08
   gm_id    20
   gm_gds   261.571
   cgg_w    3.88848e-15
   vt       0.58586
   ft       6.10261e+07

From Python the same point is::

   from jinn_slope.lookup import Tables

   point = Tables("build/tables").point("nmos", "tt", 27, 2.0, 0.8, gm_id=20)

which returns a dictionary with the same keys. ``--tables`` selects another build folder.

Between grid points the curves against VGS are interpolated linearly in temperature, in ln L and in VDS, with ln(ID/W) interpolated in place of ID/W. The requested value is then found on the combined curve, and every quantity is read there. A gm/ID is inverted on the branch from the peak of gm/ID up to VGS = 3.3 V, so that every gm/ID has one answer on the strong-inversion side. The lookup never extrapolates. These requests are refused with an error (exit status 2 from ``jinn-slope``, TableError from Python):

* a temperature, L, VDS, VGS or ID/W outside the table's axis or range,
* a gm/ID above the peak of the curve, that is beyond weak inversion,
* a gm/ID below the least value, which is at VGS = 3.3 V,
* an unknown device or corner.

The message of a refused gm/ID names the peak or the least value. The peaks below were read that way, with ``jinn-slope lookup nmos tt 27 2 0.8 --gm-id 40`` and its equivalents for the other device and temperatures, at L = 2 um and \|VDS\| = 0.8 V. The slope factor is n = 1/(UT gm/ID) with UT = kT/q.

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

Charts
------

The charts are drawn from the tables by::

   make tables-doc

It installs the ``doc`` extra (matplotlib) into ``build/venv`` and runs ``python -m jinn_slope.charts --tables build/tables --out doc/figures``, which writes ``doc/figures/gmid_nmos.svg`` and ``doc/figures/gmid_pmos.svg``. Each file names in its first lines the command that made it, the kit and the ngspice version of the tables. A rerun on the same tables writes the same files. A missing or garbled table stops the run with the table's error, and the files already in ``doc/figures`` are left as they were.

Every chart is at corner tt and \|VDS\| = 0.8 V. The curves are drawn from every second VGS point (20 mV). The ID/W axes start at 1e-11 A/um. The gm/gds and fT panels show only the branch above the gm/ID peak, the one that the lookup inverts.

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

A longer device reaches a given gm/ID at a lower current density, and all lengths meet on the weak-inversion plateau. gm/gds rises with L, and the PMOS has the higher gain at every length drawn. At gm/ID = 20 /V and L = 2 um the NMOS (the lookup above) gives a gm/gds of 262 and an fT of 61 MHz at 74.4 nA/um, and the PMOS (``jinn-slope lookup pmos tt 27 2 0.8 --gm-id 20``) a gm/gds of 2521 and an fT of 14.6 MHz at 19.2 nA/um. At the low end of gm/ID the overdrive is large enough that the device leaves saturation at \|VDS\| = 0.8 V, and gm/gds falls below 1. fT falls steeply with L, and towards the gm/ID peak as the current, and with it gm, becomes small. With temperature the weak-inversion gm/ID scales roughly as 1/T, as the table of peaks shows, while in strong inversion the three curves close up.
