set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root hoopgain]
package require hoopgain::spice
package require hoopgain::bias

source [file join $root tools benches command.tcl]

set usage "usage: lna24_bias.tcl op|wake \[--corner NAME --netlist PATH --folder DIR\]"
lassign [arguments {op wake} {--corner --netlist --folder} $usage] bench options
set prefix "lna24_bias $bench"
set body [file join $root designs lna24 benches bias_loads.sp]

# under signoff the header, netlist, folder and temperature come from the environment;
# by hand they come from a corner of the specification
set run [corner $options $usage]
dict with run {}
set bodytext [readfile $body]
if {![regexp -line {^\.param ic_plan = (\S+)$} $bodytext -> plan]} { fail "$body gives no ic_plan" }
set plan [::hoopgain::units::spice $plan]
if {![regexp -line {^VEN EN 0 dc \{vdd\} pulse\(0 \{vdd\} (\S+) (\S+) \S+ (\S+) \S+\)$} $bodytext -> delay ramp width]} {
    fail "$body gives no EN pulse of the form pulse(0 {vdd} DELAY RISE FALL WIDTH PERIOD)"
}
# EN falls WIDTH after its rise; the run goes on 2 us asleep
set edge [::hoopgain::units::spice $delay]
set fall [expr {$edge + [::hoopgain::units::spice $ramp] + [::hoopgain::units::spice $width]}]
set stop [expr {round(($fall + 2e-6) * 1e9)}]
readfile $netlist

proc deck {control} {
    global header netlist body
    return "* lna24_bias $::bench bench\n.include $header\n.include $netlist\n.include $body\n.control\n$control\n.endc\n.end\n"
}

# ports of lna24_bias as the bench's XDUT connects them
proc portmap {netlist body} {
    if {[catch {
        set ports [dict get [::hoopgain::spice::subckts $netlist] lna24_bias ports]
        set duts [lsearch -all -inline -index 0 [dict get [::hoopgain::spice::subckts $body] {} instances] xdut]
    } message]} { fail $message }
    if {[llength $duts] != 1} { fail "$body holds [llength $duts] XDUT instances, not one" }
    set nets [lindex $duts 0 1]
    if {[llength $ports] != [llength $nets]} { fail "lna24_bias has ports $ports, the bench connects [llength $nets]" }
    set map [dict create]
    foreach port $ports net $nets { dict set map $port $net }
    return $map
}

# node voltages of one operating point, with the cell's nodes under their own names
proc voltages {point map} {
    set cell [dict create]
    set top [dict create 0 0.0]
    dict for {node value} $point {
        if {[string match xdut.* $node]} {
            dict set cell [string range $node 5 end] $value
        } else {
            dict set top $node $value
        }
    }
    dict for {port net} $map {
        if {![dict exists $top $net]} { fail "no voltage for the bench net $net" }
        dict set cell $port [dict get $top $net]
    }
    return [list $cell $top]
}

# HBTs of the cell and of the bench with their collector current and the VCE and VEB expressions
# in bench nets: {index name model current vce veb}
proc safetraces {cell loads map} {
    set traces {}
    foreach group [list $cell $loads] prefix {xdut. {}} {
        foreach device $group {
            lassign $device name model nodes
            if {[llength $nodes] < 3} { fail "$name has [llength $nodes] nodes" }
            set voltages {}
            foreach node [lrange $nodes 0 2] {
                if {$prefix eq {}} {
                    set net $node
                } elseif {[dict exists $map [string toupper $node]] || [dict exists $map $node]} {
                    set net [expr {[dict exists $map $node] ? [dict get $map $node] : [dict get $map [string toupper $node]]}]
                } else {
                    set net $prefix$node
                }
                lappend voltages [expr {$net eq "0" ? "0" : "v($net)"}]
            }
            lassign $voltages c b e
            set current "@q.$prefix$name.q[string tolower $model]\[ic\]"
            lappend traces [list [llength $traces] $prefix$name $model $current "$c - $e" "$e - $b"]
        }
    }
    return $traces
}

# the number of time points up to LIMIT
proc until {times limit} {
    set count 0
    while {$count < [llength $times] && [lindex $times $count] <= $limit} { incr count }
    return $count
}

# COUNT columns of a wrdata file, each vector after its own time column: {times columns}
proc columns {path count} {
    set times {}
    set columns [lrepeat $count {}]
    foreach line [split [readfile $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 2 * $count} { fail "[file tail $path]: unparsed line: [string range $line 0 200]" }
        lappend times [lindex $words 0]
        for {set n 0} {$n < $count} {incr n} {
            lset columns $n end+1 [lindex $words [expr {2 * $n + 1}]]
        }
    }
    if {![llength $times]} { fail "[file tail $path] holds no data" }
    return [list $times $columns]
}

switch $bench {
    op {
        if {[catch {
            set lv [::hoopgain::bias::devices $netlist lna24_bias sg13_lv_*]
            set hbt [::hoopgain::bias::devices $netlist lna24_bias npn13G2*]
            set loads [::hoopgain::bias::devices $body {} npn13G2*]
        } message]} { fail $message }
        if {![llength $lv]} { fail "no sg13_lv device in lna24_bias: lv_mos_v_max cannot be judged" }
        # values go through rawfiles: ngspice's notes on stderr can land inside printed lines
        set control "set filetype=ascii\n"
        foreach state {awake asleep} {
            file delete [file join $folder op_$state.raw]
            if {$state eq "asleep"} { append control "alter ven dc = 0\n" }
            append control "op\n"
            append control "let bench_idd = -i(vdd)\nlet bench_icell = i(vcell)\n"
            append control "let bench_ic1 = i(vq1)\nlet bench_ic2 = i(vq2)\nlet bench_ic3 = i(vq3)\nlet bench_ic4 = i(vq4)\n"
            append control "write op_$state.raw\n"
        }
        writefile [file join $folder op.sp] [deck $control]
        if {[catch {::hoopgain::spice::run $folder op.sp} output]} { fail $output }
        writefile [file join $folder op.out] $output
        set map [portmap $netlist $body]

        set currents [dict create]
        foreach state {awake asleep} {
            if {[catch {::hoopgain::bias::rawpoint [file join $folder op_$state.raw]} point]} { fail $point }
            lassign [voltages $point $map] cell top
            foreach name {idd icell ic1 ic2 ic3 ic4} {
                if {![dict exists $top i(bench_$name)]} { fail "bench_$name not written for the $state state" }
                dict set currents $state $name [dict get $top i(bench_$name)]
            }
            if {[catch {
                dict set stress $state [::hoopgain::bias::stress $cell $lv]
                if {$state eq "awake"} {
                    set margin [expr {min([::hoopgain::bias::margin $cell $hbt], [::hoopgain::bias::margin $top $loads])}]
                    # a diode-connected HBT has VBC = 0 by its wiring, and is left out
                    set junctions [list [::hoopgain::bias::vbc $top $loads]]
                    set others [lmap device $hbt { expr {[lindex $device 2 0] eq [lindex $device 2 1] ? [continue] : $device} }]
                    if {[llength $others]} { lappend junctions [::hoopgain::bias::vbc $cell $others] }
                }
            } message]} { fail "$state: $message" }
        }

        set awake [dict get $currents awake]
        puts [format "idd_ma = %.6g" [expr {1e3 * [dict get $awake idd]}]]
        puts [format "icell_ma = %.6g" [expr {1e3 * [dict get $awake icell]}]]
        puts [format "isleep_ua = %.6g" [expr {1e6 * [dict get $currents asleep idd]}]]
        puts [format "lv_mos_v_max = %.6g" [expr {max([dict get $stress awake], [dict get $stress asleep])}]]
        puts [format "hbt_vce_margin_v = %.6g" $margin]
        set forward [lindex [lsort -real -decreasing -index 1 $junctions] 0]
        puts [format "largest VBC: %s" [dict get $forward name]]
        puts [format "vbc_max_v = %.6g" [dict get $forward value]]
        set kelvin [expr {$temperature + 273.15}]
        foreach n {1 2 3 4} {
            set ratio [expr {[dict get $awake ic$n] / $plan}]
            puts [format "ic_q${n}_ratio = %.6g" $ratio]
            puts [format "gm_q${n}_ratio = %.6g" [expr {$ratio * 300.15 / $kelvin}]]
        }
    }
    wake {
        if {[catch {
            set hbt [::hoopgain::bias::devices $netlist lna24_bias npn13G2*]
            set loads [::hoopgain::bias::devices $body {} npn13G2*]
        } message]} { fail $message }
        set map [portmap $netlist $body]
        set traces [safetraces $hbt $loads $map]

        file delete [file join $folder final.raw] [file join $folder wake.dat] [file join $folder safe.dat]
        set control "set filetype=ascii\nop\nlet bench_final1 = i(vq1)\nlet bench_final2 = i(vq2)\nlet bench_final3 = i(vq3)\nlet bench_final4 = i(vq4)\n"
        append control "write final.raw\ndestroy all\n"
        append control "save i(vq1) i(vq2) i(vq3) i(vq4) [join [lmap trace $traces { lindex $trace 3 }]] all\n"
        append control "tran 0.1n ${stop}n 0 0.2n\nwrdata wake.dat i(vq1) i(vq2) i(vq3) i(vq4)\n"
        set vectors {}
        foreach trace $traces {
            lassign $trace index name model current vce veb
            append control "let safe_vce$index = $vce\nlet safe_veb$index = $veb\n"
            lappend vectors safe_vce$index $current safe_veb$index
        }
        append control "wrdata safe.dat [join $vectors]\n"
        writefile [file join $folder wake.sp] [deck $control]
        if {[catch {::hoopgain::spice::run $folder wake.sp} output]} { fail $output }
        writefile [file join $folder wake.out] $output
        if {[catch {::hoopgain::bias::rawpoint [file join $folder final.raw]} finals]} { fail $finals }
        foreach n {1 2 3 4} {
            if {![dict exists $finals i(bench_final$n)]} { fail "final.raw holds no bench_final$n" }
        }

        # the wake is judged up to the falling edge of EN
        lassign [columns [file join $folder wake.dat] 4] times columns
        set awake [until $times $fall]
        set times [lrange $times 0 $awake-1]
        set worst {}
        foreach n {1 2 3 4} {
            set values [lrange [lindex $columns $n-1] 0 $awake-1]
            if {[catch {::hoopgain::bias::wake $times $values [dict get $finals i(bench_final$n)] $edge} result]} {
                fail "Q$n: $result"
            }
            puts [format "wake Q%d: %.1f ns (%s), %.3g dB off at the end" $n [expr {[dict get $result t] * 1e9}] [dict get $result bound] [dict get $result end_db]]
            if {$worst eq {} || [dict get $result t] > [dict get $worst t]} { set worst $result }
        }
        puts [format "t_wake_ns = %.6g" [expr {[dict get $worst t] * 1e9}]]

        # safe area of every HBT, asleep, through the wake and past the falling edge
        lassign [columns [file join $folder safe.dat] [expr {3 * [llength $traces]}]] times columns
        set judged {}
        foreach trace $traces {
            lassign $trace index name model
            lappend judged [list $name $model {*}[lrange $columns [expr {3 * $index}] [expr {3 * $index + 2}]]]
        }
        if {[catch {::hoopgain::bias::safety $times $judged} safe]} { fail $safe }
        set soa [dict get $safe soa]
        set veb [dict get $safe veb]
        puts [format "least BVCEO margin: %s at %.1f ns, Ic %.3g uA, VCE %.3f V" [dict get $soa name] \
            [expr {[dict get $soa t] * 1e9}] [expr {[dict get $soa ic] * 1e6}] [dict get $soa vce]]
        puts [format "least BVEBO margin: %s at %.1f ns, VEB %.3f V" [dict get $veb name] [expr {[dict get $veb t] * 1e9}] [dict get $veb veb]]
        set vbc [dict get $safe vbc]
        puts [format "largest VBC over the run: %s at %.1f ns, %.3f V" [dict get $vbc name] [expr {[dict get $vbc t] * 1e9}] [dict get $vbc value]]

        # the same up to the falling edge of EN
        set awake [until $times $fall]
        set waking [lmap trace $judged { list {*}[lrange $trace 0 1] {*}[lmap series [lrange $trace 2 end] { lrange $series 0 $awake-1 }] }]
        if {[catch {::hoopgain::bias::safety [lrange $times 0 $awake-1] $waking} safe]} { fail $safe }
        set vbc [dict get $safe vbc]
        puts [format "largest VBC during the wake: %s at %.1f ns" [dict get $vbc name] [expr {[dict get $vbc t] * 1e9}]]
        puts [format "vbc_wake_max_v = %.6g" [dict get $vbc value]]
        puts [format "soa_margin_v = %.6g" [dict get $soa margin]]
        puts [format "veb_margin_v = %.6g" [dict get $veb margin]]
    }
}
