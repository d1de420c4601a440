source [file join [file dirname [info script]] common.tcl]
package require hoopgain::extract

set ::runs [file join $::root build tests bias_layout]
file delete -force $::runs
file mkdir $::runs

# lna24_bias.py drawn from an edited copy of the netlisted schematic
proc draw {name pattern replacement} {
    set f [open [file join $::root build netlists lna24_bias.spice]]; set text [read $f]; close $f
    if {$pattern ne {} && ![regsub -all -line $pattern $text $replacement text]} { error "$pattern not found" }
    set netlist [file join $::runs $name.spice]
    set f [open $netlist w]; puts -nonewline $f $text; close $f
    set gds [file join $::runs $name.gds]
    set scratch [file join $::runs tmp_$name]
    file mkdir $scratch
    set rc [catch {exec env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] TMPDIR=$scratch \
        klayout -zz -rd netlist=$netlist -rd out=$gds -r [file join $::root designs lna24 layout lna24_bias.py]} message]
    list $rc [file exists $gds] $message
}

# MIM units on the MIM layer (36/0) under the top cell
proc units {gds} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print(len(list(db.Region(layout.top_cell().begin_shapes_rec(layout.layer(36, 0))).each_merged())))
}
    exec [::hoopgain::extract::python] -c $script $gds
}

# merged NWell regions (31/0), the pairs of them closer than NW.b1 (1.8 um), and the Metal2 labels of PX and PS
proc wells {gds} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
wells = db.Region(top.begin_shapes_rec(layout.layer(31, 0))).merged()
close = wells.isolated_check(1800)
labels = sorted({shape.text.string for shape in top.shapes(layout.layer(10, 25)).each() if shape.is_text()} & {'PX', 'PS'})
print(wells.count(), close.count(), ' '.join(labels))
}
    exec [::hoopgain::extract::python] -c $script $gds
}

test layout-units {CH1 with m=10 is drawn as ten more units beside the others} -body {
    lassign [draw plain {} {}] rc exists
    lassign [draw x10 {^(XCH1 .*) m=1$} {\1 m=10}] rc10 exists10
    list $rc $exists [units [file join $::runs plain.gds]] $rc10 $exists10 [units [file join $::runs x10.gds]]
} -result {0 1 3 0 1 12}
test layout-wells {the clamps of PX and PS stand in n-wells of their own, 1.8 um clear of each other and of the VDD well} -body {
    lassign [draw wells {} {}] rc exists
    list $rc $exists [wells [file join $::runs wells.gds]]
} -result {0 1 {3 0 PS PX}}
test layout-missing {a schematic without RX fails the layout} -body {
    lassign [draw norx {^XRX .*$} {}] rc exists message
    list $rc $exists [string match *XRX* $message]
} -result {1 0 1}
test layout-m-on-mos {m other than 1 on a MOS fails the layout} -body {
    lassign [draw mmos {^(XMP3 .*) m=1$} {\1 m=2}] rc exists message
    list $rc $exists [string match {*m other than 1*} $message]
} -result {1 0 1}

cleanupTests
