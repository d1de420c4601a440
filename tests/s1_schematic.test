# lna24_s1 at schematic level (tt, 27 C): collector currents and S21 at 24 GHz held against the hand
# calculation of doc/lna24_s1_first_cut.md. Window: Ic within 10%; S21 from hand - 5 dB to hand + 1 dB
# (the hand value is an upper estimate), so a factor of 2 in gain (6 dB) or in current fails either way.
source [file join [file dirname [info script]] common.tcl]
source [file join $::root tests cases s1_hand.tcl]

# s1check FIGURES: the list of figures outside the window (empty when all hold).
proc s1check {fig} {
    global hand
    set bad {}
    foreach n {ic1 ic2} {
        set v [dict get $fig $n]
        if {abs($v - $hand(ic_a)) > $hand(ic_tol) * $hand(ic_a)} { lappend bad $n }
    }
    set s [dict get $fig s21_db_24g]
    if {$s < $hand(s21_db) - $hand(s21_lo) || $s > $hand(s21_db) + $hand(s21_hi)} { lappend bad s21_db_24g }
    return $bad
}

test s1check-1 {inside the window} -body { s1check {ic1 1.62e-3 ic2 1.58e-3 s21_db_24g 12.8} } -result {}
test s1check-2 {S21 just past the upper edge} -body { s1check {ic1 1.6e-3 ic2 1.6e-3 s21_db_24g 15.95} } -result s21_db_24g
test s1check-3 {S21 just past the lower edge} -body { s1check {ic1 1.6e-3 ic2 1.6e-3 s21_db_24g 9.85} } -result s21_db_24g
test s1check-4 {current just past +10%, Q1 then Q2} -body { list [s1check {ic1 1.77e-3 ic2 1.6e-3 s21_db_24g 12.8}] [s1check {ic1 1.6e-3 ic2 1.77e-3 s21_db_24g 12.8}] } -result {ic1 ic2}
test s1check-5 {current just past -10%} -body { s1check {ic1 1.43e-3 ic2 1.6e-3 s21_db_24g 12.8} } -result ic1

test s1-sim {schematic run: Ic1, Ic2 and S21 at 24 GHz within the hand window} -setup {
    set net [file join $::root build netlists lna24_s1.spice]
    if {![file exists $net]} { error "netlist missing: $net (make netlists)" }
    set d [::hoopgain::spice::runfolder [file join $::root build tests s1_schematic]]
    file copy -force $net [file join $d lna24_s1.spice]
    set f [open [file join $::root designs lna24 benches s1_schematic.sp]]; set deck [read $f]; close $f
    set deck [string map [list ../../models/spirals.lib [file join $::root models spirals.lib]] $deck]
    set f [open [file join $d deck.sp] w]; puts -nonewline $f $deck; close $f
} -body {
    set out [::hoopgain::spice::run $d deck.sp]
    set fig [::hoopgain::spice::figures $out {ic1 ic2 s21_db_24g}]
    puts "s1 figures: $fig"
    s1check $fig
} -result {}
cleanupTests
