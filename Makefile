# jinn-slope
PYTHON ?= python3
CONFIG := signoff/softstart_ramp.toml

.PHONY: all sizes bench test signoff

all: sizes bench

# check the rated sizes of every cell
sizes:
	$(PYTHON) -m jinn_slope.cli check-sizes cells/ss_cmp.spice ss_cmp

# run the comparator bench on the schematic at the typical corner
bench:
	signoff sim $(CONFIG) cmp --corner tt --schematic

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)
