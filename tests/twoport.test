source [file join [file dirname [info script]] common.tcl]
source [file join $::root tests cases twoport_hand.tcl]
package require hoopgain::twoport
namespace import ::hoopgain::twoport::*

# numbers within 1e-3 relative (1e-9 absolute near zero), words equal
proc near {expected actual} {
    set want [regexp -all -inline {[^\s{}]+} $expected]
    set got [regexp -all -inline {[^\s{}]+} $actual]
    if {[llength $want] != [llength $got]} { return 0 }
    foreach w $want g $got {
        if {![string is double -strict $w]} {
            if {$w ne $g} { return 0 }
        } elseif {![string is double -strict $g] || abs($g - $w) > max(1e-3 * abs($w), 1e-9)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc device {s11 s21 s12 s22} {
    lmap z [list $s11 $s21 $s12 $s22] { polar {*}$z }
}
set stable [device $hand(s11) $hand(s21) $hand(s12) $hand(s22)]
set series {{0.333333333333 0} {0.666666666667 0} {0.666666666667 0} {0.333333333333 0}}
set folder [file join $::root build tests twoport]
file mkdir $folder

# stable device
test twoport-1 {hand case is unconditionally stable} -body {
    list [expr {[rollett $stable] > 1}] [expr {[delta $stable] < 1}]
} -result {1 1}
test twoport-2 {K and |Delta| by hand} -body {
    list [rollett $stable] [delta $stable]
} -match near -result [list $hand(k) $hand(delta)]
test twoport-3 {mu and mu' by hand} -body {
    list [mu $stable] [muprime $stable]
} -match near -result [list $hand(mu) $hand(muprime)]
test twoport-4 {MSG and MAG by hand} -body {
    list [msg $stable] [mag $stable]
} -match near -result [list $hand(msg) $hand(mag)]
test twoport-5 {gmax of a stable device is MAG} -body {
    gmax $stable
} -match near -result [list MAG $hand(mag)]

# potentially unstable
test twoport-6 {K < 1: gmax is MSG} -body {
    set s [device {0.8 -90} {6.0 100} {0.1 40} {0.7 -40}]
    list [expr {[rollett $s] < 1}] [gmax $s]
} -match near -result {1 {MSG 60.0}}
test twoport-7 {K < 1: no MAG} -body {
    mag [device {0.8 -90} {6.0 100} {0.1 40} {0.7 -40}]
} -returnCodes error -match glob -result {MAG does not exist*}
test twoport-8 {K > 1 with |Delta| > 1: gmax is MSG} -body {
    set s {{0.5 0} {2.0 0} {1.5 0} {0.5 0}}
    list [expr {[rollett $s] > 1}] [expr {[delta $s] > 1}] [gmax $s]
} -match near -result {1 1 {MSG 1.33333}}

# either side of K = 1
test twoport-9 {just above K = 1: MAG} -body {
    set s {{0.5 0} {2.0 0} {0.12495 0} {0.5 0}}
    list [rollett $s] [gmax $s]
} -match near -result [list $hand(k_above) [list MAG $hand(mag_above)]]
test twoport-10 {just below K = 1: MSG} -body {
    set s {{0.5 0} {2.0 0} {0.12505 0} {0.5 0}}
    list [rollett $s] [gmax $s]
} -match near -result [list $hand(k_below) [list MSG $hand(msg_below)]]

# conversions
test twoport-11 {S to Y to S} -body {
    y2s [s2y $stable]
} -match near -result $stable
test twoport-12 {S to Z to S, z0 = 75} -body {
    z2s [s2z $stable 75] 75
} -match near -result $stable
test twoport-13 {Y of a series 50 ohm resistor} -body {
    s2y $series
} -match near -result [list [list $hand(series_y11) 0] [list $hand(series_y21) 0] [list $hand(series_y21) 0] [list $hand(series_y11) 0]]
test twoport-14 {a series resistor has no Z} -body {
    s2z $series
} -returnCodes error -match glob -result {*no Z matrix*}
test twoport-15 {H of a series 50 ohm resistor} -body {
    s2h $series
} -match near -result {{50 0} {-1 0} {1 0} {0 0}}
test twoport-16 {gamma, impedance and admittance} -body {
    list [z2gamma {100 0}] [gamma2z {0.5 0}] [gamma2y {0.5 0}] [y2gamma {0.04 0}] [z2gamma [gamma2z {0.3 -0.4}]]
} -match near -result {{0.333333 0} {150 0} {0.00666667 0} {-0.333333 0} {0.3 -0.4}}
test twoport-17 {a matrix of three elements fails} -body {
    rollett {{0.5 0} {2 0} {0.1 0}}
} -returnCodes error -match glob -result {S is not a list of four*}

# noise
test twoport-18 {F from Yopt and from Gamma_opt by hand} -body {
    list [noisefactor 1.5 20 {0.02 0} -yopt {0.01 -0.01}] [noisefactor 1.5 20 {0.02 0} -gammaopt $hand(gammaopt)]
} -match near -result [list $hand(f) $hand(f)]
test twoport-19 {NF in dB and back} -body {
    set nf [db $hand(f)]
    list $nf [fromdb $nf]
} -match near -result [list $hand(nf_db) $hand(f)]
test twoport-20 {Gamma_opt from Yopt} -body {
    gammaopt {0.01 -0.01}
} -match near -result $hand(gammaopt)

# fT
test twoport-21 {fT of a single-pole h21 at 24 GHz} -body {
    set h21 [::math::complexnumbers::/ {200.0 0.0} {1.0 24.0}]
    ft 24e9 $h21
} -match near -result $hand(ft)

# extremes
test twoport-22 {least and greatest, rising values} -body {
    set pairs {{1e9 1.2} {30e9 1.5} {60e9 1.8}}
    list [least $pairs] [greatest $pairs]
} -match near -result {{1e9 1.2} {60e9 1.8}}
test twoport-23 {least and greatest, falling values} -body {
    set pairs {{1e9 1.8} {30e9 1.5} {60e9 1.2}}
    list [least $pairs] [greatest $pairs]
} -match near -result {{60e9 1.2} {1e9 1.8}}

# wrdata reader
test twoport-24 {S of a series 50 ohm resistor from ngspice} -setup {
    set run [::hoopgain::spice::runfolder [file join $folder series]]
    set deck {series 50 ohm resistor between two 50 ohm ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in out 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
.control
sp lin 3 23e9 25e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
}
    set channel [open [file join $run deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    file delete [file join $run sp.txt]
} -body {
    ::hoopgain::spice::run $run deck.sp
    set rows [readwrdata [file join $run sp.txt]]
    list [lmap row $rows { lindex $row 0 }] [lindex $rows 1 1]
} -match near -result [list {23e9 24e9 25e9} [list [list $hand(series_s11) 0] [list $hand(series_s21) 0] [list $hand(series_s21) 0] [list $hand(series_s11) 0]]]

set good { 2.30000000e+10  3.33333333e-01  0.00000000e+00  2.30000000e+10  6.66666667e-01  0.00000000e+00  2.30000000e+10  6.66666667e-01  0.00000000e+00  2.30000000e+10  3.33333333e-01  0.00000000e+00 }

# garbled FILE TEXT: the path of FILE holding TEXT
proc garbled {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test twoport-25 {reader takes a good line} -body {
    readwrdata [garbled good.txt $good\n]
} -match near -result [list [list 23e9 [list {0.333333 0} {0.666667 0} {0.666667 0} {0.333333 0}]]]
test twoport-26 {reader fails on a missing file} -body {
    readwrdata [file join $folder none.txt]
} -returnCodes error -match glob -result {wrdata file missing*}
test twoport-27 {reader fails on an empty file} -body {
    readwrdata [garbled empty.txt \n]
} -returnCodes error -match glob -result {wrdata file has no data*}
test twoport-28 {reader fails on a short line} -body {
    readwrdata [garbled short.txt "$good\n[lrange $good 0 10]\n"]
} -returnCodes error -match glob -result {*line 2: 11 fields, not 12*}
test twoport-29 {reader fails on nan} -body {
    readwrdata [garbled nan.txt "[lreplace $good 4 4 nan]\n"]
} -returnCodes error -match glob -result {*line 1: not a finite number: "nan"}
test twoport-30 {reader fails on text in a number} -body {
    readwrdata [garbled text.txt "[lreplace $good 7 7 6.6666e-0l]\n"]
} -returnCodes error -match glob -result {*line 1: not a finite number: "6.6666e-0l"}
test twoport-31 {reader fails on frequencies out of order} -body {
    set later [string map {2.30000000e+10 2.40000000e+10} $good]
    readwrdata [garbled order.txt "$later\n$good\n"]
} -returnCodes error -match glob -result {*line 2: frequency 23000000000.0 does not increase*}
test twoport-32 {reader fails on a repeated frequency} -body {
    readwrdata [garbled repeat.txt "$good\n$good\n"]
} -returnCodes error -match glob -result {*line 2: frequency * does not increase*}
cleanupTests
