Reference path sizing
=====================

The solver sizes the part of the ramp that sets its slopes: the reference string, the ramp capacitor C2 and the ratio of the two mirror stages from the string current I_REF down to the unit current I_U. Every slope is VREF / (R_STRING x C2) times the number of units on and over the mirror ratio, so these three choices fix the typical slope and its spread over the corners. The solver is closed-form. It reads the target and the kit's resistor and capacitor equations, and runs no simulator.

Sizing steps
------------

1. The string has the fewest equal rppd units that put every breakpoint on a tap. For breakpoints at 0.4, 0.5 and 0.7 of VREF that is 10 units, with taps 4, 5 and 7 units above VSS. The units are 2 um wide, and one dummy sits at each end.
2. C2 is the largest capacitor within two budgets: its plates within 24 % of ``budget.area_mm2``, and the units of the last segment within 1.2 % of ``budget.current_ua`` at the centred slope. It is drawn as the fewest equal square cap_cmim tiles of at most 75 um a side (layout rule MIM.g), with the side rounded down to the 5 nm grid. One tile of 75 um holds 8.45 pF, so the locked target's 9.908 pF takes two tiles. The current budget holds the comparators' input capacitance too, so C2 is 0.122 pF less than the 10.03 pF that the units could charge alone. The page "Charging path (ss_charge and ss_core)" gives the reasons and the least C2 that the steering charge allows.
3. The slope spread is taken from the string and C2 at the fastest and slowest combination that the target's temperatures, the kit's corners and the line-width delta of rppd allow. The fastest has both passives at bcs, the lowest temperature and lines 36 nm wide of drawn. The slowest has both at wcs, the highest temperature and lines 24 nm narrow. The corner models vary only the sheet resistance, so the line-width delta is added on top. The ramp's capacitance is C2 plus the input capacitance of the four comparators on SS_RAMP, which the MIM corners leave alone. The slope is then centred so that the mismatch the row allows on top of the passives puts both extremes on the row (section "Slope budget").
4. The mirror ratio is the whole number nearest I_REF / I_U for an I_REF of 1 uA that splits into two stage ratios of 2 to 16, as even as possible.
5. The unit length then follows from the string resistance that this ratio needs, on a 5 nm grid. Steps 2 to 5 are repeated until the length settles, because the contacts' share of a unit's resistance moves the spread and the centring slightly.

The solver refuses a target whose breakpoints fit no string of at most 40 units (key breakpoints_of_vref), or whose slope tolerance leaves the mismatch nothing once the passives, the output conductance and A1's offset have their shares (key tolerance.slope_pct). The error names the target file and the key, the command exits with status 2, and no sizing is written.

Slope budget
------------

Slope 1 is VREF / (R_STRING (C2 + C_in)) over the mirror ratio, and each term that moves it multiplies it. The passives give the fastest and slowest extremes F and S against the typical. A term e that moves the slope either way (a fraction) moves the extremes to F (1 + e) and S (1 - e). With the slope centred at 2 / (F (1 + e) + S (1 - e)) of the target, both extremes sit on the row t when

.. math::

   \frac{1 + e}{1 - e} = \frac{S (1 + t)}{F (1 - t)}

The solver centres the slope at the e that this gives, and shares e out as follows.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Term
     - Share
   * - Output conductance of the array
     - 0.5 %, which the array's sizing holds
   * - A1's offset
     - 0.5 % of VREF at 3 sigma, which the pair's sizing holds
   * - First stage's ratio
     - its sized sigma, from the fit
   * - One array unit against its reference
     - its sized sigma, times sqrt(1 + 1 / 6) for the six reference units

The last three are mismatch and independent, so they add in root sum of squares at 3 sigma. The output conductance adds on top. The array's unit and the first stage are sized together: for each array unit within the ratio budget, smallest first, the first stage gets what is left, and the pair with the least gate area is kept. A pass unit is held to 40 um2, because the pass gate carries eleven units or more and its pole must stay a few times above the loop's crossover. Once the bias loop is sized, the solver takes A1's sized offset, works out both extremes at 3 sigma, writes them with the margin left to the row into the sizing file (``slope``), and refuses a sizing that leaves the row (key tolerance.slope_pct).

The comparator is sized first (page "Comparator (ss_cmp)", section "Sizing"), and its input capacitance is read from the tables for that sizing: the Cgg of the input device on SS_RAMP with the whole tail through it, for two comparators enabled and two at their trickle, as in segment 1. The source follows the gate there, so Cgg overstates the charge a little. The model gives 122 fF at tt. At tt the core's bench gives slope 1 = 2.4152 mV/us alone (``benches/charge.sp``) and 2.3895 mV/us with four comparators on the ramp (``benches/charge_cmp.sp``), which is 107 fF on the 9.9 pF ramp and lowers slope 1 by 1.1 %.

Area
----

The solver predicts the drawn area of each part from the netlists it is about to write, with the rules of the project's layout generator (``layout/drawing.py``, the style in which the comparator is drawn), and refuses a sizing whose block exceeds ``budget.area_mm2`` (key budget.area_mm2, nothing written). The block is every part that the solver sizes and the logic's estimate. An area budget too small for C2 is refused with the same key, because C2 then sets a unit current that no array device can copy within its spread.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Rule
   * - MOS device
     - Along its row, ng (L + 0.38 um) + 0.30 um for the HV PCell and a 0.34 um gap. Across, its finger width, or 1.29 um if that is less because the row rises to carry the device's drain, gate and source tracks at a 0.5 um pitch over it, plus a 0.41 um gate strap and 0.77 um to the next row.
   * - Region
     - The devices of one kind and one body net, placed in a square, inside a guard ring 0.4 um wide at 0.5 um from them
   * - Part
     - Its regions stacked, PMOS wells first, 3.04 um apart between two n-wells and 1.24 um otherwise, with the n-well's 0.62 um beyond the rings around the stack. Metal3 trunks (0.5 um pitch, one for each net other than VDD, VDDL and VSS) run over the devices and widen the part only where they do not fit over it.
   * - String
     - The rppd bodies side by side with 0.6 um between them, a 1 um contact head at each end, in a guard ring
   * - C2
     - Each tile with 1.2 um of bottom plate and spacing around it. The string sits under C2, so the pair takes the larger of the two.
   * - Bias loop
     - Its MOS devices, without the string and the first stage that its netlist holds. A MIM capacitor of the loop sits over them.
   * - Logic
     - 800 um2, the plan's estimate until the sequencer and its delay cell are drawn

For the locked target (``make sizing``) the parts take the areas below. No part needs more width for its trunks.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Part
     - Area
   * - String and C2
     - 9,992 um2
   * - First stage
     - 1,984 um2
   * - Array
     - 3,388 um2
   * - Switches on C2
     - 134 um2
   * - Bias loop (1,289 um2 of gate, the 1,384 um2 MIM over it)
     - 3,774 um2
   * - Four comparators
     - 2,874 um2
   * - Logic, estimated
     - 800 um2
   * - Block
     - 22,947 um2

The block comes to 22,947 um2 against the 30,000 um2 of ``budget.area_mm2``. The wiring between the parts is not predicted, and the plan's area budget holds about 6,000 um2 for wiring and rings.

The comparator is the only part drawn so far. Its prediction is 719 um2 against the 818 um2 of ``build/gds/ss_cmp.gds`` (the ``ss_cmp.area_um2`` figure of ``signoff run``), 12 % under, and ``tests/test_area.py`` holds it within 15 % of the drawn cell. The model fills every row, while the drawn cell sets all its rows to the width of the pair's row and tucks the VDDL well into a notch of the NMOS ring, so the model reads low on a small cell.

Device equations
----------------

The equations are those of the kit's models, which the check against ngspice (page "Predicted figures") holds within 0.01 %.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Device
     - Value
   * - rppd
     - R = Rsh L / (W + 12 nm) (1 + 170e-6 dT + 0.4e-6 dT^2) + 2 x 35 Ohm um / W (1 - 950e-6 dT), with Rsh 260, 234 and 286 Ohm/sq at typ, bcs and wcs, and dT the temperature less 27 C. The subcircuit and the model each add 6 nm to the width.
   * - cap_cmim
     - C = Ca W L + 40 aF/um x 2 (W + L), times (1 + 3.6e-6 dT + 2e-9 dT^2), with Ca 1.5, 1.35 and 1.65 fF/um2 at typ, bcs and wcs. The edge part does not follow the corner.

The centring, the spread and the allowance are held by ``tests/test_solver.py`` to a hand calculation that leaves out the contacts and the capacitor's edge: the sheet resistance ratio (234/260 or 286/260), the temperature factor of rppd, the width ratio 2.012/2.048 or 2.012/1.988, and 0.9 or 1.1 for C2's share of the ramp's capacitance. The solver gives a centring of 0.9571, a spread of 22.61 % and an allowance of 3.08 %, within 0.001, 0.1 % and 0.05 % of the hand figures.

Sizing of the locked target
---------------------------

You size the block and write its netlists with::

   make sizing netlist

``make sizing`` runs ``jinn-slope size targets/softstart_ramp.yaml --out build/sizing/softstart_ramp.json`` and prints the choices. ``make netlist`` runs ``jinn-slope netlist build/sizing/softstart_ramp.json --out build/netlist``, which writes every generated cell, from ``ss_cmp.spice`` to ``ss_core.spice``, from the Jinja2 templates in ``jinn_slope/templates``. ``make views`` copies them into ``cells/``, where they are committed as generated views. CI rebuilds them from the target, and the sign-off's rebuilt check requires the committed copies to equal the rebuilt ones.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - String
     - 10 units of rppd 2 um by 306.815 um, 39.68 kOhm each, 396.83 kOhm in all
   * - Taps
     - 4, 5 and 7 units above VSS (0.16, 0.20 and 0.28 V)
   * - C2
     - 2 tiles of cap_cmim 57.415 um by 57.415 um, 9.908 pF, set by the current budget, and 0.122 pF of comparator inputs
   * - Mirror ratio
     - 42 = 7 x 6
   * - I_REF and I_U at typical
     - 1.0080 uA and 24.000 nA
   * - Centring
     - 0.9571 of the target slope
   * - Spread of the passives
     - +21.3 and -22.6 %, with an allowance of 3.08 % for the output conductance (0.5 %) and the mismatch (2.58 % at 3 sigma)
   * - Typical slopes
     - 2.393, 4.786, 7.178 and 11.964 mV/us with the comparators on the ramp
   * - Slope 1 at 3 sigma
     - +24.93 and -24.96 % (A1's offset 0.45 %, the first stage 2.05 % and an array unit 1.40 %, 2.53 % in root sum of squares), 0.04 % inside the row

The string's body covers 10 x 2 um x 306.8 um = 6,136 um2, and C2 2 x 57.415^2 = 6,593 um2.

The other parts have pages of their own: "Pass device and first mirror stage (ss_feed)", "Current array (ss_array)", "Reset switch and clamp (ss_hold)", "Bias loop (ss_bias)" and "Charging path (ss_charge and ss_core)".

Not sized yet
-------------

The block's netlist (``cells/softstart_ramp.spice``) is not generated yet, and the power-on reset is not sized. These stand in the pending list under jinn:netlist and jinn:solver.
