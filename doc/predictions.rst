Predicted figures
=================

jinn-slope predicts a cell's figures from its sizes, the gm/ID tables and the kit's corners, and then holds each prediction to ngspice. Seven parts are predicted so far, the comparator, the reference path, the pass device with the first mirror stage, the current array, the switches on C2, the bias loop and the core that joins the bias loop to the charging path (the last five have their figures in "Pass device and first mirror stage (ss_feed)", "Current array (ss_array)", "Reset switch and clamp (ss_hold)", "Bias loop (ss_bias)" and "Charging path (ss_charge and ss_core)"). For the comparator ``ss_cmp`` they are the figures of the bench ``benches/cmp.sp`` that depend on the bias, the input headroom and the delay: the trip error at 2.5 mV/us and at 9.4 mV/us, the supply currents with EN high and low, and the VSD margin of the input device at 0.16 V and at 0 V input. For the reference path, the string and C2 that the solver sizes (page "Reference path sizing"), they are the string's resistance, its taps, C2 and the slope of one unit.

Comparator model
----------------

The model reads the sizes of ``cells/ss_cmp.spice``, the cell that the solver sizes and the template writes, and solves the cell's operating point device by device on the tables, with each device's own L and finger width. No simulator runs in this step.

1. The diode XNB carries IBIAS (25 nA, as in the bench). Its VGS is found with VDS equal to VGS.
2. The legs XNTM, XNTT and XNLM are read at that VGS, each from the table of its own finger width (2.5 um for XNTM and XNLM, 0.5 um for XNTT).
3. The PMOS diode XPB carries the leg current (XNTM and XNTT with EN high, XNTT alone with EN low), and XPT is read at its VSG with its drain on the pair's common source.
4. The input device XM1 is solved with its n-well on VDD, so its body bias is VDD less the common source. Its drain sits on the load diode XN1. The common source is the input voltage plus the VSG of XM1, and steps 3 and 4 are repeated until it settles within 1 uV.

At 0.16 V input each input device carries half the tail. At 0 V input, with INN at 0.16 V, XM1 carries all of it. The margin is VSD of XM1 less 4 UT + 50 mV, with UT at the corner's temperature. The supply current with EN high adds IBIAS, the leg, the tail and twice the second-stage bias (the VDDL diode XPL and its mirror XP2, which conducts while OUT is high). With EN low it adds IBIAS, the trickle leg and its tail.

The bench does not set the drain voltages of the NMOS legs, so the model takes fixed values from the operating point of the earlier, hand-sized schematic at tt: 0.45 V for XNTM, 0.49 V for XNTT and 0.46 V for XNLM. They were not read again for the sized cell, whose legs are 4 um long. The supply currents agree with ngspice within 1.1 % at every corner (table below).

The trip error is the static trip point plus the delay of the first stage. Past the static point the first stage's output current gm (vin - vtrip) charges D2 from near VSS to the gate voltage at which XN5 carries the second stage's current, so the delay adds sqrt(2 C_D2 V_GS5 s / gm) at slope s. The static point is that gate voltage less the load diode's, over the first stage's gain. C_D2 holds the gate overlaps of XM2, XN2 and XN5 and the Cgg of XN5, not the junctions. The page "Comparator (ss_cmp)", section "Sizing", gives the hand calculation of the figure at tt.

Offset model
------------

The comparator's input offset is predicted at tt from the Pelgrom fit (``build/tables/pelgrom.json``, page "Pelgrom fit") and the operating point of the model above. The fit's A_VT and A_beta are pair figures, so they are used as they are. The input pair (XM1, XM2) and the load mirror (XN1, XN2) each contribute their threshold spread, the load's scaled by its gm over the input device's gm, and their current-factor spread divided by the input device's gm/ID:

.. math::

   \sigma_{in}^2 = \frac{A_{VT,p}^2}{W_p L_p} + \left(\frac{g_{m,n}}{g_{m,p}}\right)^2 \frac{A_{VT,n}^2}{W_n L_n}
   + \frac{1}{(g_m/I_D)_p^2} \left(\frac{A_{\beta,p}^2}{W_p L_p} + \frac{A_{\beta,n}^2}{W_n L_n}\right)

With A_VT 6.61 and 10.24 mV um, A_beta 0.83 and 0.96 % um, 20 um by 1 um and 4 um by 7 um, this gives 1.758 mV. ``tests/test_report.py`` holds it to the hand figure of "Comparator (ss_cmp)", section "Input offset", 1.69 mV from the kit's per-device parameters, within 10 %. The check compares it with the standard deviation of trip1 over seeds 1 to 40 of the kit's mismatch section at tt, from the short bench ``benches/cmp_trip.sp`` (the first instance of the comparator bench, stopped at 45 us), with a tolerance of 30 %. Forty samples estimate a standard deviation within about 22 % at 95 % confidence.

Reference path model
--------------------

The reference path is predicted from the sizing file ``build/sizing/softstart_ramp.json`` with the kit's equations for rppd and cap_cmim at each corner's resistor and capacitor corner and temperature. Its bench, ``benches/reference.sp``, forces VREF (0.4 V) onto the top of ``ss_string`` and feeds C2 (``ss_c2``) from 0 V with the string current over the mirror ratio, through an ideal current-controlled source. A1 and the mirrors are therefore left out, and the bench holds the passives, the taps and the arithmetic of the slope.

Figures and tolerances
----------------------

Each figure carries the tolerance that the model claims. A relative tolerance is taken against the ngspice value.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Figure
     - Row of the bench
     - Tolerance
   * - trip1_mv
     - cmp_trip1
     - 0.5 mV
   * - trip3_mv
     - cmp_trip3
     - 0.5 mV
   * - idd_on_ua
     - cmp_idd_on
     - 5 %
   * - idd_trickle_ua
     - cmp_idd_trickle
     - 5 %
   * - vsd_margin_160_mv
     - cmp_vsd_margin_160
     - 30 mV
   * - vsd_margin_0_mv
     - cmp_vsd_margin_0
     - 30 mV
   * - string_kohm
     - none, the string's resistance from VREF and its current
     - 0.5 %
   * - tap1_mv, tap2_mv, tap3_mv
     - none, the taps at 4, 5 and 7 units
     - 0.2 mV
   * - c2_pf
     - none, C2 from the slope of one unit
     - 0.5 %
   * - slope1_mv_per_us
     - none, the slope of one unit with an ideal mirror
     - 0.5 %
   * - trip1_sigma_mv
     - cmp_trip1_mc, as a standard deviation
     - 30 %

You print the comparator's predictions at the seven corners of the specification with::

   make predictions

which runs ``jinn-slope predict``. A figure whose lookup is refused (outside a table's range, or below its current floor) is printed as not predicted with the refusal, and the command exits with status 1.

Check against ngspice
---------------------

You hold the predictions to ngspice with::

   make check-predictions

It runs ``jinn-slope check-predictions``, which writes both benches at each corner of ``signoff/softstart_ramp.limits.toml`` on the schematics (the corner's sections of cornerMOShv.lib, cornerRES.lib and cornerCAP.lib, its temperature, VDD and VDDL), runs each in its own folder under ``build/report/runs`` with one ngspice a worker, and reads the figures from the logs. A figure that is missing, printed twice or not a number, or a sizing file that is missing or garbled, stops the check with exit status 2 and no report. Otherwise it writes one report a part into ``build/report`` (``ss_cmp.md``, ``ss_cmp_offset.md``, ``ss_reference.md``, ``ss_array.md``, ``ss_array_mismatch.md``, ``ss_hold.md``, ``ss_feed.md``, ``ss_feed_mismatch.md``, ``ss_bias.md``, ``ss_bias_ac.md``, ``ss_bias_mismatch.md``, ``ss_core.md``, ``ss_core_mismatch.md`` and ``ss_core_cmp.md``) and exits with status 1 if any figure is outside its tolerance or was not predicted. With one ngspice thread a run and four workers it took 7 minutes on 8 cores shared with another run (``make check-predictions JOBS=4``, 365 figures, with the slopes of the core with four comparators on the ramp and slope 1's spread over 40 samples among them), most of it the 40 mismatch runs of the bias loop and of the core, each from shutdown. ``--part`` and ``--corner`` (``ONLY`` in make) narrow the run to named reports and corners, for example ``make check-predictions ONLY='--part ss_cmp --corner tt'``; a name that is not a part or a corner, or a sampled part whose only corner is left out, stops the check with status 2 and no report. CI runs the whole check once, as ``make check-predictions``. Its test (``tests/test_report.py::test_check_passes_and_writes_its_reports``) runs the comparator at tt and asserts on the report that it writes.

The table below is the comparator's report of ``make check-predictions JOBS=6`` on 8 cores with the tables of ``make tables``.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - trip1_mv, predicted (mV)
     - trip1_mv, difference
     - trip3_mv, predicted (mV)
     - trip3_mv, difference
     - idd_on_ua, difference
     - idd_trickle_ua, difference
     - vsd_margin_0_mv, difference
   * - tt
     - 0.9885
     - +0.24 mV
     - 2.255
     - -0.24 mV
     - -0.10 %
     - -0.37 %
     - -0.83 mV
   * - ss_cold_lowrc
     - 1.01
     - +0.21 mV
     - 2.251
     - -0.44 mV
     - +1.08 %
     - -0.02 %
     - -0.86 mV
   * - ff_hot_highrc
     - 0.9222
     - +0.23 mV
     - 2.179
     - -0.15 mV
     - -0.10 %
     - -0.63 %
     - -1.94 mV
   * - ss_hot_highrc
     - 1.037
     - +0.22 mV
     - 2.384
     - -0.30 mV
     - +0.26 %
     - -0.33 %
     - -2.53 mV
   * - ff_cold_lowrc
     - 0.8958
     - +0.26 mV
     - 2.058
     - -0.25 mV
     - -0.53 %
     - -0.49 %
     - +0.20 mV
   * - sf_hot
     - 1.008
     - +0.26 mV
     - 2.34
     - -0.20 mV
     - +0.16 %
     - -0.42 %
     - -2.27 mV
   * - fs_cold
     - 0.9157
     - +0.27 mV
     - 2.094
     - -0.21 mV
     - -0.34 %
     - -0.41 %
     - +0.04 mV

In the same run the offset sigma was 1.853 mV over the 40 samples, 5.1 % above the prediction of 1.758 mV, and every figure of the reference path is within 0.01 % or 0.01 mV of ngspice at all seven corners. The slope of one unit is 2.422 mV/us at tt, 3.019 mV/us at ss_cold_lowrc and ff_cold_lowrc (bcs, -40 C) and 1.980 mV/us at ff_hot_highrc and ss_hot_highrc (wcs, 85 C), which is 0.969, 1.208 and 0.792 of the target of 2.5 mV/us before the line-width delta.

Every figure is within its tolerance. The trip model reads 0.21 to 0.27 mV high at 2.5 mV/us and 0.15 to 0.44 mV low at 9.4 mV/us, because it leaves out the junctions on D2 and the delay of the second stage. ``tests/test_comparator_size.py`` runs the bench at tt on the schematic and holds both trip figures within 0.5 mV of the model.

The tests in ``tests/test_report.py`` hold the predicted supply currents at tt to a hand calculation from the drawn mirror ratios (IBIAS times 1 + 0.2 + 8 x 0.2 with EN low, and 1 + 4.2 + 8 x 4.2 + 2 x 3 with EN high, 0.070 and 1.120 uA). The predictions are 0.0632 and 1.116 uA. The trickle leg XNTT, in a 0.5 um finger against the 2.5 um of XNB, carries less than 0.2 of IBIAS, so the trickle figure is 10 % below its hand figure.

Planted fault
-------------

The fault gmid_axes_swapped (``tests/faults/gmid_axes_swapped.patch``) makes the lookup read every stored table with its VSB and VDS axes swapped. ``signoff run`` plants it in a copy of the project and requires ``make check-predictions ONLY='--part ss_cmp --corner tt'`` to fail with "figures outside tolerance". Swapped axes break every lookup, so the comparator at tt is enough, and it fails by value: in a copy with the patch applied (2026-12-24), five of the six figures were outside tolerance (trip1_mv predicted -184.5 mV against 0.745 mV in ngspice, idd_on_ua 5.737 against 1.117 uA) and none was refused. Before, the fault ran the whole check, twice (on a clean copy and on the planted one). It was caught in the copy of ``signoff run signoff/softstart_ramp.toml`` with the sized comparator. The counts of figures outside tolerance and not predicted in that copy were read for the earlier, hand-sized cell (23 and 4 of its 28 figures) and were not read again.

Not predicted yet
-----------------

The model does not predict the comparator's kicks, and the ramp's own rows (slopes, ratios, trips, steps and supply current) wait for the rest of the solver and the block's netlist. Both stand in the pending list under jinn:predictions and jinn:report.
