package require Tcl 8.6
package require math::complexnumbers
package require hoopgain::spice
package require hoopgain::twoport
package require hoopgain::bias

# Measurements of the RF benches. A sweep is a list of {frequency S} rows as
# hoopgain::twoport::readwrdata returns them, or of {frequency value} pairs; frequencies in Hz.
namespace eval ::hoopgain::rfbench {
    namespace export readpairs stability lowest minima refinement peak drift band at worst oppoint replace definitions assemble once
    # wrdata writes nine digits: 24 GHz reads back within 100 Hz
    variable tolerance 1e3
}

proc ::hoopgain::rfbench::Fail {message} {
    return -level 2 -code error -errorcode {HOOPGAIN RFBENCH} $message
}

# decimal only, by hoopgain::twoport's reading: nan, inf and 0x10 are no numbers
proc ::hoopgain::rfbench::Finite {text what} {
    if {[catch {::hoopgain::twoport::Real $text $what} value]} { Fail $value }
    return $value
}

# pairs of finite numbers at rising frequencies
proc ::hoopgain::rfbench::Pairs {pairs} {
    if {![llength $pairs]} { Fail "no {frequency value} pairs" }
    set last {}
    foreach pair $pairs {
        if {[catch {llength $pair} count] || $count != 2} { Fail "not a {frequency value} pair: \"$pair\"" }
        set f [Finite [lindex $pair 0] frequency]
        Finite [lindex $pair 1] "value at $f Hz"
        if {$last ne {} && $f <= $last} { Fail "frequency $f does not increase (after $last)" }
        set last $f
    }
}

# readpairs PATH: the {frequency value} pairs of a file written by ngspice's `wrdata PATH VECTOR`
# for one real vector, two numbers a line
proc ::hoopgain::rfbench::readpairs {path} {
    if {![file isfile $path]} { Fail "wrdata file missing: $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set pairs {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != 2} { Fail "$path line $n: [llength $fields] fields, not 2 (frequency value)" }
        if {[catch {
            lappend pairs [list [Finite [lindex $fields 0] frequency] [Finite [lindex $fields 1] value]]
        } message]} { Fail "$path line $n: $message" }
    }
    if {![llength $pairs]} { Fail "wrdata file has no data: $path" }
    if {[catch {Pairs $pairs} message]} { Fail "$path: $message" }
    return $pairs
}

# stability ROWS: {frequency K mu} for every {frequency S} row
proc ::hoopgain::rfbench::stability {rows} {
    if {![llength $rows]} { Fail "no S-parameter rows" }
    lmap row $rows {
        lassign $row f s
        if {[catch {list $f [::hoopgain::twoport::rollett $s] [::hoopgain::twoport::mu $s]} result]} {
            Fail "at $f Hz: $result"
        }
        set result
    }
}

# lowest ROWS: a dict of k_min and mu_min with their frequencies f_k and f_mu over {frequency K mu}
# rows in any order, as of several sweeps together
proc ::hoopgain::rfbench::lowest {rows} {
    if {![llength $rows]} { Fail "no stability rows" }
    foreach row $rows {
        if {[catch {llength $row} count] || $count != 3} { Fail "not a {frequency K mu} row: \"$row\"" }
    }
    lassign [::hoopgain::twoport::least [lmap row $rows { lrange $row 0 1 }]] fk k
    lassign [::hoopgain::twoport::least [lmap row $rows { list [lindex $row 0] [lindex $row 2] }]] fmu mu
    dict create k_min $k f_k $fk mu_min $mu f_mu $fmu
}

# minima PAIRS: the frequencies of the local minima of the values. A minimum lies below the point
# before it and not above the point after it, so a flat floor counts once, at its first point; an
# end of the sweep has one neighbour.
proc ::hoopgain::rfbench::minima {pairs} {
    Pairs $pairs
    set values [lmap pair $pairs { lindex $pair 1 }]
    set last [expr {[llength $values] - 1}]
    set found {}
    for {set i 0} {$i <= $last} {incr i} {
        set value [lindex $values $i]
        if {$i > 0 && $value >= [lindex $values $i-1]} continue
        if {$i < $last && $value > [lindex $values $i+1]} continue
        lappend found [lindex $pairs $i 0]
    }
    return $found
}

# refinement MINIMA LOW HIGH COARSE FINE: the sweeps {start stop points} at a step of FINE that
# cover two COARSE steps either side of each minimum, inside LOW-HIGH; overlapping spans merge
proc ::hoopgain::rfbench::refinement {minima low high coarse fine} {
    foreach name {low high coarse fine} { set $name [Finite [set $name] $name] }
    if {$coarse <= 0 || $fine <= 0 || $fine > $coarse} { Fail "steps must be positive, the fine one no larger: $coarse and $fine" }
    if {$high <= $low} { Fail "the sweep $low-$high Hz is empty" }
    if {![llength $minima]} { Fail "no minima to refine" }
    set spans {}
    foreach f $minima {
        set f [Finite $f minimum]
        if {$f < $low || $f > $high} { Fail "minimum at $f Hz lies outside $low-$high Hz" }
        lappend spans [list [expr {max($low, $f - 2 * $coarse)}] [expr {min($high, $f + 2 * $coarse)}]]
    }

    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span start stop
        if {[llength $merged] && $start <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $stop)}]
        } else {
            lappend merged $span
        }
    }

    lmap span $merged {
        lassign $span start stop
        set steps [expr {($stop - $start) / $fine}]
        if {abs($steps - round($steps)) > 1e-6} { Fail "$start-$stop Hz is not a whole number of $fine Hz steps" }
        list $start $stop [expr {int(round($steps)) + 1}]
    }
}

# peak PAIRS: {frequency value} of the largest value, the first of equal ones. A largest value at
# either end of the sweep belongs to a peak that may lie outside it, so it is an error.
proc ::hoopgain::rfbench::peak {pairs} {
    Pairs $pairs
    set last [expr {[llength $pairs] - 1}]
    if {$last < 2} { Fail "a peak needs three points or more, not [llength $pairs]" }
    set best 0
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $pairs $i 1] > [lindex $pairs $best 1]} { set best $i }
    }
    if {$best == 0 || $best == $last} {
        Fail "the largest value lies at the end of the sweep, [lindex $pairs $best 0] Hz, so the peak may lie outside [lindex $pairs 0 0]-[lindex $pairs end 0] Hz"
    }
    lindex $pairs $best
}

# drift BEFORE AFTER LIMIT: AFTER / BEFORE - 1; a change larger than LIMIT either way is an error
proc ::hoopgain::rfbench::drift {before after limit} {
    foreach name {before after limit} { set $name [Finite [set $name] $name] }
    if {$before == 0} { Fail "no reference value: before is zero" }
    set change [expr {$after / $before - 1}]
    if {abs($change) > $limit} { Fail [format "%.6g moved to %.6g, %+.3f%%, more than %g%%" $before $after [expr {100 * $change}] [expr {100 * $limit}]] }
    return $change
}

# at PAIRS FREQUENCY: the value at FREQUENCY; a sweep without it is an error
proc ::hoopgain::rfbench::at {pairs frequency} {
    variable tolerance
    Pairs $pairs
    set frequency [Finite $frequency frequency]
    foreach pair $pairs {
        if {abs([lindex $pair 0] - $frequency) <= $tolerance} { return [lindex $pair 1] }
    }
    Fail "the sweep holds no point at $frequency Hz"
}

# worst PAIRS LOW CENTRE HIGH least|greatest: {frequency value} of the extreme over a band sweep
# that starts at LOW, ends at HIGH and holds CENTRE
proc ::hoopgain::rfbench::worst {pairs low centre high which} {
    variable tolerance
    if {$which ni {least greatest}} { Fail "worst takes least or greatest, not \"$which\"" }
    at $pairs $centre
    foreach {edge index} [list $low 0 $high end] {
        if {abs([lindex $pairs $index 0] - [Finite $edge "band edge"]) > $tolerance} {
            Fail "the band sweep runs [lindex $pairs 0 0]-[lindex $pairs end 0] Hz, not $low-$high Hz"
        }
    }
    ::hoopgain::twoport::$which $pairs
}

# band ROWS LOW CENTRE HIGH: the S-parameter figures of a band sweep, a dict of s21_db at CENTRE,
# s11_db_max and s22_db_max, and the frequencies f11 and f22 of the two maxima
proc ::hoopgain::rfbench::band {rows low centre high} {
    if {![llength $rows]} { Fail "no S-parameter rows" }
    foreach name {11 21 22} index {0 1 3} {
        set pairs($name) [lmap row $rows {
            lassign $row f s
            set magnitude [::math::complexnumbers::mod [lindex $s $index]]
            if {$magnitude == 0} { Fail "S$name is zero at $f Hz" }
            list $f [expr {20 * log10($magnitude)}]
        }]
    }
    lassign [worst $pairs(11) $low $centre $high greatest] f11 s11
    lassign [worst $pairs(22) $low $centre $high greatest] f22 s22
    dict create s21_db [at $pairs(21) $centre] s11_db_max $s11 f11 $f11 s22_db_max $s22 f22 $f22
}

# oppoint PATH NAMES: a dict of the named values of an ASCII rawfile of one operating point, as
# ngspice's `write` leaves it; a missing file, an unparsed line or a missing name is an error
proc ::hoopgain::rfbench::oppoint {path names} {
    if {[catch {::hoopgain::bias::rawpoint $path} point]} { Fail $point }
    set values [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $point $key]} { Fail "[file tail $path] holds no $name" }
        dict set values $name [Finite [dict get $point $key] "$name in [file tail $path]"]
    }
    return $values
}

# replace TEXT CELL INSTANCE LINES: the netlist TEXT with the line of INSTANCE inside .subckt CELL,
# and its continuation lines, given as the list LINES; names compare without case
proc ::hoopgain::rfbench::replace {text cell instance lines} {
    set cell [string tolower $cell]
    set instance [string tolower $instance]
    set out {}
    set cells 0
    set found 0
    set inside 0
    set continuing 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set word [lindex $words 0]
        if {$continuing && [string index $word 0] eq "+"} continue
        set continuing 0
        if {$word eq ".subckt"} {
            if {$inside} { Fail "$cell holds a .subckt of its own" }
            if {[lindex $words 1] eq $cell} { set inside 1; incr cells }
        } elseif {$word eq ".ends"} {
            set inside 0
        } elseif {$inside && $word eq $instance} {
            incr found
            lappend out {*}$lines
            set continuing 1
            continue
        }
        lappend out $line
    }
    if {$cells != 1} { Fail "the netlist defines $cell [expr {$cells ? "$cells times" : "nowhere"}]" }
    if {!$found} { Fail "$cell holds no $instance" }
    if {$found > 1} { Fail "$cell holds $instance $found times" }
    join $out \n
}

# definitions PATH: the name of every subcircuit that PATH defines, once for each definition
proc ::hoopgain::rfbench::definitions {path} {
    set names {}
    foreach line [::hoopgain::spice::lines $path] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} { lappend names $name }
    }
    return $names
}

proc ::hoopgain::rfbench::Read {path} {
    if {![file isfile $path]} { Fail "missing file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    split [string trimright $text \n] \n
}

# assemble BODY GIVEN ROOT ?INSTEAD?: {text dropped}, the bench body with the files that its .include
# lines name (relative to ROOT, or the file that the dict INSTEAD gives for that name) written in,
# less every subcircuit that one of the files GIVEN defines
proc ::hoopgain::rfbench::assemble {body given root {instead {}}} {
    set provided {}
    foreach path $given { lappend provided {*}[definitions $path] }
    set lines {}
    foreach line [Read $body] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"]+?)"?\s*$} $line -> path]} {
            set source [expr {[dict exists $instead $path] ? [dict get $instead $path] : [file join $root $path]}]
            lappend lines "* $line" {*}[Read $source]
        } else {
            lappend lines $line
        }
    }

    set kept {}
    set dropped {}
    set depth 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set word [lindex $words 0]
        if {$depth} {
            if {$word eq ".subckt"} { incr depth }
            if {$word eq ".ends"} { incr depth -1 }
            continue
        }
        if {$word eq ".subckt" && [lindex $words 1] in $provided} {
            lappend dropped [lindex $words 1]
            set depth 1
            continue
        }
        lappend kept $line
    }
    if {$depth} { Fail "[file tail $body]: a .subckt that the netlist defines has no .ends" }
    list "[join $kept \n]\n" $dropped
}

# once PATHS: every subcircuit that the files define is defined once; else an error
proc ::hoopgain::rfbench::once {paths} {
    set where [dict create]
    foreach path $paths {
        foreach name [definitions $path] { dict lappend where $name $path }
    }
    set twice {}
    dict for {name files} $where {
        if {[llength $files] > 1} { lappend twice "$name ([join $files {, }])" }
    }
    if {[llength $twice]} { Fail "subcircuits defined twice: [join $twice {; }]" }
    dict keys $where
}

package provide hoopgain::rfbench 0.1
