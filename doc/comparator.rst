Comparator (ss_cmp)
===================

``ss_cmp`` is the comparator of the soft-start ramp generator. CMP1 to CMP4 are instances of it. INP takes the ramp (SS_RAMP) and INN the tap of the reference string, or VREF for CMP4. OUT rises when INP passes INN and drives the sequencer at VDDL levels. The schematic is ``cells/ss_cmp.spice`` and its testbench is ``benches/cmp.sp``.

Circuit
-------

The first stage is a PMOS input pair (XM1 and XM2, 40 um by 1 um in eight fingers) with its n-well on VDD, so the body effect lifts the pair's common node and leaves the input devices in saturation with inputs close to VSS. Its load is an NMOS current mirror (XN1 and XN2, 4 um by 8 um). The second stage is an NMOS common-source device (XN5) with a PMOS mirror load (XPL and XP2) on VDDL, followed by an HV inverter (XPO and XNO) on VDDL, so OUT swings within VDDL. The PMOS devices of the VDDL stage sit in an n-well on VDDL. There is no compensation capacitor, because the comparator crosses over once per ramp.

The tail current comes from IBIAS. The diode XNB (2.5 um by 10 um) sets the gate of two NMOS legs. The trickle leg XNTT (1 um by 10 um, 0.4 times IBIAS) is always on. The full leg XNTM (20 um by 10 um, 8 times IBIAS) is switched in by EN through XNTS. Both legs pass through the HV NMOS cascode XNTC, whose gate is on VCAS, into the PMOS diode XPB, and XPT mirrors that current into the tail eight times over. The drawn tail is therefore 1.68 uA with EN high and 80 nA with EN low, about 5 % of the full tail. The second stage takes 4 times IBIAS from XNLM through the switch XNLS. XNTM and XNLM are drawn in fingers of the diode's width and carry 7.98 and 3.99 times IBIAS in the operating point of the section "Input offset". The narrow XNTT (1 um against the 2.5 um of XNB) carries only 0.35 times IBIAS there, so the trickle tail is about 70 nA with EN low.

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

Figures
-------

The testbench holds four instances of the cell. The first takes INP through a ramp of 2.5 mV/us across a 0.16 V tap and of 9.4 mV/us across a 0.28 V tap, and its EN is low from 62 us to 75 us. Its tap sits at 0.16 V from the start, so the figures at 0 V input are taken with INP at 0 V and INN at 0.16 V. The second and third instances hold INP on 10 pF and raise or drop EN at 20 us. Their INP is held at 0.16 V through a switch that opens at 15 us, so the operating point sets the input whatever way ngspice finds it. The bench fails (the kick figures are not measured) unless, 0.2 us before the edge, the switch is open, both inputs are within 1 mV of 0.16 V and OUT of the third instance is high. ``tests/test_cmp_bench.py`` runs copies of the bench on the schematic at tt with one source changed each, and requires the kick figures to fail with an input held 1.1 mV off, with the third instance's tap above its input or with the switch left closed, and to be measured with an input held 0.9 mV off. The fourth holds VDD at 3.6 V with VDDL at 0 V, EN low and no bias current. Its tail diode node is then held only by leakage, and with ngspice's default sparse solver the operating point of the extracted cell at fs_cold fell back to a transient that had not settled, so the bench solves with KLU (``.options klu``). The operating point then converges at every corner and in every sample.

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

Every row except cmp_cas_vgd has an _mc twin over 40 fixed-seed mismatch samples at the typical corner (VDD 3.3 V, VDDL 1.2 V, 27 C). The schematic figures come from one run of the bench on the schematic at that corner::

   PDK=ihp-sg13g2 signoff sim signoff/softstart_ramp.toml cmp --corner tt --schematic

The extracted figures come from the sign-off run, at the seven corners and over the 40 samples at tt::

   signoff run signoff/softstart_ramp.toml

It simulates the netlist that Magic extracts from the layout and that LVS matches to the schematic. That netlist carries 213 fF of wiring capacitance in all and no wire resistance. Every row is met in both runs. Where a corner is named in the table, it is the worst one.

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
     - 0.60 mV
     - -2.37 to 3.74 mV
     - 0.76 to 1.04 mV (ss_cold_lowrc)
     - -1.74 to 3.96 mV
   * - cmp_trip3
     - -8 to 8 mV
     - 2.30 mV
     - -0.52 to 5.50 mV
     - 2.83 to 3.26 mV (ss_hot_highrc)
     - 0.43 to 6.07 mV
   * - cmp_idd_on
     - at most 3 uA
     - 2.109 uA
     - 1.965 to 2.284 uA
     - 2.080 to 2.117 uA (ff_hot_highrc)
     - 1.961 to 2.410 uA
   * - cmp_idd_trickle
     - at most 0.15 uA
     - 0.1035 uA
     - 0.0908 to 0.1157 uA
     - 0.0982 to 0.1069 uA (ss_hot_highrc)
     - 0.0919 to 0.1157 uA
   * - cmp_vsd_margin_160
     - at least 0
     - 530.9 mV
     - 523.0 to 539.1 mV
     - 379.8 mV (sf_hot) to 684.6 mV
     - 519.5 to 537.8 mV
   * - cmp_vsd_margin_0
     - at least 0
     - 342.6 mV
     - 331.7 to 352.5 mV
     - 186.2 mV (sf_hot) to 501.1 mV
     - 327.4 to 351.7 mV
   * - cmp_out_0
     - at least 0
     - 10 %
     - 10 to 10 %
     - 10 % at every corner
     - 10 to 10 %
   * - cmp_kick_on
     - -0.5 to 0.5 mV
     - 0.432 mV
     - 0.411 to 0.450 mV
     - 0.273 to 0.307 mV (ff_hot_highrc)
     - 0.278 to 0.312 mV
   * - cmp_kick_off
     - -0.5 to 0.5 mV
     - -0.316 mV
     - -0.335 to -0.303 mV
     - -0.221 mV (ff_hot_highrc) to -0.187 mV
     - -0.230 to -0.199 mV
   * - cmp_cas_vgd
     - at most 3.3 V
     - 2.36 V
     - no sample row
     - 2.15 to 2.39 V (sf_hot)
     - no sample row

The cmp_out_0 figure reads 10 %, its largest value, because OUT sits at VSS with INP below the tap. It therefore tells only whether the row is met, and ``signoff run`` notes that it never moves. A figure with a continuous margin is not built yet and stands in the pending list as jinn:cmp_out_0_figure. Before the bench held its kick inputs through a switch and solved with KLU, the fs_cold column of the extracted run came from a transient that had not settled, with cmp_kick_off at -0.287 mV and cmp_cas_vgd at 2.00 V. They are now -0.193 mV and 2.18 V. The extracted cell trips later than the schematic, as the section "Layout" explains.

Trickle current
---------------

The trickle row must hold its limit with margin over the mismatch spread, not only in its worst sample. Over the 40 samples of the schematic run, cmp_idd_trickle has a mean of 0.1025 uA and a standard deviation of 0.0059 uA. Over those of the extracted run it has a mean of 0.1035 uA and a standard deviation of 0.0055 uA. The mean plus 3 sigma is 0.120 uA in both, against the limit of 0.15 uA. The figure includes the 25 nA of IBIAS.

Input offset
------------

The kit's mismatch model gives each device its own random threshold shift (delvto) and current factor (factuo), with a standard deviation that scales as one over the square root of W times L. The parameters are per device, and W is the total width over all fingers. For the HV devices they are 4.5 mV um (PMOS) and 7.0 mV um (NMOS) for the threshold, and 0.4 % um (PMOS) and 0.5 % um (NMOS) for the current factor. The difference between the two devices of a pair therefore has sqrt(2) times the spread of one device. The model also draws W and L of every device with a fixed standard deviation of 3 nm, independent of its area.

The figures of this section come from the offset study, which you run from the top of the repository::

   python3 benches/cmp_offset.py

It finds the static trip point of the schematic at tt by a DC sweep of INP, takes the operating point there and the shift of the trip point for a 3 nm change in the length of XM2, and repeats the sweep over seeds 1 to 400 of the kit's mismatch section with mismatch on every device, on the pair and loads only and on every other device only. It writes its decks and logs to ``build/cmp_offset`` and takes about 3 minutes on 8 cores. The corner is section mos_tt of the kit's MOS corner library, with VDD 3.3 V, VDDL 1.2 V, 27 C, IBIAS 25 nA, EN high and INN at 0.16 V. The static trip point is at INP = 159.47 mV, an offset of -0.53 mV.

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
     - 40 um by 1 um
     - 0.84 uA
     - 20.2 uS
     - 24.1 /V
     - 0.711 mV
   * - XN1, XN2 (NMOS)
     - 4 um by 8 um
     - 0.84 uA
     - 7.29 uS
     - 8.7 /V
     - 1.237 mV

The threshold sigma of one device is the kit's parameter over the square root of W times L, so 4.5 mV um over the root of 40 um2 gives 0.711 mV for XM1 and 7.0 mV um over the root of 32 um2 gives 1.237 mV for XN1. The gm ratio of load to input device is 0.361. The input-referred offset from the thresholds is

.. math::

   \sigma_{in} = \sqrt{2\,\sigma_{VT,in}^2 + 2\,(g_{m,load}/g_{m,in})^2\,\sigma_{VT,load}^2}
   = \sqrt{2 \cdot 0.711^2 + 2\,(0.361 \cdot 1.237)^2} = 1.19\ \mathrm{mV}

The pair contributes 1.01 mV of this and the loads 0.63 mV. The length spread of the input devices adds a term of its own, because 3 nm is 0.3 % of their 1 um length whatever their width. The study moves the length of XM2 by 3 nm either way, and the trip point moves by 0.26 mV, so the term is 0.37 mV for the pair. A current-factor error reaches the input divided by the gm/ID of the input device, which gives 0.04 mV for the input pair and 0.05 mV for the loads. The width spread of 3 nm is at most 0.08 % of a width in the first stage, less than the current-factor spread of the loads. These terms are left out, and with the length term the hand figure is 1.24 mV.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Offset sigma
     - Value
   * - Hand figure, thresholds only
     - 1.19 mV
   * - Hand figure, thresholds and input length
     - 1.24 mV
   * - Static, 400 seeds, mismatch on every device
     - 1.33 mV (standard error 0.05 mV)
   * - Static, 400 seeds, mismatch on the pair and loads only
     - 1.24 mV (standard error 0.04 mV)
   * - Static, 400 seeds, mismatch on every other device only
     - 0.03 mV
   * - trip1, 40 samples, schematic
     - 1.34 mV
   * - trip1, 40 samples, extracted
     - 1.33 mV

The hand figure with the length term equals the static run with mismatch on the pair and loads. The run with mismatch on every device is 0.09 mV above it. The two runs draw independent samples, so the standard error of their difference is 0.06 mV and the gap is within sampling error. The devices outside the first stage give 0.03 mV on their own, which adds less than 0.001 mV in a root sum. The offset is therefore the first stage's.

With 40 samples, the sigma behind a figure of 1.34 mV lies between 1.10 and 1.72 mV at 95 % confidence, so the 40-sample figures of the section "Figures" agree with the static runs. Over the schematic samples, trip3_mv less trip1_mv has a standard deviation of only 0.06 mV, so the spread of the trip error is the static offset and the delay term adds almost nothing to it. The design review ("Design review of the soft-start ramp generator plan", section "Review of the first cell") had left open the gap between its hand figure of 1.20 mV, from thresholds only, and the 1.34 mV of 40 samples. The length term and the sampling error of 40 samples account for it.

Layout
------

The layout is drawn by ``layout/ss_cmp.py``, a KLayout Python script that places the kit's SG13_dev PCells at the sizes of the schematic. ``make gds`` writes it to ``build/gds/ss_cmp.gds``. From top to bottom the floorplan holds these rows:

* The VDD n-well with its ntap ring, holding XPB and XPT in its first row and the input pair in the two rows below. The pair is drawn in units of 10 um (two fingers of 5 um), as ABBA over BAAB, with a single-finger dummy at each end of both rows. The dummies have gate, source and drain on VDD, so LVS drops them.
* The VDDL n-well with its own ntap ring, holding XPL, XP2, XPU and XPO.
* The NMOS devices in one ptap ring on VSS. The switches and the second stage take the first row. The loads XN1 and XN2 follow as AB over BA in units of 2 um, then XNB with XNTT, then the four units of XNTM and the two of XNLM, one to a row.

Each row has a Metal2 track channel above it for the gates and one below it for the sources and drains. Nets that leave a channel go on Metal3 trunks spread over the devices, and supply tracks end on their ring. The ports are labelled on the Metal3 trunks (INP, INN, OUT, EN, IBIAS and VCAS) and on the Metal1 rings (VDD, VDDL and VSS).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result in the sign-off run
   * - Size
     - 26.0 um by 110.1 um, ss_cmp.area_um2 = 3,174.7 um2
   * - DRC, the kit's deck without density and antenna rules
     - no violation
   * - LVS
     - 20 devices and 9 ports match
   * - Wiring capacitance of the extracted netlist
     - 213 fF in all, no wire resistance

The kit's antenna deck (``run_drc.py --antenna_only``) found no violation when it was run once, outside CI, on an earlier version of this layout with the same routing scheme. It is not part of CI and was not rerun on this version.

The plan's area budget allows about 1,000 um2 for each comparator, so this cell is over budget. The overrun stands in the pending list as jinn:cmp_area.

The extracted cell trips later than the schematic (trip3 at tt is 3.06 mV against 2.30 mV), because the wiring capacitance on D2 and O2 slows the second stage. With the wiring capacitors of those two nets taken out of the extracted netlist, the bench gives trip3 = 1.47 mV at tt (one ngspice run outside CI). The offset spread is unchanged. Over the 40 extracted samples trip1 has a mean of 0.97 mV and a standard deviation of 1.33 mV, and trip3 a mean of 3.15 mV and a standard deviation of 1.34 mV.
