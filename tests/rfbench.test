source [file join [file dirname [info script]] common.tcl]
package require hoopgain::twoport
package require hoopgain::rfbench
namespace import ::hoopgain::rfbench::*

set ::work [file join $::root build tests rfbench]
file delete -force $::work
file mkdir $::work

proc write {name text} {
    set path [file join $::work $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# rows as ngspice's `wrdata s_1_1 s_2_1 s_1_2 s_2_2` writes them: frequency re im, four times
proc wrdata {name rows} {
    set lines {}
    foreach row $rows {
        lassign $row f s
        set line {}
        foreach z $s { append line [format " %.8e %.8e %.8e" $f {*}$z] }
        lappend lines $line
    }
    write $name "[join $lines \n]\n"
}

proc decibels {value} { expr {10 ** ($value / 20.0)} }

# S11 = a, S21 = 3, S12 = 0.1, S22 = 0: K = (1.09 - a^2) / 0.6 and mu = (1 - a) / 0.3. A dip of
# |S11| toward 0.95, 20 MHz wide, halfway between the 10.000 and 10.050 GHz points of the grid,
# takes K from 1.4 to 0.32; the two grid points beside it read K = 1.23.
proc dip {f} {
    set a [expr {0.5 + 0.45 * exp(-pow(($f - 10.025e9) / 20e6, 2))}]
    list $f [list [list $a 0.0] {3.0 0.0} {0.1 0.0} {0.0 0.0}]
}

proc sweep {start step count} {
    lmap i [lsearch -all [lrepeat $count x] x] { dip [expr {$start + $i * $step}] }
}

proc kpairs {rows} { lmap row $rows { lrange $row 0 1 } }

set ::grid [::hoopgain::twoport::readwrdata [wrdata grid.dat [sweep 1e9 50e6 1181]]]

test rfbench-dip-grid {on the 50 MHz grid the dip reads K above 1} -body {
    set least [lowest [stability $::grid]]
    list [format %.3f [dict get $least k_min]] [dict get $least f_k]
} -result {1.228 10000000000.0}

test rfbench-dip-minima {the grid's minima of K: its flat start, and the grid point below the dip} -body {
    minima [kpairs [stability $::grid]]
} -result {1000000000.0 10000000000.0}

test rfbench-dip-refined {the refinement around each minimum catches the dip below K = 1} -body {
    set stable [stability $::grid]
    set plan [refinement [minima [kpairs $stable]] 1e9 60e9 50e6 2e6]
    foreach sweep $plan {
        lassign $sweep start stop count
        lappend stable {*}[stability [sweep $start 2e6 $count]]
    }
    set least [lowest $stable]
    list $plan [format %.3f [dict get $least k_min]] [expr {abs([dict get $least f_k] - 10.025e9) <= 1e6}]
} -result {{{1000000000.0 1100000000.0 51} {9900000000.0 10100000000.0 101}} 0.316 1}

test rfbench-mu {mu of the flat stretch by hand, (1 - 0.5) / 0.3} -body {
    format %.6f [lindex [stability [list [lindex $::grid 0]]] 0 2]
} -result 1.666667

# a band sweep of 21 points, 23-25 GHz; S11 -15 dB but -9.7 dB at 23.0 GHz exactly
proc bandrows {frequencies s11} {
    lmap f $frequencies value $s11 {
        list $f [list [list [decibels $value] 0.0] [list [decibels 10.0] 0.0] {0.01 0.0} [list 0.0 [decibels -12.0]]]
    }
}
set ::band [lmap i [lsearch -all [lrepeat 21 x] x] { expr {23e9 + $i * 100e6} }]

test rfbench-band-edge {an S11 of -9.7 dB at 23.0 GHz is the band's largest} -body {
    set figures [band [bandrows $::band [lreplace [lrepeat 21 -15.0] 0 0 -9.7]] 23e9 24e9 25e9]
    lmap name {s21_db s11_db_max f11 s22_db_max} { format %.4g [dict get $figures $name] }
} -result {10 -9.7 2.3e+10 -12}

# a 240-point grid over 1-60 GHz steps 246.9 MHz; its first point in the band is 23.22 GHz
test rfbench-band-coarse {the in-band points of a 240-point grid are no band sweep} -body {
    set frequencies [lmap i [lsearch -all [lrepeat 240 x] x] { expr {1e9 + $i * 59e9 / 239} }]
    set inside [lmap f $frequencies { expr {$f >= 23e9 && $f <= 25e9 ? $f : [continue]} }]
    band [bandrows $inside [lrepeat [llength $inside] -15.0]] 23e9 24e9 25e9
} -returnCodes error -match glob -result {the sweep holds no point at 24000000000.0 Hz}

test rfbench-band-no-centre {a band sweep of 20 points misses 24 GHz and fails} -body {
    set frequencies [lmap i [lsearch -all [lrepeat 20 x] x] { expr {23e9 + $i * 2e9 / 19} }]
    band [bandrows $frequencies [lrepeat 20 -15.0]] 23e9 24e9 25e9
} -returnCodes error -match glob -result {the sweep holds no point at 24000000000.0 Hz}

test rfbench-band-short {a band sweep that stops at 24.9 GHz fails} -body {
    worst [lmap f [lrange $::band 0 end-1] { list $f -15.0 }] 23e9 24e9 25e9 greatest
} -returnCodes error -match glob -result {the band sweep runs *}

test rfbench-greatest-orders {the greatest of unequal values, in both orders} -body {
    set rising [lmap f $::band value [linsert [lrepeat 20 -11.0] end -9.0] { list $f $value }]
    set falling [lmap f $::band value [linsert [lrepeat 20 -11.0] 0 -9.0] { list $f $value }]
    list [worst $rising 23e9 24e9 25e9 greatest] [worst $falling 23e9 24e9 25e9 greatest]
} -result {{25000000000.0 -9.0} {23000000000.0 -9.0}}

test rfbench-least-orders {k_min and mu_min of unequal values, in both orders} -body {
    set rows {{10e9 0.9 1.3} {20e9 1.2 0.8}}
    set one [lowest $rows]
    set two [lowest [lreverse $rows]]
    list [dict get $one k_min] [dict get $one f_k] [dict get $one mu_min] [dict get $one f_mu] [expr {$one eq $two}]
} -result {0.9 10000000000.0 0.8 20000000000.0 1}

test rfbench-minima-orders {minima of a dip, of a rising and of a falling sweep} -body {
    list [minima {{1 3} {2 1} {3 2}}] [minima {{1 1} {2 2} {3 3}}] [minima {{1 3} {2 2} {3 1}}]
} -result {2 1 3}

test rfbench-minima-floor {a flat floor counts once, at its first point} -body {
    minima {{1 3} {2 1} {3 1} {4 1} {5 2} {6 0.5}}
} -result {2 6}

test rfbench-at-limit {24 GHz read within 1 kHz: 900 Hz off is found, 1.1 kHz off is not} -body {
    list [at {{23e9 1} {24.0000009e9 2}} 24e9] [catch {at {{23e9 1} {24.0000011e9 2}} 24e9}]
} -result {2 1}

test rfbench-refinement-merge {spans that overlap merge; the ends of the grid clip them} -body {
    refinement {59.95e9 1e9 1.15e9 1.3e9 30e9} 1e9 60e9 50e6 2e6
} -result {{1000000000.0 1400000000.0 201} {29900000000.0 30100000000.0 101} {59850000000.0 60000000000.0 76}}

test rfbench-refinement-steps {a span clipped to no whole number of fine steps fails} -body {
    refinement {1.001e9} 1e9 60e9 50e6 2e6
} -returnCodes error -match glob -result {*is not a whole number of*}

test rfbench-refinement-outside {a minimum outside the grid fails} -body {
    refinement {61e9} 1e9 60e9 50e6 2e6
} -returnCodes error -match glob -result {minimum at * lies outside *}

test rfbench-refinement-none {no minima fails} -body {
    refinement {} 1e9 60e9 50e6 2e6
} -returnCodes error -result {no minima to refine}

# the noise figure files, one real vector
test rfbench-pairs {a noise figure file reads back} -body {
    readpairs [write nf.dat " 2.30000000e+10  2.15869012e+00 \n 2.40000000e+10  2.14155640e+00 \n"]
} -result {{23000000000.0 2.15869012} {24000000000.0 2.1415564}}

test rfbench-pairs-missing {a missing file fails} -body {
    readpairs [file join $::work none.dat]
} -returnCodes error -match glob -result {wrdata file missing:*}

test rfbench-pairs-empty {an empty file fails} -body {
    readpairs [write empty.dat "\n"]
} -returnCodes error -match glob -result {wrdata file has no data:*}

test rfbench-pairs-short {a short row fails} -body {
    readpairs [write short.dat " 2.30000000e+10  2.15869012e+00 \n 2.40000000e+10\n"]
} -returnCodes error -match glob -result {*line 2: 1 fields, not 2*}

test rfbench-pairs-garbled {a garbled row fails} -body {
    readpairs [write garbled.dat " 2.30000000e+10  2.15869012e+00 \n 2.40000000e+10 2.1x\n"]
} -returnCodes error -match glob -result {*line 2: value is not a finite number: "2.1x"}

test rfbench-pairs-nan {nan fails} -body {
    readpairs [write nan.dat " 2.40000000e+10  nan \n"]
} -returnCodes error -match glob -result {*line 1: value is not a finite number: "nan"}

test rfbench-pairs-inf {inf fails} -body {
    readpairs [write inf.dat " 2.40000000e+10  inf \n"]
} -returnCodes error -match glob -result {*line 1: value is not a finite number: "inf"}

test rfbench-pairs-order {a frequency that does not increase fails} -body {
    readpairs [write order.dat " 2.40000000e+10  2.1 \n 2.30000000e+10  2.2 \n"]
} -returnCodes error -match glob -result {*frequency 23000000000.0 does not increase*}

# the S-parameter files, through twoport's reader as the bench reads them
test rfbench-s-short {an S-parameter row of eleven numbers fails} -body {
    set f [open [file join $::work grid.dat]]
    set text [string range [gets $f] 0 end-16]
    close $f
    stability [::hoopgain::twoport::readwrdata [write sshort.dat "$text\n"]]
} -returnCodes error -match glob -result {*11 fields, not 12*}

test rfbench-s-nan {an S-parameter row with nan fails} -body {
    stability [::hoopgain::twoport::readwrdata [write snan.dat " 1e9 nan 0 1e9 3 0 1e9 0.1 0 1e9 0 0\n"]]
} -returnCodes error -match glob -result {*not a finite number: "nan"}

test rfbench-s-inf {an S-parameter row with inf fails} -body {
    stability [::hoopgain::twoport::readwrdata [write sinf.dat " 1e9 0.5 0 1e9 inf 0 1e9 0.1 0 1e9 0 0\n"]]
} -returnCodes error -match glob -result {*not a finite number: "inf"}

test rfbench-s-missing {a missing S-parameter file fails} -body {
    ::hoopgain::twoport::readwrdata [file join $::work none.dat]
} -returnCodes error -match glob -result {wrdata file missing:*}

test rfbench-s-isolated {S12 S21 of zero leaves K undefined and fails} -body {
    stability {{1e9 {{0.5 0} {3 0} {0 0} {0 0}}}}
} -returnCodes error -match glob -result {at 1e9 Hz: S12 S21 is zero*}

test rfbench-lowest-garbled {a stability row of two numbers fails} -body {
    lowest {{10e9 0.9 1.3} {20e9 1.2}}
} -returnCodes error -match glob -result {not a {frequency K mu} row*}

# the |Zx| peak: two resonances of unequal height on a 50 MHz grid over 5-60 GHz
proc resonance {f centre height width} { expr {$height / (1.0 + (($f - $centre) / $width) ** 2)} }
proc twopeaks {first second} {
    lmap i [lsearch -all [lrepeat 1101 x] x] {
        set f [expr {5e9 + $i * 50e6}]
        list $f [expr {[resonance $f 20.5e9 $first 2e9] + [resonance $f 42e9 $second 3e9] + 1.0}]
    }
}

test rfbench-peak-orders {the larger of two unequal peaks, in both orders} -body {
    lmap sweep [list [twopeaks 200.0 150.0] [twopeaks 150.0 200.0]] {
        lassign [peak $sweep] f value
        format "%.2f GHz %.1f" [expr {$f / 1e9}] $value
    }
} -result {{20.50 GHz 203.9} {42.00 GHz 202.3}}

test rfbench-peak-low-end {a largest value at the first point of the sweep fails} -body {
    peak {{5e9 3.0} {5.05e9 2.0} {5.1e9 2.5} {5.15e9 1.0}}
} -returnCodes error -match glob -result {the largest value lies at the end of the sweep, 5e9 Hz*}

test rfbench-peak-high-end {a largest value at the last point of the sweep fails} -body {
    peak {{5e9 1.0} {5.05e9 2.0} {5.1e9 1.5} {5.15e9 2.1}}
} -returnCodes error -match glob -result {the largest value lies at the end of the sweep, 5.15e9 Hz*}

test rfbench-peak-inside {a largest value one point inside either end passes} -body {
    list [peak {{5e9 2.9} {5.05e9 3.0} {5.1e9 2.0} {5.15e9 1.0}}] [peak {{5e9 1.0} {5.05e9 2.0} {5.1e9 2.2} {5.15e9 2.1}}]
} -result {{5.05e9 3.0} {5.1e9 2.2}}

test rfbench-peak-flat {of equal largest values the first counts} -body {
    peak {{1 1.0} {2 4.0} {3 4.0} {4 1.0}}
} -result {2 4.0}

test rfbench-peak-short {two points hold no peak} -body {
    peak {{1 1.0} {2 4.0}}
} -returnCodes error -result {a peak needs three points or more, not 2}

test rfbench-peak-nan {a nan value fails} -body {
    peak {{1 1.0} {2 nan} {3 1.0}}
} -returnCodes error -match glob -result {value at 2* is not a finite number: "nan"}

test rfbench-peak-refinement {the refinement around a peak on the grid: two grid steps either side at 1 MHz} -body {
    refinement [list [lindex [peak [twopeaks 200.0 150.0]] 0]] 5e9 60e9 50e6 1e6
} -result {{20400000000.0 20600000000.0 201}}

test rfbench-drift-limit {Q1's current may move by 1%: 0.99% either way passes, 1.01% fails} -body {
    list [format %.4f [drift 1.0e-3 1.0099e-3 0.01]] [format %.4f [drift 1.0e-3 0.9901e-3 0.01]] \
        [catch {drift 1.0e-3 1.0101e-3 0.01}] [catch {drift 1.0e-3 0.9899e-3 0.01}]
} -result {0.0099 -0.0099 1 1}

test rfbench-drift-garbled {a value that is no number fails} -body {
    drift 1e-3 nan 0.01
} -returnCodes error -match glob -result {after is not a finite number*}

# operating points as ngspice's `write` leaves them in ASCII
proc rawfile {name variables values} {
    set text "Title: * probe\nPlotname: Operating Point\nFlags: real\nNo. Variables: [llength $variables]\nNo. Points: 1\nVariables:\n"
    set i 0
    foreach variable $variables { append text "\t$i\t$variable\tnotype\n"; incr i }
    append text "Values:\n 0\t[join $values "\n\t"]\n"
    write $name $text
}

test rfbench-oppoint {an operating point reads back by name} -body {
    oppoint [rawfile op.raw {v(supply) xq2_cbe i(hold)} {2.5 2.0356e-14 2.3e-07}] {xq2_cbe i(hold)}
} -result {xq2_cbe 2.0356e-14 i(hold) 2.3e-7}

test rfbench-oppoint-missing {a missing rawfile fails} -body {
    oppoint [file join $::work none.raw] {xq2_cbe}
} -returnCodes error -match glob -result {rawfile missing:*}

test rfbench-oppoint-nan {a rawfile with nan fails} -body {
    oppoint [rawfile nan.raw {v(supply) xq2_cbe} {2.5 nan}] {xq2_cbe}
} -returnCodes error -match glob -result {*unparsed value line:*nan}

test rfbench-oppoint-truncated {a rawfile cut short fails} -body {
    oppoint [write cut.raw "Title: * probe\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(supply)\tvoltage\n\t1\txq2_cbe\tnotype\nValues:\n 0\t2.5\n"] {xq2_cbe}
} -returnCodes error -match glob -result {*2 variables announced, 2 named and 1 values}

test rfbench-oppoint-garbled {a rawfile of text fails} -body {
    oppoint [write text.raw "no rawfile here\n"] {xq2_cbe}
} -returnCodes error -match glob -result {*is not an ASCII rawfile}

test rfbench-oppoint-name {a value that the rawfile lacks fails} -body {
    oppoint [rawfile short.raw {v(supply) xq2_cbe} {2.5 2e-14}] {xq2_cbe xq2_cbex}
} -returnCodes error -result {short.raw holds no xq2_cbex}

# the copy of a cell with one instance replaced
set ::cells ".subckt other A B\nXQ2 A B 0 0 npn13G2l Nx=1\n.ends\n.SUBCKT stage C E B\nXQ1 C B 0 0 npn13G2l Nx=4\nXQ2 C B\n+ E 0 npn13G2l\n+ Nx=4\nR1 E 0 1k\n.ends\n"

test rfbench-replace {the instance and its continuation lines go, the other cell keeps its own} -body {
    replace $::cells stage xq2 {{IQ2 c e dc 1m} {CQ2 e b 20f}}
} -result ".subckt other A B\nXQ2 A B 0 0 npn13G2l Nx=1\n.ends\n.SUBCKT stage C E B\nXQ1 C B 0 0 npn13G2l Nx=4\nIQ2 c e dc 1m\nCQ2 e b 20f\nR1 E 0 1k\n.ends\n"

test rfbench-replace-missing {a cell without the instance fails} -body {
    replace $::cells stage xq3 {}
} -returnCodes error -result {stage holds no xq3}

test rfbench-replace-no-cell {a netlist without the cell fails} -body {
    replace $::cells lna24_s1 xq2 {}
} -returnCodes error -result {the netlist defines lna24_s1 nowhere}

test rfbench-replace-twice {an instance named twice in the cell fails} -body {
    replace ".subckt stage A\nXQ2 A 0 x\nxq2 A 0 y\n.ends\n" stage xq2 {}
} -returnCodes error -result {stage holds xq2 2 times}

# the deck's assembly
set ::given [write given.spice ".subckt dut A B\nR1 A B 1k\n.ends\n.subckt part A\nR1 A 0 1k\n.ends\n"]
write cell.spice ".subckt helper A\nR1 A 0 2k\n.ends helper\n"

test rfbench-assemble {subcircuits that a given file defines leave the body; its includes are written in} -body {
    set body [write body.sp ".include cell.spice\n.subckt DUT A B\n+ params: x=1\n.subckt inner C\n.ends\nR9 A B 1\n.ends DUT\nXDUT 1 2 dut\nXH 1 helper\n"]
    lassign [assemble $body [list $::given] $::work] text dropped
    list $dropped [regexp -all -line {^\.subckt} $text] [regexp -line {^XDUT 1 2 dut$} $text] [string match {*.subckt helper A*} $text]
} -result {dut 1 1 1}

test rfbench-assemble-missing {a missing include of the body fails} -body {
    assemble [write lost.sp ".include nowhere.spice\n"] [list $::given] $::work
} -returnCodes error -match glob -result {missing file*nowhere.spice}

test rfbench-assemble-open {a dropped subcircuit without .ends fails} -body {
    assemble [write open.sp ".subckt part A\nR1 A 0 1\n"] [list $::given] $::work
} -returnCodes error -match glob -result {*has no .ends}

test rfbench-once {each subcircuit defined once passes} -body {
    lsort [once [list $::given [file join $::work cell.spice]]]
} -result {dut helper part}

test rfbench-once-twice {a subcircuit defined twice fails, naming both files} -body {
    once [list $::given [write again.spice ".subckt PART A\n.ends\n"]]
} -returnCodes error -match glob -result {subcircuits defined twice: part (*given.spice, *again.spice)}

test rfbench-once-within {a subcircuit defined twice in one file fails} -body {
    once [list [write double.spice ".subckt a X\n.ends\n.subckt a X\n.ends\n"]]
} -returnCodes error -match glob -result {subcircuits defined twice: a *}

cleanupTests
