#------------------------------------------------------------------------------
# offset_schematic.tcl  Offset deck on the comparator's schematic
#------------------------------------------------------------------------------
# The specification holds the offset sigma on the schematic. The comparator
# is drawn, so signoff would give the deck its extraction. This bench runs
# the same deck with the comparator's own netlist in its place, and the
# extracted comparator meets the same limit in its own configuration.
set root [pwd]
source [file join $root meas deck.tcl]

proc fail {message} {
    puts stderr "offset bench: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join build offset]
}
file mkdir $work
set work [file normalize $work]
cd $work

set instance "xc5     inp inn t13 t3 vcm p1e p1eb trk trkb tap tapb strb c5 vdd 0 vs_comparator"
set edits [dict create $instance ".include netlist/vs_comparator.spice\n$instance"]
if {[catch {deck::run offset bench/offset.sp $root $work $edits} log]} {
    fail $log
}

set printed 0
foreach line [split $log \n] {
    if {[regexp {^(trip_mv|tap_mv|offset_mv) = (\S+)$} $line -> name value]} {
        puts "$name = $value"
        incr printed
    }
}
if {$printed != 3} {
    fail "the deck printed $printed of its three figures, see $work/offset.log"
}
