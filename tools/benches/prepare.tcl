set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root hoopgain]
package require hoopgain::spice
package require hoopgain::network

lassign $argv template folder
set files [lrange $argv 2 end]
if {$template eq {} || $folder eq {}} { puts stderr "usage: prepare.tcl TEMPLATE FOLDER FILE..."; exit 2 }

file delete -force $folder
::hoopgain::spice::runfolder $folder
set f [open $template]
set deck [read $f]
close $f
# @NF(R): the shared 290 K noise-figure lines
while {[regexp {@NF\(([^)]*)\)} $deck match resistance]} {
    set deck [string map [list $match [::hoopgain::network::nfcontrol $resistance]] $deck]
}
# @MODEL(X) and @DEVICE(X): instance X's model, or its model and sizes, in the first netlist given
set instances {}
foreach file $files {
    if {[string match *.spice $file] && [file exists $file]} {
        dict for {name cell} [::hoopgain::spice::subckts $file] {
            foreach instance [dict get $cell instances] { dict set instances [lindex $instance 0] $instance }
        }
        break
    }
}
while {[regexp {@(MODEL|DEVICE)\(([^)]*)\)} $deck match form name]} {
    set key [string tolower $name]
    if {![dict exists $instances $key]} { puts stderr "prepare: no instance $name for $match"; exit 1 }
    lassign [dict get $instances $key] - - model params
    set text $model
    if {$form eq "DEVICE"} { dict for {parameter value} $params { append text " $parameter=$value" } }
    set deck [string map [list $match $text] $deck]
}
set f [open [file join $folder deck.sp] w]
puts -nonewline $f $deck
close $f
foreach file $files {
    if {![file exists $file]} { puts stderr "prepare: $file is missing"; exit 1 }
    file copy -force $file $folder
}
