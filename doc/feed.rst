Pass device and first mirror stage (ss_feed)
============================================

``ss_feed`` holds the pass device that A1 drives to force VREF onto the top of the string, and the first mirror stage that copies a share of the string current into the current array. The cell is sized by the solver and written from ``jinn_slope/templates/ss_feed.spice.j2`` into ``cells/ss_feed.spice``, a generated view.

Circuit
-------

The pass device is as many PMOS units as the first stage's ratio (7 for the locked target), in parallel, with their gates on GP and their drains on the top of the string. One more unit, with its gate on GP, copies a seventh of the string current into an NMOS diode, and an NMOS sink of the diode's size takes that current out of the array's reference (IREF).

Every PMOS unit sits under a PMOS cascode whose gate is on VCAS, and the sink under an NMOS cascode whose gate is on VCAS. The cascodes hold the units' drains at the same voltage, one VSG above VCAS for the PMOS units and one VGS below it for the sink, so the pass units and their copy see the same VSD although the string's top sits at 0.4 V. They also protect the gates in shutdown. With A1 off, GP floats up to VDD, and the PMOS cascodes keep the units' drains above VCAS plus a threshold, while the NMOS cascode keeps the array's reference node, which floats up as well, off the sink's drain.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Port
     - Direction
     - Domain
     - Description
   * - GP
     - input
     - VDD - 3.0 V to VDD
     - Pass gate, driven by A1
   * - TOP
     - output
     - 0.4 V
     - Top of the reference string
   * - IREF
     - output
     - current
     - Sinks a seventh of the string current out of the array's reference
   * - VCAS
     - input
     - about 1.2 V, from VDD
     - Gate of every cascode
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - Sources and n-wells of the PMOS devices
   * - VSS
     - ground
     -
     - Ground and substrate

Sizing
------

The stage's ratio spreads by sqrt(sigma_p^2 (1 + 1/7) + sigma_n^2), from one PMOS unit against the seven of the pass device and the NMOS sink against its diode. That spread moves every slope together, so it takes a share of the slope row with A1's offset and the array's unit (page "Reference path sizing", section "Slope budget"). For each PMOS unit of the current array's candidate sizes (1, 2, 2.5 and 5 um by 10, 20 and 40 um, at most 40 um2, one finger) the solver gives the rest of the share to the NMOS, whose diode and sink may take one to four fingers, and keeps the pair with the least gate area, counting eight PMOS units and two NMOS devices. Each unit's drain under its cascode must keep 100 mV over saturation and 4 UT at every corner. Saturation is taken as the overdrive VGS - VT, or zero below threshold. The cascodes are 5 um by 2 um, so that their VGS, and with it the room left for the unit under them, stays small.

For the locked target (``make sizing``) the PMOS units are 2 um by 20 um (0.47 % a unit) and the NMOS diode and sink two fingers of 5 um by 40 um (0.47 %), which spread the ratio by 0.68 % against a share of 0.69 %. The smallest margins are 360 mV for the pass units (ss_hot_highrc) and 228 mV for the sink (ss_cold_lowrc).

Figures
-------

``make check-predictions`` runs ``benches/feed.sp`` on the schematics of ``ss_feed`` and ``ss_string`` at the seven corners. A high-gain source in place of A1 holds the string's top at VREF, VCAS is 1.2 V and the array's reference node is held 1.8 V below VDD. The bench also runs over seeds 1 to 40 of the kit's mismatch section at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - Figure
     - Meaning
     - Tolerance
     - Result
   * - reference_ua
     - String current, VREF over the string
     - 1 %
     - 0.9095 to 1.135 uA, within 0.03 %
   * - ratio
     - String current over the sink's current, predicted as the pass units
     - 1 %
     - 6.997 to 7.031, within 0.45 % (ss_cold_lowrc)
   * - pass_vsd_mv
     - VSD of the pass units, VDD less the cascode's source
     - 30 mV
     - 705 mV (ss_cold_lowrc) to 1245 mV, within 1 mV
   * - sink_vds_mv
     - VDS of the sink, the NMOS cascode's source
     - 30 mV
     - 416 mV (ss_cold_lowrc) to 591 mV, within 2 mV
   * - ratio_sigma_pct
     - Spread of the ratio over the 40 samples, predicted from both mirrors
     - 30 %
     - 0.666 % against 0.685 % predicted

Gate ratings
------------

``make device-limits`` runs ``benches/feed_limits.sp`` with the string in place: running at VDD 3.6 V, in shutdown with GP and the array's reference node pulled to VDD through 1 GOhm, and while VDD and VCAS rise together. Where A1 runs it is a high-gain source behind a 1 us pole, and its output is held between VDD - 3.0 V and VDD. A first run of this deck let the stand-in's output swing to VSS and put 3.6 V from gate to source on the pass units, so A1 must keep its output within that range. The A1 of the bias loop pulls GP out of a diode of two pass units, so GP stays one diode voltage below VDD, and the bias loop's own states deck holds the pass units within their rating with the real A1 (page "Bias loop (ss_bias)"). With the stand-in, every one of the 38 gate voltages is within 3.3 V. The largest is the sink cascode's VGD of 2.40 V in shutdown.

Not covered yet
---------------

This bench drives the feed from a stand-in A1 with VCAS from a 1.2 V source. The bias loop runs it with its own A1 and the VCAS clamp, which gives 1.09 to 1.42 V across the corners, and ``make check-predictions`` holds the string current there.
