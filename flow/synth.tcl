#------------------------------------------------------------------------------
# synth.tcl  Yosys synthesis of vs_seq to sky130_fd_sc_hd
#------------------------------------------------------------------------------

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/seq

# Read
# The kit clock gate instantiated in the RTL comes in as a black box.
yosys read_liberty -lib $liberty
yosys read_slang rtl/vs_seq.sv --top vs_seq

# Map
# Power-domain and probe cells are kept out, as in the stock flow.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}
yosys synth -top vs_seq -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Bit indices become name_N, to keep brackets out of the CDL.
yosys splitnets -format _
yosys opt_clean -purge

# Check
yosys check -assert -noinit
yosys select -assert-none {t:$*}
yosys tee -o $out_dir/synth_stat.txt stat -liberty $liberty

# Write
yosys write_verilog -noattr -noexpr $out_dir/vs_seq.v
