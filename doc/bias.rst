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
stack of four 1 by 20 um devices, so the loads' share of the offset stays low beside a small pair. The
mirror's pole then sits just above the crossover, and the phase margin pays for it. A stack of two
1 by 40 um devices would be the same in the tables, but the kit's model throws the node between them
to 7 V for 0.1 us as DA rises at ff, -40 C. The pair's n-well is on VDD. The second stage is an NMOS
device in strong inversion that pulls current out of a diode of three pass units. The pass gate GP therefore sits one diode voltage below VDD in every
state, and A1 can never pull it towards VSS (this was an open item of the first mirror stage's states
deck). The dominant pole is at X1, the gate of the output device. It is set by a cap_cmim plate placed
over the loop's devices, its footprint with 0.6 um around it within 1,300 um2, and by NMOS capacitor
fingers beside it where the plate alone falls short of the phase margin.

The gain after the first stage is the output device's gm/ID times VREF, because the pass units and
the diode are the same device at the same current density. The output device is kept in strong
inversion so that this gain (about 2) and the capacitor at X1 stay small.

A1's tail is a quarter-unit copy of the pass gate and carries about 41 nA at tt by the tables, so
gm1, and with it the capacitance at X1, stays small. The line NB is a quarter-unit copy too. Both hang on the pass gate, so the loop is self-biased and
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
adds to A1's tail through a 1 to 1 PMOS mirror, so that A1 slews X1 the rest of the way quickly.

The READY sense makes the same comparison with a smaller sink, and its output KR falls at about half
the string current. A long NMOS on NB's diode (0.5 by 40 um, about a sixteenth of NB) then runs an
NMOS capacitor down from VDDL, and READY rises when the capacitor passes the threshold of the output inverter. The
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

* The pair takes the fewest 5 um fingers at L = 10 um that keep A1's offset sigma within 90 % of
  0.5 % of VREF over 3 (0.6 mV of 0.667 mV), from the Pelgrom fit and the loads' share scaled by
  their gm over the pair's. The margin is there because the model read 7 % low against ngspice with
  two fingers. With the loads above this takes four fingers (20 by 10 um, 0.597 mV).
* The compensation takes the smallest square MIM plate, in 0.1 um steps, that gives a predicted phase
  margin of 50 degrees at every corner, with the MIM at each corner's cap corner and temperature. If
  the largest plate whose footprint fits ``MIM_SHARE_UM2`` falls short, it takes the fewest 2.5 by
  5 um NMOS fingers beside that plate. For the locked target that is a 34.8 um plate (1.79 pF at tt)
  and 19 fingers, and ff_cold_lowrc, with the low cap corner, sets the count. ngspice reads 2 to 8
  degrees lower than the model, 47.8 degrees at ff_cold_lowrc, against the row's 45 degrees.
* The gate area of every MOS device of the cell, each stacked and repeated device counted, is written
  as ``gate_um2`` (1,276 um2 for the locked target). A sizing over the loop's share of
  ``budget.area_mm2`` (1,300 of 30,000 um2) stops the solver. ``mim_um2`` is the plate's footprint.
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
* The READY capacitor takes the fewest 2.5 by 5 um fingers whose run-down covers the loop's settling
  at every corner, less the 2 us release delay. The run-down is the capacitor's Cgg from the tables,
  taken down by VDDL / 2 at the current of the long sink on NB. The settling is ln(VREF / 1 mV) time constants
  of the predicted crossover, from 10.6 us (ff_cold_lowrc) to 31.8 us (ss_hot_highrc). Three fingers
  are needed, and ss_hot_highrc sets the count. The predicted time to READY, the start-up's charge of
  X1 plus the run-down, runs from 33.9 us (ss_cold_lowrc) to 51.4 us (fs_cold), and is 42.1 us at tt.
  The crossover spreads by 3 to 1 over the corners with the MIM at X1, and the run-down by far less, so
  READY comes later than before at the cold corners.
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
     - -0.068 mV
     - ss_hot_highrc
   * - string top, 40 samples (bias_top_mc)
     - within 2 mV
     - -1.59 mV
     - tt
   * - string top 2 us after READY, less the settled top (bias_settle)
     - within 1 mV
     - -0.281 mV
     - sf_hot
   * - the same, 40 samples (bias_settle_mc)
     - within 1 mV
     - 0.168 mV
     - tt
   * - phase margin (bias_pm)
     - at least 45 deg
     - 47.8 deg
     - ff_cold_lowrc
   * - READY after EN (bias_ready)
     - at most 10 us
     - 68.53 us, unmet
     - fs_cold
   * - supply current enabled (bias_idd)
     - at most 2.3 uA
     - 2.274 uA
     - ff_cold_lowrc
   * - supply current, EN low at 3.6 V (bias_idd_off)
     - at most 20 nA
     - 10.96 nA
     - ff_hot_highrc
   * - VCAS (bias_vcas)
     - 0.95 to 1.65 V
     - 1.088 to 1.423 V
     -

The string top spreads over the 40 samples within the 2 mV of bias_top_mc, and ``make check-predictions`` holds its spread (0.58 mV) to the 0.597 mV predicted within 30 %. The pair was sized for 90 % of the 0.667 mV that 0.5 % of VREF at 3 sigma allows.

READY rises 43.6 us (ss_cold_lowrc) to 68.5 us (fs_cold) after EN. The bias_ready row of at most 10 us is therefore not met. It is the project's own row and dates from when READY marked half the string current. READY now waits for the loop to settle within a quarter of bias_settle's 1 mV, and with the compensation in a MIM over the loop the crossover runs from 25 to 66 kHz over the corners. Sized for the whole 1 mV, READY came 33.7 to 52.6 us after EN, and one of the 40 samples at tt was 1.6 mV short of its settled top at the release. The row stays in ``signoff/pending`` with its value, and bias_settle and bias_settle_mc hold what READY is there for.

The phase margin in ngspice runs from 47.8 degrees (ff_cold_lowrc) to 63.5 degrees (ss_hot_highrc), 55.3 degrees at tt. The supply current enabled runs from 1.67 uA (ss_hot_highrc) to 2.27 uA (ff_cold_lowrc), close to the row's 2.3 uA, and in shutdown at 3.6 V from 2.3 nA (ss_cold_lowrc) to 11.0 nA. The loop-gain bench takes its operating point from ngspice's transient operating point (a 300 us optran with gear), because Newton from the earlier loop's nodesets found a false state at fs_cold, and ``signoff run`` notes this as a transient fallback (pending row jinn:bias_ac_op).

The start-up benches keep their 1 TOhm shunt on every node. Without any shunt ngspice finds no starting
state for the bias bench at tt with the new cell: gmin and source stepping fail, and so does the
transient fallback. ``tests/test_bias.py::test_start_up_with_a_weaker_shunt`` therefore runs the bias
bench at tt with the shunt and with one 1000 times weaker (under 4 fA a node), and holds READY, the settling error and the string top of the two runs within their
tolerances. The device-limit check runs the core's start-up without any
shunt (page "Device-limit check").

Hand calculations
-----------------

The crossover and the margin at tt are worked from the solver's intermediate figures. A1's tail is a quarter pass unit, 41 nA, so each side of the pair carries 20.6 nA, and the tables give gm1 = 0.535 uS. The gain after X1 is 1.74 (the output device's gm over the pass-gate diode's, times the pass device's gm and the string). With 2.81 pF at X1 (the MIM's 1.79 pF and the NMOS fingers' and the output device's Cgg), the crossover is 0.535 uS x 1.74 / 2.81 pF = 0.331 Mrad/s, 52.7 kHz. There the pass gate (252 kHz) takes 11.8 degrees, the string top (1.33 MHz, against the pair's smaller Cgg) 2.3 degrees, and the load mirror (64.3 kHz, with its zero at twice that) 39.3 less 22.3 degrees, which leaves 58.9 degrees, as the solver gives. ngspice gives 55.3 degrees, within the prediction's 10 degrees. The load mirror sits just above the crossover, which is the price of a small capacitance at X1 with the offset held by long loads.

The settling figure is ln(VREF / 0.25 mV) = ln(1600) = 7.4 time constants of the crossover, 3.02 us at 52.7 kHz, which gives 22.3 us at tt. READY adds the start-up's charge of X1 to that, less the 2 us release.
