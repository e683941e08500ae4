#------------------------------------------------------------------------------
# cdl_ports.tcl  Puts the vs_seq CDL ports in the stage order
#------------------------------------------------------------------------------

# write_cdl lists the ports of a cell alphabetically, while the stage
# instantiates vs_seq by position. The header is rewritten here and checked
# against the ports that write_cdl gave.

source [file join [file dirname [info script]] seq_parse.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh cdl_ports.tcl RAW_CDL OUT_CDL"
    exit 2
}
lassign $argv raw_file out_file

set ports {PH1 PD PD_SYNC OTARST READY VDD VSS}

set channel [open $raw_file r]
set text [read $channel]
close $channel

set text [seq::subckt_reorder $text vs_seq $ports]

set channel [open $out_file w]
puts -nonewline $channel $text
close $channel
