STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
STDCELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
SEQUENCER_PORTS := clk rst_n bias_en reset cmfb_init ready

.PHONY: flow-bench

logic: build/spice/sequencer.spice build/logic/sequencer.vvp

# abc hangs when TMPDIR is long and TERM is unset
build/logic/sequencer.json build/logic/sequencer_gates.v &: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp LIBERTY=$(STDCELL_LIB) OUT=build/logic \
	  yosys -q -l build/logic/synth.log -c rtl/synth.tcl

build/spice/sequencer.spice: build/logic/sequencer.json rtl/write_spice.py
	@mkdir -p build/spice
	$(PYTHON) rtl/write_spice.py $< $(STDCELL_SPICE) $@ \
	  --top sequencer --ports "$(SEQUENCER_PORTS)"

build/logic/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# testbench on the RTL and on the mapped netlist
build/logic/sequencer_tb.vvp: tests/logic/sequencer_tb.sv rtl/sequencer.sv
	@mkdir -p build/logic
	iverilog -g2012 -s sequencer_tb -o $@ $^

build/logic/sequencer_gates_tb.vvp: tests/logic/sequencer_tb.sv build/logic/sequencer_gates.v
	@mkdir -p build/logic
	iverilog -g2012 -DGATES -s sequencer_tb -o $@ $^ $(STDCELL_VERILOG) \
	  2> build/logic/gates_compile.log || { cat build/logic/gates_compile.log; exit 1; }

logic-bench: build/logic/sequencer_tb.vvp build/logic/sequencer_gates_tb.vvp
	@vvp -n build/logic/sequencer_tb.vvp > build/logic/rtl_bench.log && \
	vvp -n build/logic/sequencer_gates_tb.vvp > build/logic/gates_bench.log && \
	$(PYTHON) tests/logic/tally.py build/logic/rtl_bench.log build/logic/gates_bench.log

flow-bench:
	@flow/run.sh
