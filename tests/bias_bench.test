source [file join [file dirname [info script]] common.tcl]
package require hoopgain::bias

set ::netlist [file join $::root build netlists lna24_bias.spice]
set ::bench [file join $::root tools benches lna24_bias.tcl]
set ::work [file join $::root build tests bias_bench]

proc runbench {kind netlist folder} {
    set rc [catch {exec [info nameofexecutable] $::bench $kind --corner tt --netlist $netlist --folder [file join $::work $folder] 2>@1} out]
    list $rc $out
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out -> value]} { error "no $name in:\n$out" }
    return $value
}

# a copy of the netlist with every match of a line pattern replaced
proc variant {name pattern replacement} {
    set f [open $::netlist]; set text [read $f]; close $f
    if {![regsub -all -line -nocase $pattern $text $replacement text]} { error "$pattern not in $::netlist" }
    file mkdir $::work
    set path [file join $::work $name.spice]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

proc size {instance key} {
    set f [open $::netlist]; set text [read $f]; close $f
    if {![regexp -line -nocase "^$instance \[^\\n\]* $key=(\\S+)" $text -> value]} { error "no $key on $instance" }
    ::hoopgain::units::spice $value
}

file delete -force $::work
lassign [runbench op $::netlist op] ::oprc ::op

test op-runs {the op bench runs at tt on the schematic netlist} -body { set ::oprc } -result 0

# second method: the lv devices are MN0 (gate and drain NG) and MNS (drain F, gate NG), both with their
# sources on VSS, so the worst pair awake is V(F) or V(NG)
test op-lv-second-method {lv_mos_v_max equals the largest of V(F), V(NG) and V(F) - V(NG)} -body {
    set point [::hoopgain::bias::rawpoint [file join $::work op op_awake.raw]]
    set vf [dict get $point xdut.f]
    set vng [dict get $point xdut.ng]
    set second [expr {max($vf, $vng, abs($vf - $vng))}]
    expr {abs([figure $::op lv_mos_v_max] - $second) < 1e-6}
} -result 1

# hand: the PTAT core sets I0 = VT ln 8 / RP, MP3 gives QR eight times I0, and RE raises Q1's
# density over QR's by k = exp(8 I0 RE / VT); Q1 has four times QR's emitter area
test op-q1-hand {Q1's current within 10% of the hand value from rppd's 260 ohm per square} -body {
    set vt 0.025852
    set rp [expr {260.0 * [size XRP l] / ([size XRP w] + 6e-9)}]
    set re [expr {260.0 * [size XRE l] / ([size XRE w] + 6e-9)}]
    set mirror [expr {[size XMP3 w] / [size XMP1 w]}]
    set i0 [expr {$vt * log(8) / $rp}]
    set k [expr {exp($mirror * $i0 * $re / $vt)}]
    set hand [expr {4 * $k * $mirror * $i0}]
    set simulated [expr {[figure $::op ic_q1_ratio] * 1.15e-3}]
    set error [expr {abs($simulated / $hand - 1)}]
    if {$error > 0.10} { return "simulated [format %.4g $simulated] A against hand [format %.4g $hand] A" }
    return ok
} -result ok

# hand: QA against the eight QB in parallel puts VT ln 8 = 53.75 mV across RP
test op-ptat-hand {V(B) within 5% of VT ln 8 at 27 C} -body {
    set point [::hoopgain::bias::rawpoint [file join $::work op op_awake.raw]]
    set hand [expr {0.025852 * log(8)}]
    expr {abs([dict get $point xdut.b] / $hand - 1) < 0.05}
} -result 1

# second method: VBC of QR, the QB row and the four loads from the awake rawfile; the diodes QA and QD
# are left out
test op-vbc-second-method {vbc_max_v equals the largest VBC of QR, QB and the four loads} -body {
    set point [::hoopgain::bias::rawpoint [file join $::work op op_awake.raw]]
    set v [dict create 0 0.0]
    dict for {name value} $point { dict set v $name $value }
    set second [expr {max([dict get $v xdut.br] - [dict get $v xdut.er], [dict get $v xdut.a] - [dict get $v xdut.pg], [dict get $v vb1] - [dict get $v x], \
        [dict get $v vb2] - [dict get $v c2], [dict get $v vb3] - [dict get $v s], [dict get $v vb4] - [dict get $v c4])}]
    expr {abs([figure $::op vbc_max_v] - $second) < 1e-6}
} -result 1

test op-asleep {asleep, the supply current is under 1 uA and positive} -body {
    set i [figure $::op isleep_ua]
    expr {$i > 0 && $i < 1}
} -result 1

lassign [runbench wake $::netlist wake] ::wakerc ::wake
test wake-runs {the wake bench runs and every device settles inside the run} -body {
    list $::wakerc [regexp -all {\(exact\)} $::wake]
} -result {0 4}
test wake-within {t_wake_ns lies between 7 and 25 hold time constants of 10 ns} -body {
    set t [figure $::wake t_wake_ns]
    expr {$t > 70 && $t < 250}
} -result 1

# second method: ngspice's own vector arithmetic on a fresh run marks the points where Q2 or Q4 carries
# more than 10 uA and takes the least 1.4 V - VCE there; at tt the bench names one of them as the worst
test wake-soa-second-method {soa_margin_v equals the least BVCEO margin of Q2 and Q4 from ngspice's meas} -body {
    set folder [file join $::work wake_second]
    ::hoopgain::spice::runfolder $folder
    set deck "* second reading of the safe area\n.include [file join $::work wake corner.inc]\n.include $::netlist\n"
    append deck ".include [file join $::root designs lna24 benches bias_loads.sp]\n.control\n"
    append deck "save all @q.xq2.qnpn13g2l\[ic\] @q.xq4.qnpn13g2\[ic\]\ntran 0.1n 3010n 0 0.2n\n"
    foreach n {2 4} node {x s} {
        append deck "let on$n = @q.xq$n.qnpn13g2[expr {$n == 2 ? {l} : {}}]\[ic\] gt 10u\n"
        append deck "let margin$n = on$n * (1.4 - (v(vdd) - v($node))) + (1 - on$n) * 9\n"
        append deck "meas tran least$n min margin$n\n"
    }
    append deck ".endc\n.end\n"
    set f [open [file join $folder second.sp] w]; puts $f $deck; close $f
    set out [::hoopgain::spice::run $folder second.sp]
    foreach n {2 4} {
        if {![regexp -line "^least$n\\s+=\\s+(\\S+)" $out -> least$n]} { error "no least$n in:\n$out" }
    }
    set second [expr {min($least2, $least4)}]
    set reading [figure $::wake soa_margin_v]
    if {abs($reading - $second) > 1e-3} { return "bench $reading V, second method $second V" }
    return ok
} -result ok

test wake-safe-printed {the wake bench prints both safe-area margins and the devices that set them} -body {
    list [string is double -strict [figure $::wake soa_margin_v]] [string is double -strict [figure $::wake veb_margin_v]] \
        [regexp {least BVCEO margin: \S+ at} $::wake] [regexp {least BVEBO margin: \S+ at} $::wake]
} -result {1 1 1 1}

# tenfold hold capacitor: tau 100 ns, so Q1 needs over 300 ns; the bench prints it and exits 0
test wake-hold-x10 {Q1's hold capacitor ten times larger reads over 200 ns and exits 0} -body {
    set path [variant hold_x10 {^(XCH1 H1 VSS cap_cmim .*) m=1$} {\1 m=10}]
    lassign [runbench wake $path wake_x10] rc out
    list $rc [expr {[figure $out t_wake_ns] > 200}]
} -result {0 1}

# a reference that never starts is never read as awake: the bench fails, or, where the stage currents
# still creep toward their sub-nanoampere steady state at the falling edge (the precharge followers leave
# nodes X and S charged), it reads the whole awake run as a lower bound
test wake-reference-off {the mirror held off fails the wake bench or reads the run length} -body {
    set path [variant reference_off {^XMP3 D1 PG } {XMP3 D1 VDD }]
    lassign [runbench wake $path wake_off] rc out
    expr {$rc == 1 ? [string match *Q1:* $out] : [figure $out t_wake_ns] >= 1000}
} -result 1

test op-missing-netlist {a missing netlist fails the op bench} -body {
    lindex [runbench op /nonexistent/lna24_bias.spice missing] 0
} -result 1

test op-no-lv {a netlist with no sg13_lv device fails the op bench} -body {
    set path [variant no_lv { sg13_lv_nmos } { sg13_hv_nmos }]
    lassign [runbench op $path no_lv] rc out
    list $rc [string match {*no sg13_lv device*} $out]
} -result {1 1}

cleanupTests
