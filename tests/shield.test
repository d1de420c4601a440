source [file join [file dirname [info script]] common.tcl]
package require hoopgain::extract

set ::runs [file join $::root build tests shield]
file mkdir $::runs
set ::drawn [file join $::root build gds lna24_s1.gds]

# exit status and output of the shield check
proc shield_check {gds {cell lna24_s1}} {
    set script [file join $::root tools shield check_shield.py]
    if {[catch {exec [::hoopgain::extract::python] $script $gds $cell 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        return [list [lindex $code 2] [regsub {\n?child process exited abnormally$} $out {}]]
    }
    return [list 0 $out]
}

# a copy of the drawn layout with one edit of tests/tools/shield_edit.py
proc edited {name args} {
    set out [file join $::runs $name.gds]
    file delete $out
    set said [exec [::hoopgain::extract::python] [file join $::root tests tools shield_edit.py] $::drawn lna24_s1 $out {*}$args]
    if {$said ne {}} { puts $said }
    return $out
}

proc verdict {result} {
    lassign $result code out
    set lines [split [string trim $out] \n]
    return [list $code [lindex $lines 0] [lindex $lines end]]
}

# the limits as the check prints them for the drawn shield
lassign [shield_check $::drawn] ::drawn_code ::drawn_out
regexp {min ([0-9.]+)\)} $::drawn_out -> ::min_coverage
regexp {max ([0-9.]+)\)} $::drawn_out -> ::max_slot

test shield-drawn {lna24_s1 as drawn: T1's shield passes} -body {
    puts $::drawn_out
    lassign [verdict [list $::drawn_code $::drawn_out]] code spiral last
    list $code [regexp {^lna24_s1 inductor3 at .*: pass: .*1 piece tied to VSS, no loop$} $spiral] $last
} -result {0 1 {shield check: 1 spirals, 1 pass}}

# Hand value: strips 3 um in a 4 um pitch, less the two seams (0.99 um wide, 2 x 110.11 um long each)
# over the octagonal outline of flat-to-flat 220.22 um.
test shield-drawn-coverage {the drawn coverage against strip over pitch, less the seams} -body {
    regexp {coverage ([0-9.]+) } $::drawn_out -> covered
    set outline [expr {8 * tan(acos(-1) / 8) * 110.11 ** 2}]
    set hand [expr {0.75 * (1 - 2 * 0.99 * 2 * 110.11 / $outline)}]
    puts "drawn coverage $covered, hand [format %.4f $hand]"
    expr {abs($covered - $hand) < 0.005}
} -result 1

test shield-coverage-short {strips thinned until the coverage is just short of the limit} -body {
    set result [verdict [shield_check [edited coverage_short thin $::min_coverage below]]]
    list [lindex $result 0] [regexp "FAIL: coverage \[0-9.\]+ below $::min_coverage\$" [lindex $result 1]] [lindex $result 2]
} -result {1 1 {shield check: 1 spirals, 0 pass}}

test shield-coverage-limit {strips thinned one step less: at the limit, the shield passes} -body {
    lindex [verdict [shield_check [edited coverage_limit thin $::min_coverage above]]] 0
} -result 0

test shield-slot-wide {one slot widened to 0.05 um over the limit} -body {
    set result [verdict [shield_check [edited slot_wide widen [expr {$::max_slot + 0.05}]]]]
    list [lindex $result 0] [regexp "FAIL: slot \[0-9.\]+ um wider than $::max_slot um\$" [lindex $result 1]]
} -result {1 1}

test shield-slot-limit {one slot widened to 0.05 um under the limit passes} -body {
    lindex [verdict [shield_check [edited slot_limit widen [expr {$::max_slot - 0.05}]]]] 0
} -result 0

test shield-floating {the ties cut where they leave the marker: the shield floats} -body {
    set result [verdict [shield_check [edited floating untie]]]
    list [lindex $result 0] [regexp {FAIL: 1 of 1 shield pieces not tied to VSS$} [lindex $result 1]]
} -result {1 1}

test shield-missing {the spiral without its shield} -body {
    verdict [shield_check [edited missing strip]]
} -match regexp -result {^1 {lna24_s1 inductor3 at [^:]*: FAIL: no shield .*} {shield check: 1 spirals, 0 pass}$}

test shield-loop {a Metal1 ring over the shield's edge closes a loop around the spiral} -body {
    set result [verdict [shield_check [edited loop ring]]]
    list [lindex $result 0] [regexp {FAIL: a closed loop of shield metal circles the spiral$} [lindex $result 1]]
} -result {1 1}

test shield-along {the bottom group's strips turned along the current} -body {
    set result [verdict [shield_check [edited along along]]]
    list [lindex $result 0] [regexp {FAIL: [0-9]+ slot edges along the current} [lindex $result 1]]
} -result {1 1}

test shield-no-gds {a GDS that does not exist} -body {
    lrange [verdict [shield_check [file join $::runs none.gds]]] 0 1
} -match regexp -result {^2 {shield check: no GDS at .*none.gds}$}

test shield-unreadable-gds {a file that is no GDS} -body {
    set junk [file join $::runs junk.gds]
    set f [open $junk w]
    puts $f "not a stream file"
    close $f
    lrange [verdict [shield_check $junk]] 0 1
} -match regexp -result {^2 {shield check: cannot read .*junk.gds.*}$}

test shield-no-spiral {a cell without a spiral} -body {
    lrange [verdict [shield_check [file join $::root build gds ext_hbt.gds] ext_hbt]] 0 1
} -result {2 {shield check: ext_hbt has no spiral (nothing on the inductor marker 27/0)}}

cleanupTests
