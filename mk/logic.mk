# CALIBRATION LOGIC

LOGIC_RTL := rtl/odila_ctrl.sv rtl/odila_clock_gate.sv
KIT_HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_HD_MODEL = $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
KIT_HD_LIBERTY = $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_HD_SPICE = $(KIT_HD)/spice/sky130_fd_sc_hd.spice

# Cells that the stock flow does not use either
KIT_HD_DONT_USE := -dont_use *lpflow* -dont_use *probe*

.PHONY: logic logic-bench

logic: build/logic/odila_ctrl.vvp build/logic/odila_ctrl_gates.spice

# d_cosim image, with the single-vector wrapper as top. The clock gate runs on the
# kit's functional model, whose flops need UNIT_DELAY defined.
build/logic/odila_ctrl.vvp: $(LOGIC_RTL) rtl/odila_ctrl_cosim.sv
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s odila_ctrl_cosim -o $@ $^ $(KIT_HD_MODEL)

# Gate-level netlist for ngspice: kit cells on the typical Liberty, no clock tree
build/logic/odila_ctrl_gates.json: $(LOGIC_RTL)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	yosys -q -l build/logic/odila_ctrl_gates.log -p "read_liberty -lib $(KIT_HD_LIBERTY); \
		read_slang $(LOGIC_RTL) --top odila_ctrl; synth -top odila_ctrl -flatten; \
		dfflibmap $(KIT_HD_DONT_USE) -liberty $(KIT_HD_LIBERTY); \
		abc $(KIT_HD_DONT_USE) -liberty $(KIT_HD_LIBERTY); opt_clean; setundef -zero; \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean -purge; stat -liberty $(KIT_HD_LIBERTY); write_json $@"

build/logic/odila_ctrl_gates.spice: build/logic/odila_ctrl_gates.json scripts/logic_netlist.py
	python3 scripts/logic_netlist.py --top odila_ctrl $< $(KIT_HD_SPICE) $@

logic-bench:
	python3 benches/logic/run.py
