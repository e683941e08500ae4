#------------------------------------------------------------------------------
# cdl.tcl  CDL netlist of vs_seq with its supplies
#------------------------------------------------------------------------------

set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set out_dir build/seq

# Load the netlist
read_lef     $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef     $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $out_dir/vs_seq.v
link_design  vs_seq

# Supply ports
set block [ord::get_db_block]
foreach {name type} {VDD POWER VSS GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
    set term [odb::dbBTerm_create $net $name]
    $term setIoType INOUT
    $term setSigType $type
}

# Body ties go to the rails, as in the cells' own layout.
add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect

write_cdl -masters $kit/cdl/sky130_fd_sc_hd.cdl $out_dir/vs_seq.raw.cdl
