Reset switch and clamp (ss_hold)
================================

``ss_hold`` holds the two HV NMOS switches on C2. The reset switch XRS shorts RAMP (SS_RAMP) to VSS while RST is high, and the clamp XCL connects RAMP to VREF while HOLD is high. Both gates swing within VDDL. The cell is sized by the solver and written from ``jinn_slope/templates/ss_hold.spice.j2`` into ``cells/ss_hold.spice``, a generated view.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Port
     - Direction
     - Domain
     - Description
   * - RAMP
     - inout
     - 0 to 0.4 V
     - SS_RAMP, the top plate of C2
   * - VREF
     - input
     - 0.4 V
     - The reference that the clamp holds RAMP to
   * - RST
     - input
     - VDDL logic
     - High discharges C2
   * - HOLD
     - input
     - VDDL logic
     - High clamps RAMP to VREF
   * - VSS
     - ground
     -
     - Ground and body

Sizing
------

The reset switch is 1 um long and drawn in 1 um fingers. The solver takes the fewest fingers that bring C2 from VREF to 20 mV within 0.5 us at every corner, a quarter of the 2 us for which RST is held after release. The time is C2 times the integral of dV / I over the ramp's fall, with I from the tables at VGS = VDDL. Above 0.1 V, the lowest VDS of the tables, the integral follows the tables, and below it a triode curve I = aV - bV^2 fitted through 0.1 and 0.2 V.

The clamp is 0.6 um long and drawn in 5 um fingers. The solver takes the fewest fingers that bring an overshoot of 10 mV down to 1 mV within 10 us at every corner, half of the 20 us that the plan allows. Its gate sits at VDDL and its source at VREF, so at the slow cold corner it conducts in weak inversion with VGS of only 0.68 V and a body bias of 0.4 V. The time is ln 10 times C2 over the channel's conductance at VDS = 0, which is n gm of the saturated device (I / UT in weak inversion), with gm and the current from the tables at VDS = 0.1 V and n from the peak gm/ID of the same curve.

For the locked target (``make sizing``) the reset switch is 2 um by 1 um in two fingers, and the clamp 50 um by 0.6 um in ten fingers.

Figures
-------

``make check-predictions`` runs ``benches/hold.sp`` on the schematics of ``ss_hold`` and ``ss_c2`` at the seven corners. Each C2 is held at its start voltage (VREF, or VREF + 10 mV) through an ideal switch that opens at 0.9 us, and the gate rises at 1 us. The times run from the gate's half swing to 20 mV and to VREF + 1 mV. The tolerance is 20 % on both.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - reset_us, ngspice
     - reset_us, difference
     - clamp_us, ngspice
     - clamp_us, difference
   * - tt
     - 0.204
     - +0.43 %
     - 0.0373
     - -7.45 %
   * - ss_cold_lowrc
     - 0.223
     - +0.39 %
     - 11.99
     - -18.17 %
   * - ff_hot_highrc
     - 0.307
     - +0.88 %
     - 0.0607
     - -4.41 %
   * - ss_hot_highrc
     - 0.422
     - +1.11 %
     - 0.413
     - -8.81 %
   * - ff_cold_lowrc
     - 0.0932
     - -1.18 %
     - 0.0113
     - -7.11 %
   * - sf_hot
     - 0.354
     - +0.95 %
     - 0.213
     - -8.92 %
   * - fs_cold
     - 0.110
     - -0.74 %
     - 0.0139
     - -5.64 %

The reset times are within 1.2 % of the prediction and within the 0.5 us that the switch was sized for. The clamp is predicted fast at every corner, by 18 % at ss_cold_lowrc, where ngspice takes 11.99 us against the model's 9.81 us. The tables' lowest VDS of 0.1 V carries some drain-induced barrier lowering that an overshoot of 10 mV does not see, so the model's current is high. The clamp therefore misses the 10 us that it was sized for at that corner, while it meets the plan's 20 us. The gap stands in the pending list as jinn:clamp_model.

Not covered yet
---------------

The switches' charge injection on RAMP and the clamp's recovery from a real overshoot wait for the block's ramp bench. The cell's devices see at most VDDL on any terminal, so it has no states deck of its own for the device-limit check.
