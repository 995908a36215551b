# jinn-slope

jinn-slope is a Python sizing tool for low-power soft-start controllers on IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim). It is being proved on the piecewise-linear soft-start ramp generator of a current-mode buck controller. The first cell is the ramp's comparator (`ss_cmp`), sized by the tool's solver, with its bench and a layout drawn by a KLayout Python script (`layout/ss_cmp.py`) from the kit's PCells. The tool sizes the comparator, the reference string, C2, the pass device with both mirror stages, the current array, the switches on C2 and the bias loop (A1, its start-up, READY and the VCAS clamp) from the target, and writes them as generated netlists (`ss_string`, `ss_c2`, `ss_feed`, `ss_array`, `ss_hold`, `ss_bias` in `cells/`), with the charging path (`ss_charge`) and the core that joins the bias loop to it (`ss_core`). The sequencer is Verilog (`rtl/softstart_seq.v`), tested in Icarus, co-simulated in ngspice and mapped by Yosys to sg13g2_stdcell (`ss_seq`), and its release-delay cell (`ss_delay`) is a hand-sized netlist. These have no layout yet.

## Set-up and use

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT` and the EDA tools on the PATH, you need two commands:

| Command | What it does |
| --- | --- |
| `make` | Prints the timing that the target implies, sweeps the gm/ID tables and fits the mismatch (`build/tables/`), sizes the generated cells and writes their netlists, checks the rated sizes of the comparator, holds the predicted figures to ngspice and the gate voltages to their rating, draws the comparator's layout (`build/gds/ss_cmp.gds`) and runs its bench on the extracted layout at the typical corner |
| `make test` | Sweeps the gm/ID tables, fits the mismatch and sizes the block if they are missing, and runs the pytest tests with one pytest-xdist worker a core, the sequencer's Icarus cases and its co-simulation among them |

`.ci/run` installs what these need (Debian packages and a Python virtual environment) and then runs the tests, the prediction check and the device-limit check, draws the layout and runs the sign-off. It prints each step's start in seconds of the clock and of CPU (user plus system of the commands that have finished). Its clean-clone run of commit 593fd5d on 8 cores with an empty HOME (`time .ci/run`, 2026-12-24) took 684 s and 4,774 CPU-s (79.6 CPU-minutes):

| Step | Time | CPU |
| --- | --- | --- |
| install (packages, virtual environment with pytest-xdist) | 10 s | 9 s |
| `make timing tables pelgrom` | 129 s | 1,007 s |
| `make sizing netlist` | 15 s | 17 s |
| `make test` (629 tests, 8 workers) | 68 s | 442 s |
| `make check-predictions device-limits` (365 figures, five decks) | 195 s | 1,366 s |
| `make sizes gds` | 3 s | 6 s |
| `signoff run signoff/softstart_ramp.toml` | 264 s | 1,927 s |

Two more clean-clone runs of commit ad6bb91 on the same machine took 725 s and 4,839 CPU-s (80.6 CPU-minutes, its first minutes shared with a stopped run) and 810 s and 5,669 CPU-s (94.5 CPU-minutes, alone), so the CPU time of one run varies by about a fifth here and CI does not keep within 80 CPU-minutes with a margin. The whole prediction check runs once, in `make check-predictions`. Its test and the planted fault gmid_axes_swapped run the comparator at tt only.

## Sizing tool

The tool reads the YAML target and checks every key before it does anything else. A bad, missing or infeasible key stops it with the file and the key, a non-zero exit and nothing written.

| Command | What it does |
| --- | --- |
| `jinn-slope timing targets/softstart_ramp.yaml` | Prints each segment's span, slope, duration and charging units, and the total ramp time (92.267 us for the locked target) |
| `make tables` | Sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at every corner of cornerMOShv, at -40, 27 and 85 C and at six finger widths, over L, body bias, VDS and VGS, into `build/tables/`, one ngspice run a worker |
| `jinn-slope lookup nmos tt 27 2 0.8 --vsb 0 --finger-w 5 --gm-id 20` | Looks up one bias point (device, corner, temperature, L in um, VDS in V, body bias and finger width) given gm/ID, ID/W or VGS, on the conducting branch only |
| `make tables-doc` | Draws the gm/ID charts of the user guide's page "gm/ID tables" |
| `make pelgrom` | Runs 500 fixed-seed Monte Carlo samples of sg13_hv_nmos and sg13_hv_pmos pairs at five geometries and fits A_VT and A_beta into `build/tables/pelgrom.json` (user guide page "Pelgrom fit") |
| `make pelgrom-doc` | Draws the Pelgrom chart of that page |
| `make sizing` | Sizes the comparator, the reference string, C2, the pass device and first mirror stage, the current array, the switches on C2 and the bias loop from the target, the tables and the Pelgrom fit into `build/sizing/softstart_ramp.json` (user guide pages "Comparator (ss_cmp)", "Reference path sizing", "Pass device and first mirror stage (ss_feed)", "Current array (ss_array)", "Reset switch and clamp (ss_hold)", "Bias loop (ss_bias)" and "Charging path (ss_charge and ss_core)") |
| `make netlist` | Writes the sized cells from their Jinja2 templates into `build/netlist/`, and maps the sequencer to sg13g2_stdcell there (`jinn-slope synth`, user guide page "Sequencer (ss_seq)"); `make views` copies them to `cells/`, where they are committed |
| `make predictions` | Prints the comparator's supply currents and input headroom that the tables predict at every corner of the specification |
| `make device-limits` | Holds the gate of every device of the comparator, the current array, the first mirror stage, the bias loop and the core (its start-up from shutdown and a 10 us VDD ramp, with no shunt) to 3.3 V against its source and drain in their states at VDD 3.6 V, at every process at -40 and 85 C, and writes `build/limits/` (user guide page "Device-limit check") |
| `make check-predictions` | Runs the benches of the comparator, the reference path, the first mirror stage, the current array, the switches, the bias loop and the core (bias loop and charging path) on their schematics at every corner in ngspice, and five of them over 40 mismatch samples at tt, writes one report a part into `build/report/` and fails when a predicted figure is outside its tolerance (user guide page "Predicted figures"); `ONLY='--part ss_cmp --corner tt'` narrows it to named reports and corners |

The solver sizes the comparator, the reference path, both mirror stages with the pass device, the current array, the switches on C2 and the bias loop, and the predictions cover those and the charging path's slopes, ratios and steps. The block's netlist and the predictions of the ramp's own rows are not built yet.

## Sign-off

The project needs the command `signoff`, configured in `signoff/softstart_ramp.toml`. Only a last line of SIGNOFF PASS is signed off. Until then every unmet row and unbuilt part stands in `signoff/pending`, which CI prints.

The comparator is clean in the kit's DRC deck and matches its schematic in LVS, and every comparator row is met on the extracted netlist at the seven corners and over 40 mismatch samples in `signoff run signoff/softstart_ramp.toml`. The bias loop's rows (string top, its settling at the release, phase margin, supply currents and VCAS) and the charging path's rows (slopes, ratios, steps and reset time, with RST released 2 us after the core's own READY and the switch enables following at the implied times) are met on their schematics and wait for the block's layout in `signoff/pending`. READY now waits for the loop to settle, so the bias loop's own READY row (10 us) is unmet and listed there with its value (user guide pages "Bias loop (ss_bias)" and "Charging path (ss_charge and ss_core)"). Its figures, its layout and a hand calculation of its offset are given in the user guide's page "Comparator (ss_cmp)". The release-delay cell's rows (the delay, the shortest delay after a reset pulse, and POR_N pulses of 30 ps to 1 ns through the mapped sequencer) are met on the schematic and wait for the block's layout (user guide page "Sequencer (ss_seq)"). The same run requires the committed netlists of the generated cells to equal the ones that CI has just written (its rebuilt check), and plants the fault gmid_axes_swapped, under which the comparator's predictions at tt (`make check-predictions ONLY='--part ss_cmp --corner tt'`) must fail by value.
