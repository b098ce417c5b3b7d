PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= adc

.PHONY: all adc adc-recal adc-mismatch sim trim-full trim-full-all crossings test unit signoff lock clean

all: test

# main job: the converter at tt, each input with its code and code error
adc:
	signoff sim signoff/sar10.toml adc --corner tt

adc-recal:
	signoff sim signoff/sar10.toml adc_recal --corner tt

# 0.1, 1.25 and 2.4 V at slow on three fixed-seed mismatch samples
# signoff runs the samples beside the nominal run, each as two ngspice runs: eight simulations at once.
adc-mismatch:
	signoff sim signoff/sar10.toml adc --corner slow --samples 3

# one bench at one corner: make sim BENCH=buf_ac CORNER=slow
sim:
	signoff sim signoff/sar10.toml $(BENCH) --corner $(CORNER)

# The trim bench with every code searched in conversion, and the trimdac's settling deck, at one corner
# (make trim-full CORNER=slow) or at all three
trim-full:
	TRIM_FULL=1 signoff sim signoff/sar10.toml trim --corner $(CORNER) --samples 0

trim-full-all:
	@set -e; for c in tt slow fast; do $(MAKE) --no-print-directory trim-full CORNER=$$c; done

# the blocks' shortest benches at six crossings of process, supply, temperature and passives; not run by CI
crossings:
	signoff run tb/crossings.toml --out build/crossings

# measurement tests, then every configuration through the sign-off
test: unit signoff

# pytest is installed on a machine that lacks it
unit:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

lock:
	signoff lock

clean:
	rm -rf build
