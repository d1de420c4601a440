source [file join [file dirname [info script]] common.tcl]
package require hoopgain::bias
namespace import ::hoopgain::bias::*

# numbers within 1e-5 relative
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach w $expected g $actual {
        if {![string is double -strict $g] || abs($g - $w) > 1e-5 * max(abs($w), 1e-9)} { return 0 }
    }
    return 1
}
customMatch near near

# synthetic wake: a current that starts at EDGE and approaches FINAL as 1 - a exp(-t/tau)
proc rising {tau amplitude {edge 10e-9} {stop 1010e-9} {step 0.2e-9}} {
    set times {}; set values {}
    for {set i 0} {$i * $step <= $stop + 1e-15} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        if {$t <= $edge} {
            lappend values 0.0
        } else {
            lappend values [expr {1e-3 * (1.0 - $amplitude * exp(-($t - $edge) / $tau))}]
        }
    }
    list $times $values
}

proc flat {level {stop 1010e-9} {step 0.2e-9}} {
    set times {}; set values {}
    for {set i 0} {$i * $step <= $stop + 1e-15} {incr i} {
        lappend times [expr {$i * $step}]
        lappend values [expr {$i * $step <= 10e-9 ? 0.0 : 1e-3 * $level}]
    }
    list $times $values
}

# band: 1 dB of S21 over three gain devices is 10^(+-1/60) of each current
test band-three {1 dB over three devices} -body { band 1 3 } -match near -result {0.962351 1.039122}
test band-one {one device: the 12% of Ic per dB of the first budget} -body { band 1 1 } -match near -result {0.891251 1.122018}
test band-zero {a zero window fails} -body { band 0 3 } -returnCodes error -match glob -result {*must be positive*}
test band-count {a fractional device count fails} -body { band 1 2.5 } -returnCodes error -match glob -result {*count*}
test band-garbled {a garbled window fails} -body { band 1dB 3 } -returnCodes error -match glob -result {*not a number*}

# wake against the hand value: from below, 1 - exp(-x) reaches 10^(-1/60) at x = -ln(1 - 0.962351)
test wake-rising {tau 10 ns from below: 32.79 ns} -body {
    lassign [rising 10e-9 1.0] times values
    set result [wake $times $values 1e-3 10e-9]
    list [format %.2f [expr {[dict get $result t] * 1e9}]] [dict get $result bound]
} -result {32.79 exact}
# from above, 1 + 0.5 exp(-x) falls to 10^(1/60) at x = ln(0.5 / 0.039122)
test wake-falling {overshoot from above: 25.48 ns} -body {
    lassign [rising 10e-9 -0.5] times values
    set result [wake $times $values 1e-3 10e-9]
    format %.2f [expr {[dict get $result t] * 1e9}]
} -result {25.48}
test wake-factor {tau doubled reads twice the time} -body {
    lassign [rising 20e-9 1.0] times values
    format %.1f [expr {[dict get [wake $times $values 1e-3 10e-9] t] * 1e9}]
} -result {65.6}
test wake-still-moving {tau 400 ns: the run length as a lower bound, no error} -body {
    lassign [rising 400e-9 1.0] times values
    set result [wake $times $values 1e-3 10e-9]
    list [format %.0f [expr {[dict get $result t] * 1e9}]] [dict get $result bound]
} -result {1000 lower}
test wake-settled-away {flat 10% low: settled away, an error} -body {
    lassign [flat 0.9] times values
    wake $times $values 1e-3 10e-9
} -returnCodes error -match glob -result {settled away*}
test wake-inside-but-off {flat 0.6 dB low is inside the band but settled away} -body {
    lassign [flat [expr {10 ** (-0.6 / 60)}]] times values
    wake $times $values 1e-3 10e-9
} -returnCodes error -match glob -result {settled away*}
test wake-just-inside {flat 0.49 dB low passes as settled} -body {
    lassign [flat [expr {10 ** (-0.49 / 60)}]] times values
    dict get [wake $times $values 1e-3 10e-9] bound
} -result exact
test wake-moving-away {a current drifting away at the end is an error} -body {
    lassign [rising 10e-9 1.0] times values
    set n [llength $values]
    for {set i [expr {$n - 800}]} {$i < $n} {incr i} { lset values $i [expr {[lindex $values $i] * (1.0 - 0.2 * ($i - $n + 800) / 800.0)}] }
    wake $times $values 1e-3 10e-9
} -returnCodes error -match glob -result {moving away*}
test wake-never-started {steady state running but the transient stuck near zero fails as settled away} -body {
    lassign [flat 1e-7] times values
    wake $times $values 1e-3 10e-9
} -returnCodes error -match glob -result {settled away*}
test wake-stuck-reference {a reference stuck at zero fails} -body {
    lassign [flat 0.0] times values
    wake $times $values 0.0 10e-9
} -returnCodes error -match glob -result {*did not start*}
test wake-short-run {a run shorter than 600 ns after the edge fails} -body {
    lassign [rising 10e-9 1.0 10e-9 500e-9] times values
    wake $times $values 1e-3 10e-9
} -returnCodes error -match glob -result {*less than 600 ns*}
test wake-garbled {a garbled current fails} -body {
    lassign [rising 10e-9 1.0] times values
    lset values 20 1.2mA
    wake $times $values 1e-3 10e-9
} -returnCodes error -match glob -result {*not a number*}
test wake-nan {a nan current fails rather than reading as inside the band} -body {
    lassign [rising 10e-9 1.0] times values
    lset values end nan
    wake $times $values 1e-3 10e-9
} -returnCodes error -match glob -result {*not a number*}
test wake-lengths {unequal lists fail} -body {
    lassign [rising 10e-9 1.0] times values
    wake $times [lrange $values 1 end] 1e-3 10e-9
} -returnCodes error -match glob -result {*currents for*}
test wake-order {time points out of order fail} -body {
    lassign [rising 10e-9 1.0] times values
    lset times 30 0.0
    wake $times $values 1e-3 10e-9
} -returnCodes error -match glob -result {*not increasing*}

# terminals from a netlist
set cases [file join $::root tests cases bias_netlist.spice]
test devices-lv {lv devices of lna24_bias only, continuation joined} -body {
    devices $cases lna24_bias sg13_lv_*
} -result {{xmn0 sg13_lv_nmos {ng ng vss vss}} {xmns sg13_lv_pmos {f ng vss vss}}}
test devices-hbt {HBTs of every variant} -body {
    lmap d [devices $cases lna24_bias npn13G2*] { lindex $d 1 }
} -result {npn13g2l npn13g2v}
test devices-top {instances outside every subckt, for a bench body} -body {
    set path [makeFile ".subckt cell A\nXQ9 A A 0 0 npn13G2 Nx=1\n.ends\nXQ1 X1 VB1 0 0 npn13G2l Nx=4\nXDUT A cell\n" top.spice]
    devices $path {} npn13G2*
} -result {{xq1 npn13g2l {x1 vb1 0 0}}}
test devices-missing-cell {no such subckt fails} -body { devices $cases lna24 sg13_lv_* } -returnCodes error -match glob -result {no .subckt*}
test devices-missing-file {a missing netlist fails} -body { devices /nonexistent.spice lna24_bias * } -returnCodes error -match glob -result {netlist missing*}
test devices-garbled {an instance line with no model fails} -body {
    set path [makeFile ".subckt lna24_bias A\nXM1 A\n.ends\n" garbled.spice]
    devices $path lna24_bias *
} -returnCodes error -match glob -result {unreadable instance*}

# worst stress and least margin, unequal values in both orders
set two {{M1 sg13_lv_nmos {d1 g1 s1 b}} {M2 sg13_lv_nmos {d2 g2 s2 b}}}
test stress-first {worst in the first device (VGD 1.33 V)} -body {
    stress {d1 0.0 g1 1.33 s1 0.5 d2 0.3 g2 0.2 s2 0.0} $two
} -match near -result 1.33
test stress-second {worst in the second device (VDS 1.31 V)} -body {
    stress {d1 0.3 g1 0.2 s1 0.0 d2 1.31 g2 0.6 s2 0.0} $two
} -match near -result 1.31
test stress-missing {a missing node voltage fails} -body { stress {d1 0.0 g1 1.0} $two } -returnCodes error -match glob -result {no voltage*}
test stress-none {no device fails} -body { stress {} {} } -returnCodes error -match glob -result {no MOS*}
set pair {{Q1 npn13G2l {c1 b1 e1 s}} {Q2 npn13G2v {c2 b2 e2 s}}}
test margin-first {least margin in the first (1.4 - 1.45)} -body {
    margin {c1 1.45 e1 0.0 c2 2.0 e2 0.0} $pair
} -match near -result -0.05
test margin-second {least margin in the second (2.2 - 2.19)} -body {
    margin {c1 1.0 e1 0.0 c2 2.19 e2 0.0} $pair
} -match near -result 0.01
test margin-unknown {an unknown variant fails} -body {
    margin {c 1 e 0} {{Q9 npn13G2x {c b e s}}}
} -returnCodes error -match glob -result {no BVCEO*}

# VBC: the first pair of nodes is Q1's, the second Q2's
proc worstvbc {voltages devices} {
    set result [vbc $voltages $devices]
    list [dict get $result name] [format %.3f [dict get $result value]]
}
test vbc-first {largest VBC in the first (0.11 V)} -body {
    worstvbc {c1 0.69 b1 0.8 c2 2.0 b2 1.0} $pair
} -result {Q1 0.110}
test vbc-second {largest VBC in the second (0.09 V)} -body {
    worstvbc {c1 1.0 b1 0.8 c2 1.91 b2 2.0} $pair
} -result {Q2 0.090}
test vbc-order {the same worst with the devices in the other order} -body {
    worstvbc {c1 1.0 b1 0.8 c2 1.91 b2 2.0} [lreverse $pair]
} -result {Q2 0.090}
test vbc-missing {a missing node voltage fails} -body { vbc {c1 1.0} $pair } -returnCodes error -match glob -result {no voltage*}
test vbc-none {no device fails} -body { vbc {} {} } -returnCodes error -match glob -result {no HBT*}

# safe area over a transient: three points, the limit of 10 uA on Ic
set ::times {0 1e-9 2e-9}
proc trace {name model vce ic veb} { list $name $model $vce $ic $veb }
test safety-soa-past {10.1 uA at VCE 1.401 V counts: margin -0.001 V} -body {
    dict get [safety $::times [list [trace Q1 npn13G2 {1.401 1.401 1.0} {0 10.1e-6 1e-3} {0 0 0}]]] soa margin
} -match near -result -0.001
test safety-soa-under {9.9 uA at VCE 2.0 V does not count} -body {
    dict get [safety $::times [list [trace Q1 npn13G2 {2.0 2.0 1.0} {0 9.9e-6 1e-3} {0 0 0}]]] soa margin
} -match near -result 0.4
test safety-soa-first {the least margin in the first device} -body {
    set result [safety $::times [list [trace Q1 npn13G2 {1.5 1.0 1.0} {1e-3 1e-3 1e-3} {0 0 0}] \
        [trace Q2 npn13G2v {2.0 1.0 1.0} {1e-3 1e-3 1e-3} {0 0 0}]]]
    list [dict get $result soa name] [format %.3f [dict get $result soa margin]] [dict get $result soa t]
} -result {Q1 -0.100 0}
test safety-soa-second {the least margin in the second device, other order} -body {
    set result [safety $::times [list [trace Q1 npn13G2 {1.2 1.0 1.0} {1e-3 1e-3 1e-3} {0 0 0}] \
        [trace Q2 npn13G2v {1.0 2.3 1.0} {1e-3 1e-3 1e-3} {0 0 0}]]]
    list [dict get $result soa name] [format %.3f [dict get $result soa margin]] [dict get $result soa t]
} -result {Q2 -0.100 1e-9}
test safety-veb-past {VEB of 1.001 V reverse at no current: margin -0.001 V} -body {
    dict get [safety $::times [list [trace Q1 npn13G2 {1.0 1.0 1.0} {1e-3 0 0} {0 1.001 0.2}]]] veb margin
} -match near -result -0.001
test safety-veb-order {the least BVEBO margin over two devices in both orders} -body {
    set one [trace Q1 npn13G2 {1.0 1.0 1.0} {1e-3 1e-3 1e-3} {0.5 0.7 0}]
    set two [trace Q2 npn13G2l {1.0 1.0 1.0} {1e-3 1e-3 1e-3} {0 0.2 0.9}]
    list [dict get [safety $::times [list $one $two]] veb name] [dict get [safety $::times [list $two $one]] veb name]
} -result {Q2 Q2}
# VBC = -(VCE + VEB): 0.6 V where VCE is 0.3 V and VEB -0.9 V
test safety-vbc {the largest base-collector voltage over time} -body {
    set result [safety $::times [list [trace Q1 npn13G2 {1.0 0.3 1.0} {1e-3 1e-3 1e-3} {-0.8 -0.9 -0.8}] \
        [trace Q2 npn13G2 {1.0 1.0 1.0} {1e-3 1e-3 1e-3} {-0.8 -0.8 -0.8}]]]
    list [dict get $result vbc name] [format %.3f [dict get $result vbc value]] [dict get $result vbc t]
} -result {Q1 0.600 1e-9}
test safety-nothing-woke {no device above 10 uA fails} -body {
    safety $::times [list [trace Q1 npn13G2 {1.0 1.0 1.0} {1e-6 1e-6 1e-6} {0 0 0}]]
} -returnCodes error -match glob -result {*nothing woke*}
test safety-short {a trace shorter than the time points fails} -body {
    safety $::times [list [trace Q1 npn13G2 {1.0 1.0} {1e-3 1e-3 1e-3} {0 0 0}]]
} -returnCodes error -match glob -result {*2 values of VCE*}
test safety-nan {a nan current fails} -body {
    safety $::times [list [trace Q1 npn13G2 {1.0 1.0 1.0} {1e-3 nan 1e-3} {0 0 0}]]
} -returnCodes error -match glob -result {*not a number*}
test safety-garbled {a garbled voltage fails} -body {
    safety $::times [list [trace Q1 npn13G2 {1.0 1.0V 1.0} {1e-3 1e-3 1e-3} {0 0 0}]]
} -returnCodes error -match glob -result {*not a number*}
test safety-unknown {an unknown variant fails} -body {
    safety $::times [list [trace Q9 npn13G2x {1.0 1.0 1.0} {1e-3 1e-3 1e-3} {0 0 0}]]
} -returnCodes error -match glob -result {no breakdown voltage*}

# operating points from ASCII rawfiles
set raw [file join $::root tests cases bias_op_point.txt]
proc rawcopy {name edit} {
    set f [open $::raw]; set text [read $f]; close $f
    return [makeFile [apply [list {text} $edit] $text] $name]
}
test raw-read {node names without v(), currents with i(), lower case} -body {
    set point [rawpoint $raw]
    list [dict keys $point] [dict get $point i(bench_idd)]
} -result {{vdd i(bench_idd) xdut.f xdut.ng} 2.466820e-03}
test raw-source-node {a source and a node of one name stay apart} -body {
    set point [rawpoint [rawcopy source.raw { string map {i(bench_idd) i(VDD)} $text }]]
    list [dict get $point vdd] [dict get $point i(vdd)]
} -result {2.500000e+00 2.466820e-03}
test raw-twice {a name written twice fails} -body {
    rawpoint [rawcopy twice.raw { string map {v(xdut.ng) v(xdut.f)} $text }]
} -returnCodes error -match glob -result {*appears twice*}
test raw-missing {a missing rawfile fails} -body { rawpoint /nonexistent.raw } -returnCodes error -match glob -result {rawfile missing*}
test raw-short {a value missing fails} -body {
    rawpoint [rawcopy short.raw { regsub {\n\t3\.940017e-01} $text {} }]
} -returnCodes error -match glob -result {*4 variables announced*}
test raw-garbled {a garbled value fails} -body {
    rawpoint [rawcopy garbled.raw { string map {8.010640e-01 8.0106q} $text }]
} -returnCodes error -match glob -result {*unparsed value line*}
test raw-nan {a nan value fails} -body {
    rawpoint [rawcopy nan.raw { string map {8.010640e-01 nan} $text }]
} -returnCodes error -match glob -result {*unparsed value line*}
test raw-points {two points fail} -body {
    rawpoint [rawcopy points.raw { string map {{No. Points: 1} {No. Points: 2}} $text }]
} -returnCodes error -match glob -result {*2 points*}
test raw-binary {a file that is no ASCII rawfile fails} -body {
    rawpoint [makeFile "Binary:\n" binary.raw]
} -returnCodes error -match glob -result {*not an ASCII rawfile*}

test header-corner {a corner of the specification} -body { lindex [split [header slow_cold] \n] 5 } -result {.temp -40}
test header-unknown {an unknown corner fails} -body { header nokit_hot } -returnCodes error -match glob -result {unknown corner*}

cleanupTests
