# kerbp build, tests and records

PYTHON ?= $(shell [ -x .venv/bin/python ] && echo .venv/bin/python || echo python3)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build encoder gds test model typical tables tone crossings mismatch signoff clean

all: build

build: encoder gds

encoder: build/spice/kerbp_encoder.sp

build/spice/kerbp_encoder.sp: rtl/kerbp_encoder.sv rtl/synth.ys rtl/to_spice.py
	mkdir -p build/spice
	TMPDIR=/tmp yosys -q -s rtl/synth.ys
	$(PYTHON) rtl/to_spice.py build/kerbp_encoder.v $@

gds: build/gds/kerbp_res1_caps.gds

build/gds/kerbp_res1_caps.gds: layout/kerbp_res1_caps.py
	$(PYTHON) layout/kerbp_res1_caps.py $@

test:
	$(PYTHON) -m pytest -q tests

# the model on its typical parameters (kerbp/typical.json): SNDR against input level
model:
	$(PYTHON) -m kerbp.model

# the typical parameters, written from the model bench's block simulations at tt
typical: build
	rm -rf build/typical
	signoff sim signoff/kerbp.toml model --corner tt --out build/typical
	$(PYTHON) benches/typical.py build/typical/spec/model/tt/command.log

# sizing tables, recorded in tables/ (not a CI step)
tables:
	$(PYTHON) tables/gmid.py
	$(PYTHON) tables/tg.py
	$(PYTHON) tables/delay.py

# each block's shortest bench at the crossings of the corners (not a CI step)
crossings: build
	$(PYTHON) benches/crossings.py

# path A against path B of the first resonator, 100 mismatch samples at each
# corner (not a CI step)
mismatch: build
	$(PYTHON) benches/res1_paths_mc.py --samples 100 --jobs 3 --out build/mismatch

# the modulator's tone record at tt, printing its figures
tone: build
	signoff sim signoff/kerbp.toml modulator --corner tt

signoff: build
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
