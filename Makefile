PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# A macro run holds about 4 GB, so five at a time fit a 24 GB machine.
JOBS ?= 5

.PHONY: all rtl array check-generated tt test clean

all: rtl array

# CALIBRATION LOGIC FOR D_COSIM
rtl: build/rtl/ridge_cal_cosim

build/rtl/ridge_cal_cosim: rtl/ridge_cal.sv rtl/ridge_cal_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# GENERATED NETLISTS
array: cells/rf_array.spice cells/ridge_sense.spice benches/macro.sp

cells/%.spice: cells/%.py
	$(PYTHON) $< > $@

benches/macro.sp: benches/macro.py
	$(PYTHON) $< > $@

# The committed netlists and decks must equal what their scripts type out now.
check-generated:
	mkdir -p build/generated
	for script in cells/rf_array.py cells/ridge_sense.py benches/macro.py; do \
	  $(PYTHON) $$script > build/generated/out.spice || exit 1; \
	  cmp -s build/generated/out.spice $${script%.py}.$$(case $$script in benches/*) echo sp;; *) echo spice;; esac) \
	    || { echo "$$script: committed output is stale"; exit 1; }; \
	done

# RUNS
tt: all
	signoff sim signoff/ridge_sense.toml macro --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

clean:
	rm -rf build
