source [file join [file dirname [info script]] common.tcl]
package require hoopgain::spiral
package require hoopgain::twoport
package require math::complexnumbers
namespace path ::math::complexnumbers

set ::cards [dict get [::hoopgain::spiral::readcards [file join $::root models spiral_cards.tsv]] cards]
set ::library [file join $::root models spirals.lib]
set ::frequency 24e9
set ::omega [expr {2 * acos(-1) * $::frequency}]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance * abs($b)} }

# simulate NAME BODY ECHOES: run BODY with the library, AC at 24 GHz, and print each expression of
# ECHOES (name expression pairs); returns the figures
proc simulate {name body echoes} {
    set folder [::hoopgain::spice::runfolder [file join $::root build tests spiral_lib $name]]
    file copy -force $::library [file join $folder spirals.lib]
    set lines [list "* spiral cards at $::frequency Hz" ".include spirals.lib" {*}$body ".control" \
        "ac lin 1 $::frequency $::frequency"]
    foreach {figure expression} $echoes {
        lappend lines "let $figure = $expression" "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" ".end"
    set f [open [file join $folder deck.sp] w]
    puts $f [join $lines \n]
    close $f
    ::hoopgain::spice::figures [::hoopgain::spice::run $folder deck.sp] [dict keys $echoes]
}

proc sizes {w s d n} { return "w=${w}e-6 s=${s}e-6 d=${d}e-6 nr_r=$n m=1" }

# the deck: inductor2 driven at LA; inductor3 twice, driven at LA and at LB with LC grounded
proc batch {} {
    set body {}
    set echoes {}
    set i 0
    foreach card $::cards {
        incr i
        dict with card {
            if {$kind eq "inductor2"} {
                lappend body "XA$i a$i 0 0 inductor2 [sizes $w $s $d $nr_r]" "IA$i 0 a$i dc 0 ac 1"
                lappend echoes zr$i "real(v(a$i))" zi$i "imag(v(a$i))"
            } else {
                lappend body "XA$i a$i 0 b$i 0 inductor3 [sizes $w $s $d $nr_r]" "IA$i 0 a$i dc 0 ac 1" \
                    "XB$i c$i 0 e$i 0 inductor3 [sizes $w $s $d $nr_r]" "IB$i 0 e$i dc 0 ac 1"
                foreach {n node} [list 11 a$i 21 b$i 12 c$i 22 e$i] {
                    lappend echoes z${n}r$i "real(v($node))" z${n}i$i "imag(v($node))"
                }
            }
        }
    }
    simulate batch $body $echoes
}

# L and Q of an impedance
proc lq {z} { list [expr {[lindex $z 1] / $::omega}] [expr {[lindex $z 1] / [lindex $z 0]}] }

test spiral-lib-every-card {every card's subcircuit at 24 GHz: L and Q from LA to LB and of each half with LC (and k), within 1% of the card, inter-turn C taken off} -body {
    set start [clock milliseconds]
    set figures [batch]
    puts "[llength $::cards] cards in one deck: [expr {[clock milliseconds] - $start}] ms"
    set bad {}
    set worst 0.0
    set i 0
    foreach card $::cards {
        incr i
        set shunt [list 0.0 [expr {$::omega * [dict get $card c_turns]}]]
        set r [dict get $card r]
        if {[dict get $card kind] eq "inductor2"} {
            set z [list [dict get $figures zr$i] [dict get $figures zi$i]]
            set series [/ {1.0 0.0} [- [/ {1.0 0.0} $z] $shunt]]
            set measured [lq $series]
            set expected [list [dict get $card l] [dict get $card q]]
        } else {
            set z [lmap n {11 21 12 22} { list [dict get $figures z${n}r$i] [dict get $figures z${n}i$i] }]
            set y [::hoopgain::twoport::Inverse $z "Z of card $i"]
            set bridge [list $shunt [- $shunt] [- $shunt] $shunt]
            lassign [::hoopgain::twoport::Inverse [::hoopgain::twoport::Minus $y $bridge] "Y of card $i"] z11 z21 z12 z22
            set series [- [+ $z11 $z22] [+ $z12 $z21]]
            lassign [lq $z11] l1 q1
            lassign [lq $z22] l2 q2
            set k [expr {-[lindex $z12 1] / $::omega / sqrt($l1 * $l2)}]
            set measured [list {*}[lq $series] $l1 $q1 $l2 $q2 $k]
            set whole [expr {$::omega * [dict get $card l] / $r}]
            set q [dict get $card q]
            set expected [list [dict get $card l] $whole [dict get $card l1] $q [dict get $card l2] $q [dict get $card k]]
        }
        foreach a $measured b $expected {
            set worst [expr {max($worst, abs($a - $b) / abs($b))}]
            if {![near $a $b 0.01]} { lappend bad $i }
        }
    }
    puts "largest difference from the card: [format %.2e $worst]"
    lsort -unique $bad
} -result {}

test spiral-lib-lvs-sizes {every card answers the sizes that the kit's LVS deck read from its drawn PCell} -body {
    set rows [dict get [::hoopgain::spiral::legal [file join $::root doc legal_spirals.tsv]] rows]
    set echoes {}
    set body {}
    set i 0
    foreach row $rows {
        incr i
        dict with row {
            if {$kind eq "inductor3"} {
                lappend body "XD$i a$i 0 b$i 0 inductor3 [sizes $w $s $d $nr_r]" "XL$i p$i 0 q$i 0 inductor3 [sizes $lvs_w $lvs_s $lvs_d $nr_r]"
            } else {
                lappend body "XD$i a$i b$i 0 inductor2 [sizes $w $s $d $nr_r]" "XL$i p$i q$i 0 inductor2 [sizes $lvs_w $lvs_s $lvs_d $nr_r]"
            }
            lappend body "ID$i 0 a$i dc 0 ac 1" "RD$i b$i 0 1m" "IL$i 0 p$i dc 0 ac 1" "RL$i q$i 0 1m"
            lappend echoes drawn$i "imag(v(a$i))" read$i "imag(v(p$i))"
        }
    }
    set figures [simulate lvs $body $echoes]
    set bad {}
    for {set j 1} {$j <= $i} {incr j} {
        if {[dict get $figures drawn$j] != [dict get $figures read$j]} { lappend bad $j }
    }
    list [llength $rows] $bad
} -result {304 {}}

# selection and failure
proc t1 {w s d {n 2}} {
    list "XT1 a 0 b 0 inductor3 [sizes $w $s $d $n]" "I1 0 a dc 0 ac 1" "RB b 0 1m"
}

proc fails {name body} {
    set rc [catch {simulate $name $body {x {imag(v(a))}}} message]
    list $rc [regexp {unknown parameter \(-?nan\)} $message]
}

test spiral-lib-within {T1 at s 0.007 um under and d 0.102 um over picks T1's card} -body {
    set exact [dict get [simulate t1_exact [t1 4 2.1 200] {x {imag(v(a))}}] x]
    set edge [dict get [simulate t1_edge [t1 4 2.093 200.102] {x {imag(v(a))}}] x]
    expr {$exact == $edge}
} -result 1

test spiral-lib-outside {T1 just outside the tolerance in w, s or d makes the run fail} -body {
    set i 0
    lmap sizes {{4.012 2.1 200} {4 2.088 200} {4 2.112 200} {4 2.1 200.16} {4 2.1 199.84}} {
        fails outside[incr i] [t1 {*}$sizes]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test spiral-lib-no-card {geometries with no card fail the run: off the grid, a kind's turns with no legal member, sizes left out} -body {
    list [fails offgrid [t1 4 2.1 201]] [fails turns [t1 2 2.1 100 3]] \
        [fails missing {"XT1 a 0 b 0 inductor3 w=4e-6 nr_r=2" "I1 0 a dc 0 ac 1" "RB b 0 1m"}] \
        [fails inductor2 {"XE a 0 0 inductor2 w=4e-6 s=2.1e-6 d=200e-6 nr_r=4 m=1" "I1 0 a dc 0 ac 1"}]
} -result {{1 1} {1 1} {1 1} {1 1}}

cleanupTests
