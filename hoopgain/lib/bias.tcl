package require Tcl 8.6
package require hoopgain::spice
namespace eval ::hoopgain::bias {
    # BVCEO minimum of each variant in the kit's process specification, volts
    variable bvceo {npn13g2 1.4 npn13g2l 1.4 npn13g2v 2.2}
    # BVEBO minimum, the same for the three variants
    variable bvebo {npn13g2 1.0 npn13g2l 1.0 npn13g2v 1.0}
    namespace export band share wake devices stress margin vbc safety header rawpoint
}

proc ::hoopgain::bias::Fail {message} {
    return -level 2 -code error -errorcode {HOOPGAIN BIAS} $message
}

# Tcl takes nan and inf for doubles; a simulator that prints them has failed
proc ::hoopgain::bias::Finite {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

proc ::hoopgain::bias::Number {text what} {
    if {![Finite $text]} { Fail "$what is not a number: \"$text\"" }
    return $text
}

# band DB DEVICES: the window of Ic/Ic_final that keeps S21 within DB, where S21 goes with the
# product of DEVICES transconductances and each gm with its collector current
proc ::hoopgain::bias::band {db devices} {
    Number $db "the S21 window"
    if {$db <= 0} { Fail "the S21 window must be positive: $db dB" }
    if {![string is integer -strict $devices] || $devices < 1} { Fail "gain devices must be a count of at least 1: \"$devices\"" }
    set edge [expr {$db / (20.0 * $devices)}]
    return [list [expr {10 ** (-$edge)}] [expr {10 ** $edge}]]
}

# share RATIO DEVICES: the S21 change in dB if every gain device moved by RATIO
proc ::hoopgain::bias::share {ratio devices} {
    if {$ratio <= 0} { return -Inf }
    return [expr {20.0 * $devices * log10($ratio)}]
}

proc ::hoopgain::bias::At {times shares t} {
    set n [llength $times]
    if {$t <= [lindex $times 0]} { return [lindex $shares 0] }
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times $i-1]
            set s0 [lindex $shares $i-1]
            set s1 [lindex $shares $i]
            if {$s0 == -Inf || $s1 == -Inf} { return $s1 }
            return [expr {$s0 + ($s1 - $s0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $shares end]
}

# wake TIMES VALUES FINAL EDGE ?options?: time from EDGE to the last moment the current VALUES
# lie outside the band around FINAL, the steady-state current from .op of the same deck.
# Returns a dict: t (seconds after EDGE), bound (exact or lower), end_db, drift_db.
# Still moving toward FINAL at the end of the run gives the run length as a lower bound.
# Settled away from FINAL, or moving away from it, is an error.
proc ::hoopgain::bias::wake {times values final edge args} {
    set options [dict merge {-db 1.0 -devices 3 -tail 100e-9 -length 600e-9 -settled 0.5 -drift 0.2} $args]
    foreach key {db devices tail length settled drift} { set $key [dict get $options -$key] }
    Number $final "the steady-state current"
    Number $edge "the enable edge"
    if {$final <= 0} { Fail "the steady-state current is not positive ($final A): the reference did not start" }
    set n [llength $times]
    if {$n != [llength $values]} { Fail "[llength $values] currents for $n time points" }
    if {$n < 3} { Fail "only $n time points" }
    set previous -Inf
    foreach t $times v $values {
        Number $t "a time point"
        Number $v "a current"
        if {$t <= $previous} { Fail "time points not increasing at $t" }
        set previous $t
    }
    set end [lindex $times end]
    if {$end - $edge < $length} {
        Fail [format "the run ends %.0f ns after the edge, less than %.0f ns" [expr {($end - $edge) * 1e9}] [expr {$length * 1e9}]]
    }

    set shares {}
    foreach v $values { lappend shares [share [expr {double($v) / $final}] $devices] }
    set last -1
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $shares $i]
        if {$s == -Inf || abs($s) > $db} { set last $i }
    }

    # the movement over the last TAIL is measured on the current itself, as the S21 change that
    # the same step would make at the final value: in dB, a current stuck near zero would seem to move
    set ratios {}
    foreach v $values { lappend ratios [expr {double($v) / $final}] }
    set endratio [lindex $ratios end]
    set tailratio [At $times $ratios [expr {$end - $tail}]]
    set movement [expr {abs([share [expr {1.0 + abs($endratio - $tailratio)}] $devices])}]
    set toward [expr {abs($endratio - 1.0) < abs($tailratio - 1.0)}]
    set endshare [lindex $shares end]
    set away [expr {$endshare == -Inf ? Inf : abs($endshare)}]
    set result [dict create end_db $endshare drift_db $movement]
    return [Finish $times $shares $last $edge $db $away $movement $settled $drift $toward $result]
}

proc ::hoopgain::bias::Finish {times shares last edge db away drift settled driftlimit toward result} {
    if {$away > $settled && $drift < $driftlimit} {
        Fail [format "settled away from steady state: %.3g dB off at the end, %.3g dB of drift in the last part of the run" $away $drift]
    }
    if {$away > $db} {
        if {!$toward} {
            Fail [format "moving away from steady state at the end of the run (%.3g dB off)" $away]
        }
        dict set result t [expr {[lindex $times end] - $edge}]
        dict set result bound lower
        return $result
    }
    if {$last < 0} {
        dict set result t 0.0
        dict set result bound exact
        return $result
    }

    # interpolate the band crossing between the last outside point and the next
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set s0 [lindex $shares $last]
    set s1 [lindex $shares $last+1]
    if {$s0 == -Inf} {
        set crossing $t1
    } else {
        set limit [expr {$s0 > 0 ? $db : -$db}]
        set crossing [expr {$t0 + ($limit - $s0) * ($t1 - $t0) / ($s1 - $s0)}]
    }
    dict set result t [expr {max(0.0, $crossing - $edge)}]
    dict set result bound exact
    return $result
}

# devices NETLIST CELL PATTERN: {instance model nodes} of every instance inside .subckt CELL
# (outside every .subckt when CELL is empty) whose model matches PATTERN, a case-insensitive glob;
# names come in lower case
proc ::hoopgain::bias::devices {netlist cell pattern} {
    if {![file readable $netlist]} { Fail "netlist missing: $netlist" }
    set subckts [::hoopgain::spice::subckts $netlist]
    set cell [string tolower $cell]
    if {![dict exists $subckts $cell]} { Fail "no .subckt $cell in $netlist" }
    set found {}
    foreach instance [dict get $subckts $cell instances] {
        lassign $instance name nodes model
        if {![llength $nodes]} { Fail "unreadable instance line in $netlist: $name $model" }
        if {[string match -nocase $pattern $model]} { lappend found [list $name $model $nodes] }
    }
    return $found
}

# stress VOLTAGES DEVICES: the largest |VGS|, |VDS| or |VGD| over MOS DEVICES (nodes d g s b);
# VOLTAGES maps node -> volts
proc ::hoopgain::bias::stress {voltages devices} {
    if {![llength $devices]} { Fail "no MOS device to judge" }
    set worst -Inf
    foreach device $devices {
        lassign $device name model nodes
        if {[llength $nodes] < 3} { Fail "$name has [llength $nodes] nodes" }
        lassign $nodes d g s
        foreach node [list $d $g $s] {
            if {![dict exists $voltages $node]} { Fail "no voltage for node $node of $name" }
        }
        set vd [dict get $voltages $d]
        set vg [dict get $voltages $g]
        set vs [dict get $voltages $s]
        set worst [expr {max($worst, abs($vg - $vs), abs($vd - $vs), abs($vg - $vd))}]
    }
    return $worst
}

# margin VOLTAGES DEVICES: the least BVCEO - VCE over HBT DEVICES (nodes c b e ...)
proc ::hoopgain::bias::margin {voltages devices} {
    variable bvceo
    if {![llength $devices]} { Fail "no HBT to judge" }
    set least Inf
    foreach device $devices {
        lassign $device name model nodes
        set variant [string tolower $model]
        if {![dict exists $bvceo $variant]} { Fail "no BVCEO known for $model ($name)" }
        lassign $nodes c b e
        foreach node [list $c $e] {
            if {![dict exists $voltages $node]} { Fail "no voltage for node $node of $name" }
        }
        set vce [expr {[dict get $voltages $c] - [dict get $voltages $e]}]
        set least [expr {min($least, [dict get $bvceo $variant] - $vce)}]
    }
    return $least
}

# vbc VOLTAGES DEVICES: the largest base-collector voltage over HBT DEVICES (nodes c b e ...), as a
# dict of value and name
proc ::hoopgain::bias::vbc {voltages devices} {
    if {![llength $devices]} { Fail "no HBT to judge" }
    set worst {}
    foreach device $devices {
        lassign $device name model nodes
        lassign $nodes c b
        foreach node [list $c $b] {
            if {![dict exists $voltages $node]} { Fail "no voltage for node $node of $name" }
        }
        set value [expr {[dict get $voltages $b] - [dict get $voltages $c]}]
        if {$worst eq {} || $value > [dict get $worst value]} { set worst [dict create value $value name $name] }
    }
    return $worst
}

# safety TIMES TRACES ?LIMIT?: the safe-area margins of HBTs over a transient. TRACES holds one
# {name model vce ic veb} a device, each a list over TIMES. Returns a dict of two dicts:
# soa, the least BVCEO - VCE where that device's Ic exceeds LIMIT (margin, name, t, ic, vce),
# veb, the least BVEBO - VEB at any time (margin, name, t, veb), and vbc, the largest base-collector
# voltage at any time (value, name, t).
proc ::hoopgain::bias::safety {times traces {limit 10e-6}} {
    variable bvceo
    variable bvebo
    Number $limit "the current limit"
    set n [llength $times]
    if {$n < 2} { Fail "only $n time points" }
    foreach t $times { Number $t "a time point" }
    if {![llength $traces]} { Fail "no HBT to judge" }
    set soa [dict create margin Inf name {} t {} ic {} vce {}]
    set veb [dict create margin Inf name {} t {} veb {}]
    set vbc [dict create value -Inf name {} t {}]
    foreach trace $traces {
        lassign $trace name model vces ics vebs
        set variant [string tolower $model]
        if {![dict exists $bvceo $variant]} { Fail "no breakdown voltage known for $model ($name)" }
        foreach series [list $vces $ics $vebs] what {VCE Ic VEB} {
            if {[llength $series] != $n} { Fail "$name: [llength $series] values of $what for $n time points" }
        }
        set ceo [dict get $bvceo $variant]
        set ebo [dict get $bvebo $variant]
        foreach t $times vce $vces ic $ics reverse $vebs {
            Number $vce "VCE of $name"
            Number $ic "Ic of $name"
            Number $reverse "VEB of $name"
            if {$ic > $limit && $ceo - $vce < [dict get $soa margin]} {
                set soa [dict create margin [expr {$ceo - $vce}] name $name t $t ic $ic vce $vce]
            }
            if {$ebo - $reverse < [dict get $veb margin]} {
                set veb [dict create margin [expr {$ebo - $reverse}] name $name t $t veb $reverse]
            }
            if {-$reverse - $vce > [dict get $vbc value]} {
                set vbc [dict create value [expr {-$reverse - $vce}] name $name t $t]
            }
        }
    }
    if {[dict get $soa name] eq {}} { Fail "no HBT carried more than [expr {$limit * 1e6}] uA: nothing woke" }
    return [dict create soa $soa veb $veb vbc $vbc]
}

# header CORNER: .lib lines, temperature and supply of a corner of the specification or of a
# crossing of transistors against passives, for runs outside signoff
proc ::hoopgain::bias::header {corner} {
    set table {
        tt        {mos_tt hbt_typ res_typ cap_typ 27}
        slow_hot  {mos_ss hbt_wcs res_wcs cap_wcs 85}
        slow_cold {mos_ss hbt_wcs res_wcs cap_wcs -40}
        fast_hot  {mos_ff hbt_bcs res_bcs cap_bcs 85}
        fast_cold {mos_ff hbt_bcs res_bcs cap_bcs -40}
        slow_rcfast_hot  {mos_ss hbt_wcs res_bcs cap_bcs 85}
        slow_rcfast_cold {mos_ss hbt_wcs res_bcs cap_bcs -40}
        fast_rcslow_hot  {mos_ff hbt_bcs res_wcs cap_wcs 85}
        fast_rcslow_cold {mos_ff hbt_bcs res_wcs cap_wcs -40}
    }
    if {![dict exists $table $corner]} { Fail "unknown corner \"$corner\"" }
    lassign [dict get $table $corner] mos hbt res cap temp
    return [join [list \
        ".lib cornerMOSlv.lib $mos" ".lib cornerMOShv.lib $mos" ".lib cornerHBT.lib $hbt" \
        ".lib cornerRES.lib $res" ".lib cornerCAP.lib $cap" ".temp $temp" ".param vdd = 2.5"] \n]
}
# rawpoint PATH: name -> value of the one point of an ASCII rawfile (ngspice `write` after op),
# with v(...) taken off node names; a current keeps its i(...), since a source and a node may share a name
proc ::hoopgain::bias::rawpoint {path} {
    if {![file readable $path]} { Fail "rawfile missing: $path" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set count {}
    set names {}
    set values {}
    set section head
    foreach line $lines {
        switch $section {
            head {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
                if {[regexp {^No\. Points:\s*(\d+)} $line -> points] && $points != 1} { Fail "$path holds $points points, not one" }
                if {[string match Variables:* $line]} { set section names }
            }
            names {
                if {[string match Values:* $line]} { set section values; continue }
                if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> index name]} { Fail "$path: unparsed variable line: $line" }
                if {$index != [llength $names]} { Fail "$path: variable $index out of order" }
                regexp {^v\((.*)\)$} $name -> name
                set name [string tolower $name]
                if {$name in $names} { Fail "$path: variable $name appears twice" }
                lappend names $name
            }
            values {
                if {[string trim $line] eq {}} continue
                set words [regexp -all -inline {\S+} $line]
                if {![llength $values]} {
                    if {[llength $words] != 2 || [lindex $words 0] ne "0"} { Fail "$path: unparsed first value line: $line" }
                    set words [lrange $words 1 end]
                }
                if {[llength $words] != 1 || ![Finite [lindex $words 0]]} { Fail "$path: unparsed value line: $line" }
                lappend values [lindex $words 0]
            }
        }
    }
    if {$count eq {} || $section ne "values"} { Fail "$path is not an ASCII rawfile" }
    if {[llength $names] != $count || [llength $values] != $count} {
        Fail "$path: $count variables announced, [llength $names] named and [llength $values] values"
    }
    set point [dict create]
    foreach name $names value $values { dict set point $name $value }
    return $point
}
package provide hoopgain::bias 0.1
