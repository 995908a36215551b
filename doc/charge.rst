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
     - SS_RAMP, the top plate of C2. Besides the four comparators' inputs it can drive at most 0.45 pF with slope1 to slope4 within 25 % of the target at every corner. A larger load lowers every slope in proportion, as 1 / (C2 + load)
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

A string unit of 2 um by 306.815 um is 260 Ohm x 306.815 / (2 + 0.012) plus two contact ends of 35 Ohm um over 2 um, which is 39.68 kOhm, so the ten units make R_STRING = 396.83 kOhm. Each tile of 57.415 um holds 1.5 fF/um2 x 3,296 um2 plus 40 aF/um x 230 um of edge, 4.954 pF, so C2 is 9.908 pF. Slope 1 is then 0.4 V / (396.83 kOhm x 42 x 9.908 pF) = 2.422 mV/us on C2 alone, which is what this bench sees, and 2.393 mV/us with the 0.122 pF of the four comparators' inputs that the block adds (page "Reference path sizing", section "Slope budget"). ``tests/test_charge.py`` holds the hand calculation and the prediction within 0.1 %, and runs the core at tt to hold every predicted figure of the bench within its tolerance.

Bench
-----

``benches/charge.sp`` starts ``ss_core`` in shutdown from its own operating point, and EN rises at 10 us. RST falls 2 us after the core's own READY, as the sequencer will release it. An XSPICE digital delay makes this release, and the deck names it as the stimulus that stands for the sequencer's release-delay cell. READY is sampled at the time steps, so the release can come up to 20 ns late. S1, S2, S3 and HOLD rise at the times that the target implies after the release (``jinn-slope timing``: 64, 72, 82.667 and 92.267 us), and RST rises again 10 us after HOLD. The enables are made from these signals as the sequencer will make them, with 1 ns edges at VDDL levels. The run lasts 210 us, long enough for the reset after a READY as late as 90 us after EN. The deck states a maximum step of 20 ns, and a run takes about 9 s.

Slope 1 is fitted over the ramp's window from 0.02 to 0.14 V. At the two slow corners the ramp reaches only 0.125 V by the implied end of segment 1, so the window ends 1 us before S1 there. Slopes 2 to 4 are fitted over the middle 80 % of their segments. Each fit is a least-squares line on the ramp resampled every 20 ns, which gives every point the same weight. The ngspice measure ``integ`` over a window was tried first, and its end points put 0.3 % into slope 4. A step is the line after an edge less the line before it, at the edge. The supply current is the mean of VDD and VDDL over each segment. The reset time runs from RST rising until the ramp has fallen from VREF below 20 mV, and the release time (release_us) runs from EN rising to RST falling.

The core with the comparators
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/charge_cmp.sp`` is the same bench with four comparators (``cells/ss_cmp.spice``) on the ramp, as the block will have them: INP on RAMP, INN on TAP1, TAP2, TAP3 and VREF, each biased from the core's IB output. Two comparators are enabled at a time and the others sit at their trickle, CMP1 and CMP2 in segment 1 and each later pair one segment on, all of them low while RST is asserted. ``make check-predictions`` holds its four slopes, predicted with the comparators' input capacitance on top of C2, to ngspice at the seven corners within 1 %. The comparators lower slope 1 by 1.9 to 2.3 %. Where the ramp reaches a tap while its comparator is enabled (the two fast cold corners), the outputs rise inside their windows. At the other corners the timers of the bench end each segment before the ramp reaches its tap, so the trips wait for the block's bench.

The load that RAMP can drive besides the comparators (port table) comes from this bench's slopes in ``make check-predictions ONLY='--part ss_core_cmp'``. A corner whose slope reads s in ngspice, with C2 and the comparators' inputs together at C, allows a further C (s / s_min - 1), where s_min is the row's least slope. The two hot corners with high R and C bind. At ss_hot_highrc, where C is 11.02 pF, slope 2 reads 3.906 mV/us against 3.75 mV/us and allows 0.458 pF, and the other slopes there and at ff_hot_highrc allow 0.461 to 0.476 pF. The other corners allow 2.6 pF or more. The figure is for the schematic, so the wiring of SS_RAMP in the block's layout takes from it.

Results
-------

The path's rows (charge_slope1 to charge_slope4, charge_ratio2 to charge_ratio4, charge_step1 to charge_step3 and charge_reset, each with an _mc twin over 40 samples) hold each slope within 25 % of the target, each ratio within 5 %, each step within 1 mV and the reset time within 2 us. The path has no layout yet, so ``signoff`` holds the schematic to them, and they stand in ``signoff/pending`` until the block's layout exists. With RST released from READY, every row is met at the seven corners.

.. list-table:: ``benches/charge.sp`` on the schematic, seven corners and 40 samples at tt (``signoff run signoff/softstart_ramp.toml --only spec``)
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Seven corners
     - 40 samples at tt
   * - Slope 1 (mV/us)
     - 1.999 to 3.049
     - 2.399 to 2.492
   * - Slope 2 (mV/us)
     - 3.997 to 6.098
     - 4.801 to 4.971
   * - Slope 3 (mV/us)
     - 5.996 to 9.148
     - 7.189 to 7.471
   * - Slope 4 (mV/us)
     - 9.993 to 15.25
     - 11.98 to 12.42
   * - Ratios 2, 3 and 4
     - 1.9993 to 2.0001, 2.9991 to 3.0003, 4.9986 to 5.0007
     - 1.986 to 2.011, 2.969 to 3.014, 4.950 to 5.043
   * - Steps 1, 2 and 3 (mV)
     - -0.027 to -0.017, -0.028 to -0.017, -0.056 to -0.035
     - -0.024 to -0.019, -0.025 to -0.019, -0.048 to -0.039
   * - Reset (us)
     - 0.089 to 0.410
     - 0.192 to 0.201

The release follows READY, 45.6 to 70.5 us after EN. Slope 1 at tt over the 40 samples of ``make check-predictions`` spreads by 0.90 % against 0.89 % predicted, and the ratios by 0.36, 0.44 and 0.48 % against 0.36, 0.42 and 0.46 % predicted.

Not covered yet
---------------

The path has no layout, so its extracted slopes, which add the wiring capacitance of SS_RAMP to C2, wait for the block. The comparators' kick and power switching at each breakpoint add to the steps, and the block's ramp bench holds them. The device-limit check runs the core in its start-up states only, EN rising and the VDD ramp with RST high (page "Device-limit check"). The reset, segment and hold states wait for the block.
