source [file join [file dirname [info script]] common.tcl]
source [file join $::root tests cases network_case.tcl]
package require hoopgain::network
namespace import ::hoopgain::network::*

# numbers within 1e-4 relative (1e-12 absolute near zero), words equal
proc near {expected actual} {
    set want [regexp -all -inline {[^\s{}]+} $expected]
    set got [regexp -all -inline {[^\s{}]+} $actual]
    if {[llength $want] != [llength $got]} { return 0 }
    foreach w $want g $got {
        if {![string is double -strict $w]} {
            if {$w ne $g} { return 0 }
        } elseif {![string is double -strict $g] || abs($g - $w) > max(1e-4 * abs($w), 1e-12)} {
            return 0
        }
    }
    return 1
}
customMatch near near

set ::command [file join $::root hoopgain bin hoopgain]
proc hoopgain {args} {
    set rc [catch {exec [info nameofexecutable] $::command {*}$args 2>@1} out options]
    if {$rc && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set rc [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $rc $out
}

# equations 3.3 and 3.4
# M = 0.7 sqrt(520p 520p) = 364 pH; 0.7 sqrt(400p 650p) = 0.7 x 509.90 pH = 356.93 pH
test network-1 {M of the thesis windings} -body {
    mutual 520p 520p 0.7
} -match near -result 364e-12
test network-2 {M of unequal windings, both orders} -body {
    list [mutual 400p 650p 0.7] [mutual 650p 400p 0.7]
} -match near -result {356.93e-12 356.93e-12}
test network-3 {Leq = L + M aiding, L - M opposing} -body {
    list [leq 520p 364p aiding] [leq 520p 364p opposing]
} -match near -result {884e-12 156e-12}
test network-4 {two windings in series: 2L(1 + k) aiding, 2L(1 - k) opposing} -body {
    list [ltotal 520p 520p 0.7 aiding] [ltotal 520p 520p 0.7 opposing]
} -match near -result {1768e-12 312e-12}
test network-5 {unequal windings in series, both orders} -body {
    list [ltotal 400p 650p 0.7 aiding] [ltotal 650p 400p 0.7 aiding]
} -match near -result {1763.86e-12 1763.86e-12}
test network-6 {a sense that is neither aiding nor opposing fails} -body {
    leq 520p 364p +
} -returnCodes error -result {sense must be aiding or opposing, not "+"}
test network-7 {a negative M fails: the sense carries the sign} -body {
    leq 520p -364p opposing
} -returnCodes error -match glob -result {M is a magnitude*}
test network-8 {k above 1 fails} -body {
    mutual 520p 520p 1.0001
} -returnCodes error -match glob -result {k must lie in 0 <= k <= 1*}
test network-9 {k with a unit fails} -body {
    mutual 520p 520p 0.7H
} -returnCodes error -result {k is a plain ratio, not "0.7H"}
test network-10 {a capacitance given for L fails} -body {
    mutual 520pF 520p 0.7
} -returnCodes error -result {L1: "520pF" is in F, not H}
test network-11 {a garbled or missing inductance fails} -body {
    list [catch {mutual 5..2p 520p 0.7} a] $a [catch {mutual {} 520p 0.7} b] $b
} -result {1 {L1: not an SI number: "5..2p"} 1 {L1: not an SI number: ""}}

# equation 3.5
# f = 12 GHz, w = 7.53982e10; D = L1 L2 (1 - k^2) = 1.37904e-37 H^2 (Cp1 74.3 fF, Cp2 24.7 fF)
# numerator j(w L2 - w^3 Cp1 D) = j(39.2071 - 4.39191) = j34.8152
# denominator w^4 Cp1 Cp2 D - w^2 (Cp1 L1 + Cp2 L2) + 1 = 0.0081791 - 0.292659 + 1 = 0.715520
test network-12 {Zx at 12 GHz by hand} -body {
    zx 12G $case(l1) $case(l2) $case(k) $case(cp1) $case(cp2)
} -match near -result {0.0 48.6572}
# f = 30 GHz, w = 1.88496e11: numerator j(98.0177 - 68.6236) = j29.3941;
# denominator 0.319504 - 1.82912 + 1 = -0.509613
test network-13 {Zx at 30 GHz by hand, between the first pole and the zero} -body {
    zx 30G $case(l1) $case(l2) $case(k) $case(cp1) $case(cp2)
} -match near -result {0.0 -57.6793}
test network-14 {Zx of unequal windings depends on their order} -body {
    set a [zx 30G $case(l1_unequal) $case(l2_unequal) $case(k) $case(cp1) $case(cp2)]
    set b [zx 30G $case(l2_unequal) $case(l1_unequal) $case(k) $case(cp1) $case(cp2)]
    expr {abs([lindex $a 1] - [lindex $b 1]) > 0.1 * abs([lindex $a 1])}
} -result 1
test network-15 {Zx depends on M^2 only: k = 0 leaves L2 with Cp2 alone} -body {
    set w [expr {2 * acos(-1) * 30e9}]
    set alone [expr {$w * 520e-12 / (1 - $w * $w * 520e-12 * 24.7e-15)}]
    expr {abs([lindex [zx 30G 520p 520p 0 74.3f 24.7f] 1] - $alone) < 1e-9 * abs($alone)}
} -result 1
test network-16 {Zx at a root of its denominator fails} -body {
    zx [lindex [resonances 520p 520p 0.7 30f 90f] 0] 520p 520p 0.7 30f 90f
} -returnCodes error -match glob -result {Zx is unbounded at *}
test network-17 {Zx at zero frequency fails} -body {
    zx 0 520p 520p 0.7 30f 90f
} -returnCodes error -result {frequency must be positive: "0"}

# equation 3.6
# ZL 100, 1/gm2 = 20.8333, Zx = j500: -100 / (20.8333 + j500) = -100 (20.8333 - j500) / 250434.0
test network-18 {CB noise transfer by hand} -body {
    cbnoise 100 48m {0 500}
} -match near -result {-0.00831889 0.199653}
test network-19 {a large Zx suppresses the CB device's noise} -body {
    set low [::math::complexnumbers::mod [cbnoise 100 48m {0 50}]]
    set high [::math::complexnumbers::mod [cbnoise 100 48m {0 5000}]]
    list [expr {$low > 1.5}] [expr {$high < 0.03}]
} -result {1 1}
test network-20 {a garbled impedance fails} -body {
    cbnoise {100 0 0} 48m 500
} -returnCodes error -match glob -result {ZL is not a number or a complex number*}

# equation 3.7
# R1 case (L1 = L2 = 520 pH, k 0.7, Cp1 30 fF, Cp2 90 fF): a = 3, sqrt(16 - 6.12) = 3.14325,
# w^2 = (4 -+ 3.14325) / 4.7736e-23 = 1.79476e22 and 1.49639e23: 21.3219 GHz and 61.5666 GHz
test network-21 {resonances of the R1 case by hand} -body {
    resonances 520p 520p 0.7 30f 90f
} -match near -result {21.3219e9 61.5666e9}
test network-22 {Cp1 and Cp2 swapped with L1 = L2: the same roots} -body {
    list [resonances 520p 520p 0.7 90f 30f] [resonances 520p 520p 0.7 30f 90f]
} -match near -result {{21.3219e9 61.5666e9} {21.3219e9 61.5666e9}}
test network-23 {roots are roots of equation 3.5's denominator, unequal windings in both orders} -body {
    set out {}
    foreach {l1 l2} [list $case(l1_unequal) $case(l2_unequal) $case(l2_unequal) $case(l1_unequal)] {
        foreach f [resonances $l1 $l2 $case(k) $case(cp1) $case(cp2)] {
            lappend out [catch {zx $f $l1 $l2 $case(k) $case(cp1) $case(cp2)}]
        }
    }
    return $out
} -result {1 1 1 1}
# the quadratic Cp1 Cp2 L1 L2 (1 - k^2) w^4 - (Cp1 L1 + Cp2 L2) w^2 + 1 = 0 solved apart from the module
test network-24 {unequal windings in both orders give different roots} -body {
    list [resonances $case(l1_unequal) $case(l2_unequal) $case(k) $case(cp1) $case(cp2)] \
         [resonances $case(l2_unequal) $case(l1_unequal) $case(k) $case(cp1) $case(cp2)]
} -match near -result {{25.2801e9 64.2313e9} {21.7312e9 74.7209e9}}
test network-25 {with k = 0 the roots are the two tanks alone} -body {
    resonances 520p 400p 0 30f 90f
} -match near -result [list [expr {1 / (2 * acos(-1) * sqrt(400e-12 * 90e-15))}] [expr {1 / (2 * acos(-1) * sqrt(520e-12 * 30e-15))}]]
test network-26 {k = 1 fails} -body {
    resonances 520p 520p 1 30f 90f
} -returnCodes error -match glob -result {k must be below 1*}
test network-27 {a missing capacitance fails} -body {
    resonances 520p 520p 0.7 30f
} -returnCodes error -match glob -result {wrong # args*}

# equation 2.1
# k T0 = 4.00388e-21 W/Hz (-173.975 dBm/Hz); 1 MHz, (S/N)min 10 dB, NF 4 dB: -173.975 + 60 + 10 + 4 dBm
test network-28 {sensitivity in dBm and W, dB figures} -body {
    set s [sensitivity -db 1meg 10 4]
    list [dict get $s dbm] [dict get $s w]
} -match near -result {-99.9752 1.00573e-13}
test network-29 {sensitivity from ratios} -body {
    dict get [sensitivity -ratio 1meg 10 2.51189] dbm
} -match near -result -99.9752
test network-30 {sensitivity without a form fails} -body {
    sensitivity 1meg 10 4
} -returnCodes error -match glob -result {wrong # args*}
test network-31 {sensitivity: an NF in dB given as a ratio fails} -body {
    sensitivity -ratio 1meg 10 0.5
} -returnCodes error -match glob -result {noise factor below 1*}
test network-32 {sensitivity: a garbled bandwidth fails} -body {
    sensitivity -db 1mag 10 4
} -returnCodes error -match glob -result {bandwidth: *}

# equation 2.2
# F1 = 1.25893, G1 = 3.98107, F2 = 6.30957: 1.25893 + 5.30957 / 3.98107 = 2.59262 (4.13741 dB)
test network-33 {Friis for two stages in dB} -body {
    friis -db 1 6 8
} -match near -result 4.13741
test network-34 {Friis for two stages as ratios} -body {
    friis -ratio 1.25893 3.98107 6.30957
} -match near -result 2.59262
# swapped: 6.30957 + 0.25893 / 3.98107 = 6.37461 (8.04454 dB)
test network-35 {stages swapped give another figure} -body {
    list [friis -db 8 6 1] [friis -db 1 6 8]
} -match near -result {8.04454 4.13741}
# third stage NF 10 dB after 6 dB and 12 dB: + 9 / (3.98107 x 15.8489) = + 0.142641
test network-36 {Friis for three stages} -body {
    friis -ratio 1.25893 3.98107 6.30957 15.8489 10
} -match near -result 2.73526
test network-37 {Friis without a form fails} -body {
    friis 1 6 8
} -returnCodes error -result {give the form of the figures first, -db or -ratio, not "1"}
test network-38 {an NF in dB given as a ratio fails} -body {
    friis -ratio 0.8 3.98 6.3
} -returnCodes error -match glob -result {noise factor of stage 1 below 1*}
test network-39 {a negative gain in dB given as a ratio fails} -body {
    friis -ratio 1.26 -3 6.3
} -returnCodes error -match glob -result {gain of stage 1 as a ratio must be positive*}
test network-40 {a missing figure fails} -body {
    list [catch {friis -db 1 6} a] $a [catch {friis -db} b] $b
} -result {1 {friis needs F1 G1 F2 ... FN, N noise figures and N - 1 gains: 2 values given} 1 {friis needs F1 G1 F2 ... FN, N noise figures and N - 1 gains: 0 values given}}
test network-41 {a garbled gain fails} -body {
    friis -db 1 6x 8
} -returnCodes error -match glob -result {gain of stage 1: *}
test network-42 {an empty gain fails} -body {
    friis -ratio 1.26 {} 6.3
} -returnCodes error -match glob -result {gain of stage 1: not an SI number*}

# noise figure referred to 290 K
# v^2 = 4 k T0 R: F = 2 (3.0103 dB) for any R
test network-43 {NF of a density equal to the 290 K source noise} -body {
    set v [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
    list [noisefigure -ratio $v 50] [noisefigure -db $v 50] [noisefigure -ratio [expr {$v * 2}] 200]
} -match near -result {2.0 3.0103 2.0}
test network-44 {the NF line for ngspice} -body {
    nfcontrol 50
} -result "let nf = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)\nlet nf_db = 10 * log10(nf)"
test network-45 {the NF line with its own vector and name} -body {
    nfcontrol 75 noise1.inoise_spectrum nf_in
} -result "let nf_in = 1 + noise1.inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 75)\nlet nf_in_db = 10 * log10(nf_in)"
test network-46 {the NF line and the Tcl form agree} -body {
    regexp {\(4 \* (\S+) \* (\S+) \* (\S+)\)} [nfcontrol 50] -> k t r
    set v 1e-9
    expr {abs(1 + $v * $v / (4 * $k * $t * $r) - [noisefigure -ratio $v 50]) < 1e-12}
} -result 1
test network-47 {the NF line with a garbled or missing R fails} -body {
    list [catch {nfcontrol 5O} a] $a [catch {nfcontrol {}} b] $b [catch {nfcontrol 0} c] $c
} -result {1 {source resistance: unknown unit "O" in "5O"} 1 {source resistance: not an SI number: ""} 1 {source resistance must be positive: "0"}}
test network-48 {the NF line with a garbled vector name fails} -body {
    nfcontrol 50 {inoise_spectrum; quit}
} -returnCodes error -match glob -result {not an ngspice vector name*}
test network-49 {NF of a negative density fails} -body {
    noisefigure -db -1n 50
} -returnCodes error -result {noise density is negative: -1n}

# command line
test network-cli-1 {resonances} -body {
    hoopgain network resonances 520p 520p 0.7 30f 90f
} -result {0 {f_low = 21.32GHz
f_high = 61.57GHz}}
test network-cli-2 {zx} -body {
    hoopgain network zx 12G 520p 520p 0.7 74.3f 24.7f
} -result {0 {zx_re = 0ohm
zx_im = 48.66ohm
magnitude = 48.66ohm
phase_deg = 90}}
test network-cli-3 {friis in dB} -body {
    hoopgain network friis -db 1 6 8
} -result {0 {nf_db = 4.1374}}
test network-cli-4 {friis without a form fails} -body {
    hoopgain network friis 1 6 8
} -match glob -result {2 {hoopgain: give the form of the figures first*}}
test network-cli-5 {a garbled value fails} -body {
    hoopgain network resonances 520p 520p 0.7 30f 9Of
} -result {2 {hoopgain: Cp2: unknown unit "Of" in "9Of"}}
test network-cli-6 {a missing value fails} -body {
    hoopgain network zx 24G 520p 520p 0.7 30f
} -result {2 {hoopgain: network zx needs F L1 L2 K CP1 CP2}}
test network-cli-7 {an unknown equation fails} -body {
    hoopgain network eq38 1 2
} -match glob -result {2 {hoopgain: network: unknown equation "eq38"*}}
# nf: (1.3n)^2 / (4 k 290 K 50) = 1.69e-18 / 8.00776e-19 = 2.11046, F = 3.11046 (4.9282 dB)
# cbnoise at 24 GHz: Zx = j43.279 / -0.039766 = -j1088.3; -100 / (20.833 - j1088.3) is 0.09187 (-20.737 dB)
# at -180 + 88.9 degrees
test network-cli-8 {sensitivity, mutual, ltotal, nf, cbnoise} -body {
    list [hoopgain network sensitivity -db 1meg 10 4] [hoopgain network mutual 520p 520p 0.7] \
         [hoopgain network ltotal 520p 520p 0.7 opposing] [hoopgain network nf -db 1.3n 50] \
         [hoopgain network cbnoise 24G 100 48m 520p 520p 0.7 74.3f 24.7f]
} -result {{0 {sensitivity_w = 1.00573e-13
sensitivity_dbm = -99.975}} {0 {m = 364pH}} {0 {ltotal = 312pH}} {0 {nf_db = 4.9282}} {0 {transfer_db = -20.7367
phase_deg = -91.1}}}
test network-cli-9 {network is built: usage names it, no 'not built yet'} -body {
    lassign [hoopgain network] rc out
    list $rc [string match "*network resonances*" $out] [regexp {not built yet[^\n]*\n[^\n]*network} $out]
} -result {2 1 0}

test nfcontrol-vector {a swept source resistance given by its vector name} -body {
    lindex [split [::hoopgain::network::nfcontrol r] \n] 0
} -match glob -result {let nf = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * r)}

cleanupTests
