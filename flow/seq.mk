#------------------------------------------------------------------------------
# seq.mk  Gate netlist and CDL of the wake-up sequencer
#------------------------------------------------------------------------------

SEQ_BUILD := build/seq

.PHONY: seq
seq: $(SEQ_BUILD)/vs_seq.cdl

# Synthesis
$(SEQ_BUILD)/vs_seq.v: rtl/vs_seq.sv flow/synth.tcl
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -c flow/synth.tcl

# CDL with supply ports, then the stage port order
$(SEQ_BUILD)/vs_seq.cdl: $(SEQ_BUILD)/vs_seq.v flow/cdl.tcl flow/cdl_ports.tcl flow/seq_parse.tcl
	openroad -no_init -no_splash -exit flow/cdl.tcl > $(SEQ_BUILD)/cdl.log 2>&1 \
	    || { tail -20 $(SEQ_BUILD)/cdl.log; exit 1; }
	tclsh flow/cdl_ports.tcl $(SEQ_BUILD)/vs_seq.raw.cdl $@
