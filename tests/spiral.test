source [file join [file dirname [info script]] common.tcl]
package require hoopgain::spiral
package require hoopgain::extract
package require json
source [file join $::root tests cases spiral_hand.tcl]

set ::cardfile [file join $::root models spiral_cards.tsv]
set ::legalfile [file join $::root doc legal_spirals.tsv]
set ::cards [dict get [::hoopgain::spiral::readcards $::cardfile] cards]
set ::scratch [file join $::root build tests spiral]
file mkdir $::scratch

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance * abs($b)} }

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spill {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# model against hand
test spiral-hand-t1 {T1's total L: the current-sheet expression against the hand value, and in its card} -body {
    lassign $hand(t1) kind w s d n
    set l [::hoopgain::spiral::currentsheet $w $s $d $n]
    set card [::hoopgain::spiral::lookup $::cards $kind $w $s $d $n]
    puts "T1: L [format %.5g $l] H, hand $hand(t1_l) H; card [dict get $card l] H"
    list [near $l $hand(t1_l) $hand(t1_tolerance)] [near [dict get $card l] $hand(t1_l) $hand(t1_tolerance)]
} -result {1 1}

test spiral-mutual {the Neumann integral of two parallel filaments against Grover's closed form} -body {
    near [::hoopgain::spiral::Mutual {*}$hand(parallel)] $hand(parallel_m) 1e-5
} -result 1

test spiral-halves {every inductor3 card: L1 = L2, 0 < k < 1, and 2 L1 (1 + k) makes the total; inductor2 has no halves} -body {
    set bad {}
    foreach card $::cards {
        dict with card {
            if {$kind eq "inductor3"} {
                if {$l1 != $l2 || $k <= 0 || $k >= 1 || ![near [expr {2 * $l1 * (1 + $k)}] $l 2e-5]} { lappend bad [list $kind $w $s $d $nr_r] }
            } elseif {$l1 ne "-" || $k ne "-"} { lappend bad [list $kind $w $s $d $nr_r] }
        }
    }
    set bad
} -result {}

test spiral-every-legal {one card for every geometry that passed DRC and LVS, and no other} -body {
    set legal [lmap row [dict get [::hoopgain::spiral::legal $::legalfile] rows] { dict with row { list $kind $w $s $d $nr_r } }]
    set carded [lmap card $::cards { dict with card { list $kind $w $s $d $nr_r } }]
    list [llength $carded] [expr {[lsort $legal] eq [lsort $carded]}]
} -result {304 1}

test spiral-coefficients-kpex {the stated shield entries and the substrate entries against klayout-pex's technology data} -body {
    set found [glob -nocomplain [file join $::root build venv kpex lib * site-packages klayout_pex_protobuf ihp-sg13g2_tech.pb.json]]
    if {[llength $found] != 1} { error "klayout-pex technology data not found (make kpex)" }
    set tech [::json::json2dict [slurp [lindex $found 0]]]
    set capacitance [dict get $tech process_parasitics capacitance]
    foreach entry [dict get $capacitance overlaps] {
        if {[dict get $entry top_layer_name] eq "TopMetal2" && [dict get $entry bottom_layer_name] eq "Metal1"} { set area [dict get $entry capacitance] }
    }
    foreach entry [dict get $capacitance sideoverlaps] {
        if {[dict get $entry in_layer_name] eq "TopMetal2" && [dict get $entry out_layer_name] eq "Metal1"} { set fringe [dict get $entry capacitance] }
    }
    foreach entry [dict get $capacitance substrates] {
        if {[dict get $entry layer_name] eq "TopMetal2"} { set substrate [list [dict get $entry area_capacitance] [dict get $entry perimeter_capacitance]] }
    }
    set stack [::hoopgain::spiral::Stack]
    list [expr {$area == [dict get $::hoopgain::spiral::shield area_af_per_um2]}] \
        [expr {$fringe == [dict get $::hoopgain::spiral::shield fringe_af_per_um]}] \
        [expr {$substrate eq [list [dict get $stack area_af_per_um2] [dict get $stack fringe_af_per_um]]}]
} -result {1 1 1}

# generated files in step with their sources
test spiral-cards-current {models/spiral_cards.tsv is what `hoopgain spiral cards` makes from the legal set now} -body {
    set fresh [file join $::scratch cards.tsv]
    ::hoopgain::spiral::writecards $::legalfile $fresh
    expr {[slurp $fresh] eq [slurp $::cardfile]}
} -result 1

test spiral-lib-current {models/spirals.lib is what `hoopgain spiral lib` makes from the cards now} -body {
    expr {[::hoopgain::spiral::library $::cardfile] eq [slurp [file join $::root models spirals.lib]]}
} -result 1

# legal members only
test spiral-lookup-t1 {T1 drawn, and as the kit's LVS deck reads it, returns its card} -body {
    set drawn [::hoopgain::spiral::lookup $::cards inductor3 4 2.1 200 2]
    set read [::hoopgain::spiral::lookup $::cards inductor3 4 2.097 200.026 2]
    list [dict get $drawn k] [expr {$drawn eq $read}]
} -result {0.681145 1}

test spiral-lookup-edges {within the tolerance (s 0.007 under, d 0.102 over) and just outside it} -body {
    set within [catch {::hoopgain::spiral::lookup $::cards inductor3 4 2.093 200.102 2}]
    set outside {}
    foreach sizes {{4.012 2.1 200} {4 2.088 200} {4 2.112 200} {4 2.1 200.16} {4 2.1 199.84}} {
        lappend outside [catch {::hoopgain::spiral::lookup $::cards inductor3 {*}$sizes 2}]
    }
    list $within $outside
} -result {0 {1 1 1 1 1}}

test spiral-lookup-illegal {geometries outside the legal set are errors} -body {
    lmap geometry {{inductor3 2 2.1 100 3} {inductor3 4 2.1 250 2} {inductor2 3 2.1 100 1} {inductor2 10 4 100 2} {inductor4 4 2.1 200 2}} {
        catch {::hoopgain::spiral::lookup $::cards {*}$geometry}
    }
} -result {1 1 1 1 1}

test spiral-cli-card {the command line prints a legal card and refuses another} -body {
    set hg [file join $::root hoopgain bin hoopgain]
    set good [exec [info nameofexecutable] $hg spiral card inductor3 4 2.1 200 2]
    set rc [catch {exec [info nameofexecutable] $hg spiral card inductor3 4 2.1 201 2 2>@1} message]
    list [::hoopgain::spice::figures $good {l l1 k}] $rc $message
} -match glob -result {{l 2.18319e-9 l1 6.49316e-10 k 0.681145} 1 {hoopgain: no legal inductor3 within the tolerance*}}

# garbled or missing legal-set table
set ::legaltext [slurp $::legalfile]
set ::legallines [split [string trimright $::legaltext \n] \n]
proc garble {name lines} { spill $name "[join $lines \n]\n" }
proc refused {path} {
    set one [catch {::hoopgain::spiral::legal $path} message]
    set two [catch {::hoopgain::spiral::writecards $path [file join $::scratch garbled_cards.tsv]}]
    list $one $two $message
}

test spiral-legal-missing {a missing table fails} -body {
    refused [file join $::scratch no_such_table.tsv]
} -match glob -result {1 1 {legal-set table missing:*}}

test spiral-legal-origin {a table without its generated-by line fails} -body {
    refused [garble no_origin.tsv [lrange $::legallines 1 end]]
} -match glob -result {1 1 {*does not say what generated*}}

test spiral-legal-header {a table with another header fails} -body {
    refused [garble header.tsv [lreplace $::legallines 1 1 [string map {lvs_s lvs_space} [lindex $::legallines 1]]]]
} -match glob -result {1 1 {*is not the header*}}

test spiral-legal-fields {a row with a field missing fails} -body {
    refused [garble fields.tsv [lreplace $::legallines 5 5 [join [lrange [split [lindex $::legallines 5] \t] 0 end-1] \t]]]
} -match glob -result {1 1 {*:6: 11 fields, not 12}}

test spiral-legal-number {a garbled size fails} -body {
    refused [garble number.tsv [lreplace $::legallines 5 5 [string map {"\t2.1\t" "\t2..1\t"} [lindex $::legallines 5]]]]
} -match glob -result {1 1 {*:6: s is not a positive number*}}

test spiral-legal-result {a check result other than pass or fail fails} -body {
    refused [garble result.tsv [lreplace $::legallines 5 5 [string map {"\tpass\tpass\t" "\tpass\tok\t"} [lindex $::legallines 5]]]]
} -match glob -result {1 1 {*:6: a check result is "ok"*}}

test spiral-legal-twice {a geometry listed twice fails} -body {
    refused [garble twice.tsv [linsert $::legallines 6 [lindex $::legallines 5]]]
} -match glob -result {1 1 {*listed twice}}

test spiral-legal-lvs {a passing row whose LVS sizes lie outside the card tolerance fails} -body {
    set fields [split [lindex $::legallines 5] \t]
    refused [garble lvs.tsv [lreplace $::legallines 5 5 [join [lreplace $fields 10 10 [expr {[lindex $fields 3] + 0.2}]] \t]]]
} -match glob -result {1 1 {*outside the card tolerance}}

test spiral-legal-none {a table with no passing row fails} -body {
    refused [garble none.tsv [list {*}[lrange $::legallines 0 1] {*}[lmap line [lrange $::legallines 2 end] { string map {"\tpass\t" "\tfail\t"} $line }]]]
} -match glob -result {1 1 {*no geometry passes both DRC and LVS}}

test spiral-cards-garbled {a garbled card file fails, and so does the library made from it} -body {
    set lines [split [string trimright [slurp $::cardfile] \n] \n]
    set bad [spill bad_cards.tsv "[join [lreplace $lines 4 4 [string map {"\t12\t" "\tx\t"} [lindex $lines 4]]] \n]\n"]
    list [catch {::hoopgain::spiral::readcards $bad} message] [catch {::hoopgain::spiral::library $bad}] $message
} -match glob -result {1 1 {*:5: q is not a positive number*}}

# ground include
set ::dut {** sch_path: lna24_s1.sch
.subckt lna24_s1 IN OUT VB2 VSS
XQ1 C1 IN VSS VSS npn13G2 Nx=2
XQ2 OUT VB2 X VSS npn13G2 Nx=2
XT1 C1 LC X VSS inductor3 w=4e-6 s=2.1e-6 d=200e-6 nr_r=2 m=1
XCX LC VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends
.subckt pair A B G
XE A B G inductor2 w=5u s=2.1u
+ d=100u nr_r=1 m=1
XS B A G G lna24_s1
.ends
}
set ::benchtext {* a bench
.include spirals.lib
XDUT in out vb2 0 lna24_s1
XNOISE inn outn vb2n 0 lna24_s1
XP p1 p2 vss pair
.control
op
.endc
.end
}

test spiral-ground-s1 {the include holds half of each card's capacitance at LA and LB, to the node on B} -body {
    set netlist [spill dut.spice $::dut]
    set benchpath [spill bench.sp $::benchtext]
    set text [::hoopgain::spiral::ground substrate $netlist $benchpath $::cardfile]
    set t1 [format %.6g [expr {[dict get [::hoopgain::spiral::lookup $::cards inductor3 4 2.1 200 2] c_substrate] / 2 * 1e15}]]
    set le [format %.6g [expr {[dict get [::hoopgain::spiral::lookup $::cards inductor2 5 2.1 100 1] c_substrate] / 2 * 1e15}]]
    set expected [list "CG_xdut_xt1_la xdut.c1 0 ${t1}f" "CG_xdut_xt1_lb xdut.x 0 ${t1}f" \
        "CG_xnoise_xt1_la xnoise.c1 0 ${t1}f" "CG_xnoise_xt1_lb xnoise.x 0 ${t1}f" \
        "CG_xp_xe_la p1 vss ${le}f" "CG_xp_xe_lb p2 vss ${le}f" \
        "CG_xp_xs_xt1_la xp.xs.c1 vss ${t1}f" "CG_xp_xs_xt1_lb xp.xs.x vss ${t1}f"]
    set written [lmap line [split [string trim $text] \n] { if {[string index $line 0] eq "*"} continue; set line }]
    puts "T1 to substrate: ${t1} fF at each of LA and LB"
    expr {$written eq $expected}
} -result 1

test spiral-ground-every {for every card, the include's two capacitors make the card's C to shield and to substrate} -body {
    set lines [list ".subckt every VSS"]
    set i 0
    foreach card $::cards {
        incr i
        dict with card {
            set nodes [expr {$kind eq "inductor3" ? "a$i c$i b$i VSS" : "a$i b$i VSS"}]
            lappend lines "XL$i $nodes $kind w=${w}e-6 s=${s}e-6 d=${d}e-6 nr_r=$nr_r m=1"
        }
    }
    lappend lines .ends
    set netlist [spill every.spice "[join $lines \n]\n"]
    set benchpath [spill every.sp "XALL 0 every\n.end\n"]
    set bad {}
    foreach to {shield substrate} {
        set sums [dict create]
        foreach line [split [::hoopgain::spiral::ground $to $netlist $benchpath $::cardfile] \n] {
            if {[regexp {^CG_xall_xl(\d+)_l[ab] \S+ 0 (\S+)f$} $line -> index value]} {
                dict set sums $index [expr {([dict exists $sums $index] ? [dict get $sums $index] : 0.0) + $value * 1e-15}]
            }
        }
        set i 0
        foreach card $::cards {
            incr i
            if {![dict exists $sums $i] || ![near [dict get $sums $i] [dict get $card c_$to] 1e-5]} { lappend bad "$to $i" }
        }
    }
    set bad
} -result {}

test spiral-ground-unknown {a spiral with no card in the netlist fails the include} -body {
    set netlist [spill unknown.spice [string map {d=200e-6 d=201e-6} $::dut]]
    set benchpath [spill bench.sp $::benchtext]
    list [catch {::hoopgain::spiral::ground shield $netlist $benchpath $::cardfile} message] $message
} -match glob -result {1 {no legal inductor3 within the tolerance*}}

cleanupTests
