# logic targets

PDK_ROOT     ?= /opt/pdk
LOGIC_OUT    := build/logic
LOGIC_RTL    := rtl/sar_icg.sv rtl/sar_ctrl.sv
LOGIC_SC     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIB    := $(LOGIC_SC)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS  := $(LOGIC_SC)/spice/sky130_fd_sc_hd.spice
LOGIC_IVL    := iverilog -g2012 -Wall -Wno-timescale
LOGIC_PY     ?= python3
LOGIC_SCV    := $(LOGIC_SC)/verilog/primitives.v $(LOGIC_SC)/verilog/sky130_fd_sc_hd.v
# the netlist has no parameter: the bench takes the senses and the vote mask from the RTL
LOGIC_POL    := $(shell sed -n "s/.*parameter logic \[5:0\] POL *= *\(6'b[01]*\).*/\1/p" rtl/sar_ctrl.sv)
LOGIC_VOTED  := $(shell sed -n "s/.*localparam logic \[17:0\] VOTED *= *\({[^}]*}\).*/\1/p" rtl/sar_ctrl.sv | tr -d ' ')
# cells kept out of the mapping, as the stock flow does: multi-supply (lpflow) and probe cells
LOGIC_DONT   := -dont_use *lpflow* -dont_use *probe*

.PHONY: logic logic-reset test-logic test-logic-cells

logic: $(LOGIC_OUT)/sar_ctrl_cosim.vvp $(LOGIC_OUT)/sar_ctrl_cells.spice $(LOGIC_OUT)/sar_ctrl_gates.vvp

# the wrapper comes first: its timescale (1 ns / 1 ps) then holds for the RTL files after it
$(LOGIC_OUT)/sar_ctrl_cosim.vvp: benches/cosim/sar_ctrl_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVL) -s sar_ctrl_cosim -o $@ $^

$(LOGIC_OUT)/sar_ctrl_cells.json: $(LOGIC_RTL)
	@mkdir -p $(@D)
	yosys -q -l $(LOGIC_OUT)/sar_ctrl_cells.log -p "\
	  read_verilog -sv $(LOGIC_RTL); \
	  read_liberty -lib $(LOGIC_LIB); \
	  synth -top sar_ctrl -flatten; \
	  dfflibmap -liberty $(LOGIC_LIB) $(LOGIC_DONT); \
	  abc -liberty $(LOGIC_LIB) $(LOGIC_DONT); \
	  opt_clean -purge; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
	  opt_clean -purge; \
	  check -assert; \
	  tee -o $(LOGIC_OUT)/sar_ctrl_cells.stat stat -liberty $(LOGIC_LIB); \
	  write_verilog -noattr $(LOGIC_OUT)/sar_ctrl_cells.v; \
	  write_json $@"

$(LOGIC_OUT)/sar_ctrl_cells.v: $(LOGIC_OUT)/sar_ctrl_cells.json

# the kit-cell netlist in transistors, as subcircuit sar_ctrl; its ports, in order: clk rst_n en
#   cal_start gain_4..gain_0 cmp cal_done s1_2..s1_0 s2_14..s2_0 sh1 sh2 shb tb_6..tb_0 t2_6..t2_0
#   t1_6..t1_0 d1_6..d1_0 d2_6..d2_0 cmp_clk cmp_en vdd vss
$(LOGIC_OUT)/sar_ctrl_cells.spice: $(LOGIC_OUT)/sar_ctrl_cells.json benches/cosim/cells_spice.py
	$(LOGIC_PY) benches/cosim/cells_spice.py $< $(LOGIC_CELLS) $@ sar_ctrl sar_ctrl

# the same netlist in Icarus for d_cosim (benches/include/sar_ctrl_gates.spice): the kit's
# functional models, 1 ns from clock to output in every flop and latch
$(LOGIC_OUT)/sar_ctrl_gates.vvp: benches/cosim/sar_ctrl_cosim.sv $(LOGIC_OUT)/sar_ctrl_cells.v
	$(LOGIC_IVL) -Wno-portbind -Wno-implicit -DFUNCTIONAL -DUNIT_DELAY=#1 -s sar_ctrl_cosim -o $@ \
	  $^ $(LOGIC_SCV)

# reset test alone (RTL and kit-cell netlist): writes tb_reset.log and gl_reset.log, judges nothing;
# test-logic and the sign-off's logic bench (benches/logic/reset_figure.sh) read the logs
logic-reset: $(LOGIC_RTL) tests/logic/tb_reset.sv $(LOGIC_OUT)/sar_ctrl_cells.v
	$(LOGIC_IVL) -s tb_reset -o $(LOGIC_OUT)/tb_reset.vvp tests/logic/tb_reset.sv $(LOGIC_RTL)
	$(LOGIC_IVL) -Wno-portbind -Wno-implicit -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_reset \
	  -o $(LOGIC_OUT)/gl_reset.vvp tests/logic/tb_reset.sv $(LOGIC_OUT)/sar_ctrl_cells.v $(LOGIC_SCV)
	vvp -n $(LOGIC_OUT)/tb_reset.vvp > $(LOGIC_OUT)/tb_reset.log
	vvp -n $(LOGIC_OUT)/gl_reset.vvp > $(LOGIC_OUT)/gl_reset.log

test-logic: logic-reset $(LOGIC_RTL) tests/logic/tb_sar_ctrl.sv $(LOGIC_OUT)/sar_ctrl_cells.v
	cat $(LOGIC_OUT)/tb_reset.log $(LOGIC_OUT)/gl_reset.log
	$(LOGIC_IVL) -s tb_sar_ctrl -o $(LOGIC_OUT)/tb_sar_ctrl.vvp tests/logic/tb_sar_ctrl.sv $(LOGIC_RTL)
	$(LOGIC_IVL) -Wno-portbind -Wno-implicit -DFUNCTIONAL -DUNIT_DELAY=#1 "-DSAR_POL=$(LOGIC_POL)" \
	  "-DSAR_VOTED=$(LOGIC_VOTED)" -s tb_sar_ctrl -o $(LOGIC_OUT)/gl_sar_ctrl.vvp \
	  tests/logic/tb_sar_ctrl.sv $(LOGIC_OUT)/sar_ctrl_cells.v $(LOGIC_SCV)
	vvp -n $(LOGIC_OUT)/tb_sar_ctrl.vvp | tee $(LOGIC_OUT)/tb_sar_ctrl.log
	vvp -n $(LOGIC_OUT)/gl_sar_ctrl.vvp | tee $(LOGIC_OUT)/gl_sar_ctrl.log
	@for t in tb_reset gl_reset; do grep -qx 'unknown_outputs = 0' $(LOGIC_OUT)/$$t.log || \
	  { echo "test-logic: $$t failed"; exit 1; }; done
	@for t in tb_sar_ctrl gl_sar_ctrl; do grep -qx 'failures = 0' $(LOGIC_OUT)/$$t.log || \
	  { echo "test-logic: $$t failed"; exit 1; }; done
	@echo "test-logic: passed"

# ---------------- generated bench drive (settle bench) ----------------
.PHONY: bench-drive
bench-drive: build/bench/settle_drive.spice
build/bench/settle_decode.log: benches/cosim/settle_decode.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVL) -s settle_decode -o build/bench/settle_decode.vvp $^
	vvp -n build/bench/settle_decode.vvp > $@

build/bench/settle_drive.spice: scripts/settle_drive.py build/bench/settle_decode.log
	python3 $^ $@
