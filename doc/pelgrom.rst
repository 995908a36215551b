Pelgrom fit
===========

The sizing tool sizes every matched pair (the comparator inputs, the current array and A1's input pair) from a mismatch model that it measures on the kit's own models. The model is Pelgrom's law for a pair of identical devices side by side:

.. math::

   \sigma(\Delta V_T) = \frac{A_{VT}}{\sqrt{W L}}, \qquad
   \sigma\!\left(\frac{\Delta\beta}{\beta}\right) = \frac{A_\beta}{\sqrt{W L}}

Both coefficients describe the difference between the two devices of a pair, not one device against its nominal. A single device's sigma is the pair's over the square root of 2.

Building the fit
----------------

You build the fit with ``make pelgrom``, which runs ``jinn-slope pelgrom --out build/tables --jobs N --pdk-root $PDK_ROOT`` and writes ``build/tables/pelgrom.json``. The build prints its progress every 100 seeds and takes about one minute on eight cores. ``make pelgrom-doc`` draws the chart below from the file.

Each seed is one ngspice run of the section mos_tt_mismatch of cornerMOShv.lib at 27 C, with ``.options seed`` set to the seed. The deck holds a pair of sg13_hv_nmos and a pair of sg13_hv_pmos at each of five geometries, so every seed gives one sample of every pair. Seeds 1 to 500 are used. Every run is single-threaded, and each worker runs its share of the seeds in its own folder under ``build/tables/pelgrom_runs``.

.. list-table:: Geometries (one finger each)
   :header-rows: 1

   * - W (um)
     - L (um)
     - W L (um2)
   * - 1
     - 1
     - 1
   * - 2
     - 2
     - 4
   * - 5
     - 2
     - 10
   * - 5
     - 5
     - 25
   * - 10
     - 10
     - 100

Every device has its own current source and its own loop on the gate, which holds the drain at \|VDS\| = 1.65 V. The loop's gate voltage is bounded to the 3.3 V supply, because an unbounded loop settled at a false point with a gate of about 20 kV. Two operating points are taken on the same sample:

.. list-table:: Bias points (current a square, W/L = 1)
   :header-rows: 1

   * - Point
     - sg13_hv_nmos
     - sg13_hv_pmos
     - gm/ID at tt, 27 C
   * - Low
     - 100 nA
     - 25 nA
     - about 20 /V
   * - High
     - 40 uA
     - 10 uA
     - about 2.3 /V

The threshold difference is the difference of \|VGS\| between the two devices at the low point. The current-factor difference is solved from both points with

.. math::

   \Delta V_{GS} = \Delta V_T - \frac{I_D}{g_m}\,\frac{\Delta\beta}{\beta}

taken at each point, with ID/gm from the model's operating point. The current-factor term that stays in the threshold difference at the low point is ID/gm times A_beta, about 0.5 mV um, and it adds about 0.1 % to A_VT in quadrature.

A run stops with an error when ngspice fails, when an output file is missing or garbled, or when a device's current differs from its forced value by more than 0.1 %, which means that its gate loop did not settle.

The fit weights each geometry by its degrees of freedom, so A is the weighted mean of sigma times sqrt(W L) over the geometries. The standard error is taken from the scatter of the geometries about the fit. The file also gives the sampling error from the sample counts alone, each geometry's sigma, mean and residual, and the seeds, the command and the ngspice version. The fit refuses fewer than 4 geometries, fewer than 200 samples of a geometry, a set of gate areas that does not reach from 1 um2 or less to 100 um2 or more, a geometry given twice and a geometry whose samples have no spread.

Results
-------

These are the figures of ``make pelgrom`` on the kit under /opt/pdk with ngspice-45, seeds 1 to 500.

.. list-table::
   :header-rows: 1

   * - Device
     - A_VT (mV um)
     - Model card, pair (mV um)
     - A_beta (% um)
   * - sg13_hv_nmos
     - 10.24 ± 0.16
     - 9.90
     - 0.959 ± 0.010
   * - sg13_hv_pmos
     - 6.61 ± 0.09
     - 6.36
     - 0.831 ± 0.027

.. figure:: figures/pelgrom.svg

   Sigma of the pair differences against 1/sqrt(W L), with the fit and the hand calculation from the kit's parameters. The error bars are one standard error of each sigma (500 samples give 3.2 %).

The hand calculation takes the kit's per-device parameters from sg13g2_moshv_mismatch.lib. The threshold term delvto_mm is 7 mV um for the NMOS and 4.5 mV um for the PMOS, so the pair's A_VT is sqrt(2) times that, 9.90 and 6.36 mV um. The fit is 3.4 % and 3.9 % above these. The test ``test_fit_agrees_with_the_model_card`` holds each within 10 %, which fails for a factor of 2 and for a single device taken as the pair (a factor of 1.41). The remaining 3 to 4 % is 2 to 3 standard errors of the fit, and its cause was not found.

The kit varies the current factor in three ways: the mobility factor factuo_mm (0.5 % um for one NMOS and 0.4 % um for one PMOS) and an absolute spread of 3 nm in W and in L. The pair's hand figure is therefore

.. math::

   \sigma\!\left(\frac{\Delta\beta}{\beta}\right) = \sqrt{2\left(\frac{f^2}{W L} + \left(\frac{\delta W}{W}\right)^2 + \left(\frac{\delta L}{L}\right)^2\right)}

where f is factuo_mm. The W and L terms follow 1/sqrt(W L) only on square devices, so the fitted A_beta of 0.959 % um (NMOS) holds more than the 0.707 % um that factuo alone gives, and the 5/2 um geometry sits off the line. The test ``test_current_factor_agrees_with_the_model_card`` holds each geometry's simulated sigma within 15 % of this hand figure. The largest difference is 8.2 % (PMOS, 10/10 um).

.. list-table:: Residuals of each geometry against the fit, and simulated sigma against the hand figure
   :header-rows: 1

   * - W/L (um)
     - NMOS dVT
     - PMOS dVT
     - NMOS dbeta
     - PMOS dbeta
   * - 1/1
     - -5.4 %, -2.2 %
     - +3.2 %, +7.3 %
     - +2.7 %, +6.1 %
     - -4.3 %, -3.6 %
   * - 2/2
     - +0.3 %, +3.7 %
     - -4.8 %, -1.1 %
     - -0.2 %, +3.2 %
     - -0.9 %, -0.1 %
   * - 5/2
     - -0.4 %, +2.9 %
     - +2.0 %, +6.0 %
     - +1.7 %, -3.6 %
     - +9.7 %, -0.7 %
   * - 5/5
     - +1.1 %, +4.5 %
     - +0.2 %, +4.1 %
     - -1.1 %, +2.2 %
     - +4.4 %, +5.2 %
   * - 10/10
     - +4.5 %, +8.1 %
     - -0.5 %, +3.4 %
     - -3.0 %, +0.2 %
     - -8.9 %, -8.2 %

Limits
------

The fit is taken at the typical corner and 27 C only, because the kit gives its mismatch sections a single set of parameters. Each device is in one finger with its source on its bulk, so the fit holds no term for a body bias or for the spacing of the two devices. For a mirror of devices far from square, take the current-factor error from the hand formula above rather than from A_beta, because the fitted A_beta is made on mostly square devices.
