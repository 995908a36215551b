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
     - high once the string current passes about half its value
   * - EN
     - VDDL
     - low turns the loop off

How the loop works
------------------

A1's input stage is a PMOS pair (its input sits at 0.4 V) with an NMOS mirror load. Each load is a
stack of two 1 by 40 um devices, which keeps their share of the offset small. The pair's n-well is on
VDD. The second stage is an NMOS device in strong inversion that pulls current out of a diode of two
pass units. The pass gate GP therefore sits one diode voltage below VDD in every state, and A1 can
never pull it towards VSS (this was an open item of the first mirror stage's states deck). The
dominant pole is at X1, the gate of the output device, and a 90 by 10 um NMOS capacitor sets it.

The gain after the first stage is the output device's gm/ID times VREF, because the pass units and
the diode are the same device at the same current density. The output device is kept in strong
inversion so that this gain (about 2) and the capacitor at X1 stay small.

A1's tail and the line NB are quarter-unit copies of the pass gate, so the loop is self-biased and
has a second state with no current. The start-up sense compares a copy of the string current on NB
with a weak PMOS pull-up on VDDL. While the string current is below about 30 % of its value, it pulls
X1 up through a 1 by 5 um PMOS, so the output device starts drawing current. The start-up releases at
about 30 % rather than the plan's 10 %, because A1's own tail is a copy of the string current and
needs that much to take X1 over. READY uses the same comparison with a smaller sink and trips at
about half the string current.

In shutdown the output device's source switch opens, X1 is pulled to VSS and GP floats up to VDD
through the diode. Every NMOS whose drain can reach VDD sits under a cascode on VCAS. VCAS comes
from a clamp of two PMOS diodes over two NMOS diodes, each a stack of two long devices. It draws at
most 11 nA at 3.6 V, and it needs no enable, so VCAS exists whenever VDD is up.

Sizing
------

Each size is written in ``build/sizing/softstart_ramp.json`` under ``bias``, with the figure it was
chosen for. The same entry holds the loop's predicted figures under ``predicted``, each with its
tolerance: I_REF at tt and at the lowest and highest string resistance (the rc corners with the
line-width delta), the taps, A1's offset sigma, the loop gain and phase margin, the supply current
and VCAS at 3.0 and 3.6 V.

* The pair takes the fewest 5 um fingers at L = 20 um that keep A1's offset sigma within 90 % of
  0.5 % of VREF over 3 (0.6 mV of 0.667 mV), from the Pelgrom fit and the loads' share scaled by
  their gm over the pair's. The margin is there because the model read 7 % low against ngspice with
  two fingers. Three fingers give 0.578 mV.
* The capacitor at X1 takes the fewest 10 um fingers at L = 10 um that give a predicted phase margin
  of 64 degrees at every corner, which takes nine. The model reads 7 degrees high against ngspice
  (see below), so the target sits that far above the 55 degrees the loop is meant to keep.
* The comparator copies take the length at which a 0.5 um copy of PB2 is nearest 25 nA at tt (4 um,
  23 nA). PB2 and the copies are short, because a long copy draws its channel charge out of the node
  under its cascode when PB2 falls at start-up and takes that node below VSS (page "Device-limit
  check").
* The sense sinks take the number of fingers of the NB mirror that trips at 30 % (start-up) and 50 %
  (READY) of the string current at tt. The pull-up is not a copy of the string current, so the
  thresholds move with the corner, from 17 % to 81 % for READY.
* A loop that draws more than 23 % of ``budget.current_ua`` at any corner, a pair whose source leaves
  the tail without headroom at the lowest supply (``vref_v``), and a VCAS outside its window of 0.95
  to 1.65 V (``supply_v``) each stop the solver.

Figures
-------

``signoff run signoff/softstart_ramp.toml --only spec`` measured these on the schematic at the seven
corners (``benches/bias.sp``, ``benches/bias_ac.sp``), and over 40 mismatch samples at tt for the
string top. The rows wait for the block's layout, so they stand in ``signoff/pending`` as met on the
schematic. Over the 40 samples that ``make check-predictions`` runs (seeds 1 to 40, on the shorter
``benches/bias_offset.sp``) the string top spreads by 0.611 mV at one sigma, against 0.578 mV predicted and the 0.667 mV that 0.5 % of VREF at
3 sigma allows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Worst
     - Corner
   * - string top against VREF
     - within 2 mV
     - -0.059 mV
     - sf_hot
   * - string top, 40 samples
     - within 2 mV
     - 1.31 mV
     - tt
   * - phase margin
     - at least 45 deg
     - 57.8 deg
     - fs_cold
   * - READY after EN
     - at most 10 us
     - 5.68 us
     - ss_cold_lowrc
   * - supply current enabled
     - at most 2.3 uA
     - 2.100 uA
     - ff_cold_lowrc
   * - supply current, EN low at 3.6 V
     - at most 20 nA
     - 10.85 nA
     - ff_hot_highrc
   * - VCAS
     - 0.95 to 1.65 V
     - 1.088 to 1.423 V
     -

The loop settles slowly after the start-up (figures top_err_20us_mv, top_err_30us_mv and
top_err_50us_mv of the same run). 20 us after EN rises the string top is still 4.0 mV off
at tt and 52 mV off at ss_cold_lowrc. It is within 4.7 mV at every corner after 30 us and within
0.1 mV after 50 us. READY rises long before that, so the sequencer's 2 us release delay does not
cover the settling, and ``jinn:bias_settling`` in ``signoff/pending`` stays open until the ramp bench
shows what it costs slope 1.

Hand calculations
-----------------

The figures worked from formulas below sit next to the solver's prediction and the simulation at tt (``make
check-predictions``, which writes ``build/report/ss_bias.md`` and ``build/report/ss_bias_ac.md``).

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
     - 1.0078 uA
   * - gain after the first stage
     - 2.07
     - 2.07
     -
   * - crossover
     - 49 kHz
     - 41 kHz
     - 34 kHz
   * - phase margin
     - 65.4 deg
     - 68.2 deg
     - 61.6 deg

I_REF from the drawn sizes: each unit is 306.845 um long and 2 um wide, and the kit widens the line by 12 nm, so
its body is 260 Ohm x 306.845 / 2.012 = 39,652 Ohm, and its two contact ends add 2 x 35 / 2 = 35
Ohm. Ten units make 396.9 kOhm, and 0.4 V over it is 1.0079 uA. The simulated current is VREF less
the 0.041 mV error of the string top, over the same resistance.

The gain after the first stage is the output device's gm/ID (5.18 /V in the tables at 289 nA) times
VREF, 2.07. The pair carries 19.6 nA a side in weak inversion, so the weak-inversion formula gives gm1 = 19.6 nA / (1.45 x
25.7 mV) = 0.53 uS, and with the 3.56 pF at X1 the crossover is gm1 x 2.07 / C_X1 = 49 kHz. The pass
gate (1.72 uS over 0.40 pF, 688 kHz) and the string top (720 kHz) each take about 4 degrees there,
and the pole of the load mirror (62 kHz, with its zero at twice that) takes 17 degrees, which leaves
65.4 degrees. The solver uses the tables' gm1 (0.44 uS) in the same sum. Both read high against
ngspice, whose crossover is lower and whose margin is 7 degrees lower at every corner. The
difference was not traced to a node. The prediction's tolerance is 10 degrees.
