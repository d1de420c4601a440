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
set f [open [file join $folder deck.sp] w]
puts -nonewline $f $deck
close $f
foreach file $files {
    if {![file exists $file]} { puts stderr "prepare: $file is missing"; exit 1 }
    file copy -force $file $folder
}
