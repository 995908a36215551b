# jinn-slope
VENV := build/venv
PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
HOST_PYTHON ?= /usr/bin/python3
CONFIG := signoff/softstart_ramp.toml
# nproc follows OMP_NUM_THREADS, which signoff sets to 1, so count the online cores
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)
TABLES := build/tables/manifest.json
PELGROM := build/tables/pelgrom.json
SIZING := build/sizing/softstart_ramp.json
GENERATED := ss_string ss_c2 ss_array ss_hold ss_feed ss_bias ss_charge ss_core ss_cmp ss_seq
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
export PDK := ihp-sg13g2

.PHONY: all timing sizing netlist views sizes tables tables-doc pelgrom pelgrom-doc predictions check-predictions \
	device-limits gds bench test signoff

all: timing sizing netlist sizes tables pelgrom check-predictions device-limits gds bench

# install the package and its test tools in a virtual environment
$(PYTHON): pyproject.toml
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -e ".[test]"
	touch $(PYTHON)

# print the timing that the target implies
timing: $(PYTHON)
	$(PYTHON) -m jinn_slope.cli timing targets/softstart_ramp.yaml

# sweep the HV devices into gm/ID tables
tables: $(TABLES)

$(TABLES): jinn_slope/tables.py | $(PYTHON)
	$(PYTHON) -m jinn_slope.cli tables --out build/tables --jobs $(JOBS) --pdk-root $(PDK_ROOT)

# draw the gm/ID charts of the user guide
tables-doc: $(TABLES)
	$(VENV)/bin/pip install --no-cache-dir -q -e ".[doc]"
	$(PYTHON) -m jinn_slope.charts --tables build/tables --out doc/figures

# fit A_VT and A_beta to Monte Carlo runs on device pairs
pelgrom: $(PELGROM)

$(PELGROM): jinn_slope/pelgrom.py | $(PYTHON)
	$(PYTHON) -m jinn_slope.cli pelgrom --out build/tables --jobs $(JOBS) --pdk-root $(PDK_ROOT)

# draw the Pelgrom chart of the user guide
pelgrom-doc: $(PELGROM)
	$(VENV)/bin/pip install --no-cache-dir -q -e ".[doc]"
	$(PYTHON) -m jinn_slope.charts --pelgrom $(PELGROM) --out doc/figures

# size the comparator, the reference string, C2, the mirror stages, the current array, the switches on C2 and the bias loop
sizing: $(SIZING)

$(SIZING): targets/softstart_ramp.yaml jinn_slope/solver.py jinn_slope/array.py jinn_slope/hold.py jinn_slope/feed.py jinn_slope/bias.py \
		jinn_slope/charge.py jinn_slope/target.py jinn_slope/comparator.py jinn_slope/area.py jinn_slope/generate.py \
		$(wildcard jinn_slope/templates/*.j2) \
		$(TABLES) $(PELGROM) | $(PYTHON)
	$(PYTHON) -m jinn_slope.cli size targets/softstart_ramp.yaml --out $(SIZING)

# write the sized cells and the mapped sequencer into build/netlist, and copy them into cells/ as the
# committed views
netlist: $(SIZING)
	$(PYTHON) -m jinn_slope.cli netlist $(SIZING) --out build/netlist
	$(PYTHON) -m jinn_slope.cli synth rtl/softstart_seq.v --out build/netlist --pdk-root $(PDK_ROOT)

views: netlist
	cp $(GENERATED:%=build/netlist/%.spice) cells/

# Print the comparator figures that the tables predict at every corner. Neither target remakes the
# tables or the environment, because a planted fault runs them in a copy whose file times are new.
predictions:
	$(PYTHON) -m jinn_slope.cli predict

# hold the predicted figures to ngspice on the schematic at every corner; ONLY narrows the run, for
# example ONLY="--part ss_cmp --corner tt"
check-predictions:
	$(PYTHON) -m jinn_slope.cli check-predictions --jobs $(JOBS) --pdk-root $(PDK_ROOT) $(ONLY)

# hold every gate voltage of the comparator, the array, the feed, the bias loop and the core to its rating in every state
device-limits: | $(PYTHON)
	$(PYTHON) -m jinn_slope.cli device-limits --deck benches/cmp_limits.sp --schematic cells/ss_cmp.spice \
		--cell ss_cmp --jobs $(JOBS) --pdk-root $(PDK_ROOT)
	$(PYTHON) -m jinn_slope.cli device-limits --deck benches/array_limits.sp --schematic cells/ss_array.spice \
		--cell ss_array --jobs $(JOBS) --pdk-root $(PDK_ROOT)
	$(PYTHON) -m jinn_slope.cli device-limits --deck benches/feed_limits.sp --schematic cells/ss_feed.spice \
		--cell ss_feed --include cells/ss_string.spice --jobs $(JOBS) --pdk-root $(PDK_ROOT)
	$(PYTHON) -m jinn_slope.cli device-limits --deck benches/bias_limits.sp --schematic cells/ss_bias.spice \
		--cell ss_bias --include cells/ss_string.spice --include cells/ss_feed.spice --jobs $(JOBS) --pdk-root $(PDK_ROOT)
	$(PYTHON) -m jinn_slope.cli device-limits --deck benches/core_limits.sp --schematic cells/ss_core.spice \
		--cell ss_core --include cells/ss_bias.spice --include cells/ss_string.spice --include cells/ss_feed.spice \
		--include cells/ss_charge.spice --include cells/ss_array.spice --include cells/ss_c2.spice \
		--include cells/ss_hold.spice --jobs $(JOBS) --pdk-root $(PDK_ROOT)

# check the rated sizes of every cell
sizes: $(PYTHON)
	$(PYTHON) -m jinn_slope.cli check-sizes cells/ss_cmp.spice ss_cmp
	$(PYTHON) -m jinn_slope.cli check-sizes cells/ss_bias.spice ss_bias --include cells/ss_string.spice \
		--include cells/ss_feed.spice
	$(PYTHON) -m jinn_slope.cli check-sizes cells/ss_delay.spice ss_delay
	$(PYTHON) -m jinn_slope.cli check-sizes cells/ss_core.spice ss_core --include cells/ss_bias.spice \
		--include cells/ss_string.spice --include cells/ss_feed.spice --include cells/ss_charge.spice \
		--include cells/ss_array.spice --include cells/ss_c2.spice --include cells/ss_hold.spice

# draw the comparator from its schematic
gds: build/gds/ss_cmp.gds

build/gds/ss_cmp.gds: layout/ss_cmp.py layout/drawing.py cells/ss_cmp.spice jinn_slope/netlist.py
	$(KLAYOUT) -r layout/ss_cmp.py

# run the comparator bench on the extracted layout at the typical corner
bench: gds
	signoff sim $(CONFIG) cmp --corner tt

# one pytest-xdist worker a core; a test file stays on one worker, so the runs it shares are made once,
# except where a test names its own group (each sequencer case of the co-simulation)
test: $(PYTHON) $(TABLES) $(PELGROM) $(SIZING)
	$(PYTHON) -m pytest -v -n $(JOBS) --dist loadgroup tests

signoff: gds
	signoff run $(CONFIG)
