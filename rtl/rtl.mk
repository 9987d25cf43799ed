# sequencer for the ngspice co-simulation (d_cosim with Icarus)

IVERILOG ?= iverilog
RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/seq.vvp $(RTL_BUILD)/seq_settle.vvp

$(RTL_BUILD)/seq.vvp: rtl/seq.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ -s seq $<

# the settle bench's build: a settle phase of 6 us, so that the column's final value is seen
$(RTL_BUILD)/seq_settle.vvp: rtl/seq.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -P seq.SETTLE_CYCLES=30 -o $@ -s seq $<

# reset test in Icarus: prints the number of unknown output bits
.PHONY: seq-reset
seq-reset: $(RTL_BUILD)/seq_reset.vvp
	vvp -n $<

$(RTL_BUILD)/seq_reset.vvp: rtl/seq.sv benches/seq_reset.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ -s seq_reset rtl/seq.sv benches/seq_reset.sv

# self-checking bench of the sequencer around the column model: prints its failed checks
.PHONY: seq-tb
seq-tb: $(RTL_BUILD)/seq_tb.vvp
	cd $(RTL_BUILD) && vvp -n seq_tb.vvp

$(RTL_BUILD)/seq_tb.vvp: rtl/seq.sv model/column.sv benches/seq_tb.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ -s seq_tb rtl/seq.sv model/column.sv benches/seq_tb.sv
