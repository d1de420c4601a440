# units.tcl: SI numbers in and out (520p, 2.1u, 24G, 24GHz). Garbled input fails loudly.
package require Tcl 8.6
namespace eval ::hoopgain::units {
    namespace export parse format
    # SI prefixes, case-sensitive: m is milli, M is mega; 'meg' is accepted as SPICE writes mega.
    variable prefix [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 \u00b5 1e-6 m 1e-3 \
                         {} 1.0 k 1e3 meg 1e6 M 1e6 G 1e9 T 1e12]
    # Units that may follow the prefix; anything else is an error (no guessing).
    variable units {Hz H F V A s W ohm Ohm}
}

# parse TEXT ?UNIT?: the number that TEXT denotes, as a double. With UNIT, a unit written in
# TEXT must be that one. Errors (code HOOPGAIN UNITS) on anything else.
proc ::hoopgain::units::parse {text {want {}}} {
    variable prefix
    variable units
    set t [string trim $text]
    set re {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(a|f|p|n|u|\u00b5|meg|m|k|M|G|T)?([A-Za-z]*)$}
    if {![regexp $re $t -> mant pre unit]} {
        return -code error -errorcode {HOOPGAIN UNITS} "not an SI number: \"$text\""
    }
    if {$unit ne {} && $unit ni $units} {
        # '1m' + 'eg' and the like never get here; a trailing word that is no unit is an error
        return -code error -errorcode {HOOPGAIN UNITS} "unknown unit \"$unit\" in \"$text\""
    }
    if {$want ne {} && $unit ne {} && $unit ne $want} {
        return -code error -errorcode {HOOPGAIN UNITS} "\"$text\" is in $unit, not $want"
    }
    set v [expr {double($mant) * [dict get $prefix $pre]}]
    if {![string is double -strict $v] || $v != $v || abs($v) == Inf} {
        return -code error -errorcode {HOOPGAIN UNITS} "not a finite number: \"$text\""
    }
    return $v
}

# format VALUE ?UNIT? ?DIGITS?: VALUE with an SI prefix and DIGITS significant digits (default 4),
# e.g. 5.2e-10 -> 520p. Fails on a value that is no number.
proc ::hoopgain::units::format {value {unit {}} {digits 4}} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        return -code error -errorcode {HOOPGAIN UNITS} "not a finite number: \"$value\""
    }
    if {$value == 0} { return "0$unit" }
    set steps {{1e12 T} {1e9 G} {1e6 M} {1e3 k} {1.0 {}} {1e-3 m} {1e-6 u} {1e-9 n} {1e-12 p} {1e-15 f} {1e-18 a}}
    set a [expr {abs($value)}]
    set scale 1e-18; set pre a
    foreach s $steps {
        lassign $s f p
        if {$a >= $f * 0.9999999} { set scale $f; set pre $p; break }
    }
    set m [expr {$value / $scale}]
    # significant digits, without trailing zeros
    set ndig [expr {$digits - 1 - int(floor(log10(abs($m))))}]
    if {$ndig < 0} { set ndig 0 }
    set s [::format "%.${ndig}f" $m]
    if {[string first . $s] >= 0} { set s [string trimright [string trimright $s 0] .] }
    return "$s$pre$unit"
}
package provide hoopgain::units 0.1
