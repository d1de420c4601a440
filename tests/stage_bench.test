source [file join [file dirname [info script]] common.tcl]
package require hoopgain::spiral
package require hoopgain::network
package require hoopgain::rfbench

set ::bench [file join $::root tools benches stage.tcl]
set ::work [file join $::root build tests stage_bench]

set ::netlist [file join $::root build netlists lna24_s1.spice]
puts "stage_bench reads [string range $::netlist [string length $::root/] end]"

proc runbench {kind netlist folder} {
    set start [clock milliseconds]
    set rc [catch {exec [info nameofexecutable] $::bench $kind --stage s1 --corner tt --netlist $netlist --folder [file join $::work $folder] 2>@1} out]
    puts [format "stage_bench: %s at tt took %.1f s" $kind [expr {([clock milliseconds] - $start) / 1e3}]]
    list $rc $out
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out -> value]} { error "no $name in:\n$out" }
    return $value
}

proc magnitude {re im} { expr {hypot($re, $im)} }

# every {frequency s11re s11im s21re s21im s12re s12im s22re s22im} row of the bench's S-parameter
# files at FREQUENCY
proc rows {frequency} {
    set found {}
    foreach path [glob -directory [file join $::work sp] grid.dat refine*.dat] {
        set f [open $path]
        foreach line [split [read $f] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 12 && abs([lindex $words 0] - $frequency) < 1e3} {
                lappend found [list [lindex $words 0] {*}[lrange $words 1 2] {*}[lrange $words 4 5] {*}[lrange $words 7 8] {*}[lrange $words 10 11]]
            }
        }
        close $f
    }
    if {![llength $found]} { error "no S-parameter row at $frequency Hz" }
    return $found
}

proc readtext {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

file delete -force $::work
set ::before [readtext $::netlist]
lassign [runbench sp $::netlist sp] ::sprc ::sp
lassign [runbench noise $::netlist noise] ::noiserc ::noise
lassign [runbench zx $::netlist zx] ::zxrc ::zx

test stage-sp-runs {the sp bench runs at tt} -body { set ::sprc } -result 0

test stage-sp-figures {the sp bench prints each figure once, as a number} -body {
    dict keys [::hoopgain::spice::figures $::sp {s21_db s11_db_max s22_db_max k_min mu_min}]
} -result {s21_db s11_db_max s22_db_max k_min mu_min}

test stage-sp-text {the sp bench names the minima, the refined spans and the stage current} -body {
    list [regexp -line {^local minima of K on the grid: [0-9.]+} $::sp] [regexp -line {^local minima of mu on the grid: [0-9.]+} $::sp] \
        [regexp -line {^refined: [0-9.]+-[0-9.]+ GHz.* at 2 MHz$} $::sp] [regexp -line {^stage_ma = [0-9.]+$} $::sp] \
        [regexp -line {^spiral capacitance to the shield: } $::sp]
} -result {1 1 1 1 1}

test stage-noise-runs {the noise bench runs at tt} -body { set ::noiserc } -result 0

test stage-noise-figures {the noise bench prints each figure once, as a number} -body {
    dict keys [::hoopgain::spice::figures $::noise {nf_db nf_db_max}]
} -result {nf_db nf_db_max}

# second method: K and mu by their formulas from the bench's own rows at the frequencies that it names,
# Delta = S11 S22 - S12 S21
#   K  = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)
#   mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
test stage-k-mu-hand {k_min and mu_min equal K and mu by hand at the frequencies printed, within 1e-6} -body {
    regexp {least K at ([0-9.]+) GHz, least mu at ([0-9.]+) GHz} $::sp -> fk fmu
    set results {}
    foreach name {k mu} frequency [list [expr {$fk * 1e9}] [expr {$fmu * 1e9}]] {
        foreach row [rows $frequency] {
            lassign $row f a b c d e g h i
            # S11 = a + jb, S21 = c + jd, S12 = e + jg, S22 = h + ji
            set loopre [expr {$e * $c - $g * $d}]
            set loopim [expr {$e * $d + $g * $c}]
            set deltare [expr {$a * $h - $b * $i - $loopre}]
            set deltaim [expr {$a * $i + $b * $h - $loopim}]
            set loop [magnitude $loopre $loopim]
            if {$name eq "k"} {
                set hand [expr {(1 - [magnitude $a $b] ** 2 - [magnitude $h $i] ** 2 + [magnitude $deltare $deltaim] ** 2) / (2 * $loop)}]
                set printed [figure $::sp k_min]
            } else {
                # Delta conj(S11) = (deltare + j deltaim)(a - jb)
                set re [expr {$h - ($deltare * $a + $deltaim * $b)}]
                set im [expr {$i - ($deltaim * $a - $deltare * $b)}]
                set hand [expr {(1 - [magnitude $a $b] ** 2) / ([magnitude $re $im] + $loop)}]
                set printed [figure $::sp mu_min]
            }
            if {abs($hand - $printed) > 1e-6} { lappend results "$name at $f Hz: hand $hand, bench $printed" }
        }
    }
    expr {[llength $results] ? $results : "ok"}
} -result ok

# second method: ngspice's own sp noise figure at 24 GHz on the same assembled deck. It reads NF in dB
# with the ports at the deck's 27 C; F290 = 1 + (F - 1) T / 290 refers it to 290 K. That step is exact
# only where the load's noise counts for nothing, which a noisy-load two-port does not meet, so the
# comparison holds at tt alone, within 0.1 dB.
test stage-nf-sp-noise {nf_db against ngspice's sp noise figure referred from 300.15 K to 290 K, within 0.1 dB} -body {
    set folder [file join $::work noise]
    set deck "* sp noise second reading\n"
    foreach file {corner.inc body.sp ground.inc} {
        if {[file exists [file join $folder $file]]} { append deck ".include [file join $folder $file]\n" }
        if {$file eq "corner.inc"} { append deck ".include $::netlist\n" }
    }
    append deck ".control\nsp lin 21 23e9 25e9 1\nlet nf24 = real(NF\[10\])\nlet f24 = real(frequency\[10\])\n"
    append deck "echo \"nf_sp = \$&nf24\"\necho \"f_sp = \$&f24\"\n.endc\n.end\n"
    set f [open [file join $folder second.sp] w]; puts -nonewline $f $deck; close $f
    set out [::hoopgain::spice::run $folder second.sp]
    set read [::hoopgain::spice::figures $out {nf_sp f_sp}]
    if {[dict get $read f_sp] != 24e9} { error "the sp noise point is at [dict get $read f_sp] Hz" }
    set factor [expr {10 ** ([dict get $read nf_sp] / 10)}]
    set referred [expr {10 * log10(1 + ($factor - 1) * 300.15 / 290)}]
    set difference [expr {abs($referred - [figure $::noise nf_db])}]
    if {$difference > 0.1} { return "sp noise [format %.4f $referred] dB, bench [figure $::noise nf_db] dB" }
    return ok
} -result ok

test stage-zx-runs {the zx bench runs at tt} -body { set ::zxrc } -result 0

test stage-zx-figures {the zx bench prints its figure once, as a number, with Cp1, Cp2 and the largest |Zx|} -body {
    list [dict keys [::hoopgain::spice::figures $::zx zx_peak_ghz]] \
        [regexp -line {^Cp1 [0-9.]+ fF \(.*\), Cp2 [0-9.]+ fF \(.*\), largest \|Zx\| [0-9.]+ ohm$} $::zx] \
        [regexp -line {^XQ2 replaced by IQ2 [0-9.]+ mA .* and CQ2 [0-9.]+ fF \(cbe \+ cbex\)$} $::zx]
} -result {zx_peak_ghz 1 1}

test stage-zx-copy {Q2 is replaced in the run folder's copy only; the judged netlist is untouched} -body {
    set copy [::hoopgain::spice::subckts [file join $::work zx zx_cell.spice]]
    set lines [::hoopgain::spice::lines [file join $::work zx zx_cell.spice]]
    list [expr {[readtext $::netlist] eq $::before}] \
        [llength [lsearch -all -index 0 [dict get $copy lna24_s1 instances] xq2]] \
        [llength [lsearch -all -regexp $lines {^iq2 c2 xe dc [0-9.e-]+$}]] [llength [lsearch -all -regexp $lines {^cq2 xe b2 [0-9.e-]+$}]]
} -result {1 0 1 1}

# second reading of the peak from the bench's own sweep files
test stage-zx-peak {zx_peak_ghz is the largest |Zx| of the refined sweep, inside the grid, at a step of 10 MHz or less} -body {
    set grid [::hoopgain::rfbench::readpairs [file join $::work zx zx_grid.dat]]
    set fine [::hoopgain::rfbench::readpairs [file join $::work zx zx_refine.dat]]
    set best [lindex $fine 0]
    foreach pair $fine { if {[lindex $pair 1] > [lindex $best 1]} { set best $pair } }
    set gridbest [lindex $grid 0]
    foreach pair $grid { if {[lindex $pair 1] > [lindex $gridbest 1]} { set gridbest $pair } }
    set step [expr {[lindex $fine 1 0] - [lindex $fine 0 0]}]
    list [expr {abs([lindex $best 0] / 1e9 - [figure $::zx zx_peak_ghz]) < 1e-5}] \
        [expr {[lindex $gridbest 0] > [lindex $grid 0 0] && [lindex $gridbest 0] < [lindex $grid end 0]}] \
        [expr {[lindex $gridbest 0] >= [lindex $fine 0 0] && [lindex $gridbest 0] <= [lindex $fine end 0]}] \
        [expr {$step > 0 && $step <= 10e6}] [expr {[lindex $best 1] >= [lindex $gridbest 1]}]
} -result {1 1 1 1 1}

# T1's card, and Cp1 and Cp2 by hand: the op capacitances of Q1's collector and Q2's base-emitter
# junction from the bench's rawfile, and half of T1's shield capacitance at each end; the
# schematic netlist has no wiring
proc t1card {netlist} {
    set cards [dict get [::hoopgain::spiral::readcards [file join $::root models spiral_cards.tsv]] cards]
    set t1 [lsearch -inline -index 2 [dict get [::hoopgain::spice::subckts $netlist] lna24_s1 instances] inductor3]
    set sizes [lmap key {w s d} { expr {[::hoopgain::units::spice [dict get [lindex $t1 3] $key]] * 1e6} }]
    ::hoopgain::spiral::lookup $cards inductor3 {*}$sizes [dict get [lindex $t1 3] nr_r]
}

proc handcp {} {
    set op [::hoopgain::rfbench::oppoint [file join $::work zx zx_op.raw] {xq1_cbc xq1_cbcx xq1_cbep xq1_cbcp xq2_cbe xq2_cbex}]
    set half [expr {[dict get [t1card $::netlist] c_shield] / 2}]
    dict with op {
        list [expr {$xq1_cbc + $xq1_cbcx + $xq1_cbep + $xq1_cbcp + $half}] [expr {$xq2_cbe + $xq2_cbex + $half}]
    }
}

test stage-zx-cp {the printed Cp1 and Cp2 equal the hand sums within 0.001 fF} -body {
    regexp -line {^Cp1 ([0-9.]+) fF .*, Cp2 ([0-9.]+) fF } $::zx -> cp1 cp2
    lassign [handcp] hand1 hand2
    list [expr {abs($cp1 - 1e15 * $hand1) < 1e-3}] [expr {abs($cp2 - 1e15 * $hand2) < 1e-3}]
} -result {1 1}

test stage-zx-hand {equation 3.5's low root with T1's card and the hand Cp1 and Cp2 meets the bench's peak within 5%} -body {
    set card [t1card $::netlist]
    lassign [handcp] cp1 cp2
    set low [lindex [::hoopgain::network::resonances [dict get $card l1] [dict get $card l2] [dict get $card k] $cp1 $cp2] 0]
    set peak [expr {[figure $::zx zx_peak_ghz] * 1e9}]
    set off [expr {$low / $peak - 1}]
    if {abs($off) > 0.05} {
        return [format "root %.3f GHz, bench %.3f GHz, %+.1f%%" [expr {$low / 1e9}] [expr {$peak / 1e9}] [expr {100 * $off}]]
    }
    return ok
} -result ok

test stage-zx-no-q2 {a stage without XQ2 fails the zx bench} -body {
    set path [file join $::work noq2.spice]
    set f [open $path w]
    puts -nonewline $f [regsub -line -all {^XQ2 .*$} $::before {}]
    close $f
    lassign [runbench zx $path noq2] rc out
    list $rc [string match {*lna24_s1 holds no XQ2*} $out]
} -result {1 1}

test stage-zx-missing-netlist {a missing netlist fails the zx bench} -body {
    lindex [runbench zx /nonexistent/lna24_s1.spice missing_zx] 0
} -result 1

# the own extraction carries the shield capacitance and the wiring in the cell
test stage-zx-own {on the own extraction Cp1 and Cp2 count the cell's own capacitors} -body {
    set extracted [file join $::root build extracted lna24_s1.spice]
    if {![file exists $extracted]} { error "$extracted missing (make extract)" }
    lassign [runbench zx $extracted zx_own] rc out
    set half [expr {1e15 * [dict get [t1card $::netlist] c_shield] / 2}]
    regexp -line {capacitors ([0-9.]+) fF\), Cp2 .*capacitors ([0-9.]+) fF\)} $out -> wiring1 wiring2
    list $rc [regexp -line {^spiral capacitance to the shield: held by the own extraction$} $out] \
        [expr {$wiring1 > $half}] [expr {$wiring2 > $half}] [dict keys [::hoopgain::spice::figures $out zx_peak_ghz]]
} -result {0 1 1 1 zx_peak_ghz}

test stage-missing-netlist {a missing netlist fails both benches} -body {
    list [lindex [runbench sp /nonexistent/lna24_s1.spice missing_sp] 0] [lindex [runbench noise /nonexistent/lna24_s1.spice missing_noise] 0]
} -result {1 1}

# a netlist with its own copy of the spiral models beside spice.include's
test stage-defined-twice {a netlist that defines inductor2 again fails the sp bench} -body {
    set path [file join $::work twice.spice]
    set out [open $path w]
    foreach file [list $::netlist [file join $::root models spirals.lib]] {
        set f [open $file]; puts $out [read $f]; close $f
    }
    close $out
    lassign [runbench sp $path twice] rc out
    list $rc [string match {*subcircuits defined twice:*inductor2*} $out]
} -result {1 1}

test stage-deck-once {the sp deck as run defines lna24_s1 and lna24_bias once each} -body {
    set folder [file join $::work sp]
    set names {}
    foreach file [list [file join $folder corner.inc] $::netlist [file join $folder body.sp] [file join $folder ground.inc] [file join $::root models spirals.lib]] {
        set f [open $file]
        foreach {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read $f]] { lappend names $name }
        close $f
    }
    list [llength [lsearch -all -nocase $names lna24_s1]] [llength [lsearch -all -nocase $names lna24_bias]]
} -result {1 1}

# the netlist that signoff gathers drops the extraction's own first line and opens with its own comments
test stage-own-under-signoff {the own extraction as signoff hands it over is not given the shield capacitance twice} -body {
    set extracted [file join $::root build extracted lna24_s1.spice]
    if {![file exists $extracted]} { error "$extracted missing (make extract)" }
    set f [open $extracted]; set lines [split [read $f] \n]; close $f
    set body [lsearch -all -inline -not -glob $lines {\**}]
    set path [file join $::work gathered.spice]
    set f [open $path w]
    puts $f "* The cells of bench s1_sp\n* lna24_s1, extracted by the project\n* lna24_s1\n[join $body \n]"
    close $f
    lassign [runbench sp $path gathered] rc out
    list $rc [regexp -line {^spiral capacitance to the shield: held by the own extraction$} $out]
} -result {0 1}

test stage-ports {a stage of four ports fails the sp bench} -body {
    set path [file join $::work four.spice]
    set f [open $path w]
    puts $f ".subckt lna24_s1 IN OUT VB2 VSS\nR1 IN OUT 50\nR2 VB2 VSS 1k\n.ends"
    close $f
    lassign [runbench sp $path four] rc out
    list $rc [string match {*lna24_s1 has ports in out vb2 vss, the bench connects 7 nets*} $out]
} -result {1 1}

cleanupTests
