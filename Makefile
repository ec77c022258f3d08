PYTHON ?= python3
# The layout scripts need the klayout module.
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The five macro runs hold about 4 GB each, and the core runs of the model and core_trim benches about
# 3.4 GB each, which wait until the machine has that much free (ridge_sense/core_deck.py), so eight
# jobs fit 24 GB.
JOBS ?= 8

.PHONY: all rtl array layout extracted check-generated cal cal-flow tt test plots clean

all: rtl array layout extracted

# CALIBRATION LOGIC FOR D_COSIM
# Verilator, not Icarus: the Icarus shim of d_cosim deadlocks now and then, with both of its
# threads waiting on each other.
rtl: build/rtl/ridge_cal_vl.so

build/rtl/ridge_cal_vl.so: rtl/ridge_cal_vl.v rtl/ridge_cal.sv
	rm -rf $(@D)/ridge_cal_vl_obj_dir $@
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath rtl/ridge_cal_vl.v) $(abspath rtl/ridge_cal.sv)
	test -s $@

# CALIBRATION LOGIC ON ITS OWN
cal:
	$(PYTHON) benches/cal_rtl.py

cal-flow:
	$(PYTHON) flow/cal_flow.py

# GENERATED NETLISTS
array: cells/rf_array.spice cells/ridge_sense.spice benches/macro.sp benches/write_race.sp

cells/%.spice: cells/%.py
	$(PYTHON) $< > $@

benches/%.sp: benches/%.py
	$(PYTHON) $< > $@

# The committed netlists and decks must equal what their scripts type out now.
check-generated:
	mkdir -p build/generated
	for script in cells/rf_array.py cells/ridge_sense.py benches/macro.py benches/write_race.py; do \
	  $(PYTHON) $$script > build/generated/out.spice || exit 1; \
	  cmp -s build/generated/out.spice $${script%.py}.$$(case $$script in benches/*) echo sp;; *) echo spice;; esac) \
	    || { echo "$$script: committed output is stale"; exit 1; }; \
	done

# DRAWN BLOCKS
layout: build/layout/sense_slice.gds

build/layout/sense_slice.gds: layout/sense_slice.py layout/trim_field.py layout/latch_band.py layout/shapes.py
	$(LAYOUT_PYTHON) layout/sense_slice.py

# The drawn slice with its parallel fingers merged, the view that signoff/ridge_sense.toml simulates.
extracted: build/extracted/sense_slice_merged.spice

build/extracted/sense_slice_merged.spice: build/layout/sense_slice.gds cells/sense_slice.spice layout/merge_fingers.py
	signoff extract signoff/sense_slice.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/sense_slice.spice $@

# RUNS
tt: all
	signoff sim signoff/ridge_sense.toml macro --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# DATASHEET PLOTS
# They are drawn from the last whole run of signoff/ridge_sense.toml and the drawn slice.
plots: layout
	$(PYTHON) doc/plots.py build/signoff/ridge_sense
	$(LAYOUT_PYTHON) layout/sense_slice_png.py

clean:
	rm -rf build
