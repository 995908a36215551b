Current array (ss_array)
========================

``ss_array`` holds the second mirror stage of the ramp: the reference devices that copy the first stage's current, and the unit sources that charge C2. Each unit source is steered by a pair of PMOS switches, into RAMP (SS_RAMP) while its enable is high and into VSS while it is low. The cell is sized by the solver and written from the template ``jinn_slope/templates/ss_array.spice.j2`` into ``cells/ss_array.spice``, a generated view.

Circuit
-------

The reference has as many units as the second stage's ratio (6 for the locked target). Each is a diode-connected mirror device with a diode-connected cascode under it, so the reference sits two VSG below VDD and IREF takes the first stage's current out of the cascodes. Each unit source is a mirror device with its gate on PB and a cascode with its gate on IREF, so its mirror device has the same VSD as the reference's and the unit copies the reference's unit current whatever the voltage of RAMP. Every PMOS has its n-well on VDD.

The number of sources is the largest number of units that the target charges C2 with (5), and each follows the enable of the segment that adds it: E0 for the always-on unit, E1 and E2 for one unit each and E3 for two. Each source's common node (C0 to C4) sits one VSG of its on switch above that switch's gate, which is at VSS, so neither switch ever turns the source off.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Port
     - Direction
     - Domain
     - Description
   * - IREF
     - input
     - current
     - The first stage's current, sunk out of the cell (144.0 nA at typical)
   * - RAMP
     - output
     - 0 to 0.4 V
     - SS_RAMP, the top plate of C2
   * - E0 to E3
     - input
     - VDDL logic
     - Steer the sources of a segment to RAMP (high) or to VSS (low)
   * - E0B to E3B
     - input
     - VDDL logic
     - Complements of E0 to E3
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - Sources and n-wells
   * - VSS
     - ground
     -
     - Ground

Sizing
------

The solver picks one size for every mirror device from 1, 2, 2.5 and 5 um by 10, 20 and 40 um. Its current spread must keep every ratio to segment 1 within 2 % at 3 sigma, and, with the first mirror stage, slope 1 within its share of the slope row (page "Reference path sizing", section "Slope budget"), where the solver takes the array unit and first stage with the least gate area of the two together. The reference's mismatch cancels in a ratio, and the ratio of n units spreads by sqrt((n - 1) / n) times one unit's spread, so the 5-unit ratio allows 0.745 % a unit. The spread is taken from the Pelgrom fit at the unit current, with the gm/ID of the tables, plus the kit's absolute spread of 3 nm in W and in L: sigma^2 = ((gm/ID A_VT)^2 + A_beta^2) / (2 W L) + (dW / W)^2 + (dL / L)^2, the fit's figures being those of a pair. The cascodes are as wide as the mirror devices and 2 um long, and the switches are 1 um by 1 um.

The solver then holds the cascode's VSD over 4 UT to at least 100 mV at every corner of the specification. The cascode's source sits at VDD less the mirror device's VSG, and its drain one VSG of the switch, with its body at VDD, above VSS. It also holds the change of a unit's current from RAMP at 0 V to VREF within 0.5 %: the switch and the cascode each divide the step by their gm/gds, and the mirror device turns what is left into current by its gds/ID.

For the locked target (``make sizing``) the mirror devices are 5 um by 40 um, with 0.43 % a unit (1.16 % for the widest ratio at 3 sigma), and the smallest compliance margin is 690 mV at ss_cold_lowrc. The solver sizes the array unit and the first stage together for the least gate area within the mismatch allowance of slope 1 (2.58 % at 3 sigma, page "Reference path sizing", section "Slope budget"). The smaller comparator that the solver now sizes puts less of the ramp's capacitance outside C2, so the passives spread slope 1 more and leave less to the mismatch than with the earlier 2 um by 40 um unit.

Figures
-------

``make check-predictions`` runs ``benches/array.sp`` on the schematic at the seven corners. It sinks the first stage's typical current (144.0 nA) from IREF with an ideal source, holds RAMP at 0, 0.2 and 0.4 V with one source on, and at 0.2 V with all five on. It also runs the bench over seeds 1 to 40 of the kit's mismatch section at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 38 16 24

   * - Figure
     - Meaning
     - Tolerance
     - Result
   * - unit_na
     - Current of one source into RAMP at 0.2 V, predicted as IREF over the reference's units
     - 1 %
     - 24.00 nA at every corner
   * - ratio_all
     - All five sources against one
     - 0.5 %
     - 5.000 at every corner
   * - rout_pct
     - Change of one source's current from RAMP at 0 V to 0.4 V, in %
     - 0.5 (absolute)
     - -0.0009 % at most (ff_hot_highrc)
   * - compliance_mv
     - The cascode's VSD over 4 UT with RAMP at 0 V
     - 30 mV
     - 554 mV (ss_cold_lowrc) to 1246 mV (ff_cold_lowrc), within 0.5 mV of the prediction
   * - unit_sigma_pct
     - Spread of one source's current over the 40 samples, predicted as the unit's spread times sqrt(1 + 1/6)
     - 30 %
     - 0.49 % against 0.55 % predicted

Gate ratings
------------

``make device-limits`` runs ``benches/array_limits.sp``, which holds the cell at VDD 3.6 V with one source to the ramp, all to the ramp at 0.4 V, all to VSS, in shutdown with no reference current (with VDDL at 1.32 V and at 0 V), and while VDD and the reference current rise together. Every one of the 64 gate voltages is within 3.3 V. The largest is the cascodes' VGD of 2.616 V in shutdown with VDDL at 0 V (ff, 85 C): with no current the gate nodes float towards VDD, while the common nodes are held near VSS by both switches.

Not covered yet
---------------

The array has no layout. Its slopes, ratios and steering steps with C2, the bias loop and the switches on C2 are on the page "Charging path (ss_charge and ss_core)".
