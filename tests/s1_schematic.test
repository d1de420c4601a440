source [file join [file dirname [info script]] common.tcl]
package require hoopgain::twoport
source [file join $::root tests cases s1_hand.tcl]

set ::bench [file join $::root build benches s1]

proc s1check {figures} {
    global hand
    set bad {}
    foreach n {ic1 ic2} {
        if {abs([dict get $figures $n] - $hand(ic_a)) > $hand(ic_tol) * $hand(ic_a)} { lappend bad $n }
    }
    set s [dict get $figures s21_db_24g]
    if {$s < $hand(s21_db) - $hand(s21_lo) || $s > $hand(s21_db) + $hand(s21_hi)} { lappend bad s21_db_24g }
    foreach n {vce1 vce2} {
        if {[dict get $figures $n] >= $hand(bvceo)} { lappend bad $n }
    }
    foreach n {vbc1 vbc2} {
        if {[dict get $figures $n] >= 0} { lappend bad $n }
    }
    return $bad
}

set ::good {ic1 1.15e-3 ic2 1.15e-3 s21_db_24g 15.8 vce1 1.2 vce2 1.25 vbc1 -0.25 vbc2 -0.3}
test s1check-1 {inside the window} -body { s1check $::good } -result {}
test s1check-2 {S21 just past the upper and the lower edge} -body {
    list [s1check [dict merge $::good {s21_db_24g 19.05}]] [s1check [dict merge $::good {s21_db_24g 12.95}]]
} -result {s21_db_24g s21_db_24g}
test s1check-3 {current just past +10% and -10%, Q1 then Q2} -body {
    set up [expr {1.101 * $hand(ic_a)}]
    set down [expr {0.899 * $hand(ic_a)}]
    list [s1check [dict merge $::good [list ic1 $up]]] [s1check [dict merge $::good [list ic2 $down]]]
} -result {ic1 ic2}
test s1check-4 {VCE at BVCEO, and a forward internal VBC, in either device} -body {
    list [s1check [dict merge $::good {vce2 1.4}]] [s1check [dict merge $::good {vce1 1.4}]] \
        [s1check [dict merge $::good {vbc1 0.001}]] [s1check [dict merge $::good {vbc2 0.0}]]
} -result {vce2 vce1 vbc1 vbc2}

proc run_bench {folder} {
    if {![file exists [file join $folder deck.sp]]} { error "bench folder missing: $folder (make bench-s1)" }
    set output [::hoopgain::spice::run $folder deck.sp]
    ::hoopgain::spice::figures $output {ic1 ic2 vce1 vce2 vbc1 vbc2 s21_db_24g nf_db nf_sp_db nfmin_sp_db}
}

test s1-sim {schematic run at 2.5 V: currents, S21 at 24 GHz, VCE under BVCEO, no forward VBC} -body {
    set ::figures [run_bench $::bench]
    puts "s1 figures: $::figures"
    s1check $::figures
} -result {}

test s1-nf {NF at 24 GHz from a noiseless 50 ohm source against ngspice's sp noise referred to 290 K} -body {
    set temperature 300.15
    set f_sp [expr {10 ** ([dict get $::figures nf_sp_db] / 10.0)}]
    set referred [expr {10 * log10(1 + ($f_sp - 1) * $temperature / 290.0)}]
    puts "s1 NF: .noise [format %.3f [dict get $::figures nf_db]] dB, sp noise referred to 290 K [format %.3f $referred] dB"
    expr {abs([dict get $::figures nf_db] - $referred) < 0.05}
} -result 1

proc mu_over {path} {
    lmap row [::hoopgain::twoport::readwrdata $path] { list [lindex $row 0] [::hoopgain::twoport::mu [lindex $row 1]] }
}

test s1-cb {removing CB moves S21 or the stability of the stage} -body {
    set copy [file join $::root build benches s1_without_cb]
    file delete -force $copy
    file copy $::bench $copy
    set path [file join $copy lna24_s1.spice]
    set f [open $path]; set text [read $f]; close $f
    set kept [lsearch -all -inline -not -glob [split $text \n] {XCB *}]
    if {[llength $kept] != [llength [split $text \n]] - 1} { error "no single XCB line in the netlist" }
    set f [open $path w]; puts $f [join $kept \n]; close $f
    set without [run_bench $copy]
    set s21 [expr {[dict get $without s21_db_24g] - [dict get $::figures s21_db_24g]}]
    set mu_with [lindex [::hoopgain::twoport::least [mu_over [file join $::bench sp.dat]]] 1]
    set mu_without [lindex [::hoopgain::twoport::least [mu_over [file join $copy sp.dat]]] 1]
    puts "without CB: S21 moves by [format %.2f $s21] dB; mu_min [format %.3f $mu_with] -> [format %.3f $mu_without]"
    expr {abs($s21) > 0.5 || abs($mu_without - $mu_with) > 0.05}
} -result 1

cleanupTests
