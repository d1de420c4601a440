source [file join [file dirname [info script]] common.tcl]

set ::runs [file join $::root build tests layout_sizes]
file mkdir $::runs

# lna24_s1.py drawn from an edited copy of the netlisted schematic
proc draw {name edit} {
    set f [open [file join $::root build netlists lna24_s1.spice]]; set text [read $f]; close $f
    set netlist [file join $::runs $name.spice]
    set f [open $netlist w]; puts -nonewline $f [apply [list {text} $edit] $text]; close $f
    set gds [file join $::runs $name.gds]
    file delete $gds
    set scratch [file join $::runs tmp_$name]
    file mkdir $scratch
    set rc [catch {exec env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] TMPDIR=$scratch klayout -zz \
        -rd netlist=$netlist -rd out=$gds -r [file join $::root designs lna24 layout lna24_s1.py]} message]
    list $rc [file exists $gds] $message
}

proc spiral_width {gds} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
marker = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(27, 0)))
print('%.2f' % (marker.bbox().width() * layout.dbu))
}
    exec [::hoopgain::extract::python] -c $script $gds
}
package require hoopgain::extract

test sizes-1 {the spiral follows the schematic's d} -body {
    lassign [draw d150 { string map {d=200e-6 d=150e-6} $text }] rc exists
    lassign [draw d200 { set text }] rc200 exists200
    list $rc $exists $rc200 [expr {[spiral_width [file join $::runs d200.gds]] - [spiral_width [file join $::runs d150.gds]]}]
} -result {0 1 0 50.0}
test sizes-2 {a schematic without T1 fails the layout} -body {
    lassign [draw not1 { join [lsearch -all -inline -not -glob [split $text \n] {XT1 *}] \n }] rc exists message
    list $rc $exists $message
} -result {1 0 {the schematic gives no w for XT1}}
test sizes-3 {Q1 and Q2 with different Nx fail the layout} -body {
    lassign [draw nx { regsub {(XQ2 [^\n]*)Nx=2} $text {\1Nx=3} }] rc exists message
    list $rc $exists $message
} -result {1 0 {lna24_s1: Q1 and Q2 share one drawn device, so they need the same Nx}}
test sizes-4 {a missing netlist fails the layout} -body {
    set scratch [file join $::runs tmp_none]
    file mkdir $scratch
    set rc [catch {exec env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] TMPDIR=$scratch klayout -zz \
        -rd netlist=[file join $::runs none.spice] -rd out=[file join $::runs none.gds] \
        -r [file join $::root designs lna24 layout lna24_s1.py]} message]
    list $rc [string match {schematic netlist missing*} $message]
} -result {1 1}

cleanupTests
