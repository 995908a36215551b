Charging path (ss_charge and ss_core)
=====================================

The charging path turns the string current I_REF into the four slopes of the ramp. The first mirror stage (page "Pass device and first mirror stage") sinks I_REF over 7 out of the current array, whose second stage divides it by 6 into the unit current I_U. Five cascoded unit sources charge C2 through PMOS steering pairs: one in segment 1, one more from S1, one more from S2 and two more from S3. The reset switch holds C2 at VSS while RST is high, and the clamp ties the ramp to VREF while HOLD is high. Every slope is therefore VREF / (R_STRING x C2 x 42) times the number of units on.

``ss_charge`` joins the current array (``ss_array``), C2 (``ss_c2``) and the reset switch and clamp (``ss_hold``). ``ss_core`` joins the bias loop (``ss_bias``) and ``ss_charge``, which is the block without its comparators and sequencer. Both are generated from ``jinn_slope/templates/`` into ``cells/`` by ``make views``, and a ``[[rebuilt]]`` entry of the sign-off configuration holds each against a fresh build.

.. list-table:: Ports of ss_charge
   :header-rows: 1
   :widths: 14 12 16 58

   * - Port
     - Direction
     - Domain
     - Description
   * - IREF
     - input
     - current
     - The first stage's output, sunk out of the array's reference (I_REF / 7)
   * - RAMP
     - output
     - 0 to 0.4 V
     - SS_RAMP, the top plate of C2
   * - VREF
     - input
     - 0.4 V
     - The clamp's far side
   * - E0 to E3
     - input
     - VDDL logic
     - Steer the units of a segment into RAMP (high) or into VSS (low)
   * - E0B to E3B
     - input
     - VDDL logic
     - Complements of E0 to E3
   * - RST, HOLD
     - input
     - VDDL logic
     - Reset switch and clamp gates
   * - VDD, VSS
     - supply
     -
     - Array supply and n-wells, ground

The sequencer is to make the enables: E0 is high unless RST or HOLD is, and E1 to E3 follow S1 to S3 while HOLD is low. ``ss_core`` carries the same enables, EN, RST and HOLD, the taps, the four comparator bias outputs (IB1 to IB4), VCAS, READY and the supplies.

Sizing
------

C2 is the largest capacitor that two budgets allow. Its plates may take 24 % of ``budget.area_mm2`` (7,200 of 30,000 um2 in the plan's area table), and the five units of segment 4 may take 1.2 % of ``budget.current_ua`` (0.12 of 10 uA). With the slope centred at 0.963 of the target, the current share gives 9.965 pF and binds, so C2 is two tiles of 57.58 um (within the 75 um of layout rule MIM.g) and I_U is 24.0 nA. The solver rounds the tile side down to the 5 nm grid, so the units stay within their share. The string's unit length is then fitted to the mirror ratio of 42 (7 x 6), as on the page "Solver".

The ratio of segment k to segment 1 is n_k units over the first one, so the reference's mismatch cancels and the ratio spreads by sqrt((n_k - 1) / n_k) times one unit's spread. The widest ratio (5 units) gives 0.894 of it. The solver picks the smallest mirror device whose unit spread keeps every ratio within 2 % at 3 sigma, which is 0.745 % a unit. The unit spread is taken from the Pelgrom fit at the unit's gm/ID, plus the kit's absolute spread of 3 nm in W and in L, which does not shrink with the area and adds 0.3 % to a 1 um wide device. For the locked target the mirror devices are 1 um by 40 um, with 0.61 % a unit and a predicted 3-sigma ratio error of 1.64 %.

The cascode and the steering switch, whose gate sits at VSS, each divide the ramp's swing by their gm/gds before it reaches the mirror device's drain. The solver holds the resulting change of I_U from 0 V to VREF within 0.5 % at every corner, and finds under 1e-7 %.

The steering charge sets the least C2. When S_k rises, the gate of the switch to RAMP falls by VDDL, and its gate-to-drain overlap takes that charge from C2. The switch's source sits one VSG above its gate both before and after the edge, so the channel forms from the source side and moves nothing else. The overlap is read from the kit's PSP card (``sg13g2_moshv_parm.lib``) when the tables are built, as epsroxo eps0 lov / toxovo a um of width (0.173 fF/um for the PMOS at tt, with pre_layout = 1 and the corner's toxovo factor). The solver refuses a C2 whose steering step exceeds a tenth of ``tolerance.step_mv`` at any corner, and names the budget that set C2.

The reset switch (2 um by 1 um, two fingers) and the clamp (50 um by 0.6 um, ten fingers) are sized on the page "Reset switch and clamp". The reset switch is sized to take C2 below 20 mV within 0.5 us at every corner, a quarter of the plan's 2 us, which leaves room for the delay cell's spread and the extraction.

Predicted figures
-----------------

``jinn-slope size`` writes the path's predicted figures into ``build/sizing/softstart_ramp.json`` under ``charge.predicted``, each with its tolerance and the reason for it. The slopes at the two extremes include the line-width delta of rppd, which the kit's corners leave out, so ngspice cannot reproduce them.

.. list-table:: Predicted figures of the locked target (``make sizing``)
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Predicted
     - Tolerance and what the model leaves out
   * - Slopes at tt
     - 2.408, 4.816, 7.225 and 12.041 mV/us
     - 1 %; the device capacitance on the ramp and the mirrors' drain-voltage errors
   * - Slopes at the fastest extreme (bcs, -40 C, +36 nm)
     - 3.055, 6.110, 9.165 and 15.276 mV/us, 1.222 of the target
     - not simulated
   * - Slopes at the slowest extreme (wcs, 85 C, -24 nm)
     - 1.945, 3.890, 5.835 and 9.725 mV/us, 0.778 of the target
     - not simulated
   * - Ratios
     - 2, 3 and 5
     - 0.5 %; the units' output conductance and the steering charge
   * - Ratio error at 3 sigma
     - 1.29, 1.49 and 1.64 %
     - 30 % of the sigma over 40 samples
   * - Step at S1, S2 and S3
     - -0.021, -0.021 and -0.042 mV at tt, at most 0.053 mV (ff_cold_lowrc, S3)
     - 0.1 mV; the overlap's bias dependence and fringe
   * - Reset time
     - 0.09 us (ff_cold_lowrc) to 0.43 us (ss_hot_highrc)
     - 20 %
   * - Supply current while ramping
     - 1.87 uA (ss_hot_highrc) to 2.50 uA (ff_cold_lowrc)
     - 10 %; the bias loop's model, plus the array's reference and its five units
   * - Device area
     - 472 um2 of array gates, 32 um2 of switch gates and 6,631 um2 of C2 plates
     - not simulated; the block's area row holds the layout

Hand calculation of slope 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A string unit of 2 um by 306.845 um is 260 Ohm x 306.845 / (2 + 0.012) plus two contact ends of 35 Ohm um over 2 um, which is 39.69 kOhm, so the ten units make R_STRING = 396.87 kOhm. Each tile of 57.58 um holds 1.5 fF/um2 x 3,315 um2 plus 40 aF/um x 230 um of edge, 4.982 pF, so C2 is 9.965 pF. Slope 1 is then 0.4 V / (396.87 kOhm x 42 x 9.965 pF) = 2.408 mV/us. The solver predicts 2.408 mV/us, and ngspice gives 2.400 mV/us at tt, 0.3 % lower. The model leaves out the device capacitance on the ramp, and 0.3 % of C2 is 33 fF, about what the clamp's 50 um of drain junction and overlap would add by estimate. That capacitance was not simulated on its own. ``tests/test_charge.py`` holds the hand calculation and the prediction within 0.1 %, and runs the core at tt to hold every predicted figure of the bench within its tolerance.

Bench
-----

``benches/charge.sp`` starts ``ss_core`` in shutdown from its own operating point, and EN rises at 10 us. RST falls 2 us after the core's own READY, as the sequencer will release it. An XSPICE digital delay makes this release, and the deck names it as the stimulus that stands for the sequencer's release-delay cell. READY is sampled at the time steps, so the release can come up to 20 ns late. S1, S2, S3 and HOLD rise at the times that the target implies after the release (``jinn-slope timing``: 64, 72, 82.667 and 92.267 us), and RST rises again 10 us after HOLD. The enables are made from these signals as the sequencer will make them, with 1 ns edges at VDDL levels. The run lasts 160 us, long enough for the reset after a READY as late as 45 us after EN. The deck states a maximum step of 20 ns, and a run takes about 9 s.

Slope 1 is fitted over the ramp's window from 0.02 to 0.14 V. At the two slow corners the ramp reaches only 0.125 V by the implied end of segment 1, so the window ends 1 us before S1 there. Slopes 2 to 4 are fitted over the middle 80 % of their segments. Each fit is a least-squares line on the ramp resampled every 20 ns, which gives every point the same weight. The ngspice measure ``integ`` over a window was tried first, and its end points put 0.3 % into slope 4. A step is the line after an edge less the line before it, at the edge. The supply current is the mean of VDD and VDDL over each segment. The reset time runs from RST rising until the ramp has fallen from VREF below 20 mV, and the release time (release_us) runs from EN rising to RST falling.

Results
-------

The path's rows (charge_slope1 to charge_slope4, charge_ratio2 to charge_ratio4, charge_step1 to charge_step3 and charge_reset, each with an _mc twin over 40 samples) hold each slope within 25 % of the target, each ratio within 5 %, each step within 1 mV and the reset time within 2 us. The path has no layout yet, so ``signoff`` holds the schematic to them, and they stand in ``signoff/pending`` until the block's layout exists. With RST released from READY, every row is met at the seven corners.

.. list-table:: ``benches/charge.sp`` on the schematic, seven corners (``signoff sim signoff/softstart_ramp.toml charge --schematic``)
   :header-rows: 1
   :widths: 16 10 22 17 20 7 8

   * - Corner
     - Release (us)
     - Slopes (mV/us)
     - Ratios
     - Steps (mV)
     - Reset (us)
     - Supply (uA)
   * - tt
     - 25.17
     - 2.400, 4.801, 7.202, 12.00
     - 2.000, 3.000, 5.000
     - -0.021, -0.021, -0.041
     - 0.20
     - 2.13
   * - ss_cold_lowrc
     - 19.55
     - 2.983, 5.965, 8.948, 14.91
     - 2.000, 3.000, 5.000
     - -0.024, -0.021, -0.043
     - 0.23
     - 2.32
   * - ff_hot_highrc
     - 28.08
     - 1.964, 3.927, 5.890, 9.817
     - 1.999, 2.999, 4.998
     - -0.027, -0.017, -0.035
     - 0.30
     - 1.90
   * - ss_hot_highrc
     - 26.53
     - 1.961, 3.922, 5.883, 9.806
     - 2.000, 3.000, 5.000
     - -0.018, -0.017, -0.034
     - 0.42
     - 1.87
   * - ff_cold_lowrc
     - 24.84
     - 2.994, 5.988, 8.982, 14.97
     - 2.000, 3.000, 5.001
     - -0.026, -0.026, -0.052
     - 0.09
     - 2.51
   * - sf_hot
     - 23.67
     - 2.373, 4.746, 7.119, 11.87
     - 2.000, 3.000, 5.000
     - -0.022, -0.020, -0.040
     - 0.35
     - 2.07
   * - fs_cold
     - 27.17
     - 2.425, 4.850, 7.275, 12.13
     - 2.000, 3.000, 5.000
     - -0.024, -0.024, -0.048
     - 0.11
     - 2.22

Over the 40 mismatch samples of the same run at tt, slope 1 runs from 2.318 to 2.490 mV/us, and the ratios from 1.988 to 2.020, 2.981 to 3.040 and 4.947 to 5.070 (spreads of 0.34, 0.40 and 0.49 %). The steps stay within -0.046 and -0.019 mV. The release comes 20.7 to 29.5 us after EN (``signoff sim`` at tt with 40 samples), and the reset time stays within 0.196 and 0.204 us in every sample. The runs of ``make check-predictions`` over seeds 1 to 40 of its own give spreads of 0.35, 0.41 and 0.45 %, against 0.43, 0.50 and 0.55 % predicted.

Step 1 at ss_cold_lowrc is -0.024 mV, close to the other corners and to the predicted -0.020 mV. The string top is within 0.04 mV of its settled value when RST falls there (settle_mv of the bias bench, page "Bias loop (ss_bias)"), so segment 1 charges at a constant current and its fitted line stays straight.

Not covered yet
---------------

The path has no layout, so its extracted slopes, which add the wiring capacitance of SS_RAMP to C2, wait for the block. The comparators' kick and power switching at each breakpoint add to the steps, and the block's ramp bench holds them. The device-limit check runs the core in its start-up states only, EN rising and the VDD ramp with RST high (page "Device-limit check"). The reset, segment and hold states wait for the block.
