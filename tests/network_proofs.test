source [file join [file dirname [info script]] common.tcl]
source [file join $::root tests cases network_case.tcl]
package require hoopgain::network
namespace import ::hoopgain::network::*

set ::runs [file join $::root build tests network]
set tolerance(peak) 0.01
set tolerance(z) 0.01
set tolerance(friis_db) 0.3
set tolerance(nf_db) 0.05

proc rundeck {name deck} {
    set folder [::hoopgain::spice::runfolder [file join $::runs $name]]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    ::hoopgain::spice::run $folder deck.sp
}

proc relative {value reference} {
    if {$reference == 0} { error "relative error against zero" }
    expr {abs($value - $reference) / abs($reference)}
}

proc ghz {hz} { format %.3f [expr {$hz / 1e9}] }
proc percent {ratio} { format %.4f [expr {100.0 * $ratio}] }

# equation 3.7 as the thesis prints it, with Cp1 in the last denominator; kept here only to show the erratum
proc printed {l1 l2 k cp1 cp2} {
    set a [expr {$cp2 * $l2 / ($cp1 * $l1)}]
    set root [expr {sqrt((1 + $a) ** 2 - 4 * ($cp2 / $cp1) * ($l2 / $l1) * (1 - $k * $k))}]
    lmap sign {-1 1} {
        expr {sqrt((1 + $a + $sign * $root) / (2 * $cp1 * $l2 * (1 - $k * $k))) / (2 * acos(-1))}
    }
}

# the network of equation 3.5 with 1 A into node X, so that V(X) is Zx
proc network {l1 l2 k cp1 cp2} {
    format "L1 n1 0 %.6g\nL2 x 0 %.6g\nK12 L1 L2 %.6g\nC1 n1 0 %.6g\nC2 x 0 %.6g\nI1 0 x dc 0 ac 1\n" \
        $l1 $l2 $k $cp1 $cp2
}

# the first two local maxima of |Zx| on a 100 MHz grid from 1 to 200 GHz, each refined by a sweep of
# 2001 points between its neighbours
proc peakdeck {l1 l2 k cp1 cp2} {
    set refine {
  ac lin 2001 $&FROM $&TO
  let z = mag(v(x))
  let pick = z ge vecmax(z)
  let peak = mean(pick * real(frequency)) / mean(pick)
  echo "NAME = $&peak"
  setplot ac1}
    set low [string map {FROM low_from TO low_to NAME f_peak_low} $refine]
    set high [string map {FROM high_from TO high_to NAME f_peak_high} $refine]
    return "peaks of Zx
[network $l1 $l2 $k $cp1 $cp2].control
ac lin 1991 1e9 200e9
let z = mag(v(x))
let f = real(frequency)
let n = length(z)
let i = 1
let first = 0
let second = 0
while i lt n - 1
  if z\[i\] gt z\[i - 1\] and z\[i\] ge z\[i + 1\]
    if first eq 0
      let first = i
    else
      if second eq 0
        let second = i
      end
    end
  end
  let i = i + 1
end
if second gt 0
  let low_from = f\[first - 1\]
  let low_to = f\[first + 1\]
  let high_from = f\[second - 1\]
  let high_to = f\[second + 1\]
$low
$high
end
.endc
.end
"
}

proc readpeaks {out} {
    set figures [::hoopgain::spice::figures $out {f_peak_low f_peak_high}]
    list [dict get $figures f_peak_low] [dict get $figures f_peak_high]
}

# peakcheck ROOTS PEAKS: the worse relative miss of the two roots, and whether it is within tolerance
proc peakcheck {roots peaks} {
    set worst 0.0
    foreach root $roots peak $peaks {
        set worst [expr {max($worst, [relative $root $peak])}]
    }
    list $worst [expr {$worst <= $::tolerance(peak)}]
}

proc zdeck {l1 l2 k cp1 cp2 frequencies} {
    set deck "impedance at node X\n[network $l1 $l2 $k $cp1 $cp2].control\n"
    set i 0
    foreach f $frequencies {
        incr i
        append deck [format "ac lin 1 %.6g %.6g\nlet zr = real(v(x))\nlet zi = imag(v(x))\n" $f $f]
        append deck "echo \"z_re_$i = \$&zr\"\necho \"z_im_$i = \$&zi\"\n"
    }
    append deck ".endc\n.end\n"
}

proc readz {out count} {
    set names {}
    for {set i 1} {$i <= $count} {incr i} { lappend names z_re_$i z_im_$i }
    set figures [::hoopgain::spice::figures $out $names]
    set rows {}
    for {set i 1} {$i <= $count} {incr i} { lappend rows [list [dict get $figures z_re_$i] [dict get $figures z_im_$i]] }
    return $rows
}

proc degrees {z} { expr {atan2([lindex $z 1], [lindex $z 0]) * 180.0 / acos(-1)} }

# zcheck ROWS: rows {frequency equation simulated}; the worst magnitude miss (relative) and the worst
# phase miss (relative to the equation's phase), each with its frequency, and whether both are within 1%
proc zcheck {rows} {
    set magnitude {0 0.0}
    set phase {0 0.0}
    foreach row $rows {
        lassign $row f equation simulated
        set m [relative [::math::complexnumbers::mod $simulated] [::math::complexnumbers::mod $equation]]
        set p [relative [degrees $simulated] [degrees $equation]]
        if {$m > [lindex $magnitude 1]} { set magnitude [list $f $m] }
        if {$p > [lindex $phase 1]} { set phase [list $f $p] }
    }
    list $magnitude $phase [expr {[lindex $magnitude 1] <= $::tolerance(z) && [lindex $phase 1] <= $::tolerance(z)}]
}

# a stage of ideal resistors and a transconductance: R1 in series, R2 shunt, a VCCS and a 50 ohm
# shunt at the output, so that the stage's output resistance is exactly 50 ohm whatever drives it
set stage {
.subckt stage in out rseries=5 rshunt=300 gm=40m rout=50
R1 in a {rseries}
R2 a 0 {rshunt}
G1 out 0 a 0 {gm}
R3 out 0 {rout}
.ends
}
set stage_a {rseries=5 rshunt=300 gm=40m}
set stage_b {rseries=20 rshunt=80 gm=30m}

# chaindeck STAGES: a 50 ohm noiseless source, the stages, a 50 ohm noiseless load. The available gain is
# 4 Rs |V(out)|^2 / RL for a 1 V source, because the last stage's output resistance equals RL.
proc chaindeck {stages} {
    set deck "stage chain\n$::stage\nV1 s 0 dc 0 ac 1\nRS s n0 50 noisy=0\n"
    set i 0
    foreach parameters $stages {
        append deck "X$i n$i n[expr {$i + 1}] stage $parameters\n"
        incr i
    }
    append deck "RL n$i 0 50 noisy=0\n.control\nac lin 1 1e9 1e9\nlet g = 4 * mag(v(n$i))^2\n"
    append deck "echo \"g = \$&g\"\nnoise v(n$i) V1 lin 1 1e9 1e9\n[nfcontrol 50]\necho \"nf_db = \$&nf_db\"\n.endc\n.end\n"
}

proc readchain {out} {
    set figures [::hoopgain::spice::figures $out {g nf_db}]
    list [dict get $figures g] [dict get $figures nf_db]
}

proc friischeck {predicted simulated} {
    set miss [expr {abs($predicted - $simulated)}]
    list $miss [expr {$miss <= $::tolerance(friis_db)}]
}

# nfdeck CELSIUS SOURCE: a 50 ohm series resistor between a 50 ohm source and a 50 ohm load, both
# noiseless; SOURCE 1 leaves the source resistor noisy
proc nfdeck {celsius source} {
    return "series resistor of known noise
V1 s 0 dc 0 ac 1
RS s in 50 noisy=$source
RD in out 50
RL out 0 50 noisy=0
.temp $celsius
.control
noise v(out) V1 lin 1 24e9 24e9
[nfcontrol 50]
echo \"nf_db = \$&nf_db\"
echo \"inoise = \$&inoise_spectrum\"
.endc
.end
"
}

proc readnf {out} {
    set figures [::hoopgain::spice::figures $out {nf_db inoise}]
    list [dict get $figures nf_db] [dict get $figures inoise]
}

# the series resistor at its own temperature T against a source at T0: F = 1 + (R / Rs)(T / T0)
proc handnf {celsius} {
    ::hoopgain::twoport::db [expr {1.0 + (273.15 + $celsius) / 290.0}]
}

proc nfcheck {reading hand} {
    set miss [expr {abs($reading - $hand)}]
    list $miss [expr {$miss <= $::tolerance(nf_db)}]
}

# the checks themselves: either side of each tolerance, worst picked in both orders
test proof-check-1 {peak: just inside and just past 1%} -body {
    list [lindex [peakcheck {1.0099e10 3e10} {1e10 3e10}] 1] [lindex [peakcheck {1.0101e10 3e10} {1e10 3e10}] 1]
} -result {1 0}
test proof-check-2 {peak: the worse root is picked in either order} -body {
    list [peakcheck {1.02e10 3.003e10} {1e10 3e10}] [peakcheck {1.001e10 3.06e10} {1e10 3e10}]
} -match glob -result {{0.02* 0} {0.02* 0}}
test proof-check-3 {Zx: magnitude just inside and just past 1%} -body {
    list [lindex [zcheck {{1e10 {0 100} {0 100.99}}}] 2] [lindex [zcheck {{1e10 {0 100} {0 101.01}}}] 2]
} -result {1 0}
test proof-check-4 {Zx: phase just inside and just past 1% (0.9 degrees at 90)} -body {
    set inside [::hoopgain::twoport::polar 100 89.11]
    set past [::hoopgain::twoport::polar 100 89.09]
    list [lindex [zcheck [list [list 1e10 {0 100} $inside]]] 2] [lindex [zcheck [list [list 1e10 {0 100} $past]]] 2]
} -result {1 0}
test proof-check-5 {Zx: the worst frequency is picked in either order} -body {
    set rows {{1e10 {0 100} {0 100.5}} {2e10 {0 -50} {0 -51}} {3e10 {0 80} {0 80.1}}}
    list [lindex [zcheck $rows] 0 0] [lindex [zcheck [lreverse $rows]] 0 0]
} -result {2e10 2e10}
test proof-check-6 {Friis: just inside and just past 0.3 dB, either sign} -body {
    list [lindex [friischeck 4.0 4.299] 1] [lindex [friischeck 4.0 4.301] 1] [lindex [friischeck 4.301 4.0] 1]
} -result {1 0 0}
test proof-check-7 {NF reference: just inside and just past 0.05 dB, either sign} -body {
    list [lindex [nfcheck 3.049 3.0] 1] [lindex [nfcheck 3.051 3.0] 1] [lindex [nfcheck 2.949 3.0] 1]
} -result {1 0 0}

# unparsed ngspice output
test proof-parse-1 {a missing peak fails} -body {
    readpeaks "f_peak_low = 2.13219E+10\n"
} -returnCodes error -result {figure f_peak_high missing from the output}
test proof-parse-2 {a garbled peak fails} -body {
    readpeaks "f_peak_low = 2.13219E+1O\nf_peak_high = 6.15666E+10\n"
} -returnCodes error -match glob -result {figure f_peak_low is not a number*}
test proof-parse-3 {an empty impedance (a failed echo) fails} -body {
    readz "z_re_1 = 0\nz_im_1 = \n" 1
} -returnCodes error -match glob -result {figure z_im_1 is not a number*}
test proof-parse-4 {a missing gain fails} -body {
    readchain "nf_db = 3.2\n"
} -returnCodes error -result {figure g missing from the output}
test proof-parse-5 {an NF printed twice fails} -body {
    readnf "nf_db = 3.49\nnf_db = 3.49\ninoise = 1e-9\n"
} -returnCodes error -result {figure nf_db printed twice}
test proof-parse-6 {a network with one pole in the sweep prints no peaks and fails} -body {
    readpeaks [rundeck one_pole [peakdeck 520e-12 520e-12 0.7 30e-15 100e-12]]
} -returnCodes error -result {figure f_peak_low missing from the output}

# equation 3.7 against the |Zx| peaks
test proof-eq37-own {stage 1's Cp1 74.3 fF and Cp2 24.7 fF: roots against the ngspice peaks within 1%} -body {
    set values [list $case(l1) $case(l2) $case(k) $case(cp1) $case(cp2)]
    set roots [resonances {*}$values]
    set peaks [readpeaks [rundeck own [peakdeck {*}$values]]]
    set shown [printed {*}$values]
    lassign [peakcheck $roots $peaks] miss ok
    lassign [peakcheck $shown $peaks] shown_miss shown_ok
    puts "eq 3.7, Cp1 74.3 fF, Cp2 24.7 fF: roots [ghz [lindex $roots 0]] and [ghz [lindex $roots 1]] GHz,\
          ngspice peaks [ghz [lindex $peaks 0]] and [ghz [lindex $peaks 1]] GHz, worse miss [percent $miss]%;\
          printed form [ghz [lindex $shown 0]] and [ghz [lindex $shown 1]] GHz, worse miss [percent $shown_miss]%"
    list $ok $shown_ok
} -result {1 0}
test proof-eq37-equal {Cp1 = Cp2 = 24.7 fF: roots and printed form against the ngspice peaks within 1%} -body {
    set values [list $case(l1) $case(l2) $case(k) $case(cp_equal) $case(cp_equal)]
    set roots [resonances {*}$values]
    set peaks [readpeaks [rundeck equal [peakdeck {*}$values]]]
    set shown [printed {*}$values]
    lassign [peakcheck $roots $peaks] miss ok
    lassign [peakcheck $shown $peaks] shown_miss shown_ok
    puts "eq 3.7, Cp1 = Cp2 = 24.7 fF: roots [ghz [lindex $roots 0]] and [ghz [lindex $roots 1]] GHz,\
          ngspice peaks [ghz [lindex $peaks 0]] and [ghz [lindex $peaks 1]] GHz, worse miss [percent $miss]%;\
          printed form worse miss [percent $shown_miss]%"
    list $ok $shown_ok
} -result {1 1}
test proof-eq37-erratum {R1 case, Cp1 30 fF and Cp2 90 fF, both orders: printed 36.9 GHz, roots 21.3 GHz} -body {
    set out {}
    foreach {cp1 cp2} [list $case(r1_cp1) $case(r1_cp2) $case(r1_cp2) $case(r1_cp1)] {
        set values [list $case(l1) $case(l2) $case(k) $cp1 $cp2]
        set roots [resonances {*}$values]
        set peaks [readpeaks [rundeck r1_[expr {round($cp1 * 1e15)}] [peakdeck {*}$values]]]
        set shown [printed {*}$values]
        lassign [peakcheck $roots $peaks] miss ok
        lassign [peakcheck $shown $peaks] shown_miss shown_ok
        puts "erratum, Cp1 [expr {round($cp1 * 1e15)}] fF, Cp2 [expr {round($cp2 * 1e15)}] fF:\
              printed [ghz [lindex $shown 0]] GHz, roots [ghz [lindex $roots 0]] GHz,\
              ngspice peak [ghz [lindex $peaks 0]] GHz; high root [ghz [lindex $roots 1]] GHz, ngspice peak\
              [ghz [lindex $peaks 1]] GHz; roots miss [percent $miss]%, printed [percent $shown_miss]%"
        lappend out [format %.1f [expr {[lindex $shown 0] / 1e9}]] [format %.1f [expr {[lindex $roots 0] / 1e9}]] $ok $shown_ok
    }
    return $out
} -result [list $case(r1_printed_ghz) $case(r1_roots_ghz) 1 0 12.3 $case(r1_roots_ghz) 1 0]

# equation 3.5 against ngspice at three frequencies
test proof-eq35 {Zx against ngspice, magnitude and phase within 1%, thesis windings and unequal ones} -body {
    set out {}
    foreach {name l1 l2} [list thesis $case(l1) $case(l2) unequal $case(l1_unequal) $case(l2_unequal)] {
        set values [list $l1 $l2 $case(k) $case(cp1) $case(cp2)]
        set simulated [readz [rundeck z_$name [zdeck {*}$values $case(z_frequencies)]] [llength $case(z_frequencies)]]
        set rows {}
        foreach f $case(z_frequencies) z $simulated {
            set equation [zx $f {*}$values]
            lappend rows [list $f $equation $z]
            puts [format "eq 3.5, %s windings, %.0f GHz: equation %.3f ohm at %.2f deg, ngspice %.3f ohm at %.2f deg" \
                $name [expr {$f / 1e9}] [::math::complexnumbers::mod $equation] [degrees $equation] \
                [::math::complexnumbers::mod $z] [degrees $z]]
        }
        lassign [zcheck $rows] magnitude phase ok
        puts "eq 3.5, $name windings: worst magnitude miss [percent [lindex $magnitude 1]]%,\
              worst phase miss [percent [lindex $phase 1]]%"

        # L1 and L2 swapped in the equation must miss
        set swapped {}
        foreach f $case(z_frequencies) z $simulated {
            lappend swapped [list $f [zx $f $l2 $l1 $case(k) $case(cp1) $case(cp2)] $z]
        }
        lassign [zcheck $swapped] swapped_magnitude - swapped_ok
        puts "eq 3.5, $name windings with L1 and L2 swapped in the equation: worst magnitude miss\
              [percent [lindex $swapped_magnitude 1]]%"
        lappend out $ok [expr {$name eq "thesis" ? 1 : !$swapped_ok}]
    }
    return $out
} -result {1 1 1 1}

# Friis against a simulated two-stage chain
test proof-friis {two stages: Friis from the simulated stages against the simulated chain within 0.3 dB} -body {
    lassign [readchain [rundeck stage_a [chaindeck [list $stage_a]]]] ga nfa
    lassign [readchain [rundeck stage_b [chaindeck [list $stage_b]]]] gb nfb
    lassign [readchain [rundeck chain [chaindeck [list $stage_a $stage_b]]]] gchain nfchain
    set predicted [friis -db $nfa [::hoopgain::twoport::db $ga] $nfb]
    lassign [friischeck $predicted $nfchain] miss ok

    # the faults this proof must catch
    set swapped [friis -db $nfb [::hoopgain::twoport::db $gb] $nfa]
    set db_as_ratio [friis -ratio [::hoopgain::twoport::fromdb $nfa] [::hoopgain::twoport::db $ga] [::hoopgain::twoport::fromdb $nfb]]
    set db_as_ratio [::hoopgain::twoport::db $db_as_ratio]
    puts [format "Friis: stage A NF %.3f dB, Ga %.3f dB; stage B NF %.3f dB, Gb %.3f dB; chain simulated %.4f dB,\
                  Friis %.4f dB, miss %.4f dB; stages swapped %.3f dB, Ga in dB used as a ratio %.3f dB" \
                  $nfa [::hoopgain::twoport::db $ga] $nfb [::hoopgain::twoport::db $gb] $nfchain $predicted $miss \
                  $swapped $db_as_ratio]
    list $ok [lindex [friischeck $swapped $nfchain] 1] [lindex [friischeck $db_as_ratio $nfchain] 1]
} -result {1 0 0}

# the 290 K reference
test proof-nf-reference {series 50 ohm at 85 C and 27 C read within 0.05 dB of the hand value} -body {
    set out {}
    foreach celsius {85 27} {
        lassign [readnf [rundeck nf_$celsius [nfdeck $celsius 0]]] reading density
        set hand [handnf $celsius]
        set tcl [noisefigure -db $density 50]
        lassign [nfcheck $reading $hand] miss ok
        puts [format "NF reference at %d C: hand %.4f dB, deck %.4f dB, Tcl form %.4f dB, miss %.5f dB" \
                  $celsius $hand $reading $tcl $miss]
        lappend out $ok [expr {abs($tcl - $reading) < 1e-4}]
    }
    return $out
} -result {1 1 1 1}
test proof-nf-noisy-source {a source resistor left noisy at 85 C reads wrong by more than 0.05 dB} -body {
    lassign [readnf [rundeck nf_noisy [nfdeck 85 1]]] reading density
    set hand [handnf 85]

    # the reading of a bench that divides by the source's own noise at the deck temperature
    set boltzmann 1.380649e-23
    set deck_temperature [::hoopgain::twoport::db [expr {$density ** 2 / (4 * $boltzmann * 358.15 * 50)}]]
    puts [format "noisy source at 85 C: hand %.4f dB; shared formula %.4f dB (miss %.3f dB);\
                  divided by the source noise at 85 C %.4f dB (miss %.3f dB)" \
                  $hand $reading [expr {$reading - $hand}] $deck_temperature [expr {$deck_temperature - $hand}]]
    list [lindex [nfcheck $reading $hand] 1] [lindex [nfcheck $deck_temperature $hand] 1]
} -result {0 0}

cleanupTests
