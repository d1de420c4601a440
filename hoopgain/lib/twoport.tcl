package require Tcl 8.6
package require math::complexnumbers

# A complex number is a list {re im}. A two-port matrix is a list of four complex numbers in the
# order {x11 x21 x12 x22}, the order of Touchstone and of ngspice's s_1_1 s_2_1 s_1_2 s_2_2, not
# row by row. Powers and gains are linear ratios unless a name says dB.
namespace eval ::hoopgain::twoport {
    namespace export polar s2y y2s s2z z2s s2h gamma2z z2gamma gamma2y y2gamma \
        delta rollett mu muprime msg mag gmax noisefactor gammaopt db fromdb ft least greatest readwrdata
    namespace path ::math::complexnumbers
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc ::hoopgain::twoport::Fail {message} {
    return -level 2 -code error -errorcode {HOOPGAIN TWOPORT} $message
}

# decimal only: expr would read 010 as octal 8 and accept 0x10, nan and inf
proc ::hoopgain::twoport::Real {x what} {
    variable number
    if {![regexp $number [string trim $x]] || [scan $x %g value] != 1 || abs($value) == Inf} {
        Fail "$what is not a finite number: \"$x\""
    }
    return $value
}

proc ::hoopgain::twoport::Complex {z what} {
    if {[catch {llength $z} n] || $n != 2} {
        Fail "$what is not a complex number {re im}: \"$z\""
    }
    return [list [Real [lindex $z 0] $what] [Real [lindex $z 1] $what]]
}

proc ::hoopgain::twoport::Matrix {m what} {
    if {[catch {llength $m} n] || $n != 4} {
        Fail "$what is not a list of four complex numbers {x11 x21 x12 x22}"
    }
    set out {}
    foreach z $m name {11 21 12 22} {
        lappend out [Complex $z "$what $name"]
    }
    return $out
}

proc ::hoopgain::twoport::Reference {z0} {
    set r [Real $z0 "z0"]
    if {$r <= 0} { Fail "z0 must be positive: $z0" }
    return $r
}

# matrix arithmetic
proc ::hoopgain::twoport::Identity {} { return {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}} }

proc ::hoopgain::twoport::Plus {m n} {
    lmap a $m b $n { + $a $b }
}

proc ::hoopgain::twoport::Minus {m n} {
    lmap a $m b $n { - $a $b }
}

proc ::hoopgain::twoport::Scale {k m} {
    lmap a $m { * [list $k 0.0] $a }
}

proc ::hoopgain::twoport::Product {m n} {
    lassign $m a11 a21 a12 a22
    lassign $n b11 b21 b12 b22
    list [+ [* $a11 $b11] [* $a12 $b21]] [+ [* $a21 $b11] [* $a22 $b21]] \
         [+ [* $a11 $b12] [* $a12 $b22]] [+ [* $a21 $b12] [* $a22 $b22]]
}

proc ::hoopgain::twoport::Inverse {m what} {
    lassign $m a11 a21 a12 a22
    set det [- [* $a11 $a22] [* $a12 $a21]]
    set size 0.0
    foreach a $m { set size [expr {max($size, [mod $a])}] }
    # a series element has no Z, a shunt element no Y: the determinant is zero up to rounding
    if {[mod $det] <= 1e-12 * $size * $size} {
        Fail "$what is singular"
    }
    list [/ $a22 $det] [/ [- $a21] $det] [/ [- $a12] $det] [/ $a11 $det]
}

# polar MAGNITUDE DEGREES: the complex number
proc ::hoopgain::twoport::polar {magnitude degrees} {
    set r [Real $magnitude magnitude]
    set phi [expr {[Real $degrees angle] * acos(-1) / 180.0}]
    list [expr {$r * cos($phi)}] [expr {$r * sin($phi)}]
}

# matrix conversions
proc ::hoopgain::twoport::s2z {s {z0 50.0}} {
    set r [Reference $z0]
    set s [Matrix $s S]
    set i [Identity]
    Scale $r [Product [Plus $i $s] [Inverse [Minus $i $s] "1 - S (no Z matrix)"]]
}

proc ::hoopgain::twoport::z2s {z {z0 50.0}} {
    set r [Reference $z0]
    set z [Matrix $z Z]
    set i [Scale $r [Identity]]
    Product [Minus $z $i] [Inverse [Plus $z $i] "Z + z0"]
}

proc ::hoopgain::twoport::s2y {s {z0 50.0}} {
    set r [Reference $z0]
    set s [Matrix $s S]
    set i [Identity]
    Scale [expr {1.0 / $r}] [Product [Minus $i $s] [Inverse [Plus $i $s] "1 + S (no Y matrix)"]]
}

proc ::hoopgain::twoport::y2s {y {z0 50.0}} {
    set r [Reference $z0]
    set y [Matrix $y Y]
    set i [Identity]
    set ry [Scale $r $y]
    Product [Minus $i $ry] [Inverse [Plus $i $ry] "1 + z0 Y"]
}

proc ::hoopgain::twoport::s2h {s {z0 50.0}} {
    set r [Reference $z0]
    lassign [Matrix $s S] s11 s21 s12 s22
    set one {1.0 0.0}
    set loop [* $s12 $s21]
    set d [+ [* [- $one $s11] [+ $one $s22]] $loop]
    if {[mod $d] <= 1e-12} { Fail "S has no H matrix: (1 - S11)(1 + S22) + S12 S21 is zero" }
    set h11 [* [list $r 0.0] [/ [- [* [+ $one $s11] [+ $one $s22]] $loop] $d]]
    set h21 [/ [* {-2.0 0.0} $s21] $d]
    set h12 [/ [* {2.0 0.0} $s12] $d]
    set h22 [* [list [expr {1.0 / $r}] 0.0] [/ [- [* [- $one $s11] [- $one $s22]] $loop] $d]]
    list $h11 $h21 $h12 $h22
}

# reflection and immittance
proc ::hoopgain::twoport::gamma2z {gamma {z0 50.0}} {
    set r [Reference $z0]
    set g [Complex $gamma gamma]
    set one {1.0 0.0}
    if {[mod [- $one $g]] <= 1e-15} { Fail "gamma = 1 is an open: no finite impedance" }
    * [list $r 0.0] [/ [+ $one $g] [- $one $g]]
}

proc ::hoopgain::twoport::z2gamma {z {z0 50.0}} {
    set r [Reference $z0]
    set z [Complex $z impedance]
    set zr [list $r 0.0]
    if {[mod [+ $z $zr]] <= 1e-15 * $r} { Fail "impedance -z0 has no reflection coefficient" }
    / [- $z $zr] [+ $z $zr]
}

proc ::hoopgain::twoport::gamma2y {gamma {z0 50.0}} {
    set r [Reference $z0]
    set g [Complex $gamma gamma]
    set one {1.0 0.0}
    if {[mod [+ $one $g]] <= 1e-15} { Fail "gamma = -1 is a short: no finite admittance" }
    * [list [expr {1.0 / $r}] 0.0] [/ [- $one $g] [+ $one $g]]
}

proc ::hoopgain::twoport::y2gamma {y {z0 50.0}} {
    set r [Reference $z0]
    set ry [* [list $r 0.0] [Complex $y admittance]]
    set one {1.0 0.0}
    if {[mod [+ $one $ry]] <= 1e-15} { Fail "admittance -1/z0 has no reflection coefficient" }
    / [- $one $ry] [+ $one $ry]
}

# stability and gain
proc ::hoopgain::twoport::Delta {s} {
    lassign $s s11 s21 s12 s22
    - [* $s11 $s22] [* $s12 $s21]
}

proc ::hoopgain::twoport::Loop {s} {
    lassign $s s11 s21 s12 s22
    set loop [mod [* $s12 $s21]]
    if {$loop == 0} { Fail "S12 S21 is zero: stability factors undefined" }
    return $loop
}

proc ::hoopgain::twoport::delta {s} {
    mod [Delta [Matrix $s S]]
}

proc ::hoopgain::twoport::rollett {s} {
    set s [Matrix $s S]
    lassign $s s11 s21 s12 s22
    set loop [Loop $s]
    expr {(1.0 - [mod $s11]**2 - [mod $s22]**2 + [mod [Delta $s]]**2) / (2.0 * $loop)}
}

# mu is the distance from the chart's centre to the nearest unstable load, mu' to the nearest
# unstable source (Edwards and Sinsky); mu > 1 alone means unconditionally stable
proc ::hoopgain::twoport::mu {s} {
    set s [Matrix $s S]
    lassign $s s11 s21 s12 s22
    set loop [Loop $s]
    expr {(1.0 - [mod $s11]**2) / ([mod [- $s22 [* [Delta $s] [conj $s11]]]] + $loop)}
}

proc ::hoopgain::twoport::muprime {s} {
    set s [Matrix $s S]
    lassign $s s11 s21 s12 s22
    set loop [Loop $s]
    expr {(1.0 - [mod $s22]**2) / ([mod [- $s11 [* [Delta $s] [conj $s22]]]] + $loop)}
}

proc ::hoopgain::twoport::msg {s} {
    lassign [Matrix $s S] s11 s21 s12 s22
    if {[mod $s12] == 0} { Fail "S12 is zero: MSG undefined" }
    expr {[mod $s21] / [mod $s12]}
}

proc ::hoopgain::twoport::mag {s} {
    set k [rollett $s]
    set d [delta $s]
    if {$k < 1.0 || $d >= 1.0} {
        Fail [format "MAG does not exist: K = %.4g, |Delta| = %.4g" $k $d]
    }
    expr {[msg $s] * ($k - sqrt($k * $k - 1.0))}
}

# gmax S: {MAG value} where K >= 1 and |Delta| < 1, else {MSG value}
proc ::hoopgain::twoport::gmax {s} {
    set k [rollett $s]
    if {$k >= 1.0 && [delta $s] < 1.0} {
        return [list MAG [mag $s]]
    }
    return [list MSG [msg $s]]
}

# noise
proc ::hoopgain::twoport::db {ratio} {
    set x [Real $ratio "power ratio"]
    if {$x <= 0} { Fail "power ratio must be positive for dB: $ratio" }
    expr {10.0 * log10($x)}
}

proc ::hoopgain::twoport::fromdb {decibels} {
    expr {10.0 ** ([Real $decibels dB] / 10.0)}
}

proc ::hoopgain::twoport::gammaopt {yopt {z0 50.0}} {
    y2gamma $yopt $z0
}

# noisefactor FMIN RN YS -yopt Y | -gammaopt G ?-z0 Z0?: F = Fmin + Rn/Gs |Ys - Yopt|^2,
# factors linear, Rn in ohm, admittances in siemens
proc ::hoopgain::twoport::noisefactor {fmin rn ys args} {
    set options [dict create -z0 50.0]
    if {[llength $args] % 2} { Fail "noisefactor: options come in pairs: $args" }
    foreach {name value} $args {
        if {$name ni {-yopt -gammaopt -z0}} { Fail "noisefactor: unknown option $name" }
        dict set options $name $value
    }
    if {[dict exists $options -yopt] == [dict exists $options -gammaopt]} {
        Fail "noisefactor: give one of -yopt and -gammaopt"
    }
    if {[dict exists $options -yopt]} {
        set yopt [Complex [dict get $options -yopt] Yopt]
    } else {
        set yopt [gamma2y [dict get $options -gammaopt] [dict get $options -z0]]
    }
    set f [Real $fmin Fmin]
    set r [Real $rn Rn]
    set y [Complex $ys Ys]
    if {$f < 1.0} { Fail "Fmin is a factor, not dB, and at least 1: $fmin" }
    if {$r < 0} { Fail "Rn is negative: $rn" }
    if {[lindex $y 0] <= 0} { Fail "source conductance must be positive: Ys = $ys" }
    expr {$f + $r / [lindex $y 0] * [mod [- $y $yopt]]**2}
}

# ft FREQUENCY H21: f |h21|, valid only where |h21| falls at 20 dB/decade. H21 is a complex
# number or a magnitude.
proc ::hoopgain::twoport::ft {frequency h21} {
    set f [Real $frequency frequency]
    if {$f <= 0} { Fail "frequency must be positive: $frequency" }
    if {[llength $h21] == 2} {
        set h [mod [Complex $h21 h21]]
    } else {
        set h [expr {abs([Real $h21 |h21|])}]
    }
    expr {$f * $h}
}

# extremes over {frequency value} pairs; the first pair wins a tie
proc ::hoopgain::twoport::Extreme {pairs sign} {
    if {[llength $pairs] == 0} { Fail "no {frequency value} pairs given" }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2} { Fail "not a {frequency value} pair: \"$pair\"" }
        lassign $pair f v
        set f [Real $f frequency]
        set v [Real $v value]
        if {$best eq {} || $sign * $v < $sign * [lindex $best 1]} {
            set best [list $f $v]
        }
    }
    return $best
}

proc ::hoopgain::twoport::least {pairs} { Extreme $pairs 1 }

proc ::hoopgain::twoport::greatest {pairs} { Extreme $pairs -1 }

# readwrdata PATH: {frequency S} rows of a file written by ngspice's
# `wrdata PATH s_1_1 s_2_1 s_1_2 s_2_2` after an sp analysis. Without wr_singlescale and
# wr_vecnames each vector takes three columns (frequency, re, im): twelve numbers a line.
proc ::hoopgain::twoport::readwrdata {path} {
    if {![file isfile $path]} { Fail "wrdata file missing: $path" }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set rows {}
    set last {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq {}} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 12} {
            Fail "$path line $n: [llength $fields] fields, not 12 (frequency re im for s_1_1 s_2_1 s_1_2 s_2_2)"
        }
        set values {}
        foreach field $fields {
            if {[catch {Real $field value} value]} {
                Fail "$path line $n: not a finite number: \"$field\""
            }
            lappend values $value
        }

        # frequency columns
        set f [lindex $values 0]
        foreach i {3 6 9} {
            if {abs([lindex $values $i] - $f) > 1e-9 * abs($f)} {
                Fail "$path line $n: frequency columns disagree: [lindex $values $i] and $f"
            }
        }
        if {$f < 0} { Fail "$path line $n: negative frequency $f" }
        if {$last ne {} && $f <= $last} {
            Fail "$path line $n: frequency $f does not increase (after $last)"
        }
        set last $f

        set s {}
        foreach i {1 4 7 10} {
            lappend s [lrange $values $i $i+1]
        }
        lappend rows [list $f $s]
    }
    if {[llength $rows] == 0} { Fail "wrdata file has no data: $path" }
    return $rows
}

package provide hoopgain::twoport 0.1
