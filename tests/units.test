source [file join [file dirname [info script]] common.tcl]
interp alias {} parse {} ::hoopgain::units::parse
interp alias {} format_si {} ::hoopgain::units::format

test units-1 {prefixes in} -body { list [parse 520p] [parse 2.1u] [parse 24G] [parse 1.6m] [parse 10k] [parse 2meg] [parse 5M] } \
    -result {5.2e-10 2.1e-6 24000000000.0 0.0016 10000.0 2000000.0 5000000.0}
test units-2 {unit suffix and plain numbers} -body { list [parse 24GHz Hz] [parse 520pH] [parse -3] [parse 1e-3] [parse .5f] } \
    -result {24000000000.0 5.2e-10 -3.0 0.001 5e-16}
test units-3 {garbled: double point} -body { parse 2..1u } -returnCodes error -match glob -result {not an SI number*}
test units-4 {garbled: a word that is no unit} -body { parse "5 furlongs" } -returnCodes error -match glob -result {not an SI number*}
test units-5 {garbled: unknown unit glued on} -body { parse 5furlongs } -returnCodes error -match glob -result {unknown unit*}
test units-6 {empty input fails} -body { parse "" } -returnCodes error -match glob -result {not an SI number*}
test units-7 {wrong unit asked} -body { parse 24GHz H } -returnCodes error -match glob -result {*not H}
test units-8 {out: SI form} -body { list [format_si 5.2e-10 H] [format_si 2.4e10 Hz] [format_si 0.0016 A] [format_si 1234567] [format_si -4.7e-15 F] [format_si 0] } \
    -result {520pH 24GHz 1.6mA 1.235M -4.7fF 0}
test units-9 {out: garbled value fails} -body { format_si abc } -returnCodes error -match glob -result {not a finite number*}
test units-10 {round trip at boundaries} -body {
    set out {}
    foreach v {1e-15 9.999e-13 1e-3 999.9 1e3 0.9999} { lappend out [expr {abs([parse [format_si $v]] - $v) <= 1e-4 * abs($v)}] }
    set out } -result {1 1 1 1 1 1}
test units-11 {capital M is mega, small m milli} -body { expr {[parse 1M] / [parse 1m]} } -result 1000000000.0
test units-11 {underflow and overflow fail} -body {
    list [catch {parse 1e-400} a] $a [catch {parse 1e400} b] $b [catch {parse 1e-310} c]
} -result {1 {out of range: "1e-400"} 1 {out of range: "1e400"} 1}
test units-12 {a zero stays a zero} -body { list [parse 0] [parse 0.0e-400] } -result {0.0 0.0}
test units-13 {an unknown unit asked for fails} -body { parse 5 furlongs } -returnCodes error -result {unknown unit "furlongs"}
test units-14 {SPICE form: M and m are milli, MEG and meg mega} -body {
    list [::hoopgain::units::spice 5M] [::hoopgain::units::spice 5m] [::hoopgain::units::spice 2MEG] \
        [::hoopgain::units::spice 2meg] [::hoopgain::units::spice 1.5e-3]
} -result {0.005 0.005 2000000.0 2000000.0 0.0015}
test units-15 {SPICE form: garbled, nan and a unit word fail} -body {
    list [catch {::hoopgain::units::spice nan}] [catch {::hoopgain::units::spice 5mV}] [catch {::hoopgain::units::spice {}}]
} -result {1 1 1}
test units-16 {rounding before the prefix, on both sides of the edge} -body {
    list [format_si 999.96] [format_si 999.94] [format_si 0.99996] [format_si 0.99994] [format_si -999.96 Hz]
} -result {1k 999.9 1 999.9m -1kHz}

cleanupTests
