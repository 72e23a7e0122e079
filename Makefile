# vitra-duty build and test

COSIM := build/cosim/vitra_ctrl.so
RTL := rtl/vitra_cosim.sv rtl/vitra_ctrl.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim test unit signoff logic records clean

all: cosim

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

test: unit signoff

# self-checking bench and reset test of the control logic in Icarus
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/vitra_ctrl_tb benches/vitra_ctrl_tb.sv rtl/vitra_ctrl.sv
	vvp -n build/logic/vitra_ctrl_tb

unit:
	python3 -m pytest -q tests

signoff: $(COSIM)
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Runs too long for CI; each writes its record under doc/records, failures too.
records: $(COSIM)
	mkdir -p doc/records
	-signoff sim signoff/vitra.toml convert --corner tt --at code=31 > doc/records/convert_code31_tt.txt 2>&1
	-signoff sim signoff/vitra.toml convert --corner tt --at code=1 --at dcfs=20 > doc/records/convert_code1_tt.txt 2>&1
	-signoff sim signoff/vitra.toml overrange --corner tt > doc/records/overrange_tt.txt 2>&1
	-signoff sim signoff/vitra.toml deadband --corner tt > doc/records/deadband_tt.txt 2>&1

clean:
	rm -rf build
