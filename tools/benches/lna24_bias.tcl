set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root hoopgain]
package require hoopgain::spice
package require hoopgain::bias

set usage "usage: lna24_bias.tcl op|wake \[--corner NAME --netlist PATH --folder DIR\]"
set bench [lindex $argv 0]
if {$bench ni {op wake}} { puts stderr $usage; exit 2 }
set options [dict create --corner {} --netlist {} --folder {}]
foreach {key value} [lrange $argv 1 end] {
    if {![dict exists $options $key] || $value eq {}} { puts stderr $usage; exit 2 }
    dict set options $key $value
}
set body [file join $root designs lna24 benches bias_loads.sp]

proc fail {message} {
    puts stderr "lna24_bias $::bench: $message"
    exit 1
}

proc readfile {path} {
    if {![file readable $path]} { fail "missing file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc writefile {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# under signoff the header, netlist, folder and temperature come from the environment;
# by hand they come from a corner of the specification
if {[dict get $options --corner] eq {}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq {}} { fail "$name is not set (give --corner, --netlist and --folder to run by hand)" }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set folder $::env(SIGNOFF_DIR)
    set temperature $::env(SIGNOFF_TEMP)
    readfile $header
} else {
    foreach key {--netlist --folder} {
        if {[dict get $options $key] eq {}} { puts stderr $usage; exit 2 }
    }
    set netlist [file normalize [dict get $options --netlist]]
    set folder [dict get $options --folder]
    if {[catch {::hoopgain::bias::header [dict get $options --corner]} text]} { fail $text }
    regexp {\.temp (\S+)} $text -> temperature
    file mkdir $folder
    set header [file normalize [file join $folder corner.inc]]
    writefile $header $text\n
}
if {![string is double -strict $temperature]} { fail "temperature is not a number: $temperature" }
if {[catch {::hoopgain::spice::runfolder $folder} message]} { fail $message }
set bodytext [readfile $body]
if {![regexp -line {^\.param ic_plan = (\S+)$} $bodytext -> plan]} { fail "$body gives no ic_plan" }
set plan [::hoopgain::units::spice $plan]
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
                if {![dict exists $top bench_$name]} { fail "bench_$name not printed for the $state state" }
                dict set currents $state $name [dict get $top bench_$name]
            }
            if {[catch {
                dict set stress $state [::hoopgain::bias::stress $cell $lv]
                if {$state eq "awake"} {
                    set margin [expr {min([::hoopgain::bias::margin $cell $hbt], [::hoopgain::bias::margin $top $loads])}]
                }
            } message]} { fail "$state: $message" }
        }

        set awake [dict get $currents awake]
        puts [format "idd_ma = %.6g" [expr {1e3 * [dict get $awake idd]}]]
        puts [format "icell_ma = %.6g" [expr {1e3 * [dict get $awake icell]}]]
        puts [format "isleep_ua = %.6g" [expr {1e6 * [dict get $currents asleep idd]}]]
        puts [format "lv_mos_v_max = %.6g" [expr {max([dict get $stress awake], [dict get $stress asleep])}]]
        puts [format "hbt_vce_margin_v = %.6g" $margin]
        set kelvin [expr {$temperature + 273.15}]
        foreach n {1 2 3 4} {
            set ratio [expr {[dict get $awake ic$n] / $plan}]
            puts [format "ic_q${n}_ratio = %.6g" $ratio]
            puts [format "gm_q${n}_ratio = %.6g" [expr {$ratio * 300.15 / $kelvin}]]
        }
    }
    wake {
        file delete [file join $folder final.raw] [file join $folder wake.dat]
        set control "set filetype=ascii\nop\nlet bench_final1 = i(vq1)\nlet bench_final2 = i(vq2)\nlet bench_final3 = i(vq3)\nlet bench_final4 = i(vq4)\n"
        append control "write final.raw\n"
        append control "tran 0.1n 1010n 0 0.2n\nwrdata wake.dat i(vq1) i(vq2) i(vq3) i(vq4)\n"
        writefile [file join $folder wake.sp] [deck $control]
        if {[catch {::hoopgain::spice::run $folder wake.sp} output]} { fail $output }
        writefile [file join $folder wake.out] $output
        if {[catch {::hoopgain::bias::rawpoint [file join $folder final.raw]} finals]} { fail $finals }
        foreach n {1 2 3 4} {
            if {![dict exists $finals bench_final$n]} { fail "final.raw holds no bench_final$n" }
        }

        set times {}
        set columns {{} {} {} {}}
        foreach line [split [readfile [file join $folder wake.dat]] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words]} continue
            if {[llength $words] != 8} { fail "wake.dat: unparsed line: $line" }
            lappend times [lindex $words 0]
            foreach n {0 1 2 3} { lset columns $n [concat [lindex $columns $n] [list [lindex $words [expr {2 * $n + 1}]]]] }
        }
        set edge 10e-9
        set worst {}
        foreach n {1 2 3 4} {
            if {[catch {::hoopgain::bias::wake $times [lindex $columns $n-1] [dict get $finals bench_final$n] $edge} result]} {
                fail "Q$n: $result"
            }
            puts [format "wake Q%d: %.1f ns (%s), %.3g dB off at the end" $n [expr {[dict get $result t] * 1e9}] [dict get $result bound] [dict get $result end_db]]
            if {$worst eq {} || [dict get $result t] > [dict get $worst t]} { set worst $result }
        }
        puts [format "t_wake_ns = %.6g" [expr {[dict get $worst t] * 1e9}]]
    }
}
