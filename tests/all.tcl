#------------------------------------------------------------------------------
# all.tcl  Runs every tcltest file and checks the listed misses
#------------------------------------------------------------------------------
# A failing test that stands in tests/misses is reported and does not fail the
# run. A listed miss that passes again is reported too, so the list is kept
# true.
set here [file dirname [file normalize [info script]]]

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "tests/misses: no reason on the line '$line'"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

set misses [read_misses [file join $here misses]]
set passed 0
set failed {}
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    if {$skip > 0} {
        lappend broken "$name (skipped $skip)"
    }
    incr passed $pass
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failed $test
    }
}

set unlisted {}
set listed {}
foreach test $failed {
    if {[dict exists $misses $test]} {
        lappend listed $test
    } else {
        lappend unlisted $test
    }
}
foreach test [dict keys $misses] {
    if {$test ni $failed} {
        puts "listed miss $test passed; remove it from tests/misses"
    }
}
foreach test $listed {
    puts "listed miss: $test ([dict get $misses $test])"
}
foreach test $unlisted {
    puts "unlisted failure: $test"
}
foreach file $broken {
    puts "could not read the result of $file"
}

puts "[llength $listed] listed misses"
puts "$passed passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] > 0 || [llength $broken] > 0}]
