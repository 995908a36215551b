Reference path sizing
=====================

The solver sizes the part of the ramp that sets its slopes: the reference string, the ramp capacitor C2 and the ratio of the two mirror stages from the string current I_REF down to the unit current I_U. Every slope is VREF / (R_STRING x C2) times the number of units on and over the mirror ratio, so these three choices fix the typical slope and its spread over the corners. The solver is closed-form. It reads the target and the kit's resistor and capacitor equations, and runs no simulator.

Sizing steps
------------

1. The string has the fewest equal rppd units that put every breakpoint on a tap. For breakpoints at 0.4, 0.5 and 0.7 of VREF that is 10 units, with taps 4, 5 and 7 units above VSS. The units are 2 um wide, and one dummy sits at each end.
2. C2 is the largest capacitor within two budgets: its plates within 24 % of ``budget.area_mm2``, and the units of the last segment within 1.2 % of ``budget.current_ua`` at the centred slope. It is drawn as the fewest equal square cap_cmim tiles of at most 75 um a side (layout rule MIM.g), with the side rounded down to the 5 nm grid. One tile of 75 um holds 8.45 pF, so the locked target's 9.965 pF takes two tiles. The page "Charging path (ss_charge and ss_core)" gives the reasons and the least C2 that the steering charge allows.
3. The slope spread is taken from the string and C2 at the fastest and slowest combination that the target's temperatures, the kit's corners and the line-width delta of rppd allow. The fastest has both passives at bcs, the lowest temperature and lines 36 nm wide of drawn. The slowest has both at wcs, the highest temperature and lines 24 nm narrow. The corner models vary only the sheet resistance, so the line-width delta is added on top. The typical slope is set at 2 / (fast + slow) of the target, which puts both extremes the same distance from it.
4. The mirror ratio is the whole number nearest I_REF / I_U for an I_REF of 1 uA that splits into two stage ratios of 2 to 16, as even as possible.
5. The unit length then follows from the string resistance that this ratio needs, on a 5 nm grid. Steps 2 to 5 are repeated until the length settles, because the contacts' share of a unit's resistance moves the spread and the centring slightly.

The solver refuses a target whose breakpoints fit no string of at most 40 units (key breakpoints_of_vref), or whose slope tolerance is smaller than the spread of the passives plus 2 % for A1's offset, the mirror ratio and the output conductance (key tolerance.slope_pct). The error names the target file and the key, the command exits with status 2, and no sizing is written.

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

The centring and the spread are held by ``tests/test_solver.py`` to a hand calculation that leaves out the contacts and the capacitor's edge: the sheet resistance ratio (234/260 or 286/260), the temperature factor of rppd, the width ratio 2.012/2.048 or 2.012/1.988, and 0.9 or 1.1 for C2. The hand figures are a centring of 0.9632 and a spread of 22.22 %, against 0.9633 and 22.20 % from the solver.

Sizing of the locked target
---------------------------

You size the reference path and write its netlists with::

   make sizing netlist

``make sizing`` runs ``jinn-slope size targets/softstart_ramp.yaml --out build/sizing/softstart_ramp.json`` and prints the choices. ``make netlist`` runs ``jinn-slope netlist build/sizing/softstart_ramp.json --out build/netlist``, which writes ``ss_string.spice`` and ``ss_c2.spice`` from the Jinja2 templates in ``jinn_slope/templates``. ``make views`` copies them into ``cells/``, where they are committed as generated views. CI rebuilds them from the target, and the sign-off's rebuilt check requires the committed copies to equal the rebuilt ones.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - String
     - 10 units of rppd 2 um by 306.845 um, 39.69 kOhm each, 396.87 kOhm in all
   * - Taps
     - 4, 5 and 7 units above VSS (0.16, 0.20 and 0.28 V)
   * - C2
     - 2 tiles of cap_cmim 57.58 um by 57.58 um, 9.965 pF, set by the current budget
   * - Mirror ratio
     - 42 = 7 x 6
   * - I_REF and I_U at typical
     - 1.0079 uA and 23.997 nA
   * - Centring
     - 0.9633 of the target slope
   * - Spread of the passives
     - 22.20 % either way, leaving 2.8 % of the 25 % slope row for the rest
   * - Typical slopes
     - 2.408, 4.816, 7.225 and 12.041 mV/us

The string's body covers 10 x 2 um x 306.8 um = 6,137 um2, and C2 2 x 57.58^2 = 6,631 um2.

The other parts have pages of their own: "Pass device and first mirror stage (ss_feed)", "Current array (ss_array)", "Reset switch and clamp (ss_hold)", "Bias loop (ss_bias)" and "Charging path (ss_charge and ss_core)".

Not sized yet
-------------

The solver does not yet size the comparators, and the block's netlist (``cells/softstart_ramp.spice``) is not generated yet. These stand in the pending list under jinn:solver and jinn:netlist.
