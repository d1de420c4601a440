package require Tcl 8.6
namespace eval ::hoopgain::units {
    namespace export parse format spice
    # SI prefixes are case-sensitive: m is milli, M is mega; 'meg' is accepted as SPICE writes mega
    variable prefix [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 \u00b5 1e-6 m 1e-3 \
                         {} 1.0 k 1e3 meg 1e6 M 1e6 G 1e9 T 1e12]
    variable units {Hz H F V A s W ohm Ohm}
}

proc ::hoopgain::units::Fail {message} {
    return -code error -level 2 -errorcode {HOOPGAIN UNITS} $message
}

# the double of mantissa times scale; an underflow to zero or an overflow is an error
proc ::hoopgain::units::Scale {mantissa scale text} {
    set value [expr {double($mantissa) * $scale}]
    if {$value != $value || abs($value) == Inf} { Fail "out of range: \"$text\"" }
    if {$value == 0.0 && [regexp {^[^eE]*[1-9]} $mantissa]} { Fail "out of range: \"$text\"" }
    if {$value != 0.0 && abs($value) < 2.2250738585072014e-308} { Fail "out of range: \"$text\"" }
    return $value
}

# parse TEXT ?UNIT?: the number that TEXT denotes. With UNIT, a unit written in TEXT must be that one,
# and UNIT itself must be a known unit.
proc ::hoopgain::units::parse {text {want {}}} {
    variable prefix
    variable units
    if {$want ne {} && $want ni $units} { Fail "unknown unit \"$want\"" }
    set trimmed [string trim $text]
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(a|f|p|n|u|\u00b5|meg|m|k|M|G|T)?([A-Za-z]*)$}
    if {![regexp $pattern $trimmed -> mantissa scale unit]} { Fail "not an SI number: \"$text\"" }
    if {$unit ne {} && $unit ni $units} { Fail "unknown unit \"$unit\" in \"$text\"" }
    if {$want ne {} && $unit ne {} && $unit ne $want} { Fail "\"$text\" is in $unit, not $want" }
    return [Scale $mantissa [dict get $prefix $scale] $text]
}

# spice TEXT: a number as SPICE writes it, case-insensitive: m is milli, meg is mega, mil is not read
proc ::hoopgain::units::spice {text} {
    set trimmed [string trim $text]
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkgt])?$}
    if {![regexp -nocase $pattern $trimmed -> mantissa scale]} { Fail "not a SPICE number: \"$text\"" }
    set factor [dict get {{} 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} \
        [string tolower $scale]]
    return [Scale $mantissa $factor $text]
}

# format VALUE ?UNIT? ?DIGITS?: VALUE with an SI prefix and DIGITS significant digits (520p);
# the value is rounded first, so 999.96 becomes 1k, not 1000
proc ::hoopgain::units::format {value {unit {}} {digits 4}} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        Fail "not a finite number: \"$value\""
    }
    if {$value == 0} { return "0$unit" }
    set rounded [expr {double([::format "%.[expr {$digits - 1}]e" $value])}]
    set steps {{1e12 T} {1e9 G} {1e6 M} {1e3 k} {1.0 {}} {1e-3 m} {1e-6 u} {1e-9 n} {1e-12 p} {1e-15 f} {1e-18 a}}
    set magnitude [expr {abs($rounded)}]
    lassign [lindex $steps end] scale symbol
    foreach step $steps {
        lassign $step factor name
        if {$magnitude >= $factor * 0.9999999} { set scale $factor; set symbol $name; break }
    }
    set mantissa [expr {$rounded / $scale}]
    set decimals [expr {$digits - 1 - int(floor(log10(abs($mantissa)) + 1e-12))}]
    if {$decimals < 0} { set decimals 0 }
    set text [::format "%.${decimals}f" $mantissa]
    if {[string first . $text] >= 0} { set text [string trimright [string trimright $text 0] .] }
    return "$text$symbol$unit"
}

package provide hoopgain::units 0.1
