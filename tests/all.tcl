#!/usr/bin/env tclsh
set dir [file dirname [file normalize [info script]]]
set misses [dict create]
if {[file exists [file join $dir misses.txt]]} {
    set f [open [file join $dir misses.txt]]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^\s*(\S+)\s+(.+)$} $line -> name why]} { puts "misses.txt: unparsed line: $line"; exit 1 }
        dict set misses $name $why
    }
    close $f
}
set pass 0; set fail 0; set missed 0; set failed {}
set only [lindex $argv 0]
foreach t [lsort [glob -directory $dir *.test]] {
    if {$only ne {} && ![string match *$only* [file tail $t]]} continue
    set rc [catch {exec [info nameofexecutable] $t 2>@1} out]
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> total passed skipped failures]} {
        puts "RUNNER: [file tail $t] printed no tcltest result (crash?): counted as one failure"
        incr fail; lappend failed [file tail $t]; continue
    }
    incr pass $passed
    if {$skipped > 0} { puts "RUNNER: [file tail $t] skipped $skipped test(s): counted as failures"; incr fail $skipped; lappend failed "[file tail $t]:skipped" }
    foreach {- name} [regexp -all -inline {==== (\S+) FAILED} $out] {
        if {[dict exists $misses $name]} {
            incr missed; puts "RUNNER: listed miss $name: [dict get $misses $name]"
        } else { incr fail; lappend failed $name }
    }
}
if {$missed} { puts "listed misses (not failing): $missed" }
if {[llength $failed]} { puts "failed: [join $failed {, }]" }
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
