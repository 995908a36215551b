Sequencer (ss_seq)
==================

The sequencer turns the four comparator outputs into the switch enables of the ramp. It is written in Verilog (``rtl/softstart_seq.v``), tested in Icarus, co-simulated in ngspice and mapped by Yosys to sg13g2_stdcell at 1.2 V. The mapped netlist ``cells/ss_seq.spice`` is the sequencer in the block's schematic, so LVS will compare the laid-out standard cells against the kit's own cell netlists. Every node of the sequencer swings within VDDL.

Every state is held by a level-sensitive latch that sets while its condition is high and clears while its reset is low, with the reset taking priority. S1 sets while CMP1 is high, S2 while CMP2 is high and S1 is set, S3 while CMP3 is high and S2 is set, and HOLD while CMP4 is high and S3 is set. A latch never sets ahead of the one below it, so the slope cannot skip a segment, and chatter of a comparator once its latch is set changes nothing. The latches are cleared while RST is asserted.

Reset and release
-----------------

RST is asserted at once when EN, POR_N or READY falls, and released once all three are high and the release-delay cell has timed its delay. A low input of any length sets the request latch, which discharges the delay capacitor (CHG low). The request is dropped only once the cell reports its capacitor below its sense threshold, so even a pulse too short to discharge the capacitor leaves at least the time from that threshold to FULL (2.6 us or more at every corner). RST then falls when the cell reports its capacitor full. The delay is at least 2 us at every corner, which lets the reset switch take C2 below 20 mV and lets CMP1 and CMP2 power up while the latches are still held clear.

The tests and the co-simulation of the sequencer use a stand-in of the delay cell whose FULL follows CHG 2.5 us after it rises and EMPTY 50 ns after it falls, both inertial, so a shorter pulse of CHG never reaches FULL. The cell itself (``ss_delay``) is described below.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - EN, POR_N
     - input
     - Chip enable and power-on reset. A low of either asserts RST
   * - READY
     - input
     - The bias loop has settled. A low asserts RST, and READY powers CMP1 and CMP2
   * - CMP1 to CMP4
     - input
     - Comparator outputs, high once SS_RAMP is above the tap (VREF for CMP4)
   * - FULL, EMPTY
     - input
     - From the release-delay cell: the capacitor has reached its Schmitt threshold, or is discharged
   * - CHG
     - output
     - To the release-delay cell: high charges the capacitor, low discharges it
   * - RST
     - output
     - Reset of C2 and of every latch
   * - S1, S2, S3, HOLD
     - output
     - Latch states, labelled for the benches
   * - DONE
     - output
     - Buffered copy of HOLD for the controller
   * - E0 to E3, E0B to E3B
     - output
     - Steering enables and their complements. E0 is high from the release until HOLD, E1 to E3 while their latch is set and HOLD is not
   * - CE1 to CE4
     - output
     - Comparator enables. CE1 and CE2 follow READY until S1 and S2 set, CE3 runs from S1 to S3 and CE4 from S2 to HOLD
   * - VDDL, VSS
     - supply
     - Logic supply and ground

At most two comparators are powered at any time. The others sit at their trickle current.

E1 to E3, CE3 and CE4 each include the release (the inverse of RST) as well as their latches. The release falls ahead of the latches that it clears, so no enable can pulse while the latches clear in an order that their loads set. Without it CE3 of the mapped gates rose to 0.26 V for a moment when READY fell with S1 and S3 set (case same_row), because S3 cleared ahead of S1. Where two latches set at one instant (CMP3 and CMP4 high together), E3 still pulses for about 0.3 ns, as it does at zero width in the RTL.

Mapping
-------

``make netlist`` runs ``jinn-slope synth rtl/softstart_seq.v``, which maps the RTL with Yosys against ``sg13g2_stdcell_typ_1p20V_25C.lib`` and writes ``build/netlist/ss_seq.spice``, with the mapped Verilog and the Yosys log in ``build/synth/``. ``make views`` copies the subcircuit into ``cells/``. Each latch of the RTL is the module ``seq_latch``, which ``rtl/seq_latch_map.v`` replaces by one ``sg13g2_dlhrq_1`` with D tied high. A latch inferred from the RTL alone maps to ``sg13g2_dlhq_1`` with its reset folded into D and GATE, and such a latch can catch a high D as its reset is released. The mapped sequencer has 28 cells (321.1 um2 of cell area in the Yosys statistics of ``make netlist``): five ``sg13g2_dlhrq_1``, one ``sg13g2_tiehi`` and 22 gates and buffers. Instances are named after the net on their output.

Tests
-----

``tests/test_sequencer.py`` runs the RTL in Icarus against each stimulus in ``tests/cases/sequencer/``. A stimulus file gives, a row each, a time in ns and the levels of EN, POR_N, READY and CMP1 to CMP4 from that time. The testbench logs every output edge, and each case checks the rules below after every instant as well as the times of its own edges.

- No more than two comparator enables are high.
- Each steering enable is the complement of its pair.
- S2 is never set without S1, S3 without S2, or HOLD without S3, and DONE equals HOLD.
- While RST is asserted no latch and no steering enable is high, and while HOLD is set no steering enable is high.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - What it checks
   * - normal
     - RST falls 2.5 us after READY, and S1 to HOLD set at the comparator edges
   * - por_first, en_first
     - The delay runs from the last of EN, POR_N and READY in either order
   * - ready_pulse
     - A 1 us pulse of READY, shorter than the delay, releases nothing
   * - delay_restart
     - A 100 ns and a 1 ns POR_N low pulse during the delay each restart it
   * - pulse_segment3
     - A 100 ns POR_N low pulse in segment 3 clears S1 and S2, and the next ramp runs from the start
   * - pulse_done
     - A 1 ns POR_N low pulse after DONE clears HOLD while the comparators are still high
   * - together
     - CMP1 and CMP2 rising together set S1 and S2, and CMP1 chattering after S1 clears nothing
   * - out_of_order
     - CMP2 before CMP1 and CMP4 before CMP3, each latch waits for the one below it
   * - high_at_release
     - Every comparator high at the release runs the chain through to HOLD
   * - en_off
     - EN and READY falling after DONE clear every latch, and the block starts again

   * - por_pulse
     - A 100 ns POR_N low pulse 20 us into segment 1 restarts the delay
   * - same_row
     - CMP1 and CMP2 rising together, and READY falling after HOLD, which clears every latch
   * - en_glitch
     - A 20 ns EN low glitch in segment 2 is stored as a reset request, and S1 sets again once RST is released because CMP1 is still high

A garbled stimulus (a short row, a level other than 0 or 1, time running backwards, a time with a unit, no rows) and a missing one stop the run with the file and line. ``tests/test_synth.py`` maps the RTL and holds the ports to the RTL's order and every latch to ``sg13g2_dlhrq_1``, and checks that a cell outside the kit, two ports on one net, a garbled or missing Yosys netlist, a missing liberty file and RTL that does not parse each stop the mapping with nothing written.

Co-simulation
-------------

``tests/test_cosim.py`` runs every stimulus again in ngspice on ``benches/seq_cosim.sp``. The deck drives the inputs as PWL sources at VDDL = 1.2 V with 1 ns edges and holds two sequencers on them: the RTL through ``d_cosim``, built by Verilator with ngspice's ``vlnggen`` script in the run folder, and the mapped ``cells/ss_seq.spice`` on the kit's standard cells at tt. Each has its own stand-in of the delay cell, and every output is read where it crosses VDDL/2. The run folder's stimulus include is written by ``jinn_slope/cosim.py``, so one stimulus file serves Icarus and ngspice.

Both sequencers give the Icarus sequence of every case, each edge within 20 ns. The RTL's edges come about 3.2 ns after Icarus's and the gates' about 1 ns after. ``build/venv/bin/python -m pytest tests/test_sequencer.py tests/test_synth.py tests/test_cosim.py`` takes 42 s on 8 cores. Pulses narrower than 2 ns are set aside in that comparison, and a second test allows one in the gates only beside a pulse of zero width on the same output in Icarus, so a hazard of the mapped netlist fails it. That test reads crossings of VDDL/2 only, so a runt such as the one of CE3 above passes it. The outputs of a ``d_cosim`` instance start low and take the RTL's levels within 2 ns, so the first level of each output is read at 10 ns and a stimulus must hold its first row that long.

The deck integrates with gear and a step of at most 10 ns. With a 50 ns ceiling a single step of 0.5 to 0.8 ns across the release flipped the latches of the gates with their GATE low (cases en_off and pulse_done), where steps of 0.2 ns show nothing.

A results file cut short or garbled, an output column missing, an RTL object that does not load, a Verilator error, a missing ngspice and a first row held less than 10 ns each stop the run with the file named.

Release-delay cell (ss_delay)
-----------------------------

``ss_delay`` times the release of RST. A copy of the bias current (IBIAS, 24.4 nA at tt) is mirrored twice onto a 15 um by 15 um MIM capacitor of about 340 fF, which charges while CHG is high and is shorted by an NMOS switch while CHG is low. A Schmitt inverter raises FULL once the capacitor passes its upper threshold. A ratioed inverter, a wide NMOS against a 0.3 by 40 um PMOS, raises EMPTY while the capacitor is below a lower threshold, near the threshold voltage of the NMOS. Every transistor is HV and runs from VDDL, with its n-well on VDDL, so no gate sees more than 1.32 V. The cell is hand-sized and its netlist (``cells/ss_delay.spice``) is written directly. It is not sized by the solver yet, and the bias loop has no copy for it yet.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - CHG
     - input
     - From the sequencer. High charges the capacitor, low discharges it
   * - FULL
     - output
     - High once the capacitor passes the Schmitt inverter's upper threshold
   * - EMPTY
     - output
     - High while the capacitor is below the sense threshold
   * - IBIAS
     - input
     - Bias current into an NMOS diode, from a PMOS copy of the bias loop
   * - VDDL, VSS
     - supply
     - Logic supply and ground

The delay that a reset pulse can leave is shortest when the pulse comes just before EMPTY falls. The request is then dropped at once and the charge resumes from just below the sense threshold, so the shortest delay is the time from EMPTY falling to FULL rising. The capacitor is sized so that this time stays above 2 us at ss_cold_lowrc, where the bias current is highest (low R), the capacitance lowest and the two thresholds closest. A full delay from a discharged capacitor is then 11 to 15 us.

The sense node DE carries a 6 um by 6 um MIM capacitor. Without it, the node swings rail to rail over a few mV of the capacitor voltage, and ngspice stepped across that edge into a false state in which the request latch of the standard cells flipped. The capacitor spreads the edge over several steps and delays EMPTY after a discharge to 0.65 to 2.6 us, which only lengthens a restart.

Benches
~~~~~~~

``benches/delay.sp`` drives CHG as the sequencer does and feeds IBIAS from a copy that follows the string: VREF across 400 kOhm of rppd, mirrored at 1/41.25, so the current moves with the resistor corner as in the block. That rppd is the benches' own, and ``signoff run`` notes it as a kit device that is in no layout. ``benches/pulses.sp`` holds four copies of the mapped sequencer with the cell. Each sets S1 and then takes one POR_N low pulse of 30, 60, 100 or 1,000 ps with 5 ps edges. A pulse must either change nothing, or clear S1 and hold RST for 2 us after it ends.

.. list-table::
   :header-rows: 1
   :widths: 18 30 12 40

   * - Row
     - Figure
     - Limit
     - Result
   * - dly_release
     - FULL after CHG rises, from a discharged capacitor
     - at least 2 us
     - 11.24 to 15.29 us at the seven corners (13.99 us at tt), 12.32 to 14.96 us over 40 samples at tt
   * - dly_restart
     - EMPTY falling to FULL rising
     - at least 2 us
     - 2.60 us at ss_cold_lowrc and up to 7.24 us at the other corners (5.38 us at tt), 4.46 to 5.90 us over 40 samples at tt (sigma 0.31 us)
   * - dly_pulse
     - 1 when every pulse width behaves
     - 1
     - 1 at the seven corners

A 30 ps pulse changes nothing at any corner. The shortest pulse of the four that clears S1 is 60 ps at ff_cold_lowrc and fs_cold, 100 ps at four corners and 1,000 ps at ss_hot_highrc. At ff_hot_highrc the 60 ps pulse leaves a runt of 0.74 V on RST for 0.2 ns, and S1 dips to 0.98 V and stays set. The deck allows such a runt when it stays above VDDL/2 for less than 1 ns, because in that time the reset switch takes about 1 mV off C2. The deck holds CMP1 high after S1 sets, which the block never does. In the block the comparator of a set latch is off (CE1 is READY and not S1) and its output is held low, so a latch that a runt clears sets again only once its comparator has powered up and tripped, and the slope falls back in the meantime. With CMP1 low after its trip, a pulse near the shortest width that clears S1 can clear it through a runt on RST with no restart. At sf, -40 C and VDD 3.0 V, outside the seven corners, a 60 ps pulse does so, while at the seven corners none of the widths tried does (a probe outside CI).

With mismatch at ss_cold_lowrc, which ``signoff`` does not run, the shortest delay falls below 2 us in some samples (40 samples outside CI, with the cell biased from a copy of the bias loop's comparator current). The reset switch still takes C2 below 20 mV in well under 1 us (page "Charging path (ss_charge and ss_core)"), so C2 is discharged before the release.

The pulse rows run at the corners only, because the deck's four sequencers take about a minute a run. The results are those of ``signoff sim signoff/softstart_ramp.toml delay --schematic`` and ``signoff sim signoff/softstart_ramp.toml pulses --schematic --samples 0``. Both benches run with a 1 TOhm shunt, because the operating point at -40 C fails without it, and every node of the cell carries 20 nA or more or is held by an on device. They also run at trtol 1. With the default truncation error, steps of 4 to 10 ns across the slow fall of EMPTY flipped the request latch at ff_cold_lowrc, which steps of 0.5 ns never do.
