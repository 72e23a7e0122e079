# vitra-duty build and test

PYTHON_EXE ?= /opt/eda/bin/python3

COSIM := build/cosim/vitra_ctrl.so
RTL := rtl/vitra_cosim.sv rtl/vitra_ctrl.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout test unit signoff logic flow records model-records plots crossings clean

all: cosim layout

cosim: $(COSIM)

# ngspice's vlnggen compiles the RTL and the d_cosim shim. It names its library after a .v
# source and gives .sv sources an empty name, so we link the library again under our own.
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module vitra_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/_obj_dir/Vlng__ALL.a || { cat build/cosim/vlnggen.log; exit 1; }
	cd build/cosim/_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a -pthread -lpthread -o ../vitra_ctrl.so
	rm -f build/cosim/.so

# every drawn block, each from its own script
BLOCKS := camp integ idac cmp bias_beta

layout:
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/$$block.py build/layout/$$block.gds || exit 1; done

test: unit signoff

# self-checking bench and reset test of the control logic in Icarus
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/vitra_ctrl_tb benches/vitra_ctrl_tb.sv rtl/vitra_ctrl.sv
	vvp -n build/logic/vitra_ctrl_tb

# stock OpenROAD flow of the logic into build/flow
flow:
	bash flow/run.sh

unit:
	python3 -m pytest -q tests

# The configurations run side by side, each into its own log. GNU time takes the CPU time of all
# of them, and scripts/cpu_time.py adds up the simulations' own run times. The logs are printed
# in a fixed order with vitra last, so the last line is the converter's verdict.
CONFIG_NAMES := $(filter-out vitra,$(notdir $(basename $(CONFIGS)))) vitra

signoff: $(COSIM) layout
	mkdir -p build/signoff-logs
	/usr/bin/time -f "%U %S %e" -o build/signoff-logs/time.txt \
	$(MAKE) --no-print-directory -k -j $(words $(CONFIG_NAMES)) $(addprefix signoff-,$(CONFIG_NAMES)); \
	status=$$?; python3 scripts/cpu_time.py --time build/signoff-logs/time.txt $(addprefix build/signoff/,$(CONFIG_NAMES)) || status=1; \
	for name in $(CONFIG_NAMES); do cat build/signoff-logs/$$name.log; done; exit $$status

signoff-%:
	signoff run signoff/$*.toml > build/signoff-logs/$*.log 2>&1

# Runs too long for CI, each a target of its own so that make -j runs them side by side.
# Every one writes its record under doc/records, failures too.
RECORDS := convert_code31 convert_code1 overrange deadband samesign points clockstop idac_charge supply
LISTED := overrange deadband samesign points clockstop

records: $(addprefix record-,$(RECORDS))

record-convert_code31: ARGS := convert --at code=31
record-convert_code1: ARGS := convert --at code=1 --at dcfs=20
record-%: ARGS ?= $*

record-%: $(COSIM) layout
	mkdir -p doc/records
	-signoff sim signoff/vitra.toml $(ARGS) --corner tt -j 1 --out build/records/$* > doc/records/$*_tt.txt 2>&1
	for log in build/records/$*/spec/*/tt/post.log; do if [ -f $$log ]; then cat $$log; fi; done >> doc/records/$*_tt.txt
	$(if $(filter $*,$(LISTED)),-python3 scripts/figures.py listing build/records/$*/spec/$*/tt/pwm.txt >> doc/records/$*_tt.txt 2>&1)

# The model's long records at every corner, each corner's listing in full
MODEL_RECORDS := model_transfer model_codes

model-records: $(addprefix model-record-,$(MODEL_RECORDS))

model-record-%: layout
	mkdir -p doc/records
	-signoff sim signoff/vitra.toml $* --corner tt,ss_cold,ff_hot -j 3 --out build/records/$* > doc/records/$*.txt 2>&1
	for corner in tt ss_cold ff_hot; do echo "# $$corner"; cat build/records/$*/spec/$*/$$corner/command.log 2>/dev/null || echo "no listing"; done >> doc/records/$*.txt

# datasheet plots from doc/records and the last signoff run of signoff/vitra.toml
plots:
	python3 scripts/plots.py
	$(PYTHON_EXE) layout/png.py doc/layout.png $(addprefix build/layout/,$(addsuffix .gds,$(BLOCKS)))

# Each block's shortest benches and the convert bench where the specification's ranges cross
CROSSING_BENCHES := startup cmfb input_loop chop_current idac_ratio cmp_delay convert
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_cold_low_rc,ff_hot_high_rc

crossings: $(addprefix crossing-,$(CROSSING_BENCHES))

crossing-%: $(COSIM) layout
	mkdir -p doc/records
	-signoff sim benches/crossings.toml $* --corner $(CROSSING_CORNERS) -j 2 --out build/crossings/$* > doc/records/crossings_$*.txt 2>&1

clean:
	rm -rf build
