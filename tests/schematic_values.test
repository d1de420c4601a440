source [file join [file dirname [info script]] common.tcl]

# the value shown on each rppd of a schematic (typed, because xschem 3.4 prints the kit's formula
# unevaluated) against the kit symbol's own formula
proc rppd_values {path} {
    set f [open $path]; set text [read $f]; close $f
    set found {}
    foreach {- body} [regexp -all -inline {C \{sg13g2_pr/rppd\.sym\}[^\{]*\{([^\}]*)\}} $text] {
        set attributes [dict create m 1 b 0]
        foreach line [split $body \n] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $line -> key value]} { dict set attributes $key $value }
        }
        foreach key {name w l value} {
            if {![dict exists $attributes $key]} { error "$path: an rppd without $key" }
        }
        lappend found $attributes
    }
    return $found
}

proc rppd_formula {w l b m} {
    expr {(70.0e-6 / $w + 260.0 * (($b + 1) * $l + (1.081 * ($w + 6.0e-9) + 0.18e-6) * $b) / ($w + 6.0e-9)) / $m}
}

# An rppd sized from the sizing record shows SIZED for w, l, b and its value: a typed value there
# could not be checked against the schematic and would go stale when the record changes.
proc stale {path} {
    set wrong {}
    foreach r [rppd_values $path] {
        set sized [lmap key {w l b value} { expr {[dict get $r $key] eq "SIZED"} }]
        if {1 in $sized} {
            if {0 in $sized} { lappend wrong "[dict get $r name] mixes SIZED and typed w, l, b and value" }
            continue
        }
        set si {}
        foreach key {w l b m value} { lappend si [::hoopgain::units::spice [dict get $r $key]] }
        lassign $si w l b m shown
        set want [rppd_formula $w $l $b $m]
        if {abs($shown / $want - 1) > 0.001} { lappend wrong [format "%s shows %s, the formula gives %.4g" [dict get $r name] [dict get $r value] $want] }
    }
    return $wrong
}

test values-1 {every rppd of every schematic shows its value within 0.1%} -body {
    set wrong {}
    set count 0
    foreach path [glob [file join $::root designs lna24 xschem *.sch]] {
        incr count [llength [rppd_values $path]]
        lappend wrong {*}[stale $path]
    }
    if {$count == 0} { error "no rppd found" }
    set wrong
} -result {}

test values-2 {a value left from an older length is caught} -body {
    set path [makeFile "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP\nw=0.5u\nl=14.73u\nmodel=rppd\nb=0\nm=1\nvalue=7.395k}\n" old.sch]
    stale $path
} -result {{RP shows 7.395k, the formula gives 7709}}

test values-3 {an rppd without a value fails} -body {
    rppd_values [makeFile "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP\nw=0.5u\nl=14.73u}\n" novalue.sch]
} -returnCodes error -match glob -result {*without value*}

test values-4 {an rppd sized from the record shows SIZED throughout and is passed} -body {
    stale [makeFile "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RBB\nw=SIZED\nl=SIZED\nmodel=rppd\nb=SIZED\nm=1\nvalue=SIZED}\n" sized.sch]
} -result {}

test values-5 {a typed value on an rppd sized from the record is caught} -body {
    stale [makeFile "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RBB\nw=SIZED\nl=SIZED\nmodel=rppd\nb=SIZED\nm=1\nvalue=998}\n" typed.sch]
} -result {{RBB mixes SIZED and typed w, l, b and value}}

cleanupTests
