IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
TRIM_CELLS_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
TRIM_RTL = rtl/haisram6_trim.sv
TRIM_BENCH = rtl/tb_haisram6_trim.sv
TRIM_GATE_FLAGS = -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=\#1

.PHONY: trim-logic trim-deck

# synthesis and transistor netlist
# yosys-abc writes its scratch files under TMPDIR
build/haisram6_trim.v: $(TRIM_RTL) scripts/synth_trim.tcl scripts/trim_register_map.v
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/synth_trim.log -c scripts/synth_trim.tcl

build/haisram6_trim.spice: build/haisram6_trim.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< -o $@

# the deck names nets of the synthesised netlist, so it is rewritten after every synthesis change
trim-deck: build/haisram6_trim.spice
	$(PYTHON) benches/gen_trim_timing.py $< -o benches/trim_timing.sp

# icarus benches, on the rtl and on the gate-level netlist
build/trim_rtl_%.vvp: $(TRIM_RTL) $(TRIM_BENCH)
	mkdir -p build
	$(IVERILOG) -g2012 -s $* -o $@ $(TRIM_RTL) $(TRIM_BENCH)

build/trim_gates_%.vvp: build/haisram6_trim.v $(TRIM_BENCH)
	$(IVERILOG) -g2012 $(TRIM_GATE_FLAGS) -s $* -o $@ $(TRIM_CELLS_VERILOG)/primitives.v \
		$(TRIM_CELLS_VERILOG)/sky130_fd_sc_hd.v build/haisram6_trim.v $(TRIM_BENCH)

TRIM_LOGIC_RUNS = trim_rtl_tb_haisram6_trim trim_rtl_tb_haisram6_trim_reset \
                  trim_gates_tb_haisram6_trim trim_gates_tb_haisram6_trim_reset

trim-logic: $(TRIM_LOGIC_RUNS:%=build/%.vvp)
	@for run in $(TRIM_LOGIC_RUNS); do \
		$(VVP) -n build/$$run.vvp > build/$$run.log || exit 1; \
		result=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/$$run.log | tail -1); \
		echo "$$run: $$result"; \
		echo "$$result" | grep -q ' 0 failed$$' || exit 1; \
	done
