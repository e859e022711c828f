# konslopeadc: build, tests and sign-off

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
RTL := rtl/konslope_accum.sv rtl/konslope_logic.sv
CONFIGS := signoff/core.toml signoff/konslopeadc.toml
VERILATOR_FLAGS := --cc --exe --build -j 2 -O2 -Wall --Wno-fatal

.PHONY: all cosim model model-records flow flow-plot test test-logic test-scripts signoff demo clean crossings crossings-whole dc-mismatch

all: cosim model flow layout extracted

# LOGIC FOR NGSPICE
cosim: build/cosim/konslope_cosim.so

build/cosim/konslope_cosim.so: rtl/konslope_cosim.v $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/konslope_cosim.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f $@ || (tail -20 build/cosim/vlnggen.log; exit 1)

# REAL-NUMBER MODEL
# Built once; each run reads its corner's block parameters at time zero.
MODEL_SOURCES := model/parameters.svh model/normal.svh model/table.svh model/ref_mirror.sv \
  model/vi_conv.sv model/cur_switch.sv model/int_caps.sv model/comparator.sv model/pulse_ctl.sv \
  model/konslope_model.sv

MODEL_FLAGS := --binary --timing -j 2 -O2 -Wall -Wno-fatal -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-UNUSEDSIGNAL -Imodel

model: build/model/model_bench build/model/logic_bench

build/model/%: model/%.sv $(MODEL_SOURCES) $(RTL)
	rm -rf build/model/$*.d && mkdir -p build/model
	verilator $(MODEL_FLAGS) --top-module $* --Mdir build/model/$*.d -o ../$* \
	  $(filter %.sv,$^) > build/model/$*.log 2>&1 || (tail -30 build/model/$*.log; exit 1)

# LOGIC THROUGH THE OPENROAD FLOW
# The routed netlist with its slow, fast and typical SDF, which the gate-level
# test, the reset test and the power bench read.
FLOW_FILES := flow/run.sh flow/config.mk flow/konslope_logic.sdc flow/clock_gates.tcl \
  flow/tracks.tcl flow/fastroute.tcl flow/sdf.tcl flow/figures.py

flow: build/flow/konslope_logic.v

build/flow/konslope_logic.v: $(FLOW_FILES) $(RTL)
	flow/run.sh

flow-plot: build/flow/konslope_logic.v
	$(PYTHON_EXE) layout/plot_gds.py build/flow/results/ihp-sg13g2/konslope_logic/base/6_final.gds doc/logic_layout.png \
	  $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp 800 800 flow/run.sh

# CORE LAYOUT
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: build/layout/adc_core.gds

build/layout/adc_core.gds: layout/core.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/core.py $@

# The drawn core as the decks simulate it: Magic's extraction through
# signoff, with the parallel fingers of each transistor merged into one device
# (signoff checks that it matches the schematic and keeps Magic's capacitance).
.PHONY: extracted
extracted: build/extracted/adc_core_merged.spice

CORE_SCHEMATICS := ip/adc_core.spice ip/cur_switch.spice ip/int_caps.spice ip/comparator.spice ip/pulse_ctl.spice

build/extracted/adc_core_merged.spice: build/layout/adc_core.gds tools/merge_fingers.py tools/core_extract.toml $(CORE_SCHEMATICS)
	signoff extract tools/core_extract.toml adc_core
	python3 tools/merge_fingers.py build/extracted/adc_core.spice $@

layout-plot: build/layout/adc_core.gds
	$(PYTHON_EXE) layout/plot_gds.py build/layout/adc_core.gds doc/core.png \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp 1000 680 layout/core.py

# UNIT TESTS
# The last sequence run takes the comparator delay and pulse of the slowest
# crossed corner, rounded up: ss, -40 C, 1.08 V with wcs passives gives 10.7 ns
# of delay on the schematic and a 14.4 ns pulse from the drawn core.
test-logic: build/tests/decode build/tests/sequence
	build/tests/decode
	build/tests/sequence 15 10
	build/tests/sequence 5 8
	build/tests/sequence 11 15

build/tests/decode: rtl/konslope_accum.sv tests/logic/decode_tb.cpp
	rm -rf build/tests/decode.d && mkdir -p build/tests
	verilator $(VERILATOR_FLAGS) --Mdir build/tests/decode.d -o ../decode rtl/konslope_accum.sv tests/logic/decode_tb.cpp > build/tests/decode.log 2>&1 || (cat build/tests/decode.log; exit 1)

build/tests/sequence: $(RTL) tests/logic/sequence_tb.cpp
	rm -rf build/tests/sequence.d && mkdir -p build/tests
	verilator $(VERILATOR_FLAGS) --top-module konslope_logic --Mdir build/tests/sequence.d -o ../sequence $(RTL) tests/logic/sequence_tb.cpp > build/tests/sequence.log 2>&1 || (cat build/tests/sequence.log; exit 1)

test-scripts:
	python3 tests/test_codes.py
	python3 tests/test_logic_power.py
	python3 tests/test_merge_fingers.py
	python3 tests/test_gate_level.py
	python3 tests/test_flow_figures.py
	python3 tests/test_noise_weights.py
	python3 tests/test_model_analysis.py
	python3 tests/test_results.py
	python3 tests/test_model_parameters.py
	python3 tools/results.py tables --check README.md doc/datasheet.md

# SIGN-OFF
signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# With four cores or more the core's run goes beside the whole circuit's, on
# an eighth of the cores (one at least), and the whole circuit's takes every
# core: signoff starts convert, the longest run, only after its first wave, so
# one more worker there shortens the whole run more than one core more for
# each run. With fewer cores they run one after the other.
test: all test-logic test-scripts
	cat signoff/pending
	@cores=$$(nproc); \
	if [ $$cores -ge 4 ]; then \
	  share=$$(( cores / 8 > 1 ? cores / 8 : 1 )); \
	  signoff run signoff/core.toml -j $$share > build/signoff-core.log 2>&1 & core=$$!; \
	  signoff run signoff/konslopeadc.toml -j $$cores > build/signoff-whole.log 2>&1; whole=$$?; \
	  wait $$core; corerc=$$?; cat build/signoff-core.log build/signoff-whole.log; \
	  [ $$whole -eq 0 ] && [ $$corerc -eq 0 ]; \
	else \
	  signoff run signoff/core.toml && signoff run signoff/konslopeadc.toml; \
	fi

# RESULTS AND DATASHEET
# RUN names the sign-off run left in build/signoff/, for example
# make results RUN="clean-clone CI of commit abc1234"
.PHONY: record tables tables-check plots results
MODEL_RUN := build/signoff/konslopeadc/spec/model/tt

record:
	@test -n "$(RUN)" || { echo 'make record RUN="name of the run"'; exit 1; }
	python3 tools/results.py record --run "$(RUN)" $(CONFIGS)

tables:
	python3 tools/results.py tables README.md doc/datasheet.md

tables-check:
	python3 tools/results.py tables --check README.md doc/datasheet.md

plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	python3 tools/plots.py timing README.md doc/timing.png
	python3 tools/plots.py power doc/results/record.json doc/power.png
	python3 tools/plots.py dnl $(MODEL_RUN)/dnl.csv doc/results/record.json doc/dnl.png
	python3 tools/plots.py spectrum $(MODEL_RUN)/spectrum.csv doc/results/record.json doc/spectrum.png

results: record tables plots

# RECORDS OUTSIDE CI
# Crossed corners of each block's shortest deck, and the whole circuit's DC
# levels with four mismatch samples; results are recorded in doc/records.md.
CROSSINGS := ss_cold_low_bcs,ss_cold_low_wcs,ff_hot_low_bcs,ff_hot_low_wcs,ss_hot_high_bcs,ss_hot_high_wcs,ff_cold_high_bcs,ff_cold_high_wcs

crossings: all
	signoff sim tools/crossings.toml vi_loop ref_mirror mirror_loop cur_switch core_match comparator pdown cmp_pulse --corner $(CROSSINGS) --out build/crossings

# The whole circuit at the crossings: DC levels at all eight, wake-up at the
# two where the mirror wakes slowest (about 20 and 40 CPU minutes a run).
crossings-whole: all
	signoff sim tools/crossings.toml dc_levels --corner $(CROSSINGS) -j 4 --out build/crossings_dc
	signoff sim tools/crossings.toml wakeup --corner ss_cold_low_wcs,ff_hot_low_bcs -j 2 --out build/crossings_wake

# The model at slow_cold against the transistors' DC levels, and the model's
# long records (2^16-point ramp, sines) at fast_hot, into doc/model_records.md.
# signoff sim exits non-zero while a row is missed, so the scripts after it
# check that their inputs are there.
model-records: all
	rm -rf build/model_records
	signoff sim signoff/konslopeadc.toml model --corner slow_cold,fast_hot --samples 0 --out build/model_records > build/model_records.log 2>&1 || true
	signoff sim signoff/konslopeadc.toml dc_levels --corner slow_cold --out build/model_records/transistors >> build/model_records.log 2>&1 || true
	python3 model/compare.py build/model_records/spec/model/slow_cold/levels.txt \
	  build/model_records/transistors/spec/dc_levels/slow_cold/post.log slow_cold > build/model_records/record.md
	python3 model/records.py build/model_records/spec/model/fast_hot/parameters.txt \
	  build/model_records/long fast_hot >> build/model_records/record.md
	cp build/model_records/record.md doc/model_records.md

dc-mismatch: all
	signoff sim tools/dc_mismatch.toml dc_levels --corner tt --samples 4 -j 4 --out build/dc_mismatch

# The model at typical, its parameters simulated from the blocks at tt; the
# same levels on transistors are `signoff sim signoff/konslopeadc.toml convert`.
# signoff sim exits non-zero while a row of the bench is missed (SNDR), so
# the table itself is the demo's check.
demo: all
	rm -rf build/demo
	@signoff sim signoff/konslopeadc.toml model --corner tt --samples 0 --out build/demo > build/demo.log 2>&1 || true
	@test -s build/demo/spec/model/tt/levels_table.txt || (tail -20 build/demo.log; exit 1)
	@echo "Real-number model at tt, block parameters from the transistor decks (build/demo.log):"
	@cat build/demo/spec/model/tt/levels_table.txt

clean:
	rm -rf build
