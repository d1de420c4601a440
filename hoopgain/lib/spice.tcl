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
# lines PATH: the netlist's lines in lower case, continuations joined, comments and .control blocks out
proc ::hoopgain::spice::lines {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {HOOPGAIN SPICE} "netlist missing: $path"
    }
    set f [open $path]
    set raw [split [read $f] \n]
    close $f
    set lines {}
    set control 0
    foreach line $raw {
        set line [string tolower [string trim $line]]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string match .control* $line]} { set control 1; continue }
        if {[string match .endc* $line]} { set control 0; continue }
        if {$control} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# instance LINE: {name nodes model params} of an X line
proc ::hoopgain::spice::instance {line} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set params [dict create]
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} { dict set params $key $value } else { lappend plain $word }
    }
    list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end] $params
}

# subckts PATH: name -> {ports PORTS instances INSTANCES} for every .subckt of the netlist; the X
# lines outside every .subckt stand under the empty name, with no ports
proc ::hoopgain::spice::subckts {path} {
    set subckts [dict create {} [dict create ports {} instances {}]]
    set current {}
    foreach line [lines $path] {
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set ports [lmap word [regexp -all -inline {\S+} $rest] { expr {[string first = $word] < 0 ? $word : [continue]} }]
            set current $name
            dict set subckts $name [dict create ports $ports instances {}]
        } elseif {[string match .ends* $line]} {
            set current {}
        } elseif {[string index $line 0] eq "x"} {
            dict with subckts $current { lappend instances [instance $line] }
        }
    }
    return $subckts
}
package provide hoopgain::spice 0.1
