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
    Errors $out "$deck in $dir"
    return $out
}

# an error line of ngspice's output fails the run that printed it
proc ::hoopgain::spice::Errors {out what} {
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line] || [string match -nocase "*simulation interrupted*" $line]} {
            return -code error -level 2 -errorcode {HOOPGAIN SPICE} "ngspice reported an error on $what: $line"
        }
    }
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
# parallel JOBS COMMANDS ?TOLERANT?: the commands run at most JOBS at once; their outputs in order, and an
# error if any exits non-zero, or with TOLERANT a {failed output} pair for each
proc ::hoopgain::spice::parallel {jobs commands {tolerant 0}} {
    variable parallel
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error -errorcode {HOOPGAIN SPICE} "jobs must be a positive whole number: \"$jobs\""
    }
    array unset parallel
    set parallel(queue) [lsearch -all $commands *]
    set parallel(commands) $commands
    set parallel(running) 0
    set parallel(done) 0
    for {set k 0} {$k < $jobs && [llength $parallel(queue)]} {incr k} { Launch }
    while {$parallel(running) > 0} { vwait ::hoopgain::spice::parallel(done) }
    set outputs {}
    set failed {}
    foreach index [lsearch -all $commands *] {
        if {$parallel(rc,$index)} { lappend failed "[lrange [lindex $commands $index] 1 end]:\n[string range $parallel(out,$index) end-2000 end]" }
        lappend outputs [expr {$tolerant ? [list $parallel(rc,$index) $parallel(out,$index)] : $parallel(out,$index)}]
    }
    array unset parallel
    if {[llength $failed] && !$tolerant} { return -code error -errorcode {HOOPGAIN SPICE} [join $failed \n] }
    return $outputs
}

proc ::hoopgain::spice::Launch {} {
    variable parallel
    set parallel(queue) [lassign $parallel(queue) index]
    set parallel(out,$index) {}
    set channel [open |[concat [lindex $parallel(commands) $index] [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::hoopgain::spice::Gather $channel $index]
    incr parallel(running)
}

proc ::hoopgain::spice::Gather {channel index} {
    variable parallel
    append parallel(out,$index) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set parallel(rc,$index) [catch {close $channel}]
    incr parallel(running) -1
    if {[llength $parallel(queue)]} { Launch }
    incr parallel(done)
}

# runmany JOBS RUNS: ngspice on each {dir deck} of RUNS, at most JOBS at once, one thread each;
# the outputs in the order of RUNS. Any run that fails as `run` would fails the whole call.
proc ::hoopgain::spice::runmany {jobs runs} {
    set commands [lmap run $runs {
        lassign $run dir deck
        list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b "$2"} sh $dir $deck
    }]
    set outputs [parallel $jobs $commands]
    foreach run $runs out $outputs {
        lassign $run dir deck
        Errors $out "$deck in $dir"
    }
    return $outputs
}

# xschem SCHEMATIC FOLDER: the schematic netlisted by xschem with the kit's xschemrc into FOLDER,
# its top level a .subckt, with m= taken off the instances of the project's own spiral subcircuits;
# returns the netlist's path
proc ::hoopgain::spice::xschem {schematic folder} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        return -code error -errorcode {HOOPGAIN SPICE} "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file isfile $schematic]} { return -code error -errorcode {HOOPGAIN SPICE} "schematic missing: $schematic" }
    set schematic [file normalize $schematic]
    set folder [file normalize $folder]
    set name [file rootname [file tail $schematic]]
    set home [file join $folder xschem_home]
    file mkdir $folder [file join $home .xschem]
    set out [file join $folder $name.spice]
    file delete $out
    # xschem runs that start together need their own HOME with a .xschem folder and undo in memory
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec env HOME=$home PDK=ihp-sg13g2 xschem --rcfile $rc -n -s -q -x --tcl {set undo_type memory} -o $folder $schematic 2>@1} message]
    } finally {
        cd $here
    }
    if {$failed || ![file isfile $out]} { return -code error -errorcode {HOOPGAIN SPICE} "xschem did not netlist $schematic: $message" }
    set f [open $out]
    set lines [split [read $f] \n]
    close $f
    set result {}
    foreach line $lines {
        regsub {^\*\*\.subckt } $line {.subckt } line
        regsub {^\*\*\.ends} $line {.ends} line
        if {[regexp -nocase {\s(inductor2|inductor3)(\s|$)} $line]} { regsub -all {\s+m=\S*} $line {} line }
        lappend result $line
    }
    if {[lsearch -regexp $result "^\\.subckt ${name}(\\s|\$)"] < 0 || [lsearch -regexp $result {^\.ends}] < 0} {
        return -code error -errorcode {HOOPGAIN SPICE} "the netlist of $name has no .subckt or no .ends line"
    }
    set f [open $out w]
    puts -nonewline $f [join $result \n]
    close $f
    return $out
}
package provide hoopgain::spice 0.1
