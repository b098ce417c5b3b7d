PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
GDS     ?= build/rrbuf.gds
TOP     ?= rrbuf
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BENCH   ?= adc

.PHONY: all adc adc-mismatch adc-centres seq sim model plots sine trim-full trim-full-all crossings flow layout layout-png rulecheck test unit signoff lock clean

all: test

# main job: the converter at tt, each input with its code and code error
adc: layout
	signoff sim signoff/sar10.toml adc --corner tt

# 0.1, 1.25 and 2.4 V at slow on three fixed-seed mismatch samples
# signoff runs the samples beside the nominal run, each as two ngspice runs: eight simulations at once.
adc-mismatch: layout
	signoff sim signoff/sar10.toml adc --corner slow --samples 3

# bin centres of codes 41, 512 and 983 after one calibration, each code beside the model's; not run by CI
# The run prints none of the adc rows' figures, so signoff lists them as not measured and the target ends in error.
adc-centres: layout
	ADC_CENTRES=1 signoff sim signoff/sar10.toml adc --corner $(CORNER) --samples 0 --out build/adc_centres_$(CORNER)

# the sequencer's self-checking testbench and reset test, in Icarus
seq: layout
	signoff sim signoff/sar10.toml seq_tb --corner tt

# one bench at one corner: make sim BENCH=buf_ac CORNER=slow
sim: layout
	signoff sim signoff/sar10.toml $(BENCH) --corner $(CORNER)

# The trim bench with every code searched in conversion, and the trimdac's settling deck, at one corner
# (make trim-full CORNER=slow) or at all three
trim-full: layout
	TRIM_FULL=1 signoff sim signoff/sar10.toml trim --corner $(CORNER) --samples 0

trim-full-all:
	@set -e; for c in tt slow fast; do $(MAKE) --no-print-directory trim-full CORNER=$$c; done

# The error model at one corner, its INL, DNL and spectrum plots, and the buffer's UGF and phase margin over CM
# from the last buf_ac runs of signoff/rrbuf.toml in `make signoff`, for the datasheet
model: layout
	signoff sim signoff/sar10.toml model --corner $(CORNER) --samples 0 --out build/model_$(CORNER)

plots: model
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m model.plots build/model_$(CORNER)/spec/model/$(CORNER)/params.json \
		--title "model, $(CORNER), from block simulations with the extracted buffer core"
	$(PYTHON) -m bench.bufplot $(sort $(dir $(wildcard build/signoff/rrbuf/spec/buf_ac/*/run.log))) \
		--title "buf_ac by double injection through inmux, extracted core, corners and their supply and temperature crossings"

# a -1 dBFS sine near Nyquist on transistors at its peaks and steepest points, against the model
sine: layout
	signoff sim tb/sine.toml adc_sine --corner $(CORNER) --out build/sine_$(CORNER)

# the blocks' shortest benches at six crossings of process, supply, temperature and passives; not run by CI
crossings: layout
	signoff run tb/crossings.toml --out build/crossings

# the sequencer through the stock OpenROAD flow, routed and timed alone at slow and at fast
flow:
	flow/run.sh build/flow

# the drawn buffer core, and its picture for the docs
layout:
	$(KLAYOUT) -r layout/rrbuf.py

layout-png: layout
	$(KLAYOUT) -rd gds=build/rrbuf.gds -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		-rd png=doc/img/rrbuf.png -r layout/png.py

# the project's own LU.b and wide-line space figures on a drawn core
rulecheck: layout
	$(PYTHON) -m layout.rulecheck $(GDS) --top $(TOP)

# measurement tests, then every configuration through the sign-off
test: unit rulecheck signoff

# pytest is installed on a machine that lacks it
unit:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, the last one in the foreground; the others' logs follow it.
signoff: layout
	@set -e; mkdir -p build/logs; last=$(lastword $(CONFIGS)); \
	for c in $(filter-out $(lastword $(CONFIGS)),$(CONFIGS)); do \
		name=$$(basename $$c .toml); \
		( if signoff run $$c > build/logs/$$name.log 2>&1; then echo 0; else echo 1; fi > build/logs/$$name.status ) & \
	done; \
	echo "== signoff run $$last"; status=0; signoff run $$last || status=$$?; wait; \
	for c in $(filter-out $(lastword $(CONFIGS)),$(CONFIGS)); do \
		name=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

lock:
	signoff lock

clean:
	rm -rf build
