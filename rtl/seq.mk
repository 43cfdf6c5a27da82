SEQ_LIB   ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_YOSYS ?= yosys
SEQ_BUILD ?= build

# the lpflow cells need isolation supplies that the frame netlist lacks
SEQ_SYNTH := read_liberty -lib $(SEQ_LIB);
SEQ_SYNTH += read_verilog -sv rtl/tac_seq.sv;
SEQ_SYNTH += synth -top tac_seq;
SEQ_SYNTH += dfflibmap -liberty $(SEQ_LIB) -dont_use *lpflow*;
SEQ_SYNTH += abc -liberty $(SEQ_LIB) -dont_use *lpflow*;
SEQ_SYNTH += opt_clean;
SEQ_SYNTH += stat -liberty $(SEQ_LIB);
SEQ_SYNTH += write_json $(SEQ_BUILD)/tac_seq.json;
SEQ_SYNTH += write_verilog -noattr $(SEQ_BUILD)/tac_seq.v

.PHONY: seq
seq: $(SEQ_BUILD)/tac_seq.spice

# abc hangs when TMPDIR is long
$(SEQ_BUILD)/tac_seq.json $(SEQ_BUILD)/tac_seq.v &: rtl/tac_seq.sv rtl/seq.mk
	@mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp $(SEQ_YOSYS) -q -l $(SEQ_BUILD)/tac_seq.yosys.log -p '$(SEQ_SYNTH)'

# Each kit cell is simulated as Magic extracts it from the kit's layout, with
# its junctions and inner wiring, which the kit's plain netlists lack.
$(SEQ_BUILD)/tac_seq_cells.spice: $(SEQ_BUILD)/tac_seq.json scripts/seq_cells.py
	python3 scripts/seq_cells.py $< $@

$(SEQ_BUILD)/tac_seq.spice: $(SEQ_BUILD)/tac_seq.json $(SEQ_BUILD)/tac_seq_cells.spice scripts/seq_netlist.py
	python3 scripts/seq_netlist.py $< $@ --cells $(SEQ_BUILD)/tac_seq_cells.spice
