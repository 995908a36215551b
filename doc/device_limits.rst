Device-limit check
==================

The device-limit check holds the gate of every HV device to its rating of 3.3 V, against its source (VGS) and against its drain (VGD), in every state that the block can be in at the highest supply. The rating is that of the SG13G2 Process Specification (sections 2.4 and 2.5). The rated lengths and finger widths are held by ``make sizes`` (``jinn-slope check-sizes``).

How it works
------------

You give the check a states deck, the schematic and the name of the cell. The deck is a plain ngspice deck that instantiates the cell several times, each instance held in one state, and ends with its own ``.tran``. The check then:

1. reads every instance of the cell in the deck and maps the drain, gate, source and bulk of each device of the cell to a node of the deck (a port's net, or ``x1.d1`` for a net inside instance X1),
2. runs the deck at every process of cornerMOShv.lib (tt, ss, ff, sf, fs) at -40 and 85 C, one ngspice a worker, each in its own folder under ``build/limits/runs``,
3. writes every node voltage over the whole run with ``wrdata`` and takes, for each device, the largest \|VGS\| and \|VGD\| over all instances, runs and time points.

A device over 3.3 V fails the check (exit status 1). A deck without an instance of the cell, an instance with the wrong number of nets, an ngspice error, or an output file that is missing, garbled or short of a node stops it with exit status 2. The report ``build/limits/CELL.md`` lists every device and quantity, worst first, with the instance, process, temperature and time of its worst value.

Comparator states
-----------------

The states deck of the comparator is ``benches/cmp_limits.sp``. Every instance has VDD at 3.6 V, IBIAS at 25 nA and VCAS at 1.2 V unless the table says otherwise, and INN is held at 0.16 V.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Instance
     - State
   * - X1
     - VDDL 1.32 V, EN high, INP at 0 V (OUT low)
   * - X2
     - VDDL 1.32 V, EN high, INP at 0.4 V (OUT high)
   * - X3
     - VDDL 1.32 V, EN low (trickle tail), INP at 0 V
   * - X4
     - VDDL at 0 V, EN low, no bias current (the state of review finding R17)
   * - X5
     - VDDL at 0 V, EN low, IBIAS at 25 nA
   * - X6
     - VDD rising from 0 to 3.6 V in 10 us with VDDL at 1.32 V and VCAS following VDD up to 1.2 V, then EN high from 20 to 40 us and INP at 0.4 V from 25 to 35 us

You run it with::

   make device-limits

which runs ``jinn-slope device-limits --deck benches/cmp_limits.sp --schematic cells/ss_cmp.spice --cell ss_cmp`` and the same command for the current array. The comparator takes about 8 s on 8 cores. In that run every one of the 40 gate voltages (20 devices, VGS and VGD) is within the rating. The largest are these.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 48

   * - Device
     - Quantity
     - Worst
     - Where
     - Why it is high
   * - XPT
     - \|VGD\|
     - 2.584 V
     - X4, sf, 85 C
     - The tail's gate floats near VDD with no bias, while its drain, the pair's common source, sits low
   * - XNTC
     - \|VGD\|
     - 2.388 V
     - X4, sf, 85 C
     - The cascode's drain is the same floating node, with its gate on VCAS
   * - XN5
     - \|VGS\|
     - 1.818 V
     - X6, ss, -40 C
     - The first stage's output, in the VDD domain, rises to about 1.8 V when INP is above the tap
   * - XM2
     - \|VGS\|
     - 1.660 V
     - X6, ss, -40 C
     - The input pair's common source follows INP at 0.4 V

The cascode figure is the same quantity as the comparator bench's cmp_cas_vgd, which the sign-off run reads at 2.39 V (sf_hot) on the extracted layout. ``tests/test_device_limits.py`` runs both decks at fs and -40 C on the schematic and requires them to agree within 5 mV (2.1817 V in the check and 2.1818 V in the bench).

Current array and first mirror stage
------------------------------------

``make device-limits`` also runs the states decks of the current array, ``benches/array_limits.sp``, and of the pass device with the first mirror stage, ``benches/feed_limits.sp``. The second needs the string as well, which ``--include cells/ss_string.spice`` adds to every run. Their states and results are given in "Current array (ss_array)" and "Pass device and first mirror stage (ss_feed)", sections "Gate ratings". The largest gate voltages are 2.616 V in the array and 2.40 V in the feed.

The bias loop's deck, ``benches/bias_limits.sp``, holds four instances of ``ss_bias`` at VDD 3.6 V: running, with EN rising at 1 us from the shutdown operating point (the start-up transient), shutdown with VDDL at 1.32 V, shutdown with VDDL and EN at 0 V, and VDD rising from 0 to 3.6 V in 10 us with VDDL at 0 V. The cell makes its own VCAS in each. ``ss_bias`` instantiates the string and the first mirror stage, so the check expands subcircuits from the files given with ``--include`` and names their devices and inner nodes as ngspice does (``XC.XF.XNC``, ``x1.xc.xf.np``). All 180 gate voltages of its 90 devices are within 3.3 V, the largest 2.949 V (the start-up reference XC.XQN, from gate to drain, as EN rises at ff and 85 C).

The deck carries a 1 TOhm shunt on every node, without which the shutdown operating point does not converge at -40 C. The shunt pulls the floating pass gate a few hundred millivolts below VDD at -40 C, so the start-up begins from a gentler state than on silicon. The same deck without the shunt, which ngspice solves at -40 C only through its transient operating point, also stays within 3.3 V, the largest 3.041 V (XC.XQN again). An earlier sizing with 30 um long comparator bias copies failed that run: at start-up each long copy drew its channel charge out of the node under its cascode and took it 0.71 V below VSS, 3.51 V from gate to drain. The copies are now 4 um long.

Core states
-----------

The last deck of ``make device-limits``, ``benches/core_limits.sp``, runs ``ss_core`` (the bias loop with the charging path), and ``--include`` adds every cell that it instantiates. Its two instances are the block's start-up states. Both hold RST high, with HOLD low and the steering enables as in reset, and each comparator bias pin sinks into a diode-connected NMOS, as the comparator's own bias input does.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Instance
     - State
   * - X1
     - EN rising at 1 us from shutdown, at VDD 3.6 V and VDDL 1.32 V
   * - X2
     - VDD rising from 0 to 3.6 V in 10 us, with EN and VDDL at 1.32 V

The deck has no shunt, ``.ic`` or ``.nodeset``, so the nodes inside the array are as free as they are on the chip. At -40 C Newton's method, gmin stepping and source stepping all fail on it, and ngspice starts the run from its transient operating point, as "Soft-start ramp generator architecture" (section "Device limits") asks for the start-up states.

All 248 gate voltages of the core's 124 devices are within 3.3 V. The largest are these.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 48

   * - Device
     - Quantity
     - Worst
     - Where
   * - XB.XC.XQN
     - \|VGD\|
     - 3.040 V
     - X1, ff, 85 C, 0.09 us after EN rises
   * - XB.XC.XBD, XB.XC.XBM
     - \|VGS\|
     - 2.891 V
     - X2, ss, -40 C, during the VDD ramp
   * - XB.XC.XMT
     - \|VGD\|
     - 2.703 V
     - X1, ff, 85 C, as EN rises
   * - XQ.XA.XCU0 to XQ.XA.XCU4
     - \|VGD\|
     - 2.377 V
     - X1, ff, 85 C, in shutdown
   * - XQ.XA.XMU0 to XQ.XA.XMU4
     - \|VGD\|
     - 1.231 V
     - X2, sf, 85 C, during the VDD ramp

The start-up reference XQN has its gate on VCAS. When the start-up switch below it closes, its drain QD rises to 4.15 V, above VDD, for about 15 ns, while VCAS dips to 1.10 V.

The unit mirrors (XMU) are the devices of finding R25 of the design review (page "Design review findings"). With the loop's earlier start-up, a 1 by 5 um PMOS that pulled X1 to VDDL, they saw 4.23 V (EN rising) and 4.93 V (VDD ramp) from gate to drain at ff and -40 C. The node Y between each unit mirror and its cascode fell below VSS as the mirror gate PB fell fast. With the present start-up Y never falls below VSS, and while EN rises it stays above 1.6 V. With the kit's non-quasi-static model (rfmode=1) on one unit, Y did not fall below VSS even with the earlier start-up, so most of the excursion came from the quasi-static model's split of the channel charge. In a scratch copy of the array, a 4 by 4 um MIM capacitor from each Y to VDD also held Y with the earlier start-up. It is not in the design.

Tests
-----

The tests run the check on a cell of one NMOS (``tests/cases/limits/gate_edge.spice``) with decks that put its gate 1 mV inside and 1 mV over the rating, over the rating only after a step at 5 us, and over the rating against the drain only. They also give it two instances with unequal gate voltages in either order and require the larger one and its instance, and they feed the output reader empty, short, ragged, non-numeric and non-finite files.

Not covered yet
---------------

The check runs on the comparator, the current array, the first mirror stage, the bias loop and the core's start-up states only. The block's other states (shutdown, reset, each segment and hold, and VDDL at 0 V) wait for the block's schematic and stand in the pending list under jinn:device_limits.
