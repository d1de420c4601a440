proc fail {message} {
    puts stderr "$::prefix: $message"
    exit 1
}

proc readfile {path} {
    if {![file readable $path]} { fail "missing file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc writefile {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# arguments FORMS KEYS USAGE: the bench form, the first word of argv, and the --key value pairs
# that follow, each of KEYS; anything else ends the script with USAGE
proc arguments {forms keys usage} {
    set form [lindex $::argv 0]
    if {$form ni $forms} { puts stderr $usage; exit 2 }
    set options [dict create]
    foreach key $keys { dict set options $key {} }
    foreach {key value} [lrange $::argv 1 end] {
        if {![dict exists $options $key] || $value eq {}} { puts stderr $usage; exit 2 }
        dict set options $key $value
    }
    list $form $options
}

# corner OPTIONS USAGE ?EXTRA?: header, netlist, folder and temperature of the run as a dict. Under
# signoff they come from its environment; by hand from --corner (a corner of the specification or
# a crossing), --netlist and --folder, with EXTRA lines after the corner's header
proc corner {options usage {extra {}}} {
    if {[dict get $options --corner] eq {}} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
            if {![info exists ::env($name)] || $::env($name) eq {}} { fail "$name is not set (give --corner, --netlist and --folder to run by hand)" }
        }
        set header [file normalize $::env(SIGNOFF_HEADER)]
        readfile $header
        set run [dict create header $header netlist [file normalize $::env(SIGNOFF_NETLIST)] \
            folder $::env(SIGNOFF_DIR) temperature $::env(SIGNOFF_TEMP)]
    } else {
        foreach key {--netlist --folder} {
            if {[dict get $options $key] eq {}} { puts stderr $usage; exit 2 }
        }
        if {[catch {::hoopgain::bias::header [dict get $options --corner]} text]} { fail $text }
        regexp {\.temp (\S+)} $text -> temperature
        set folder [dict get $options --folder]
        file mkdir $folder
        set header [file normalize [file join $folder corner.inc]]
        writefile $header "$text\n$extra"
        set run [dict create header $header netlist [file normalize [dict get $options --netlist]] folder $folder temperature $temperature]
    }
    if {![string is double -strict [dict get $run temperature]]} { fail "temperature is not a number: [dict get $run temperature]" }
    if {[catch {::hoopgain::spice::runfolder [dict get $run folder]} message]} { fail $message }
    dict set run folder [file normalize [dict get $run folder]]
    return $run
}
