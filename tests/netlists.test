source [file join [file dirname [info script]] common.tcl]

# subcircuits of the project's own: the spiral models and every cell's schematic
proc own_subckts {} {
    set names {}
    foreach path [concat [glob [file join $::root models *.lib]] [glob [file join $::root build netlists *.spice]]] {
        set f [open $path]; set text [read $f]; close $f
        foreach {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] { lappend names [string tolower $name] }
    }
    lsort -unique $names
}

proc with_m {path own} {
    set f [open $path]; set text [read $f]; close $f
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
        if {[string tolower $model] in $own && [lsearch -glob $words {[mM]=*}] >= 0} { lappend found [lindex $words 0] }
    }
    return $found
}

test netlists-1 {no instance of an own subcircuit carries m= in the netlisted schematics} -body {
    set paths [glob [file join $::root build netlists *.spice]]
    if {[llength $paths] == 0} { error "no netlists: make netlists" }
    set own [own_subckts]
    if {"inductor3" ni $own} { error "the spiral models define no inductor3" }
    set found {}
    foreach path $paths { lappend found {*}[with_m $path $own] }
    set found
} -result {}

test netlists-2 {the check sees an m= on a spiral instance} -body {
    set path [file join $::root build tests netlists_m.spice]
    file mkdir [file dirname $path]
    set f [open $path w]; puts $f "XT1 a b c 0 inductor3 w=4e-6 s=2.1e-6 d=200e-6 nr_r=2 m=1\nXQ1 c b e 0 npn13G2 Nx=2 m=2"; close $f
    with_m $path [own_subckts]
} -result XT1

cleanupTests
