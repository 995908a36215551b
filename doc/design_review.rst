Design review findings
======================

This table tracks each finding of the design review of the soft-start ramp generator plan, of the review of its fixes, of the review of the first cell, of the review of the tables and of the review of the bias loop and the charging path (findings R1 to R28 in "Design review of the soft-start ramp generator plan", including its sections "Review of the fixes", "Review of the first cell", "Review of the tables and the signed-off comparator" and "Review of the bias loop and the charging path"). For each finding you find the fix that the plan or the cell now carries and the test or run that covers it. Where that test does not exist yet, the entry names the step of "Soft-start ramp generator architecture" (section "Order of work") that will add it. Of the later findings, R32 is in the table; R29 to R31 and R33 are not yet, and each is the subject of an open issue.

The comparator is the only cell with a layout so far. Its layout is drawn from the schematic ``cells/ss_cmp.spice``, and ``signoff run signoff/softstart_ramp.toml`` checks it in DRC and LVS, extracts it and simulates the extracted netlist in the bench ``benches/cmp.sp`` at the seven corners and over 40 mismatch samples at tt. The bench's rows are cmp_trip1, cmp_trip3, cmp_idd_on, cmp_idd_trickle, cmp_vsd_margin_160, cmp_vsd_margin_0, cmp_out_0, cmp_kick_on and cmp_kick_off, each with an _mc twin, and cmp_cas_vgd, which has none. The same run holds the bias loop and the charging path to their rows on the schematic (pages "Bias loop (ss_bias)" and "Charging path (ss_charge and ss_core)").

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix (or reason for none)
     - Covered by
   * - R1
     - high
     - At VDD = 3.6 V the level shifters, the HV inverter after the comparator and an off steering PMOS put 3.6 V across a gate, above the 3.3 V rating. The plan also allowed gate lengths below the rated 0.6 um (NMOS) and 0.5 um (PMOS).
     - Switch gates and logic nets swing within VDDL, the comparator second stage runs from VDDL and the level shifters are removed. Nodes on VDD are guarded by cascodes in shutdown, and L is at least 0.6 um (NMOS) and 0.5 um (PMOS).
     - For the comparator cell, ``make device-limits`` (page "Device-limit check") holds every device's \|VGS\| and \|VGD\| to 3.3 V at VDD 3.6 V in six states, at every process at -40 and 85 C, and ``make sizes`` holds L and the finger widths. The block's device-limit check waits for its schematic (order of work 6).
   * - R2
     - high
     - With POR_N already high, RST fell while A1, the string and the comparators were still starting. A start-up edge of CMP1 set S1, segment 1 charged on two units and trip1 read about 160 mV low.
     - RST is released from a delay cell after EN, POR_N and READY (see R14).
     - Not built yet. Mode benches with EN after POR_N and with both together, block at schematic level (order of work 6).
   * - R3
     - high
     - A 100 ns POR_N pulse after DONE left C2 near 0.31 V with CMP1 to CMP3 still high. The edge-clocked flip-flops saw no edge, HOLD did not set and the ramp ran past VREF.
     - The latches are level-sensitive, and each sets while its comparator is high and the latch below it is set. RST is held until C2 is discharged (see R14).
     - Partly. ``tests/test_sequencer.py`` runs the RTL in Icarus with CMP1 and CMP2 rising together (case together), every comparator high at the release (high_at_release) and a 1 ns POR_N pulse after DONE with the comparators still high (pulse_done), and the chain sets in order in each (page "Sequencer (ss_seq)"). The mode benches with 100 ns POR_N pulses on the block at schematic level are not built yet (order of work 6).
   * - R4
     - high
     - At the slow corners a fixed 120 us run ends before trip3, so slope4 and ratio4 do not exist. Under c2_doubled S1 does not trip and the slope window is missing, which voids the run instead of failing a row.
     - The bench runs to DONE plus 5 us, or 300 us at most. Slope 1 is fitted over a fixed ramp window, trip-dependent measures are in may_fail and a fault counts only when its row fails by value.
     - For the charging path, ``benches/charge.sp`` (page "Charging path (ss_charge and ss_core)") fits slope 1 over the ramp's window from 0.02 to 0.14 V, ended before S1 where a slow corner has not reached 0.14 V, and its rows charge_slope1 to charge_slope4 and charge_ratio2 to charge_ratio4 are met at the seven corners in ``signoff run signoff/softstart_ramp.toml``, the two slow corners included. The ramp bench, run to DONE plus 5 us, and the c2_doubled fault are not built yet (order of work 6).
   * - R5
     - high
     - C2 drawn as one 81 um square exceeds the MIM.g area limit for one MIM device, so DRC fails.
     - C2 is tiled in pieces of at most 75 um square.
     - The solver draws C2 as two tiles of 57.58 um, and ``tests/test_solver.py`` holds a C2 just under one tile's largest value (75 um, 8.45 pF) to one tile and one just over it to two. ``tests/test_charge.py`` does the same for an area budget just either side of one tile's plate. Block layout DRC is not built yet (order of work 8).
   * - R6
     - medium
     - The trip3 error over 40 samples reached 10.1 to 12.1 mV against 10 mV once A1's offset and the comparator delay term are counted. More comparator current to cut the delay puts four comparators over the 10 uA supply row.
     - A1's offset is held to 0.5 % of VREF at 3 sigma and counted in the trip budget. Only two comparators are powered at a time, at about 3 uA each, and the solver may lower each tap by its nominal delay term.
     - Partly. Comparator rows cmp_trip1, cmp_trip3, cmp_idd_on and cmp_idd_trickle with their _mc twins. The block's trip and idd rows are not built yet (ramp bench, order of work 6), nor is mismatch at the fastest corner (crossing study, order of work 12).
   * - R7
     - medium
     - At 0.16 V input the PMOS input device of CMP1 had only 7 to 18 mV of VSD, so it sat in triode and the load mismatch reached the input at 1.7 to 2.7 mV sigma.
     - The input device keeps VSD of at least 4 UT + 50 mV at 0.16 V on every corner. The solver chooses the well connection and the load type, and sf_hot and fs_cold are in the lock.
     - Headroom figure at 0.16 V and 0 V input in the comparator bench (cmp_vsd_margin_160, cmp_vsd_margin_0 and their _mc twins, seven corners). The solver's constraint test is not built yet (order of work 4).
   * - R8
     - medium
     - The corner models vary only the rppd sheet resistance. The line-width spread at 0.5 um width adds up to 6 %, which takes the silicon slope outside the 25 % band.
     - String units are 2 um wide, I_REF is about 1 uA and the string is placed under C2.
     - The solver centres the slope with the line-width delta on top of the corners (page "Reference path sizing"): 0.9633 of the target and 22.20 % either way, against a hand calculation of 0.9632 and 22.22 % in ``tests/test_solver.py``. ``tests/test_bias.py`` holds the predicted I_REF within 2 % of VREF over the string's drawn resistance worked from the kit's sheet and end resistance, and ``make check-predictions`` holds the bias bench's taps within 0.5 mV of the prediction at the seven corners. The string's placement under C2 waits for the layout (order of work 7).
   * - R9
     - medium
     - Holding the dump node at the 0.20 V tap sends the switched units into the string in segment 1, which moves tap 1 by 7.7 to 15.4 mV and pushes ratio4 to its limit.
     - Switched units are steered to VSS.
     - The current array (``cells/ss_array.spice``, page "Current array (ss_array)") steers each switched unit to VSS and not to a tap, and ``make check-predictions`` finds five units on RAMP within 0.01 % of five times one at every corner. With the bias loop and the string in place (``benches/charge.sp``), the rows charge_ratio2 to charge_ratio4 are met at the seven corners and over 40 samples in ``signoff run signoff/softstart_ramp.toml``, with ratio4 from 4.942 to 5.066 over the 40 samples. The ratio rows of the ramp bench are not built yet (order of work 6).
   * - R10
     - medium
     - After shutdown the pass gate sits at VDD with no current to pull it down, so I_REF and I_U stay at zero. An operating point found with EN high would hide this.
     - A start-up device pulls the pass gate down until I_REF passes about 10 %. The ramp bench starts from shutdown with no initial-condition shortcut.
     - The bias loop (page "Bias loop (ss_bias)") has a start-up that charges the gate of A1's output device with a limited current while the string current is below about 30 % (see R24). ``benches/bias.sp`` starts from the shutdown operating point with no initial condition and raises EN. On the schematic at the seven corners READY follows 17.5 to 26.1 us after EN, the string top settles within 0.015 mV of VREF (bias_top) and it is within 0.059 mV of its settled value 2 us after READY (bias_settle). The ramp bench from shutdown waits for the block (order of work 6).
   * - R11
     - medium
     - A single-stage PMOS-input A1 cannot drive the pass gate near VDD - 1.1 V. A folded A1 with weak-inversion mirrors drops to about 19 degrees of phase margin.
     - A1 is folded or two-stage, and its phase margin is held to 45 degrees at every corner.
     - A1 is two-stage: a PMOS pair with stacked NMOS loads, then an NMOS output stage into the pass-gate diode, compensated at the output stage's gate. ``benches/bias_ac.sp`` opens the loop at A1's output with voltage and current injection. In ``signoff run signoff/softstart_ramp.toml --only spec`` bias_pm is at least 58.9 degrees (fs_cold) at the seven corners, on the schematic, and ``make check-predictions`` holds the solver's phase margin within 10 degrees of it.
   * - R12
     - low
     - A 10 ns time step made a ramp run take 38 s, above the CI budget of 30 s a run.
     - The bench states a 20 ns maximum step, and the CI budget is set at 40 s a run with a fallback for the fault rows.
     - ``benches/charge.sp`` states a 20 ns maximum step and runs the bias loop and the charging path (124 MOS devices, 12 rppd and 2 cap_cmim) over 160 us in about 9 s a run. The ramp bench and its CI time are not built yet (order of work 6).
   * - R13
     - high
     - With EN low at VDD = 3.6 V the starved PMOS gate nodes float close to VDD. A PMOS protection cascode with its gate at VSS then leaves 3.38 to 3.57 V from gate to drain on the pass device, the array cascode and the comparator tails.
     - An HV NMOS cascode with its gate on VCAS (about 1.2 V, made from VDD) sits above each NMOS whose drain can reach VDD in shutdown, and n-wells are on VDD. The comparator cell has this cascode above the NMOS that feeds the tail's PMOS diode (see R17 and the deviation below).
     - For the comparator cell, ``make device-limits`` with EN low at VDD 3.6 V, with VDDL at 1.32 V and at 0 V, at sf and fs among the five processes at -40 and 85 C. The largest gate voltage is 2.58 V (XPT, VDDL at 0 V, no bias, sf, 85 C). For the bias loop, ``benches/bias_limits.sp`` in ``make device-limits`` holds its start-up, EN low with VDDL at 1.32 V and at 0 V, and power-up with VDDL at 0 V, at every process at -40 and 85 C: all 180 gate voltages are within 3.3 V, the largest 2.949 V (page "Device-limit check"). ``benches/core_limits.sp`` holds the core's start-up and power-up in the same way (R25). The block's check waits for its schematic (order of work 6). The comparator's cascode with VDDL at 0 V is also covered by cmp_cas_vgd (R17).
   * - R14
     - high
     - An unpowered CMP1 reads low, so READY and "CMP1 reads low" were met together and the start-up glitch of CMP1 set S1 after RST fell. Short POR_N pulses still released RST with C2 charged.
     - RST is released at least 2 us after the last of EN, POR_N and READY, from a delay cell. The latches are held clear while RST is asserted, and the CMP1 condition is dropped.
     - Partly. The sequencer's Icarus cases por_first, en_first and ready_pulse release RST one delay after the last of EN, POR_N and READY, with a stand-in of the delay cell (page "Sequencer (ss_seq)"). The delay cell itself and the mode benches with EN after POR_N, both together and 100 ns POR_N pulses in segments 1 and 3 and after DONE, block at schematic level, are not built yet (order of work 6).
   * - R15
     - high
     - With input wells on their sources, powering comparators up and down kicked SS_RAMP by several millivolts, so step1 and step2 reached 4 to 6 mV against the 2 mV row.
     - Input wells are on VDD, an off comparator keeps a trickle tail of about 5 %, and the kick is counted in the step budget.
     - For the comparator cell, enable kick on a 10 pF input (cmp_kick_on, cmp_kick_off and their _mc twins). The step rows at each breakpoint are not built yet (ramp bench, order of work 6).
   * - R16
     - medium
     - The string does not fit under C2, and the area table left out at least 2,500 um2 and the string's guard ring.
     - The area table counts the rest of the string and its ring, about 24,800 um2 in all.
     - Not built yet. Area row, block layout (order of work 8).
   * - R17
     - high
     - With VDD at 3.6 V, VDDL at 0 V, EN low and IBIAS at 0 or 25 nA, the diode node of the comparator's tail PMOS floats to 3.34 to 3.59 V (ss at -40 C to sf at 85 C). The HV NMOS cascode above the bias NMOS had its gate on VDDL, so it saw the same 3.34 to 3.59 V from gate to drain. The planned device-limit check ran VDDL at 1.32 V only and would have missed this state.
     - The cascode gate is a new port VCAS, a node of about 1.2 V in the VDD domain that exists whenever VDD is up (1.2 V from a source in the bench). The device-limit check adds the state with VDD at 3.6 V and VDDL at 0 V.
     - For the comparator cell, cmp_cas_vgd at the seven corners on the extracted layout, from a fourth bench instance with VDD at 3.6 V, VDDL at 0 V, EN low and no bias current. Against its limit of 3.3 V it is at most 2.39 V (sf_hot). ``make device-limits`` holds every device of the cell in the same state and four others, and finds the cascode at 2.388 V (sf, 85 C). The clamp that makes VCAS is part of the bias loop (page "Bias loop (ss_bias)"): two PMOS over two NMOS composite diodes, with no enable, 1.09 to 1.42 V at the seven corners (bias_vcas on the schematic) and at most 11.1 nA with EN low at 3.6 V (bias_idd_off). The bias loop's states deck runs with VDDL at 0 V and finds every gate within 3.3 V. The block's device-limit check is not built yet.
   * - R18
     - medium
     - The headroom figure at 0 V input was taken with the tap also at 0 V, so the pair was balanced. With INP at 0 V and INN at the tap, the whole tail runs through the input device, and the margin is 182 mV at sf_hot (258 mV reported) and 342 mV at tt (408 mV reported). The bench never checked that OUT is low there, and with both inputs at 0 V the cell reads high (offset -0.43 to -0.59 mV).
     - The tap sits at 0.16 V from the start of the bench, and the figure at 0 V is taken with INP at 0 V and INN at 0.16 V. A new figure requires OUT below VDDL/10 in that state.
     - cmp_vsd_margin_0 and cmp_out_0 with their _mc twins, on the extracted layout at the seven corners and over 40 samples. The margin is at least 186.2 mV (sf_hot), and OUT sits at VSS at every corner and in every sample.
   * - R19
     - medium
     - Over 40 samples at tt the trickle current had a mean of 112 nA and a standard deviation of 14 nA, so the mean plus 3 sigma was 154 nA against 0.15 uA, and ff_hot_highrc and sf_hot sat at 120 nA nominal. The row passed on its largest sample, 144 nA. The 0.4 um by 4 um trickle device has about 5.5 mV of threshold spread, which moves its weak-inversion current by about 13 % ahead of the x8 mirror.
     - The trickle device is 1 um by 10 um and its reference 2.5 um by 10 um, at the same W/L as before. The other NMOS mirrors off IBIAS (the full tail leg and the second-stage bias) moved to L = 10 um at the same ratios.
     - cmp_idd_trickle and its _mc twin, on the extracted layout at the seven corners and over 40 samples. Over the 40 samples the mean plus 3 sigma is 0.120 uA, as given in "Comparator (ss_cmp)", section "Trickle current".
   * - R20
     - high
     - The lookup took the peak of the whole gm/ID curve. For the PMOS at \|VDS\| 3.3 V (and 1.65 V at -40 C) that peak sits at VGS = 0 on the leakage branch, so pmos tt 27 C, L 2 um, \|VDS\| 2.9 V, gm/ID 20 gave VGS 0.031 V and 8.9e-15 A/um (0.636 V and 1.9e-8 A/um at 0.8 V).
     - The lookup answers on the conducting branch only. It starts at the least current of the curve and then at the first point of 1e-12 A/um or more, and the gm/ID peak is searched there among points below 1/UT. A VGS below that branch or an ID/W below 1e-12 A/um is refused.
     - Lookup tests at \|VDS\| 2.9 and 3.3 V for both devices at -40, 27 and 85 C (``test_gm_id_at_high_vds_is_on_the_conducting_branch``), where the same request now gives VGS 0.636 V and 1.94e-8 A/um. Synthetic tables with a larger and a smaller leakage hump, and with a gm/ID above 1/UT (``test_leakage_branch_is_never_answered``, ``test_gm_id_above_one_over_ut_is_no_peak``).
   * - R21
     - high
     - The tables were at VSB = 0, but the comparator pair and A1's pair have their wells on VDD, about 1.85 V above their sources. At the comparator's trip point the cell's VSG is 1.289 V at gm/ID 24.1, where the table gave 0.594 V for the same current.
     - Every table has a body axis, \|VSB\| 0 to 3 V in seven steps, and the lookup requires VSB (``--vsb``, ``vsb_v``). Between grid points the curves are shifted along VGS to a threshold taken from a parabola through three grid points before they are mixed.
     - Second-simulation tests at \|VSB\| 2 V (pmos tt 27 C), 1.75 V (nmos ff 85 C), 1.2 V (pmos fs -40 C) and 2.6 V (pmos ff -40 C), within 1 % in ID/W and gm/ID (``test_table_matches_operating_point``). The lookup gives 1.288 V for the comparator pair at 1.85 V and gm/ID 24.1. ``make check-predictions`` holds the comparator's predicted input headroom (cmp_vsd_margin_160 and cmp_vsd_margin_0), which rests on the pair's VSG with its well on VDD, to ngspice on the schematic at the seven corners within 30 mV. The largest difference is 4.1 mV (see "Predicted figures").
   * - R22
     - medium
     - The tables held 5 um fingers only. At L = 10 um and equal VGS, 1 um fingers carry 21 to 23 % less current per um and 2.5 um fingers 6 to 7 % less, so a mirror whose fingers differ from its reference was predicted about 15 % wrong.
     - Finger width is an axis of the tables (0.5, 1, 2, 2.5, 5 and 10 um) and part of every lookup request (``--finger-w``, ``w_um``). A width that has no table is refused.
     - Second-simulation tests at L = 10 um with 1 um and 2.5 um fingers (``test_table_matches_operating_point``), and refusals just beside a tabulated width (``test_request_outside_the_table_fails``).
   * - R23
     - medium
     - At fs_cold the operating point of the comparator bench failed and ngspice started from a transient. The kick inputs, held only through 1 TOhm, started at 20 mV instead of 0.16 V, and the cascode row read 2.00 V where its DC value is about 2.18 V. Nothing checked the state before the enable edge.
     - The kick inputs are held through a switch that opens at 15 us. The kick figures are measured only if both inputs are within 1 mV of 0.16 V and OUT of the third instance is high 0.2 us before the edge. The bench solves with KLU, with which the operating point converges at every corner.
     - cmp_kick_on, cmp_kick_off and cmp_cas_vgd on the extracted layout at the seven corners and over 40 samples, with no transient fallback noted by ``signoff run``. At fs_cold cmp_kick_off is -0.193 mV and cmp_cas_vgd 2.18 V.
   * - R24
     - high
     - At ff_cold_lowrc with POR_N already high and RST released 2 us after READY (4.1 us after EN), the start-up held the pass gate on until the string current was well above its value. TOP overshot to 1.07 V and was still there when the ramp started, so slope1 read 3.23 mV/us (max 3.125), ratio2 to ratio4 1.853, 2.780 and 4.633, and step1 -4.07 mV. fs_cold was marginal (ratio2 1.938, step1 -1.72 mV). The charge bench released RST 20 us after EN and the bias bench sampled TOP at 20, 30 and 50 us only, so neither saw it.
     - The start-up charges X1 with a limited current from a VCAS reference into a replica of the output device, which caps the string current at 28 to 75 % of its value (predicted), and boosts A1's tail until the READY sense trips. After the READY sense trips, an NB copy runs a capacitor down from VDDL, and READY rises when the capacitor passes the output inverter's threshold. The solver sizes that capacitor so that the loop has settled within 1 mV when RST is released 2 us after READY. A1's tail is a whole pass unit and its loads are 1 by 20 um, so the loop settles within 12 to 16 us of EN. The charge bench releases RST 2 us after the core's own READY, and the bias bench reads the string top at that release.
     - charge_slope1 to charge_reset on the schematic at the seven corners, with RST released from READY 19.5 to 28.1 us after EN: slope1 1.961 to 2.994 mV/us, ratio4 4.998 to 5.001 and step1 -0.018 to -0.027 mV. bias_settle at the seven corners (at most 0.059 mV) and bias_settle_mc over 40 samples (at most 0.105 mV). Every charge row's _mc twin is met over 40 samples. bias_ready (at most 10 us) is unmet at 17.5 to 26.1 us, because READY now waits for the loop to settle, and it stays in the pending list with its value. The mode bench with EN after POR_N waits for the block (order of work 6).
   * - R25
     - high
     - EN rising from shutdown at VDD 3.6 V, VDDL 1.32 V and RST high. The node under each unit's cascode in the current array was pulled below VSS (-0.675 V at ff -40 C) by the fast fall of the mirror and cascode gates, and the unit mirrors saw 3.46 V from gate to drain (4.22 V without the shunt, and 4.93 V when VDD ramps from 0 to 3.6 V in 10 us with EN and VDDL up). The array's limits deck ramped IREF over 10 us and the bias loop's held IREF with an ideal source, so the check missed it.
     - The start-up of R24 replaces the 1 by 5 um PMOS that pulled X1 to VDDL. ``benches/core_limits.sp`` runs the core with EN rising from shutdown and with the VDD ramp, without any shunt. With the kit's non-quasi-static model (rfmode=1) on one unit, the node did not fall below VSS even with the earlier start-up, so the excursion is mostly the quasi-static model's. A MIM capacitor from each such node to VDD also held it in a scratch copy, and it is not in the design.
     - ``benches/core_limits.sp`` in ``make device-limits``, at every process at -40 and 85 C. All 248 gate voltages of the core are within 3.3 V, the unit mirrors at most 1.23 V, and the largest is 3.04 V (the start-up reference XQN, from gate to drain, ff, 85 C). With the earlier start-up the same deck gave the unit mirrors 4.23 V (EN rising) and 4.93 V (VDD ramp) at ff -40 C (page "Device-limit check").
   * - R26
     - medium
     - The 1 TOhm shunt on every node of the start-up, shutdown, charge and limits decks set the shutdown state. At ff, -40 C and 3.6 V it held the pass gate at 3.10 V where the transient operating point without it gives 3.57 V, so the start-up began gentler than on silicon (tt -40 C went from 2.80 V, met, to 3.56 V, over, in R25).
     - The shunt stays on the start-up benches, because without it ngspice finds the operating point at tt, ss_cold_lowrc, ff_cold_lowrc and fs_cold only through its transient fallback. A test compares the bias bench's start-up with the shunt and with one 1000 times weaker, because without any shunt ngspice finds no starting state for the new cell at tt. The device-limit check of the core's start-up carries no shunt and runs from the transient operating point at -40 C.
     - ``tests/test_bias.py::test_start_up_with_a_weaker_shunt`` runs the bias bench at tt with both shunts and holds READY, the settling error and the string top within their tolerances. ``benches/core_limits.sp`` (R25) runs without any shunt, and the bias loop's limits deck run without its shunt stays within 3.3 V (3.04 V).
   * - R27
     - medium
     - The slope budget left out the comparators' input capacitance on SS_RAMP (four ss_cmp lower slope 1 by 2 %) and took the first mirror stage's spread as a constant 1 % where its sized sigma was 1.33 %. The slowest extreme then came to about 0.73 of the target at 3 sigma, which sign-off, with mismatch at tt only, cannot see.
     - C2's prediction holds the comparators' input capacitance, read from the tables for the comparator that the solver sizes first (122 fF at tt). The solver centres slope 1 so that the passives and a mismatch allowance put both extremes on the row (3.08 % for the locked target), gives the output conductance and A1's offset 0.5 % each, and sizes the array unit and the first stage together for the rest, in root sum of squares at 3 sigma. The array unit is now 5 by 40 um, the pass units 2 by 20 um and the NMOS sink one 10 by 40 um finger. The sizing file states both extremes and the margin, and a sizing outside the row is refused (page "Reference path sizing", section "Slope budget").
     - ``make sizing`` puts slope 1 at +24.93 and -24.96 % at 3 sigma, 0.04 % inside the row. ``make check-predictions`` holds the slopes of ``benches/charge_cmp.sp`` (the core with four comparators on the ramp) to the prediction at the seven corners within 0.32 %, and slope 1's spread over 40 samples at tt (0.839 %) to its prediction (0.842 %) within 30 %. Forty samples estimate a spread within about 22 %, so the 0.04 % margin is a statement of the model, which the samples agree with. ``tests/test_slope_budget.py`` holds the allowance to a hand figure, the extremes just inside and just past the row, and the split between the array and the first stage in both orders.
   * - R28
     - medium
     - The bias loop held 1,908 um2 of gate area (the NMOS compensation capacitor 900 um2) against its 1,300 um2 share, nothing predicted or checked the area, and with the comparator at 3,175 um2 the block came to about 36,000 um2 against the 30,000 um2 row.
     - The compensation at X1 is a 34.8 um square cap_cmim over the loop (1.79 pF at tt) with 237.5 um2 of NMOS capacitor beside it. Miller compensation was not taken, because the path from X1 to the pass gate inverts with a gain of only about 0.4 and the path from X1 to the string top does not invert. A1's tail is a quarter pass unit, its pair four 5 by 10 um fingers and each load a stack of four 1 by 20 um devices, and the loop holds 1,276 um2 of gate area. The comparator is sized by the solver and drawn again in 818 um2 (page "Comparator (ss_cmp)"). The solver predicts every part's drawn area from the rules in "Reference path sizing", section "Area", in the style in which the comparator is drawn, and refuses a sizing whose block exceeds ``budget.area_mm2``, or whose loop exceeds its share, naming that key.
     - ``make sizing``: 22,947 um2 for the block, without the wiring between its parts. The comparator's prediction, 719 um2, is 12 % under its drawn 818 um2 (``tests/test_area.py``, tolerance 15 %). ``tests/test_area.py`` and ``tests/test_bias.py`` hold an area budget just past and just inside the block's sum and the loop's share, and ``make sizing`` of a 100 um2 or a 15,000 um2 budget is refused naming ``budget.area_mm2``. The area row itself waits for the block's layout in the pending list. The loop's rows are met on the schematic at the seven corners in ``signoff run signoff/softstart_ramp.toml`` (page "Bias loop (ss_bias)"), with READY at 43.6 to 68.5 us, slower than before, against the unmet bias_ready row, and bias_settle_mc at most 0.168 mV over the 40 samples.
   * - R32
     - high
     - CI time. The last landings took 1,365 to 2,111 s on 8 cores, and the whole prediction check (about 270 runs, 365 figures) ran three times in one CI run: in the test suite, in ``make check-predictions`` and under the gmid_axes_swapped fault, which ran it on a clean copy and on the planted one. A clean-clone run of commit 32f0669 took 1,991 s and 11,026 CPU-s (184 CPU-minutes) with another run sharing the machine.
     - ``make check-predictions`` runs once a CI run. ``--part`` and ``--corner`` (``ONLY`` in make) narrow it, and it predicts only the parts it runs. Its test runs the comparator at tt and asserts on the report; the fault runs the same and fails by value (five of six figures outside tolerance). The tests run in pytest-xdist, one worker a core, a file's tests on one worker, each co-simulation case on its own, with one Verilator build shared by the workers. The table sweeps are read with NumPy's reader in worker processes (177.3 s before, 90.3 s after, measured one after the other, equal tables), and the lookup keeps the curves it has interpolated (the sizing file is unchanged and a sizing takes about a third of the time). ``.ci/run`` prints each step's clock and CPU time.
     - Clean-clone ``time .ci/run`` of commit 593fd5d, 8 cores, empty HOME: 684 s and 4,774 CPU-s (79.6 CPU-minutes), against 20 minutes and 80 CPU-minutes; step times in the README. Two more clean-clone runs of commit ad6bb91 took 725 s and 80.6 CPU-minutes (sharing the machine at first) and 810 s and 94.5 CPU-minutes (alone), so the 80 CPU-minute bound is not kept with a margin and R32 stays open. The largest shares: the charge bench's 40 samples (about 560 CPU-s) run in the prediction check and again in ``signoff run``, and the Pelgrom fit's 500 samples take about 440 CPU-s, most of it the operating point's gmin stepping.

Deviation from the plan
-----------------------

The PMOS devices of the comparator's VDDL stage (the second-stage load and its diode, the enable pull-up and the output inverter) sit in an n-well tied to VDDL rather than to VDD. With the well on VDD at the ss corner, -40 C and VDDL = 1.08 V, the body bias is 2.52 V. In an ngspice DC sweep an sg13_hv_pmos of 1 um by 0.5 um then drew about 1 fA at VSG = 1.08 V, against 4.8 uA with its well on its source, and the stage would not switch. The terminals of these devices stay within VDDL (1.32 V at most), so the shutdown gate-rating reason for wells on VDD does not apply to them.

Cases from the second review of the plan
----------------------------------------

The second review of the plan raised the four cases below. None of them was simulated, because the parts involved are not built yet. Each holds for the plan as written and is entered in the pending list under the row shown.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 45

   * - ID
     - Failing case
     - Status
     - Rule now
   * - S1
     - The overshoot row of the ``buck`` bench measures the Verilog-A model, which does not follow the MOS, resistor and capacitor corners. The row can pass at ss_cold_lowrc while the real ramp, about 22 % faster there, overshoots.
     - Not built yet, listed in the pending list.
     - The ``buck`` bench drives the converter with the block's netlist (extracted, once it exists) or with the SS_RAMP waveform recorded from it at the same corner. The Verilog-A model stays a view. Pending row jinn:bench_buck_rule.
   * - S2
     - The POR hysteresis taken from the POR_N edges on a 1 V/ms ramp includes the release delay (60 us gives 60 mV), so a comparator with no hysteresis passes the 50 mV row.
     - Not built yet, listed in the pending list.
     - Both thresholds are measured at the comparator output, ahead of the release delay. Pending row jinn:por_reference.
   * - S3
     - A very short POR_N or EN pulse clears the latches but may leave the RST delay capacitor above the lower threshold of its Schmitt trigger. RST then ends with the pulse and the ramp continues from where it was.
     - Built on the schematic. The sequencer stores the request until the delay cell reports its capacitor empty. The cell's shortest delay after a pulse (row dly_restart, from EMPTY falling to FULL rising) is at least 2.60 us at the seven corners, and ``benches/pulses.sp`` sweeps POR_N pulses of 30 ps to 1 ns through the mapped sequencer with the cell at the seven corners (row dly_pulse, page "Sequencer (ss_seq)"). The layout waits for the block.
     - The reset request is stored in an asynchronous latch that is cleared only once the delay capacitor is sensed discharged. The benches sweep the pulse width down to the shortest pulse that clears a latch.
   * - S4
     - The por_bor block has no stated reference. Compared with VREF, which starts at 0 V before the bandgap is up, it releases POR_N at a low VDD.
     - Not built yet, listed in the pending list.
     - The ports and reference of por_bor are defined, and POR_N is held low until the reference is valid. The bench starts VREF late and fails on any POR_N high below the release threshold. Pending row jinn:por_reference.
