# SAR LOGIC VIEWS

PDK_ROOT ?= /opt/pdk
LOGIC_KIT        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_KIT_SPICE  = $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice
LOGIC_KIT_MODELS = $(LOGIC_KIT)/verilog/primitives.v $(LOGIC_KIT)/verilog/sky130_fd_sc_hd.v
LOGIC_RTL        = rtl/sar_ctrl.sv rtl/power_ctl.sv rtl/ammdiodethermal_logic.sv
LOGIC_CELL_STUBS = rtl/kit_cell_models.sv
LOGIC_TB         = tests/logic_tb.sv
LOGIC_IVERILOG   = iverilog -g2012 -Wall -Wno-timescale

.PHONY: cosim gates logic-test logic-test-gates logic-bench logic-reset-gates

# CO-SIMULATED VIEW
cosim: build/cosim/logic_cosim.so build/cosim/sky130_fd_sc_hd_cells.spice

build/cosim/logic_cosim.v: cells/logic_cosim.spice scripts/logic_cosim_wrapper.py
	mkdir -p build/cosim
	python3 scripts/logic_cosim_wrapper.py $< --top ammdiodethermal_logic \
	  --instance acosim --module logic_cosim -o $@

# vlnggen exits with 0 even when Verilator fails, so the library is checked for.
build/cosim/logic_cosim.so: build/cosim/logic_cosim.v $(LOGIC_RTL) $(LOGIC_CELL_STUBS)
	rm -rf $@ build/cosim/logic_cosim_obj_dir
	cd build/cosim && ngspice vlnggen -- --x-initial 0 -Wno-DECLFILENAME \
	  --top-module logic_cosim $(addprefix ../../,$(LOGIC_CELL_STUBS) $(LOGIC_RTL)) \
	  logic_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

build/cosim/sky130_fd_sc_hd_cells.spice: scripts/netlist_to_spice.py mk/logic.mk
	mkdir -p build/cosim
	python3 scripts/netlist_to_spice.py cells --kit $(LOGIC_KIT_SPICE) -o $@ \
	  sky130_fd_sc_hd__buf_1

# GATE VIEW
gates: build/gates/ammdiodethermal_logic.spice

build/gates/ammdiodethermal_logic.json: $(LOGIC_RTL) scripts/logic_synth.tcl
	mkdir -p build/gates
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -c scripts/logic_synth.tcl \
	  -l build/gates/yosys.log > /dev/null

build/gates/ammdiodethermal_logic.spice: build/gates/ammdiodethermal_logic.json \
    scripts/netlist_to_spice.py cells/logic_cosim.spice
	python3 scripts/netlist_to_spice.py netlist $< --top ammdiodethermal_logic \
	  --kit $(LOGIC_KIT_SPICE) --rail sar_ctrl=vddd_g --rail power_ctl=VDD --ground VSS \
	  --ports-from cells/logic_cosim.spice -o $@

# RTL AND GATE TESTS
build/logic/logic_tb.vvp: $(LOGIC_TB) $(LOGIC_RTL) $(LOGIC_CELL_STUBS)
	mkdir -p build/logic
	$(LOGIC_IVERILOG) -o $@ $^

logic-test: build/logic/logic_tb.vvp
	vvp -n $< | tee build/logic/logic_tb.log
	@grep -Eq '^[1-9][0-9]* passed, 0 failed$$' build/logic/logic_tb.log

# A testbench of tests/ on the synthesised netlist, whose nets keep the RTL's names.
build/logic/%_gates.vvp: tests/%.sv build/gates/ammdiodethermal_logic.json
	mkdir -p build/logic
	$(LOGIC_IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(LOGIC_KIT_MODELS) \
	  build/gates/ammdiodethermal_logic.v $<

logic-test-gates: build/logic/logic_tb_gates.vvp
	vvp -n $< | tee build/logic/logic_tb_gates.log
	@grep -Eq '^[1-9][0-9]* passed, 0 failed$$' build/logic/logic_tb_gates.log

# LOGIC BENCH AND RESET TEST
# The sign-off bench, built and run in build/logic/bench.
logic-bench:
	python3 benches/logic.py

# The same reset test on the synthesised netlist
logic-reset-gates: build/logic/logic_reset_tb_gates.vvp
	vvp -n $< | tee build/logic/logic_reset_tb_gates.log
	@grep -Eq '^reset_unknown = 0$$' build/logic/logic_reset_tb_gates.log
