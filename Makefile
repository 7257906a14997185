# ============================================================================
# Makefile        Atrex build and test targets
# ============================================================================

PDK_ROOT ?= /opt/pdk
CELLS_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(CELLS_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(CELLS_HD)/spice/sky130_fd_sc_hd.spice
PYTHON   ?= /usr/bin/python3

# cores for the records outside CI; signoff's own default when empty
JOBS     ?=
SIM_JOBS := $(if $(JOBS),-j $(JOBS))

export LIBERTY
export TMPDIR := /tmp

.PHONY: all flow encoder layout test unit signoff ramp rate crossings threshold-200 threshold-compare plots bench-times \
        model-corners model-cases model-linearity model-spectrum model-plots clean

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)

all: flow encoder layout

# ----------------------------------------------------------------------------
# Encoder flow and netlist
# ----------------------------------------------------------------------------

FLOW_RESULTS := build/flow/results/sky130hd/atrex_encoder/base

flow: $(FLOW_RESULTS)/6_final.v

# The stock flow tracks its own stages only, so any change starts it afresh
$(FLOW_RESULTS)/6_final.v: rtl/atrex_encoder.sv $(wildcard flow/*)
	rm -rf build/flow
	mkdir -p build/logs
	flow/run.sh > build/logs/flow.log 2>&1 || { tail -30 build/logs/flow.log; rm -f $@; exit 1; }

encoder: build/atrex_encoder.spice

build/atrex_encoder.json: $(FLOW_RESULTS)/6_final.v
	yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $<; hierarchy -check -top atrex_encoder; write_json $@"

build/atrex_encoder.spice: build/atrex_encoder.json scripts/encoder_spice.py
	$(PYTHON) scripts/encoder_spice.py $< $(KIT_SPICE) $@

# ----------------------------------------------------------------------------
# Comparator array layout
# ----------------------------------------------------------------------------

# The PNG in doc/ is written from the GDS by scripts/plot_layout.py
layout: build/layout/atrex_array.gds doc/atrex_array.png

build/layout/atrex_array.gds: layout/atrex_array.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/atrex_array.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@if grep -q "^layout error" build/layout/magic.log || [ ! -s $@ ]; then \
	  echo "layout: Magic failed, see build/layout/magic.log"; tail -20 build/layout/magic.log; rm -f $@; exit 1; fi

doc/atrex_array.png: build/layout/atrex_array.gds scripts/plot_layout.py
	$(PYTHON_KLAYOUT) scripts/plot_layout.py $< $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so that the drawn array's checks
# fill the cores that the converter's last runs leave idle. Each keeps its
# own log, printed whole once both have ended.
signoff: all
	@mkdir -p build/logs; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$config"; \
	done; \
	failed=0; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; config=$${entry#*:}; \
	  wait $$pid || failed=1; \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff_$$(basename $$config .toml).log; \
	done; \
	exit $$failed

test: all unit signoff

# Main job: a slow ramp converted at the typical corner, codes listed
RAMP_OUT := build/signoff/ramp_main

ramp: all
	signoff sim signoff/atrex.toml ramp_slow --corner tt --out $(RAMP_OUT)
	SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_VRL=0.5 SIGNOFF_VRH=1.3 \
	  $(PYTHON) scripts/ramp_codes.py list $(RAMP_OUT)/spec/ramp_slow/tt/ramp.dat

# Datasheet plots from the last sign-off run of the converter
RUN ?= build/signoff/atrex

plots:
	$(PYTHON) scripts/plot_datasheet.py $(RUN) doc

# Time of each bench run in the last sign-off run, for the datasheet
bench-times:
	$(PYTHON) scripts/bench_times.py $(RUN)/spec

# Shortest benches at the corner crossings outside CI, recorded in doc/
CROSSINGS := fs_cold,ss_hot,ff_hot_low,ff_cold,tt_res_low,tt_res_high

crossings: all
	signoff sim sweeps/crossings.toml startup noise headroom clkgen ramp threshold decision --corner $(CROSSINGS) $(SIM_JOBS) \
	  --samples 0 --out build/signoff/crossings | tee build/crossings.log

# Threshold records outside CI, recorded in doc/thresholds.md
WORST_CORNER ?= sf_cold
LOCK_CORNERS := tt,ss_cold,sf_cold,ff_hot,fs_hot

# Highest clock rate of a clean 64-conversion ramp outside CI, for the
# datasheet. The ramp rows miss at the faster rates, which does not stop the
# target, but a run that gives no figures does.
RATES        ?= 50 100 150 200 250
RATE_CORNERS ?= $(LOCK_CORNERS)
RATE_OUT     := build/signoff/rate

rate: all
	periods=$$(echo $(RATES) | awk '{for (i = 1; i <= NF; i++) printf "%s%.6gn", (i > 1 ? "," : ""), 1000 / $$i}'); \
	signoff sim signoff/atrex.toml ramp --corner $(RATE_CORNERS) --at tclk=$$periods $(or $(SIM_JOBS),-j 2) \
	  --out $(RATE_OUT) > build/rate.log 2>&1 || true
	$(PYTHON) scripts/rate_table.py $(RATE_OUT)/spec/ramp $(RATE_CORNERS) $$(echo $(RATES) | tr ' ' ',') \
	  > build/rate_table.md
	cat build/rate_table.md

threshold-200: all
	signoff sim signoff/atrex.toml threshold --corner $(WORST_CORNER) --samples 200 $(SIM_JOBS) \
	  --out build/signoff/threshold_200_$(WORST_CORNER) | tee build/threshold_200_$(WORST_CORNER).log
	$(PYTHON) scripts/threshold_stats.py build/signoff/threshold_200_$(WORST_CORNER)/spec/threshold

threshold-compare: all
	signoff sim signoff/atrex.toml threshold --corner $(LOCK_CORNERS) --schematic $(SIM_JOBS) \
	  --out build/signoff/threshold_schematic | tee build/threshold_schematic.log
	signoff sim signoff/atrex.toml threshold --corner $(LOCK_CORNERS) $(SIM_JOBS) \
	  --out build/signoff/threshold_extracted | tee build/threshold_extracted.log
	$(PYTHON) scripts/threshold_stats.py build/signoff/threshold_schematic/spec/threshold \
	  build/signoff/threshold_extracted/spec/threshold

# Recorded attempts outside CI. Each patch in sweeps/attempts/ is applied to
# a copy of the committed tree, whose benches then run at the lock's five
# corners with no mismatch. They run on the schematic, and
# the headroom bench, which probes the extraction's flat names (xslice1_csp),
# is given the schematic's names (xslice1.csp) in the copy. With ATTEMPT_VIEW
# empty they run on this tree's drawn array instead, for a patch that leaves
# the array alone. A missed row is the expected outcome of an attempt and does
# not stop the target, but a run that gives no value does.
ATTEMPT_BENCHES ?= noise headroom startup
ATTEMPT_VIEW    ?= --schematic

attempt-%:
	rm -rf build/attempts/$*
	mkdir -p build/attempts/$*
	git archive HEAD | tar -x -C build/attempts/$*
	patch -d build/attempts/$* -p1 < sweeps/attempts/$*.patch
	$(if $(ATTEMPT_VIEW),sed -i '/^e/ s/xslice\([0-9]\)_\(cs[pn]\|din\)/xslice\1.\2/' build/attempts/$*/benches/headroom.sp)
	$(if $(ATTEMPT_VIEW),! grep -n '^e.*xslice[0-9]_' build/attempts/$*/benches/headroom.sp)
	$(if $(ATTEMPT_VIEW),,mkdir -p build/attempts/$*/build/layout && cp build/layout/atrex_array.gds build/attempts/$*/build/layout/)
	-cd build/attempts/$* && signoff sim signoff/atrex.toml $(ATTEMPT_BENCHES) --corner $(LOCK_CORNERS) \
	  $(ATTEMPT_VIEW) --samples 0 --out build/signoff/attempt > ../$*.log 2>&1
	cat build/attempts/$*.log
	@if grep -Eq '^[a-z_]+ [a-z_]+: (ngspice|error)|not measured' build/attempts/$*.log; then \
	  echo "attempt-$*: a simulation failed, see build/attempts/$*.log"; exit 1; fi

# ----------------------------------------------------------------------------
# Model records outside CI, recorded in doc/model_records.md
# ----------------------------------------------------------------------------

# The cases are the ideal thresholds, each corner's taps and offsets from the
# model bench, and every sample of make threshold-200, each sample's threshold
# errors loaded as slice offsets on ideal taps. MODEL_CASES=FILE runs another
# threshold file instead.
MODEL_OUT      := build/model_records
MODEL_RUNS     := build/signoff/model_corners/spec/model
THRESHOLD_RUNS := build/signoff/threshold_200_$(WORST_CORNER)/spec/threshold
MODEL_CASES    ?= $(MODEL_OUT)/cases.txt

model-corners: all
	signoff sim signoff/atrex.toml model --corner $(LOCK_CORNERS) $(SIM_JOBS) \
	  --out build/signoff/model_corners | tee build/model_corners.log

model-cases:
	mkdir -p $(MODEL_OUT)
	$(PYTHON) scripts/model_records.py cases $(MODEL_OUT)/cases.txt \
	  --model $(MODEL_RUNS) --threshold $(THRESHOLD_RUNS)

model-linearity: model-cases
	$(PYTHON) scripts/model_records.py linearity $(MODEL_CASES) $(MODEL_OUT)/linearity

model-spectrum: model-cases
	$(PYTHON) scripts/model_records.py spectrum $(MODEL_CASES) $(MODEL_OUT)/spectrum

# Datasheet plots from the last make model-linearity and make model-spectrum
model-plots:
	$(PYTHON) scripts/plot_model_records.py $(MODEL_OUT) doc

clean:
	rm -rf build
