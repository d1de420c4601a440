package require Tcl 8.6
package require hoopgain::units
namespace eval ::hoopgain::spice {}

# runfolder DIR: make DIR, with the kit's .spiceinit beside the deck. Needs PDK_ROOT.
proc ::hoopgain::spice::runfolder {dir} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        return -code error -errorcode {HOOPGAIN SPICE} "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        return -code error -errorcode {HOOPGAIN SPICE} "the kit's .spiceinit is missing: $init"
    }
    file mkdir $dir
    file copy -force $init [file join $dir .spiceinit]
    return $dir
}

# run DIR DECK: ngspice -b DECK in DIR with PDK=ihp-sg13g2 and one thread; returns its output.
# Fails if ngspice exits non-zero or prints an error line.
proc ::hoopgain::spice::run {dir deck} {
    set env [list PDK=ihp-sg13g2 OMP_NUM_THREADS=1]
    set cmd [list env {*}$env ngspice -b $deck]
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec {*}$cmd 2>@1} out]
    } finally {
        cd $here
    }
    if {$rc} {
        return -code error -errorcode {HOOPGAIN SPICE} "ngspice failed on $deck in $dir:\n[string range $out end-2000 end]"
    }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line] || [string match -nocase "*simulation interrupted*" $line]} {
            return -code error -errorcode {HOOPGAIN SPICE} "ngspice reported an error on $deck: $line"
        }
    }
    return $out
}

# figures TEXT NAMES: a dict NAME -> number from lines "NAME = number" in TEXT, for each of
# NAMES. Each must appear exactly once and parse as a number; otherwise an error.
proc ::hoopgain::spice::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)\s*$} $line -> n v]} {
            if {$n ni $names} continue
            if {[dict exists $found $n]} {
                return -code error -errorcode {HOOPGAIN SPICE} "figure $n printed twice"
            }
            if {[catch {::hoopgain::units::spice $v} num]} {
                return -code error -errorcode {HOOPGAIN SPICE} "figure $n is not a number: \"$v\""
            }
            dict set found $n $num
        }
    }
    foreach n $names {
        if {![dict exists $found $n]} {
            return -code error -errorcode {HOOPGAIN SPICE} "figure $n missing from the output"
        }
    }
    return $found
}
package provide hoopgain::spice 0.1
