Bias loop (ss_bias)
===================

The bias loop makes the one current from which every slope is derived. Amplifier A1 forces VREF onto
the top of the rppd string (``ss_string``) through the PMOS pass device of the first mirror stage
(``ss_feed``), so the string current is I_REF = VREF / R_STRING. The same cell holds the start-up,
the READY detector, the VCAS clamp for every cascode gate and four copies of the string current for
the comparators' bias inputs. ``jinn-slope size`` sizes it and ``jinn-slope netlist`` writes
``cells/ss_bias.spice``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Domain
     - Function
   * - VREF
     - input
     - reference, on the gate of A1's pair only
   * - TOP, TAP1 to TAP3
     - output
     - string top and the taps at 4, 5 and 7 units from the bottom
   * - IREF
     - output
     - first-stage copy of the string current into the array's reference
   * - IB1 to IB4
     - output
     - bias currents for the four comparators, about 25 nA each
   * - VCAS
     - output
     - cascode gate voltage, about 1.2 V, present whenever VDD is up
   * - READY
     - VDDL
     - high once the string current has passed about half its value and a delay sized from the
       loop's settling has run out
   * - EN
     - VDDL
     - low turns the loop off

How the loop works
------------------

A1's input stage is a PMOS pair (its input sits at 0.4 V) with an NMOS mirror load. Each load is a
stack of two 1 by 20 um devices. Longer loads would keep their share of the offset smaller, but they
put the mirror's pole so low that the loop rings for tens of microseconds after the start-up. The
pair's n-well is on VDD. The second stage is an NMOS device in strong inversion that pulls current
out of a diode of two pass units. The pass gate GP therefore sits one diode voltage below VDD in every
state, and A1 can never pull it towards VSS (this was an open item of the first mirror stage's states
deck). The dominant pole is at X1, the gate of the output device, and a 200 by 10 um NMOS capacitor
sets it.

The gain after the first stage is the output device's gm/ID times VREF, because the pass units and
the diode are the same device at the same current density. The output device is kept in strong
inversion so that this gain (about 2) and the capacitor at X1 stay small.

A1's tail is a copy of one whole pass unit (1 by 10 um) and carries about 144 nA at tt by the
tables. The line NB is a quarter-unit copy. Both hang on the pass gate, so the loop is self-biased and
has a second state with no current, which the start-up must leave.

The start-up sense compares a copy of the string current on NB with a weak PMOS pull-up on VDDL. Its
output KS is high while the string current is below about 30 % of its value. While KS is high, an
NMOS reference with its gate on VCAS (1 by 20 um) sets a current that three 1 by 2 um PMOS mirror from
VDD into X1, under a cascode on VCAS. X1 charges into a replica of the output device (four 5 um
fingers at the output device's 20 um length), so the string current rises to a fraction of its final
value and no further. VCAS follows the NMOS threshold, so this cap moves less over the corners than
the current of a PMOS pull-up from VDDL would. When KS falls, a PMOS holds the replica's source at
VDDL. The replica is then off and no node floats, which also lets the operating point of the
loop-gain bench converge. Until the READY sense trips, a second NMOS reference on VCAS (1 by 5 um)
adds to A1's tail through a mirror of pass units, so that A1 slews X1 the rest of the way quickly. On
its own tail A1 would slew X1 at about 18 mV/us (section "Hand calculations").

The READY sense makes the same comparison with a smaller sink, and its output KR falls at about half
the string current. A copy of NB (1 by 5 um, the size of NB's diode) then runs an NMOS capacitor down
from VDDL, and READY rises when the capacitor passes the threshold of the output inverter. The
run-down is sized to cover the loop's settling, so the string top is within 1 mV of its final value
when the sequencer releases RST, 2 us after READY.

In shutdown the output device's source switch opens, X1 is pulled to VSS and GP floats up to VDD
through the diode. Every NMOS whose drain can reach VDD sits under a cascode on VCAS or has its own
gate on VCAS. VCAS comes from a clamp of two PMOS diodes over two NMOS diodes, each a stack of two long
devices. It draws at most 11 nA at 3.6 V, and it needs no enable, so VCAS exists whenever VDD is up.

Sizing
------

Each size is written in ``build/sizing/softstart_ramp.json`` under ``bias``, with the figure it was
chosen for. The same entry holds the loop's predicted figures under ``predicted``, each with its
tolerance: I_REF at tt and at the lowest and highest string resistance (the rc corners with the
line-width delta), the taps, A1's offset sigma, the loop gain and phase margin, the supply current,
VCAS at 3.0 and 3.6 V, the time to READY and the string top's error 2 us after READY.

* The pair takes the fewest 5 um fingers at L = 20 um that keep A1's offset sigma within 90 % of
  0.5 % of VREF over 3 (0.6 mV of 0.667 mV), from the Pelgrom fit and the loads' share scaled by
  their gm over the pair's. The margin is there because the model read 7 % low against ngspice with
  two fingers. With the 20 um loads this takes seven fingers (35 by 20 um, 0.597 mV).
* The capacitor at X1 takes the fewest 10 um fingers at L = 10 um that give a predicted phase margin
  of 60 degrees at every corner, which takes 20 (200 by 10 um). The predictions run from 61.4 degrees
  (ff_cold_lowrc) to 71.4 degrees (ss_hot_highrc), and the model reads 1 to 3 degrees high against
  ngspice for this loop. Below about 60 degrees the loop rings for longer than READY may wait, so the
  target is a settling target as much as a stability one.
* The comparator copies take the length at which a 0.5 um copy of PB2 is nearest 25 nA at tt (4 um,
  23 nA). PB2 and the copies are short, because a long copy draws its channel charge out of the node
  under its cascode when PB2 falls at start-up and takes that node below VSS (page "Device-limit
  check").
* The sense sinks take the number of fingers of the NB mirror that trips at 30 % (start-up) and 50 %
  (READY) of the string current at tt. The pull-up is not a copy of the string current, so the
  thresholds move with the corner, from 11 % to 49 % for the start-up and from 18 % to 81 % for READY.
* The start-up takes the strongest reference (1 um wide, 2 to 40 um long) and number of mirror
  copies (one to four) whose cap stays at or below 95 % of the string current at every corner. For
  the locked target that is a 1 by 20 um reference with three copies, and the predicted cap runs from
  28 % (ss_hot_highrc) to 75 % (ff_cold_lowrc). A cap at or below the start-up sense's own release
  threshold at any corner stops the solver, since the start-up would then never let go.
* The READY capacitor takes the fewest 5 by 10 um fingers whose run-down covers the loop's settling
  at every corner, less the 2 us release delay. The run-down is the capacitor's Cgg from the tables,
  taken down by VDDL / 2 at the current of the NB copy. The settling is ln(VREF / 1 mV) time constants
  of the predicted crossover, from 11.2 us (ff_cold_lowrc) to 20.5 us (ss_hot_highrc). Seven fingers
  are needed, and ss_hot_highrc sets the count. The predicted time to READY, the start-up's charge of
  X1 plus the run-down, runs from 16.1 us (ss_cold_lowrc) to 24.2 us (fs_cold and ff_hot_highrc), and
  is 22.5 us at tt.
* A loop that draws more than 23 % of ``budget.current_ua`` at any corner and a VCAS outside its
  window of 0.95 to 1.65 V (``supply_v``) each stop the solver. So do, under ``vref_v``, a pair whose
  source leaves the tail without headroom at the lowest supply, a start-up whose weakest reference
  caps above 95 %, and a READY capacitor that needs more than 60 fingers.

Figures
-------

``signoff run signoff/softstart_ramp.toml --only spec`` holds these rows on the schematic at the
seven corners (``benches/bias.sp``, ``benches/bias_ac.sp``), and over 40 mismatch samples at tt for
the string top and its settling. The values below were measured with ``signoff sim`` on the same
benches. The rows wait for the block's layout, so they stand in ``signoff/pending``. The bias bench
makes the sequencer's release 2 us after READY from an XSPICE digital delay, as the charge bench
does, and reads the string top at the release against its settled value (settle_mv).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Worst
     - Corner
   * - string top against VREF (bias_top)
     - within 2 mV
     - -0.015 mV
     - ss_cold_lowrc
   * - string top, 40 samples (bias_top_mc)
     - within 2 mV
     - 1.54 mV
     - tt
   * - string top 2 us after READY, less the settled top (bias_settle)
     - within 1 mV
     - 0.059 mV
     - ff_hot_highrc
   * - the same, 40 samples (bias_settle_mc)
     - within 1 mV
     - 0.105 mV
     - tt
   * - phase margin (bias_pm)
     - at least 45 deg
     - 58.9 deg
     - fs_cold
   * - READY after EN (bias_ready)
     - at most 10 us
     - 26.07 us, unmet
     - ff_hot_highrc
   * - supply current enabled (bias_idd)
     - at most 2.3 uA
     - 2.210 uA
     - ff_cold_lowrc
   * - supply current, EN low at 3.6 V (bias_idd_off)
     - at most 20 nA
     - 11.15 nA
     - ff_hot_highrc
   * - VCAS (bias_vcas)
     - 0.95 to 1.65 V
     - 1.088 to 1.423 V
     -

Over the 40 samples the string top spreads by 0.664 mV at one sigma, against 0.597 mV predicted and
the 0.667 mV that 0.5 % of VREF at 3 sigma allows.

READY rises 17.5 us (ss_cold_lowrc) to 26.1 us (ff_hot_highrc) after EN, 23.2 us at tt, which is 2
to 10 % later than predicted. Over the 40 samples at tt it rises 18.7 to 27.5 us after EN. The
bias_ready row of at most 10 us is therefore not met. It is the project's own row and dates from when
READY marked half the string current. READY now waits for the loop to settle, which in ngspice takes 11.8 us (ff_cold_lowrc) to 16.0 us (ss_hot_highrc) after EN
to come within 1 mV. The row stays in ``signoff/pending`` with its value, and bias_settle and
bias_settle_mc hold what READY is there for.

During the start-up the string top overshoots, to between 427 mV (ss_hot_highrc) and 578 mV
(fs_cold), 3.5 to 9.0 us after EN. This happens well before READY. 20 us after EN the string top is
within 0.2 mV of its settled value at every corner (top_err_20us_mv, largest at ff_hot_highrc).

The phase margin in ngspice runs from 58.9 degrees (fs_cold and ff_cold_lowrc) to 68.8 degrees
(ss_hot_highrc), 64.5 degrees at tt, with the crossover between 40 kHz (ss_hot_highrc) and 74 kHz
(ff_cold_lowrc). The supply current enabled runs from 1.63 uA (ss_hot_highrc) to 2.21 uA, and in
shutdown at 3.6 V from 2.5 nA (ss_cold_lowrc) to 11.1 nA.

The start-up benches keep their 1 TOhm shunt on every node. Without any shunt ngspice finds no starting
state for the bias bench at tt with the new cell: gmin and source stepping fail, and so does the
transient fallback. ``tests/test_bias.py::test_start_up_with_a_weaker_shunt`` therefore runs the bias
bench at tt with the shunt and with one 1000 times weaker (under 4 fA a node), and holds READY, the settling error and the string top of the two runs within their
tolerances (24.4 against 23.2 us for READY). The device-limit check runs the core's start-up without any
shunt (page "Device-limit check").

Hand calculations
-----------------

The figures worked from formulas below sit next to the solver's prediction and the simulation at tt
(``signoff sim`` of ``benches/bias.sp`` and ``benches/bias_ac.sp``).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Formula
     - Solver
     - ngspice
   * - I_REF
     - 1.0079 uA
     - 1.0079 uA
     - 1.0079 uA
   * - gain after the first stage
     - 2.08
     - 2.08
     -
   * - crossover
     - 81 kHz
     - 62.0 kHz
     - 54.4 kHz
   * - phase margin
     - 60.6 deg
     - 67.4 deg
     - 64.5 deg
   * - settling within 1 mV
     - 17.5 us
     - 15.4 us
     - 14.6 us after EN

I_REF from the drawn sizes: each unit is 306.845 um long and 2 um wide, and the kit widens the line by
12 nm, so its body is 260 Ohm x 306.845 / 2.012 = 39,652 Ohm, and its two contact ends add
2 x 35 / 2 = 35 Ohm. Ten units make 396.9 kOhm, and 0.4 V over it is 1.0079 uA. The simulated current
is VREF less the -0.004 mV error of the string top, over the same resistance.

The gain after the first stage is the output device's gm/ID (5.19 /V in the tables at 288 nA) times
VREF, 2.08. The pair carries 71.9 nA a side, and the weak-inversion formula gives
gm1 = 71.9 nA / (1.45 x 25.7 mV) = 1.93 uS. With the 7.85 pF at X1 (the compensation's and the output
device's Cgg from the tables) the crossover is gm1 x 2.08 / C_X1 = 81 kHz. There the pass gate
(1.72 uS over 0.40 pF, 689 kHz) takes 6.7 degrees, the string top (397 kOhm against the pair's
1.44 pF, 278 kHz) 16.3 degrees, and the pole of the load mirror (355 kHz, with its zero at twice that)
6.4 degrees, which leaves 60.6 degrees. At 72 nA a side the pair is no longer in deep weak inversion.
The solver takes its gm/ID from the tables (20.5 /V, so gm1 = 1.47 uS) in the same sum, and gets
62.0 kHz and 67.4 degrees. ngspice's crossover is 12 % below the solver's and its margin 2.9 degrees
lower. The prediction's tolerance is 10 degrees.

The settling figure is ln(VREF / 1 mV) = ln(400) = 6.0 time constants of the crossover. ngspice's
crossover of 54.4 kHz gives a time constant of 2.93 us, and 6.0 of them make 17.5 us. The solver's
own crossover gives 2.57 us and 15.4 us, which is the figure it sizes the READY capacitor from. In
the bias bench at tt the string top comes within 1 mV of its settled value 14.6 us after EN, start-up
included.
The formula takes the whole of VREF as the error at EN and leaves out the start-up, and here it reads
20 % longer than ngspice. The READY run-down (20.4 us predicted at tt) then adds its own margin.

A1's tail alone would slew X1 at 143.9 nA / 7.85 pF = 18 mV/us. Once the start-up lets go, X1 still
has to rise from below the replica's level (0.83 V predicted at tt) to its final 0.96 V, which would
take more than 7 us on the tail alone. The boost of A1's tail until the READY sense trips is there to
shorten this.
