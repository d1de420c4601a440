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
    set options [lsearch -all -inline -glob $args --*]
    set args [lsearch -all -inline -not -glob $args --*]
    set said [exec [::hoopgain::extract::python] [file join $::root tests tools shield_edit.py] {*}$options $::drawn lna24_s1 $out {*}$args]
    if {$said ne {}} { puts $said }
    return $out
}

# exit status, the line of the first spiral of KIND and the summary line
proc verdict {result {kind inductor3}} {
    lassign $result code out
    set lines [split [string trim $out] \n]
    set spiral [lsearch -inline -regexp $lines "^lna24_s1 $kind at "]
    return [list $code $spiral [lindex $lines end]]
}

# exit status and the first and last lines of a check that stopped before any spiral
proc stopped {result} {
    lassign $result code out
    set lines [split [string trim $out] \n]
    return [list $code [lindex $lines 0] [lindex $lines end]]
}

# the spirals of the netlisted schematic: kind, w, s, d (um) and turns of each
proc schematic_spirals {} {
    set f [open [file join $::root build netlists lna24_s1.spice]]; set text [read $f]; close $f
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex [lsearch -all -inline -not -glob $words *=*] end]
        if {![string match {[Xx]*} [lindex $words 0]] || $kind ni {inductor2 inductor3}} continue
        set sizes [dict create]
        foreach word [lsearch -all -inline -glob $words *=*] {
            lassign [split $word =] key value
            dict set sizes $key [::hoopgain::units::spice $value]
        }
        lappend found [list $kind [expr {[dict get $sizes w] * 1e6}] [expr {[dict get $sizes s] * 1e6}] \
            [expr {[dict get $sizes d] * 1e6}] [expr {round([dict get $sizes nr_r])}]]
    }
    return $found
}
set ::count [llength [schematic_spirals]]

# the limits as the check prints them for the drawn shields
lassign [shield_check $::drawn] ::drawn_code ::drawn_out
regexp {min ([0-9.]+)\)} $::drawn_out -> ::min_coverage
regexp {max ([0-9.]+)\)} $::drawn_out -> ::max_slot

test shield-drawn {lna24_s1 as drawn: the shield of every spiral passes} -body {
    puts $::drawn_out
    set lines [split [string trim $::drawn_out] \n]
    set passed [lsearch -all -regexp $lines {^lna24_s1 inductor[23] at .*: pass: .*1 piece tied to VSS, no loop$}]
    list $::drawn_code [expr {$::count >= 4 && [llength $passed] == $::count}] \
        [expr {[lindex $lines end] eq "shield check: $::count spirals, $::count pass"}]
} -result {0 1 1}

# Hand value for each spiral: strips 3 um in a 4 um pitch, less the two seams (0.99 um wide and twice the
# outline's half width long each) over the octagonal outline of the winding, whose half width is
# d / 2 + n w + (n - 1) s. Spirals of one kind are matched by size, as the seams take less of a larger one.
test shield-drawn-coverage {the drawn coverage of each spiral against strip over pitch, less the seams} -body {
    set wrong {}
    foreach kind {inductor2 inductor3} {
        set hand {}
        foreach spiral [schematic_spirals] {
            lassign $spiral k w s d n
            if {$k ne $kind} continue
            set half [expr {$d / 2 + $n * $w + ($n - 1) * $s}]
            set outline [expr {8 * tan(acos(-1) / 8) * $half ** 2}]
            lappend hand [expr {0.75 * (1 - 2 * 0.99 * 2 * $half / $outline)}]
        }
        set coverages [lmap {- c} [regexp -all -inline "$kind at \[^:\]*: pass: coverage (\[0-9.\]+)" $::drawn_out] {set c}]
        if {[llength $coverages] != [llength $hand]} {
            lappend wrong "$kind: [llength $coverages] drawn, [llength $hand] in the schematic"
        }
        foreach c [lsort -real $coverages] h [lsort -real $hand] {
            puts "$kind: drawn coverage $c, hand [format %.4f $h]"
            if {abs($c - $h) >= 0.005} { lappend wrong "$kind: $c against $h" }
        }
    }
    set wrong
} -result {}

test shield-coverage-short {T1's strips thinned until its coverage is just short of the limit} -body {
    set result [verdict [shield_check [edited coverage_short thin $::min_coverage below]]]
    list [lindex $result 0] [regexp "FAIL: coverage \[0-9.\]+ below $::min_coverage\$" [lindex $result 1]] \
        [expr {[lindex $result 2] eq "shield check: $::count spirals, [expr {$::count - 1}] pass"}]
} -result {1 1 1}

test shield-coverage-limit {T1's strips thinned one step less: at the limit, the shield passes} -body {
    lindex [verdict [shield_check [edited coverage_limit thin $::min_coverage above]]] 0
} -result 0

test shield-slot-wide {one slot of T1's shield widened to 0.05 um over the limit} -body {
    set result [verdict [shield_check [edited slot_wide widen [expr {$::max_slot + 0.05}]]]]
    list [lindex $result 0] [regexp "FAIL: slot \[0-9.\]+ um wider than $::max_slot um\$" [lindex $result 1]]
} -result {1 1}

test shield-slot-limit {one slot of T1's shield widened to 0.05 um under the limit passes} -body {
    lindex [verdict [shield_check [edited slot_limit widen [expr {$::max_slot - 0.05}]]]] 0
} -result 0

test shield-floating {T1's ties cut where they leave the marker: its shield floats} -body {
    set result [verdict [shield_check [edited floating untie]]]
    list [lindex $result 0] [regexp {FAIL: 1 of 1 shield pieces not tied to VSS$} [lindex $result 1]]
} -result {1 1}

test shield-floating-lb {Lb's ties cut where they leave its marker: its shield floats, the others stay tied} -body {
    set result [shield_check [edited floating_lb --kind=inductor2 untie]]
    set lines [split [string trim [lindex $result 1]] \n]
    list [lindex $result 0] [llength [lsearch -all -regexp $lines {FAIL: 1 of 1 shield pieces not tied to VSS$}]] \
        [expr {[lindex $lines end] eq "shield check: $::count spirals, [expr {$::count - 1}] pass"}]
} -result {1 1 1}

test shield-missing {T1 without its shield} -body {
    set result [verdict [shield_check [edited missing strip]]]
    list [lindex $result 0] [regexp {^lna24_s1 inductor3 at [^:]*: FAIL: no shield } [lindex $result 1]] \
        [expr {[lindex $result 2] eq "shield check: $::count spirals, [expr {$::count - 1}] pass"}]
} -result {1 1 1}

test shield-loop {a Metal1 ring over the edge of T1's shield closes a loop around the spiral} -body {
    set result [verdict [shield_check [edited loop ring]]]
    list [lindex $result 0] [regexp {FAIL: a closed loop of shield metal circles the spiral$} [lindex $result 1]]
} -result {1 1}

test shield-along {the bottom group of T1's strips turned along the current} -body {
    set result [verdict [shield_check [edited along along]]]
    list [lindex $result 0] [regexp {FAIL: [0-9]+ slot edges along the current} [lindex $result 1]]
} -result {1 1}

test shield-no-gds {a GDS that does not exist} -body {
    lrange [stopped [shield_check [file join $::runs none.gds]]] 0 1
} -match regexp -result {^2 {shield check: no GDS at .*none.gds}$}

test shield-unreadable-gds {a file that is no GDS} -body {
    set junk [file join $::runs junk.gds]
    set f [open $junk w]
    puts $f "not a stream file"
    close $f
    lrange [stopped [shield_check $junk]] 0 1
} -match regexp -result {^2 {shield check: cannot read .*junk.gds.*}$}

test shield-no-spiral {a cell without a spiral} -body {
    lrange [stopped [shield_check [file join $::root build gds ext_hbt.gds] ext_hbt]] 0 1
} -result {2 {shield check: ext_hbt has no spiral (nothing on the inductor marker 27/0)}}

cleanupTests
