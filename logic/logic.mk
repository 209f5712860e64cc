# Calibration logic build

# Include this file from the repository root. Every path is relative to it.
LOGIC_DIR   ?= logic
LOGIC_BUILD ?= build/logic

SKY130_HD_VERILOG ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_CELLS        = $(SKY130_HD_VERILOG)/primitives.v $(SKY130_HD_VERILOG)/sky130_fd_sc_hd.v
LOGIC_SOURCES      = $(LOGIC_DIR)/vfc_cal_cosim.sv $(LOGIC_DIR)/vfc_cal.sv
LOGIC_DEFINES      = -DFUNCTIONAL -DUNIT_DELAY=

# The build runs inside $(LOGIC_BUILD), two folders below the root
LOGIC_UP = ../..

LOGIC_VERILATOR_FLAGS = --top-module vfc_cal_cosim $(LOGIC_DEFINES) \
	-Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD

LOGIC_IVERILOG = iverilog -g2012 $(LOGIC_DEFINES)
PYTHON ?= python3

.PHONY: logic logic-cosim logic-test logic-reset logic-bench logic-flow logic-clean

logic: logic-cosim logic-test logic-flow

logic-cosim: $(LOGIC_BUILD)/vfc_cal_cosim.so $(LOGIC_BUILD)/vfc_cal_step_31_0.so $(LOGIC_BUILD)/vfc_cal_step_1_0.so

logic-test: logic-reset logic-bench

# Build a d_cosim library with vlnggen
# Link the wrapper under a .v name, because vlnggen names its library after
# the first argument that ends in .v. It exits with status 0 even when the
# build fails, so check for the library afterwards.
define logic_vlnggen
	@echo "logic: building $(LOGIC_BUILD)/$(1).so"
	@mkdir -p $(LOGIC_BUILD)
	@rm -rf $(LOGIC_BUILD)/$(1).so $(LOGIC_BUILD)/$(1)_obj_dir
	@ln -sf $(LOGIC_UP)/$(LOGIC_DIR)/vfc_cal_cosim.sv $(LOGIC_BUILD)/$(1).v
	cd $(LOGIC_BUILD) && ngspice vlnggen -- $(LOGIC_VERILATOR_FLAGS) $(2) \
		$(1).v $(LOGIC_UP)/$(LOGIC_DIR)/vfc_cal.sv $(LOGIC_CELLS) \
		< /dev/null > $(1).log 2>&1
	@test -f $(LOGIC_BUILD)/$(1).so || { tail -n 30 $(LOGIC_BUILD)/$(1).log; exit 1; }
endef

$(LOGIC_BUILD)/vfc_cal_cosim.so: $(LOGIC_SOURCES)
	$(call logic_vlnggen,vfc_cal_cosim,)

# Build a library that starts its search elsewhere: vfc_cal_step_12_2.so
# starts at code 12 with bit 2 under trial
$(LOGIC_BUILD)/vfc_cal_step_%.so: $(LOGIC_SOURCES)
	$(call logic_vlnggen,vfc_cal_step_$*,-GSTART_CODE=$(word 1,$(subst _, ,$*)) -GSTART_BIT=$(word 2,$(subst _, ,$*)))

logic-reset: $(LOGIC_DIR)/tb_reset.sv $(LOGIC_DIR)/vfc_cal.sv
	@mkdir -p $(LOGIC_BUILD)
	$(LOGIC_IVERILOG) -s tb_reset -o $(LOGIC_BUILD)/tb_reset.vvp $^ $(LOGIC_CELLS)
	vvp -n $(LOGIC_BUILD)/tb_reset.vvp

# Run the self-checking bench on the converter table that the logic bench writes
logic-bench: $(LOGIC_DIR)/tb_vfc_cal.sv $(LOGIC_DIR)/vfc_cal.sv
	@mkdir -p $(LOGIC_BUILD)
	$(PYTHON) benches/logic.py --table $(LOGIC_BUILD)
	$(LOGIC_IVERILOG) -s tb_vfc_cal -o $(LOGIC_BUILD)/tb_vfc_cal.vvp $^ $(LOGIC_CELLS)
	vvp -n $(LOGIC_BUILD)/tb_vfc_cal.vvp +table=$(LOGIC_BUILD)/converter.table

# Run the stock OpenROAD flow on the logic and time it at the slow and fast corners
logic-flow:
	$(PYTHON) benches/flow.py

logic-clean:
	rm -rf $(LOGIC_BUILD)
