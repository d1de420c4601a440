package require Tcl 8.6
package require math::complexnumbers
package require hoopgain::units
package require hoopgain::twoport

# Inputs are SI numbers as hoopgain::units reads them (520p, 30fF, 24G). Complex values are {re im}
# lists as in hoopgain::twoport. Frequencies in and out are in Hz, not rad/s.
namespace eval ::hoopgain::network {
    namespace export leq ltotal mutual zx cbnoise resonances sensitivity friis noisefigure nfcontrol command
    namespace path ::math::complexnumbers
    variable boltzmann 1.380649e-23
    # every noise figure is referred to a source at 290 K, whatever the temperature of the deck
    variable t0 290.0
    variable pi [expr {acos(-1)}]
}

proc ::hoopgain::network::Fail {message} {
    return -level 2 -code error -errorcode {HOOPGAIN NETWORK} $message
}

# input checks
proc ::hoopgain::network::Number {text what {unit {}}} {
    if {[catch {::hoopgain::units::parse $text $unit} value]} {
        Fail "$what: $value"
    }
    return $value
}

proc ::hoopgain::network::Positive {text what {unit {}}} {
    set value [Number $text $what $unit]
    if {$value <= 0} { Fail "$what must be positive: \"$text\"" }
    return $value
}

proc ::hoopgain::network::Ratio {text what} {
    if {[regexp {(Hz|H|F|V|A|s|W|ohm|Ohm)$} [string trim $text]]} {
        Fail "$what is a plain ratio, not \"$text\""
    }
    Number $text $what
}

proc ::hoopgain::network::Coupling {text {below 0}} {
    set k [Ratio $text k]
    if {$k < 0 || $k > 1.0} { Fail "k must lie in 0 <= k <= 1: \"$text\"" }
    if {$below && $k == 1.0} { Fail "k must be below 1, because 1 - k^2 divides: \"$text\"" }
    return $k
}

proc ::hoopgain::network::Impedance {z what} {
    if {[catch {llength $z} n] || $n < 1 || $n > 2} {
        Fail "$what is not a number or a complex number {re im}: \"$z\""
    }
    set re [Number [lindex $z 0] $what ohm]
    set im [expr {$n == 2 ? [Number [lindex $z 1] $what ohm] : 0.0}]
    list $re $im
}

proc ::hoopgain::network::Form {form} {
    if {$form ni {-db -ratio}} {
        Fail "give the form of the figures first, -db or -ratio, not \"$form\""
    }
    return $form
}

# leq L M SENSE: equation 3.3, L + M for a series-aiding winding, L - M for an opposing one
proc ::hoopgain::network::leq {l m sense} {
    set l [Positive $l L H]
    set m [Number $m M H]
    if {$m < 0} { Fail "M is a magnitude, its sign is the sense (aiding or opposing): \"$m\"" }
    switch -exact -- $sense {
        aiding { return [expr {$l + $m}] }
        opposing { return [expr {$l - $m}] }
        default { Fail "sense must be aiding or opposing, not \"$sense\"" }
    }
}

# ltotal L1 L2 K SENSE: the two windings in series, L1 + L2 +- 2M (equations 3.3 and 3.4)
proc ::hoopgain::network::ltotal {l1 l2 k sense} {
    set m [mutual $l1 $l2 $k]
    expr {[leq $l1 $m $sense] + [leq $l2 $m $sense]}
}

# mutual L1 L2 K: equation 3.4
proc ::hoopgain::network::mutual {l1 l2 k} {
    set l1 [Positive $l1 L1 H]
    set l2 [Positive $l2 L2 H]
    set k [Coupling $k]
    expr {$k * sqrt($l1 * $l2)}
}

# zx F L1 L2 K CP1 CP2: equation 3.5, the impedance at node X of L2 (shunt at X, with Cp2) coupled
# by M to L1 (shunt at node 1, with Cp1), as {re im} ohm
proc ::hoopgain::network::zx {frequency l1 l2 k cp1 cp2} {
    variable pi
    set f [Positive $frequency frequency Hz]
    set m [mutual $l1 $l2 $k]
    set l1 [Positive $l1 L1 H]
    set l2 [Positive $l2 L2 H]
    set c1 [Positive $cp1 Cp1 F]
    set c2 [Positive $cp2 Cp2 F]
    set d [expr {$l1 * $l2 - $m * $m}]

    set s [list 0.0 [expr {2.0 * $pi * $f}]]
    set s2 [* $s $s]
    set s3 [* $s2 $s]
    set s4 [* $s2 $s2]
    set numerator [+ [* [list [expr {$c1 * $d}] 0.0] $s3] [* [list $l2 0.0] $s]]
    set denominator [+ [+ [* [list [expr {$c1 * $c2 * $d}] 0.0] $s4] \
                            [* [list [expr {$c1 * $l1 + $c2 * $l2}] 0.0] $s2]] {1.0 0.0}]
    set scale [expr {$c1 * $c2 * $d * [mod $s4] + ($c1 * $l1 + $c2 * $l2) * [mod $s2] + 1.0}]
    if {[mod $denominator] <= 1e-12 * $scale} {
        Fail "Zx is unbounded at $frequency: a resonance of equation 3.5"
    }
    / $numerator $denominator
}

# cbnoise ZL GM2 ZX: equation 3.6, the transfer Vn,out / Vn2 = -ZL / (1/gm2 + Zx) of the CB device's
# noise voltage, as {re im}; ZL and ZX are {re im} or real ohm
proc ::hoopgain::network::cbnoise {zl gm2 zx} {
    set load [Impedance $zl ZL]
    set node [Impedance $zx Zx]
    set g [Positive $gm2 gm2]

    set sum [+ [list [expr {1.0 / $g}] 0.0] $node]
    if {[mod $sum] == 0} { Fail "1/gm2 + Zx is zero: the transfer is unbounded" }
    / [- $load] $sum
}

# resonances L1 L2 K CP1 CP2: equation 3.7 as the two roots of the denominator of equation 3.5, {low high}
# in Hz. The thesis prints Cp1 in the last denominator; the roots have Cp2 (doc/erratum_eq3_7.md).
proc ::hoopgain::network::resonances {l1 l2 k cp1 cp2} {
    variable pi
    set l1 [Positive $l1 L1 H]
    set l2 [Positive $l2 L2 H]
    set k [Coupling $k 1]
    set c1 [Positive $cp1 Cp1 F]
    set c2 [Positive $cp2 Cp2 F]
    set a [expr {$c2 * $l2 / ($c1 * $l1)}]
    set loss [expr {1.0 - $k * $k}]

    # (1 + a)^2 - 4a(1 - k^2) written as (1 - a)^2 + 4ak^2, which cannot go negative; the low root
    # comes from the product of the roots, 1 / (Cp1 Cp2 L1 L2 (1 - k^2)), to avoid cancellation
    set root [expr {sqrt((1.0 - $a) ** 2 + 4.0 * $a * $k * $k)}]
    set high [expr {(1.0 + $a + $root) / (2.0 * $c2 * $l2 * $loss)}]
    set low [expr {1.0 / ($c1 * $c2 * $l1 * $l2 * $loss * $high)}]
    list [expr {sqrt($low) / (2.0 * $pi)}] [expr {sqrt($high) / (2.0 * $pi)}]
}

# sensitivity FORM BW SNR NF: equation 2.1, k T0 BW (S/N)min F, as a dict {w WATT dbm DBM}; FORM says
# whether SNR and NF are in dB (-db) or ratios (-ratio)
proc ::hoopgain::network::sensitivity {form bandwidth snr nf} {
    variable boltzmann
    variable t0
    set form [Form $form]
    set bw [Positive $bandwidth bandwidth Hz]
    set snr [Ratio $snr (S/N)min]
    set nf [Ratio $nf NF]
    if {$form eq "-db"} {
        if {$nf < 0} { Fail "NF in dB is below 0 dB: $nf" }
        set snr [::hoopgain::twoport::fromdb $snr]
        set nf [::hoopgain::twoport::fromdb $nf]
    } else {
        if {$snr <= 0} { Fail "(S/N)min as a ratio must be positive: $snr" }
        if {$nf < 1.0} { Fail "noise factor below 1 (a figure in dB given as a ratio?): $nf" }
    }
    set watt [expr {$boltzmann * $t0 * $bw * $snr * $nf}]
    dict create w $watt dbm [expr {[::hoopgain::twoport::db $watt] + 30.0}]
}

# friis FORM F1 G1 F2 G2 ... FN: equation 2.2 for N stages, available gains; with -db every figure
# and gain is in dB and so is the result, with -ratio all are ratios
proc ::hoopgain::network::friis {form args} {
    set form [Form $form]
    if {[llength $args] == 0 || [llength $args] % 2 == 0} {
        Fail "friis needs F1 G1 F2 ... FN, N noise figures and N - 1 gains: [llength $args] values given"
    }
    set stages [expr {([llength $args] + 1) / 2}]
    set total 0.0
    set gain 1.0
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set f [Ratio [lindex $args [expr {2 * $stage - 2}]] "NF of stage $stage"]
        if {$form eq "-db"} {
            if {$f < 0} { Fail "NF of stage $stage in dB is below 0 dB: $f" }
            set f [::hoopgain::twoport::fromdb $f]
        } elseif {$f < 1.0} {
            Fail "noise factor of stage $stage below 1 (a figure in dB given as a ratio?): $f"
        }
        set total [expr {$total + ($stage == 1 ? $f : ($f - 1.0) / $gain)}]
        if {$stage == $stages} break
        set g [Ratio [lindex $args [expr {2 * $stage - 1}]] "gain of stage $stage"]
        if {$form eq "-db"} {
            set g [::hoopgain::twoport::fromdb $g]
        } elseif {$g <= 0} {
            Fail "gain of stage $stage as a ratio must be positive (a gain in dB given as a ratio?): $g"
        }
        set gain [expr {$gain * $g}]
    }
    if {$form eq "-db"} { return [::hoopgain::twoport::db $total] }
    return $total
}

# noisefigure FORM DENSITY R: 1 + v^2 / (4 k T0 R) from a simulated input-referred noise voltage
# density v (V/sqrt(Hz)) with a noiseless source resistance R
proc ::hoopgain::network::noisefigure {form density r} {
    variable boltzmann
    variable t0
    set form [Form $form]
    set v [Number $density "noise density" V]
    if {$v < 0} { Fail "noise density is negative: $density" }
    set r [Positive $r "source resistance" ohm]
    set f [expr {1.0 + $v * $v / (4.0 * $boltzmann * $t0 * $r)}]
    if {$form eq "-db"} { return [::hoopgain::twoport::db $f] }
    return $f
}

# nfcontrol R ?VECTOR? ?NAME?: the ngspice control lines that compute the same noise figure in a deck
# from VECTOR (inoise_spectrum of the current noise plot) as NAME (factor) and NAME_db
proc ::hoopgain::network::nfcontrol {r {vector inoise_spectrum} {name nf}} {
    variable boltzmann
    variable t0
    # R is a number, or the name of a vector that the deck sets (a swept source resistance)
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $r]} { set r [Positive $r "source resistance" ohm] }
    foreach word [list $vector $name] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $word]} { Fail "not an ngspice vector name: \"$word\"" }
    }
    set constant [format {4 * %.7g * %.6g * %s} $boltzmann $t0 [expr {[string is double -strict $r] ? [format %.12g $r] : $r}]]
    return "let $name = 1 + $vector^2 / ($constant)\nlet ${name}_db = 10 * log10($name)"
}

# command line
proc ::hoopgain::network::Count {words n usage} {
    if {[llength $words] != $n} { Fail "network $usage" }
}

proc ::hoopgain::network::Degrees {z} {
    variable pi
    expr {atan2([lindex $z 1], [lindex $z 0]) * 180.0 / $pi}
}

proc ::hoopgain::network::command {args} {
    set args [lassign $args what]
    set si ::hoopgain::units::format
    switch -exact -- $what {
        resonances {
            Count $args 5 "resonances needs L1 L2 K CP1 CP2"
            lassign [resonances {*}$args] low high
            return "f_low = [$si $low Hz]\nf_high = [$si $high Hz]"
        }
        zx {
            Count $args 6 "zx needs F L1 L2 K CP1 CP2"
            set z [zx {*}$args]
            set magnitude [::math::complexnumbers::mod $z]
            return [format "zx_re = %s\nzx_im = %s\nmagnitude = %s\nphase_deg = %.4g" \
                        [$si [lindex $z 0] ohm] [$si [lindex $z 1] ohm] [$si $magnitude ohm] [Degrees $z]]
        }
        mutual {
            Count $args 3 "mutual needs L1 L2 K"
            return "m = [$si [mutual {*}$args] H]"
        }
        leq {
            Count $args 3 "leq needs L M aiding|opposing"
            return "leq = [$si [leq {*}$args] H]"
        }
        ltotal {
            Count $args 4 "ltotal needs L1 L2 K aiding|opposing"
            return "ltotal = [$si [ltotal {*}$args] H]"
        }
        cbnoise {
            Count $args 8 "cbnoise needs F ZL GM2 L1 L2 K CP1 CP2"
            set rest [lassign $args frequency load gm2]
            set transfer [cbnoise $load $gm2 [zx $frequency {*}$rest]]
            set magnitude [::math::complexnumbers::mod $transfer]
            if {$magnitude == 0} { Fail "the transfer is zero: ZL is zero" }
            return [format "transfer_db = %.4f\nphase_deg = %.4g" \
                        [::hoopgain::twoport::db [expr {$magnitude ** 2}]] [Degrees $transfer]]
        }
        friis {
            set total [friis {*}$args]
            if {[lindex $args 0] eq "-db"} { return [format "nf_db = %.4f" $total] }
            return [format "f = %.6g" $total]
        }
        sensitivity {
            if {[llength $args] != 4} { Fail "network sensitivity needs -db|-ratio BW SNR NF" }
            set result [sensitivity {*}$args]
            return [format "sensitivity_w = %.6g\nsensitivity_dbm = %.3f" [dict get $result w] [dict get $result dbm]]
        }
        nf {
            if {[llength $args] != 3} { Fail "network nf needs -db|-ratio DENSITY R" }
            set value [noisefigure {*}$args]
            if {[lindex $args 0] eq "-db"} { return [format "nf_db = %.4f" $value] }
            return [format "f = %.6g" $value]
        }
        default {
            Fail "network: unknown equation \"$what\", give one of resonances, zx, mutual, leq, ltotal, cbnoise, friis, sensitivity, nf"
        }
    }
}

package provide hoopgain::network 0.1
