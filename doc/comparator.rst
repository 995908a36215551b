Comparator (ss_cmp)
===================

``ss_cmp`` is the comparator of the soft-start ramp generator. CMP1 to CMP4 are instances of it. INP takes the ramp (SS_RAMP) and INN the tap of the reference string, or VREF for CMP4. OUT rises when INP passes INN and drives the sequencer at VDDL levels. The schematic is ``cells/ss_cmp.spice`` and its testbench is ``benches/cmp.sp``.

The schematic is generated. ``make netlist`` fills the template ``jinn_slope/templates/ss_cmp.spice.j2`` with the sizes that the solver wrote to ``build/sizing/softstart_ramp.json``, and ``make views`` copies the result into ``cells/``. You change the cell through the solver or the template and never in the netlist, because the sign-off check ``rebuilt`` requires ``cells/ss_cmp.spice`` to equal ``build/netlist/ss_cmp.spice``.

Circuit
-------

The first stage is a PMOS input pair (XM1 and XM2, 20 um by 1 um in four fingers of 5 um) with its n-well on VDD, so the body effect lifts the pair's common node and leaves the input devices in saturation with inputs close to VSS. Its load is an NMOS current mirror (XN1 and XN2, 4 um by 7 um in two fingers). The second stage is an NMOS common-source device (XN5) with a PMOS mirror load (XPL and XP2) on VDDL, followed by an HV inverter (XPO and XNO) on VDDL, so OUT swings within VDDL. The PMOS devices of the VDDL stage sit in an n-well on VDDL. There is no compensation capacitor, because the comparator crosses over once per ramp.

The tail current comes from IBIAS. The NMOS bias devices are built from one mirror unit, a finger of 2.5 um by 4 um. The diode XNB is one unit and sets the gate of two NMOS legs. The trickle leg XNTT (a single 0.5 um by 4 um finger) is always on. The full leg XNTM (four units) is switched in by EN through XNTS. Both legs pass through the HV NMOS cascode XNTC, whose gate is on VCAS, into the PMOS diode XPB (2 um by 2 um), and XPT (16 um by 2 um in eight fingers) mirrors that current into the tail eight times over. The drawn tail is therefore 840 nA with EN high and 40 nA with EN low. The second stage takes 3 times IBIAS from XNLM (three units) through the switch XNLS. In the operating point of the section "Input offset", XNTM and XNLM carry 3.99 and 2.99 times IBIAS. The narrow XNTT carries only 0.17 times IBIAS there, so the trickle tail is about 34 nA with EN low, 4 % of the full tail.

The cascode keeps the bias NMOS devices within their gate rating in shutdown, when the diode node of XPB floats towards VDD. Its gate is on VCAS and not on VDDL, because VDDL can be at 0 V while VDD is at 3.6 V.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 60

   * - Port
     - Direction
     - Domain
     - Description
   * - INP
     - input
     - 0 to 0.4 V
     - Positive input, the ramp
   * - INN
     - input
     - 0.16 to 0.4 V
     - Negative input, the tap or VREF
   * - OUT
     - output
     - VDDL logic
     - High when INP is above INN. Low while EN is low
   * - EN
     - input
     - VDDL logic
     - High switches in the full tail. Low leaves the trickle tail
   * - IBIAS
     - input
     - current
     - Bias current into the cell, 25 nA
   * - VCAS
     - input
     - about 1.2 V, from VDD
     - Gate of the tail cascode. It must be present whenever VDD is up
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - First stage and tail
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - Second stage and output inverter
   * - VSS
     - ground
     -
     - Ground and substrate

Bias and enable
---------------

You feed 25 nA into IBIAS, which flows through XNB to VSS, and hold VCAS at about 1.2 V. In the block VCAS is made from VDD by a small clamp. In the testbench IBIAS is a current source from VDD and VCAS is a 1.2 V source.

With EN high the tail carries the full leg and the trickle leg, and the second stage is biased. With EN low the full leg and the second-stage bias are cut, XN5's source is opened and XPU pulls the second-stage output to VDDL, so OUT is held low. The input pair keeps its trickle tail, so its channels stay inverted and switching EN moves little charge on INP.

Sizing
------

``jinn-slope size`` (``make sizing``) sizes the comparator first among the parts of the block, because its input pair loads the ramp. The steps are in ``jinn_slope/comparator.py``. The result stands under the key ``comparator`` of the sizing file, with the devices, tail_units, second_units, gate_um2, trip_3sigma_mv, the predicted figures at every corner and, under ``for``, the reason behind each sized device.

The trip error at 3 sigma must stay within tolerance.trip_mv of the target (10 mV) less 2 mV, which are kept for the layout because the extracted cell trips later than the schematic. The error is the worst predicted trip over the seven corners at the two trip points, plus 3 times the root sum of squares of the comparator's offset sigma and 0.7 times the offset sigma of A1. While the comparator is sized, A1's offset is taken at its allowance of 0.5 % of VREF at 3 sigma (0.667 mV at one sigma). Once A1 is sized, the trip is held to the budget again with A1's own offset, and the solver stops if it is over.

The two trip points are the first tap (0.16 V) at the slope of segment 1 (2.5 mV/us) and the last tap (0.28 V) at the slope of segment 3 at the top of its 25 % row (9.375 mV/us, 9.4 mV/us in the testbench).

The trip model is the class ``Trip``. Past the static trip point the output current of the first stage, gm (vin - vtrip), charges D2 from near VSS to the gate voltage V_GS5 at which XN5 carries the second stage's current. The input moves on at the slope s meanwhile, which adds a delay term to the trip error:

.. math::

   \Delta V_{delay} = \sqrt{2\,C_{D2}\,V_{GS5}\,s / g_m}

The static trip point is V_GS5 less the VGS of the load diode, divided by the gain of the first stage. C_D2 counts the gate overlaps of XM2, XN2 and XN5 and the Cgg of XN5. The junctions on D2 are left out.

The solver searches three quantities together: the length of the pair (four fingers of 5 um, L from 1.0 to 3.0 um), the length of the loads (two fingers of 2 um, L from 2 to 10 um) and the number of full-leg units (2 to 12). A longer pair lowers the offset and a larger tail shortens the delay. It keeps the design of least gate area that meets the budget. The second stage takes the fewest units that swing O2 through VDDL/2 within 0.3 mV of trip at the fastest slope. The trickle leg takes the widest tabulated finger that stays within 5 % of the full tail's units.

For the target ``targets/softstart_ramp.yaml`` (``make sizing``) the solver chooses the sizes of the section "Circuit", with four full-leg units, three second-stage units and 222 um2 of gate in all. The trip reaches 7.80 mV at 3 sigma with A1's sized offset (0.597 mV at one sigma). The worst predicted trip is 2.38 mV (trip3 at ss_hot_highrc), and the offset term is 5.42 mV. If no design meets the budget, the solver stops with an error that names tolerance.trip_mv, and nothing is written.

The table puts a hand calculation of each figure beside the solver's model at tt. The solver column is ``Model`` and ``Trip`` of ``jinn_slope/comparator.py`` at tt, on the tables in ``build/tables`` and the sizes of ``cells/ss_cmp.spice``. The ngspice column is the schematic at tt, from the bench run of the section "Figures" or from the offset study of the section "Input offset".

.. list-table::
   :header-rows: 1
   :widths: 28 24 14 34

   * - Figure
     - Hand
     - Solver
     - ngspice, schematic at tt
   * - Full tail
     - 25 nA x (4 + 0.2) x 8 = 840 nA
     - 837 nA
     - 838 nA (XM1 and XM2, offset study)
   * - cmp_idd_on
     - 25 + 105 + 840 + 2 x 75 = 1,120 nA
     - 1,116 nA
     - 1,117 nA (bench)
   * - Delay term, trip3
     - 2.59 mV
     - 2.59 mV
     -
   * - Static trip point
     -
     - -0.35 mV at 0.16 V, -0.34 mV at 0.28 V
     - -0.353 mV at 0.16 V (offset study)
   * - cmp_trip3
     - 2.59 - 0.34 = 2.26 mV
     - 2.26 mV
     - 2.49 mV (bench)
   * - cmp_trip1
     - 1.34 - 0.35 = 0.99 mV
     - 0.99 mV
     - 0.745 mV (bench)
   * - Offset sigma
     - 1.755 mV
     - 1.758 mV
     - 1.85 mV (cmp_trip1, 40 samples)

For the delay term at 9.4 mV/us the model gives the input device gm/ID = 24.1 /V at 418 nA, so gm = 10.07 uS, with C_D2 = 6.29 fF and V_GS5 = 0.573 V:

.. math::

   \Delta V_{delay} = \sqrt{2 \cdot 6.29\ \mathrm{fF} \cdot 0.573\ \mathrm{V} \cdot 9.4\ \mathrm{mV/us} / 10.07\ \mathrm{uS}} = 2.59\ \mathrm{mV}

At 2.5 mV/us the same terms give 1.34 mV. ``make check-predictions`` holds the predicted trip1 and trip3 to ngspice within 0.5 mV at every corner (``comparator.FIGURES``). At tt the model and the bench differ by 0.24 mV in both.

The hand offset takes the pair figures of the Pelgrom fit in ``build/tables/pelgrom.json`` (A_VT of 6.613 mV um for the PMOS and 10.236 mV um for the NMOS), the pair's 20 um2, the loads' 28 um2 and the model's gm ratio of load to input device, 0.4885:

.. math::

   \sigma_{in} = \sqrt{6.613^2 / 20 + 0.4885^2 \cdot 10.236^2 / 28} = 1.755\ \mathrm{mV}

The solver adds the current-factor term and gives 1.758 mV.

Figures
-------

The testbench holds four instances of the cell. The first takes INP through a ramp of 2.5 mV/us across a 0.16 V tap and of 9.4 mV/us across a 0.28 V tap, and its EN is low from 62 us to 75 us. Its tap sits at 0.16 V from the start, so the figures at 0 V input are taken with INP at 0 V and INN at 0.16 V. The second and third instances hold INP on 10 pF and raise or drop EN at 20 us. Their INP is held at 0.16 V through a switch that opens at 15 us, so the operating point sets the input whatever way ngspice finds it. The bench fails (the kick figures are not measured) unless, 0.2 us before the edge, the switch is open, both inputs are within 1 mV of 0.16 V and OUT of the third instance is high. ``tests/test_cmp_bench.py`` runs copies of the bench on the schematic at tt with one source changed each, and requires the kick figures to fail with an input held 1.1 mV off, with the third instance's tap above its input or with the switch left closed, and to be measured with an input held 0.9 mV off. The fourth holds VDD at 3.6 V with VDDL at 0 V, EN low and no bias current. Its tail diode node is then held only by leakage, so the bench solves with KLU (``.options klu``), with which the operating point converges at every corner and in every sample.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Figure
   * - cmp_trip1
     - INP less 0.16 V when OUT crosses VDDL/2, 2.5 mV/us
   * - cmp_trip3
     - INP less 0.28 V when OUT crosses VDDL/2, 9.4 mV/us
   * - cmp_idd_on
     - Supply current with EN high, VDD and VDDL, IBIAS included
   * - cmp_idd_trickle
     - Supply current with EN low, VDD and VDDL, IBIAS included
   * - cmp_vsd_margin_160
     - VSD of XM1 less 4 UT + 50 mV, INP at 0.16 V
   * - cmp_vsd_margin_0
     - VSD of XM1 less 4 UT + 50 mV, INP at 0 V, INN at 0.16 V
   * - cmp_out_0
     - 10 less OUT in % of VDDL, INP at 0 V, INN at 0.16 V
   * - cmp_kick_on
     - Step on a 10 pF input when EN rises
   * - cmp_kick_off
     - Step on a 10 pF input when EN falls
   * - cmp_cas_vgd
     - Gate to drain of XNTC, VDD 3.6 V, VDDL 0 V, EN low, no bias
   * - cmp_area
     - Bounding box of the layout (ss_cmp.area_um2)

Every bench row except cmp_cas_vgd has an _mc twin over 40 fixed-seed mismatch samples at the typical corner (VDD 3.3 V, VDDL 1.2 V, 27 C). The schematic figures come from one run of the bench on the schematic at that corner, nominal and over the 40 samples::

   PDK=ihp-sg13g2 signoff sim signoff/softstart_ramp.toml cmp --corner tt --schematic --samples 40

It leaves the value of every sample in ``build/signoff/softstart_ramp.sim.cmp/spec/values.csv``. The extracted figures and the area come from the sign-off run, at the seven corners and over the 40 samples at tt::

   signoff run signoff/softstart_ramp.toml

It simulates the netlist that Magic extracts from the layout and that LVS matches to the schematic. That netlist carries 104.7 fF of wiring capacitance in all and no wire resistance. Every bench row is met in both runs. The sign-off run reports ss_cmp.area_um2 = 818.3 um2, within the 1,200 um2 of cmp_area. Where a corner or sample is named in the table, it is the worst one.

.. list-table::
   :header-rows: 1
   :widths: 16 14 11 17 23 19

   * - Row
     - Limit
     - Schematic, tt
     - Schematic, 40 samples
     - Extracted, seven corners
     - Extracted, 40 samples
   * - cmp_trip1
     - -8 to 8 mV
     - 0.745 mV
     - -3.30 to 4.90 mV (sample 32)
     - 0.89 to 1.21 mV (ss_hot_highrc)
     - -1.89 to 5.06 mV (sample 18)
   * - cmp_trip3
     - -8 to 8 mV
     - 2.49 mV
     - -1.46 to 6.63 mV (sample 32)
     - 2.89 to 3.62 mV (ss_hot_highrc)
     - 0.43 to 7.20 mV (sample 18)
   * - cmp_idd_on
     - at most 3 uA
     - 1.117 uA
     - 0.972 to 1.237 uA
     - 1.088 to 1.125 uA (ff_hot_highrc)
     - 0.967 to 1.345 uA
   * - cmp_idd_trickle
     - at most 0.15 uA
     - 0.0634 uA
     - 0.0518 to 0.0756 uA
     - 0.0571 to 0.0673 uA (ss_hot_highrc)
     - 0.0547 to 0.0833 uA
   * - cmp_vsd_margin_160
     - at least 0
     - 611.9 mV
     - 604.3 to 621.3 mV
     - 470.9 mV (sf_hot) to 756.9 mV
     - 601.8 to 620.9 mV
   * - cmp_vsd_margin_0
     - at least 0
     - 447.3 mV
     - 436.6 to 458.6 mV
     - 303.2 mV (sf_hot) to 594.9 mV
     - 433.1 to 458.3 mV
   * - cmp_out_0
     - at least 0
     - 10 %
     - 10 to 10 %
     - 10 % at every corner
     - 10 to 10 %
   * - cmp_kick_on
     - -0.5 to 0.5 mV
     - 0.195 mV
     - 0.179 to 0.206 mV
     - 0.174 to 0.198 mV (sf_hot)
     - 0.169 to 0.208 mV
   * - cmp_kick_off
     - -0.5 to 0.5 mV
     - -0.143 mV
     - -0.160 to -0.131 mV
     - -0.160 mV (sf_hot) to -0.132 mV
     - -0.232 to -0.137 mV
   * - cmp_cas_vgd
     - at most 3.3 V
     - 2.36 V
     - no sample row
     - 2.15 to 2.39 V (sf_hot)
     - no sample row
   * - cmp_area
     - at most 1,200 um2
     - no schematic figure
     - no sample row
     - 818.3 um2
     - no sample row

The trip rows have the least margin. In sample 18 of the extracted run, cmp_trip3 reaches 7.20 mV against the limit of 8 mV. At tt the extracted cell trips 0.31 mV later than the schematic at trip1 (1.06 against 0.745 mV) and 0.75 mV later at trip3 (3.25 against 2.49 mV), within the 2 mV that the sizing keeps for the layout. The section "Layout" gives the wiring on D2 and O2 behind this.

The cmp_out_0 figure reads 10 %, its largest value, because OUT sits at VSS with INP below the tap. It therefore tells only whether the row is met, and ``signoff run`` notes that it never moves. A figure with a continuous margin is not built yet and stands in the pending list as jinn:cmp_out_0_figure.

Trickle current
---------------

The trickle row must hold its limit of 0.15 uA with margin over the mismatch spread, not only in its worst sample. The figure includes the 25 nA of IBIAS. The values below are the per-sample values of cmp_idd_trickle_mc in ``spec/values.csv`` of each run of the section "Figures".

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - 40 samples at tt
     - Mean
     - Standard deviation
     - Mean + 3 sigma
   * - Schematic (``signoff sim``)
     - 0.0621 uA
     - 0.0056 uA
     - 0.079 uA
   * - Extracted (``signoff run``)
     - 0.0647 uA
     - 0.0066 uA
     - 0.085 uA

Input offset
------------

The kit's mismatch model gives each device its own random threshold shift (delvto) and current factor (factuo), with a standard deviation that scales as one over the square root of W times L. The parameters are per device, and W is the total width over all fingers. For the HV devices they are 4.5 mV um (PMOS) and 7.0 mV um (NMOS) for the threshold, and 0.4 % um (PMOS) and 0.5 % um (NMOS) for the current factor. The difference between the two devices of a pair therefore has sqrt(2) times the spread of one device. The model also draws W and L of every device with a fixed standard deviation of 3 nm, independent of its area.

The figures of this section come from the offset study, which you run from the top of the repository::

   build/venv/bin/python benches/cmp_offset.py

It finds the static trip point of the schematic at tt by a DC sweep of INP, takes the operating point there and the shift of the trip point for a 3 nm change in the length of XM2, and repeats the sweep over seeds 1 to 400 of the kit's mismatch section with mismatch on every device, on the pair and loads only and on every other device only. It writes its decks and logs to ``build/cmp_offset`` and takes about 5 minutes on 8 cores. The corner is section mos_tt of the kit's MOS corner library, with VDD 3.3 V, VDDL 1.2 V, 27 C, IBIAS 25 nA, EN high and INN at 0.16 V. The static trip point is at INP = 159.647 mV, an offset of -0.353 mV.

The load's threshold reaches the input scaled by the ratio of the load's gm to the input device's gm.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 14 14 16

   * - Device
     - W by L
     - Drain current
     - gm
     - gm/ID
     - Threshold sigma, one device
   * - XM1, XM2 (PMOS)
     - 20 um by 1 um
     - 0.42 uA
     - 10.1 uS
     - 24.1 /V
     - 1.006 mV
   * - XN1, XN2 (NMOS)
     - 4 um by 7 um
     - 0.42 uA
     - 4.93 uS
     - 11.8 /V
     - 1.323 mV

The threshold sigma of one device is the kit's parameter over the square root of W times L, so 4.5 mV um over the root of 20 um2 gives 1.006 mV for XM1 and 7.0 mV um over the root of 28 um2 gives 1.323 mV for XN1. The gm ratio of load to input device is 0.488. The input-referred offset from the thresholds is

.. math::

   \sigma_{in} = \sqrt{2\,\sigma_{VT,in}^2 + 2\,(g_{m,load}/g_{m,in})^2\,\sigma_{VT,load}^2}
   = \sqrt{2 \cdot 1.006^2 + 2\,(0.488 \cdot 1.323)^2} = 1.69\ \mathrm{mV}

The pair contributes 1.42 mV of this and the loads 0.91 mV. The length spread of the input devices adds a term of its own, because 3 nm is 0.3 % of their 1 um length whatever their width. The study moves the length of XM2 by 3 nm either way, and the trip point moves by 0.26 mV, so the term is 0.37 mV for the pair. A current-factor error reaches the input divided by the gm/ID of the input device, which gives 0.05 mV for the input pair and 0.06 mV for the loads. The width spread of 3 nm is at most 0.08 % of a width in the first stage (the 4 um of a load), less than the current-factor spread of the loads. These terms are left out, and with the length term the hand figure is 1.73 mV.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Offset sigma
     - Value
   * - Hand figure, thresholds only
     - 1.69 mV
   * - Hand figure, thresholds and input length
     - 1.73 mV
   * - Static, 400 seeds, mismatch on every device
     - 1.85 mV (standard error 0.07 mV)
   * - Static, 400 seeds, mismatch on the pair and loads only
     - 1.74 mV (standard error 0.06 mV)
   * - Static, 400 seeds, mismatch on every other device only
     - 0.03 mV
   * - trip1, 40 samples, schematic
     - 1.85 mV
   * - trip1, 40 samples, extracted
     - 1.80 mV

The hand figure with the length term agrees with the static run with mismatch on the pair and loads. The run with mismatch on every device is 0.11 mV above it. The two runs draw independent samples, so the standard error of their difference is 0.09 mV and the gap is within sampling error. The devices outside the first stage give 0.03 mV on their own, which adds less than 0.001 mV in a root sum. The offset is therefore the first stage's.

The solver's offset (1.758 mV in the section "Sizing") comes from the Pelgrom fit, whose pair figures are above the kit's per-device parameters times sqrt(2) (6.61 against 6.36 mV um for the PMOS, 10.24 against 9.90 mV um for the NMOS). It lies between the hand figure with the length term and the static run with mismatch on every device.

With 40 samples, the sigma behind a figure of 1.85 mV lies between 1.52 and 2.38 mV at 95 % confidence, so the 40-sample figures of the section "Figures" agree with the static runs. Over the schematic samples, trip3 less trip1 has a standard deviation of only 0.07 mV (0.09 mV over the extracted samples), so the spread of the trip error is the static offset and the delay term adds almost nothing to it.

Layout
------

The layout is drawn by ``layout/ss_cmp.py``, a KLayout Python script that places the kit's SG13_dev PCells at the sizes of the schematic. ``make gds`` writes it to ``build/gds/ss_cmp.gds``. The cell holds three guard rings:

* The VDD n-well with its ntap ring, at the top. Its upper row holds XPT. Its lower row holds the input pair as ABBA in units of two fingers, with a single-finger dummy at each end, and XPB beside it. The dummies have gate, source and drain on VDD, so LVS drops them.
* The NMOS devices in one ptap ring on VSS. From the top down its rows hold the loads XN1 and XN2 as AB over BA in single-finger units, XNTM with XNTS, XNB with XNTT and XNTC, and XNLM with XNLS. XNTM and XNLM are drawn in units of as many fingers as fit the width of the pair's row, every finger as wide as XNB, so at this sizing XNTM (four fingers) and XNLM (three) are one unit each.
* The VDDL n-well with its own ntap ring, holding XPL, XP2, XPU and XPO in one row. It sits in a notch at the bottom left of the NMOS ring, beside the NMOS row of XN5, XN5S and XNO.

In a row the units stand 0.34 um apart, each under its own gate strap. Every net of a row has one Metal2 track, and the tracks run over the units. A contact column reaches its track through a via, and a gate reaches its track down over a finger or up from the strap of a unit that is shorter than its neighbours. Where a short unit carries more nets than fit over it, its row stands higher above the tracks. Nets that join rows go on Metal3 trunks over the devices, and supply tracks end on their ring. The VDDL row and the row beside it share one track grid, so O2, EN and OUT cross the gap between the two rings on a single track. The ports are labelled on the Metal3 trunks (INP, INN, OUT, EN, IBIAS and VCAS) and on the Metal1 rings (VDD, VDDL and VSS).

You check the drawn cell from the top of the repository with::

   make gds
   signoff run signoff/softstart_ramp.toml --only drc,lvs,pex

The results below come from the full sign-off run of the section "Figures", whose drc, lvs and pex checks are the same. The wiring on D2 and O2 is the sum of the extracted capacitors that touch each net, from the netlist that the run writes to ``build/signoff/softstart_ramp/netlists/ss_cmp.spice``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - Size
     - 23.36 um by 35.03 um, ss_cmp.area_um2 = 818.3 um2
   * - DRC, the kit's deck without density and antenna rules
     - no violation
   * - LVS
     - 20 devices and 9 ports match
   * - Wiring capacitance of the extracted netlist
     - 104.7 fF in all, no wire resistance
   * - Wiring capacitance on D2 and on O2
     - 9.2 fF and 4.9 fF

The kit's antenna deck (``run_drc.py --antenna_only``) was run once, on the 918 um2 drawing of the earlier sizing described below, and found no violation there. It has not been run on the final drawing and is not part of CI.

The row cmp_area allows 1,200 um2. The script reads every size from the schematic, so the drawing follows a resized cell. The table below lists the sizes that were tried with the earlier sizing of the cell (a 24 um pair, 4 um by 8 um loads, eight full-leg units and four second-stage units, drawn in 918.1 um2). Each of these layouts passed DRC and LVS with the command above, run on a copy of the repository with the resized schematic. ``tests/test_layout.py`` draws the final cell with the same edits, with the smaller pair at 16 um because the final pair is already 20 um, and checks only that the script draws them. DRC and LVS were not run on those.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Schematic
     - ss_cmp.area_um2
   * - XM1 and XM2 at w = 20 um
     - 894.7 um2
   * - XM1 and XM2 at w = 28 um
     - 941.4 um2
   * - XN1 and XN2 at w = 3 um
     - 894.7 um2
   * - XN1 and XN2 at w = 5 um
     - 941.4 um2
   * - XNB, XNTT, XNTM and XNLM at l = 3 um
     - 918.0 um2
   * - XNB, XNTT, XNTM and XNLM at l = 6 um
     - 1,082.5 um2
   * - All of the smaller sizes above
     - 871.3 um2
   * - All of the larger sizes above
     - 1,129.2 um2

The script stops with a LayoutError when XM1 and XM2, or XN1 and XN2, differ in size, when the finger count of the pair or the loads does not split into two units, or when a gate is too short for a stub between its contact columns.

The wiring capacitance on D2 and O2 slows the second stage, so the extracted cell trips later than the schematic. The floorplan keeps both nets short. D2 runs on one trunk from the pair's row through the loads to XN5, and O2 runs on one Metal2 track from XN5 and XNO across to the VDDL row. The earlier generator, with a track channel above and below every row, drew the earlier sizing in 3,231 um2 with 16.8 fF on D2 and 6.6 fF on O2.
