# kerbp build, tests and records

PYTHON ?= $(shell [ -x .venv/bin/python ] && echo .venv/bin/python || echo python3)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build encoder test tables tone signoff clean

all: build

build: encoder

encoder: build/spice/kerbp_encoder.sp

build/spice/kerbp_encoder.sp: rtl/kerbp_encoder.sv rtl/synth.ys rtl/to_spice.py
	mkdir -p build/spice
	TMPDIR=/tmp yosys -q -s rtl/synth.ys
	$(PYTHON) rtl/to_spice.py build/kerbp_encoder.v $@

test:
	$(PYTHON) -m pytest -q tests

# sizing tables, recorded in tables/ (not a CI step)
tables:
	$(PYTHON) tables/gmid.py
	$(PYTHON) tables/tg.py
	$(PYTHON) tables/delay.py

# the modulator's tone record at tt, printing its figures
tone: build
	signoff sim signoff/kerbp.toml modulator --corner tt

signoff: build
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
