source [file join [file dirname [info script]] common.tcl]
package require hoopgain::twoport

set ::bench [file join $::root build benches s1]

test s1-stability {lna24_s1 at schematic level: K and mu at least 1 over 1-60 GHz at a 50 MHz step} -body {
    if {![file exists [file join $::bench deck.sp]]} { error "bench folder missing: $::bench (make bench-s1)" }
    set run [file join $::root build benches s1_stability]
    file delete -force $run
    file copy $::bench $run
    ::hoopgain::spice::run $run deck.sp
    set path [file join $run sp.dat]
    set rows [::hoopgain::twoport::readwrdata $path]
    if {[llength $rows] != 1181} { error "[llength $rows] frequencies, not 1181" }
    set k [::hoopgain::twoport::least [lmap row $rows { list [lindex $row 0] [::hoopgain::twoport::rollett [lindex $row 1]] }]]
    set mu [::hoopgain::twoport::least [lmap row $rows { list [lindex $row 0] [::hoopgain::twoport::mu [lindex $row 1]] }]]
    puts "s1 stability: K min [format %.3f [lindex $k 1]] at [format %.2f [expr {[lindex $k 0] / 1e9}]] GHz, mu min [format %.3f [lindex $mu 1]] at [format %.2f [expr {[lindex $mu 0] / 1e9}]] GHz"
    list [expr {[lindex $k 1] >= 1}] [expr {[lindex $mu 1] >= 1}]
} -result {1 1}

cleanupTests
