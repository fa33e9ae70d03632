# sar_ctrl: Icarus build for d_cosim, gate netlist in kit cells, reset test
SAR_DIR := build/sar_ctrl
SAR_RTL := rtl/sar_ctrl.sv
SAR_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SAR_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SAR_PORTS := VDD VSS CLK RST_N START CMPP PRE_N RDEN TRK TRKB XFER RSTS CLKC \
  DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE BUSY

# Some low-power-flow cells have a supply pin of their own (KAPWR), so we keep
# the mapping off every lpflow cell
SAR_SYNTH := read_liberty -lib $(SAR_LIB); \
  read_slang -DSYNTHESIS $(SAR_RTL); \
  synth -top sar_ctrl -flatten; \
  dfflibmap -dont_use *lpflow* -liberty $(SAR_LIB); \
  abc -dont_use *lpflow* -liberty $(SAR_LIB); \
  opt_clean -purge; \
  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  rename -hide w:* i:* o:* %u %d; \
  opt_clean -purge; \
  check -assert; \
  tee -o $(SAR_DIR)/sar_ctrl.stat stat -liberty $(SAR_LIB); \
  write_verilog -noattr -noexpr $(SAR_DIR)/sar_ctrl.v

.PHONY: logic logic-test
all: logic
logic: $(SAR_DIR)/sar_ctrl.vvp $(SAR_DIR)/sar_ctrl.spice

$(SAR_DIR)/sar_ctrl.vvp: $(SAR_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(SAR_DIR)/sar_ctrl.v: $(SAR_RTL) mk/logic.mk
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SAR_DIR)/yosys.log -p '$(SAR_SYNTH)'

$(SAR_DIR)/sar_ctrl.spice: $(SAR_DIR)/sar_ctrl.v scripts/gate_netlist.tcl
	tclsh scripts/gate_netlist.tcl -verilog $< -cells $(SAR_KIT_SPICE) -top sar_ctrl \
	  -ports '$(SAR_PORTS)' -wireload '0.5 0.4' -out $@

# Reset and ordering test, fails on any failure or unknown output
$(SAR_DIR)/logic_test.vvp: $(SAR_RTL) tests/logic/sar_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic-test: $(SAR_DIR)/logic_test.vvp
	vvp -n $< | tee $(SAR_DIR)/logic_test.log
	grep -qx 'unknown_outputs = 0' $(SAR_DIR)/logic_test.log
	grep -qx 'failures = 0' $(SAR_DIR)/logic_test.log

# The check deck on the transistor netlist instead of the cosimulation
$(SAR_DIR)/sar_ctrl_check_gates.sp: benches/sar_ctrl_check.sp
	@mkdir -p $(@D)
	sed -e '1s/$$/ (transistor netlist)/' \
	  -e 's|^\.include \$$ROOT/spice/sar_ctrl_cosim.spice|.include $$ROOT/build/sar_ctrl/sar_ctrl.spice|' $< > $@
	grep -q '^\.include \$$ROOT/build/sar_ctrl/sar_ctrl.spice' $@
logic: $(SAR_DIR)/sar_ctrl_check_gates.sp
