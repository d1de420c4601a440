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

# kind and marker width of each spiral that the layout drew
proc spiral_widths {gds} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
marker = layout.layer(27, 0)
for inst in layout.top_cell().each_inst():
    if inst.cell.basic_name().startswith('inductor'):
        box = db.Region(inst.cell.begin_shapes_rec(marker)).bbox()
        print('%s %.2f' % (inst.cell.basic_name(), box.width() * layout.dbu))
}
    split [string trim [exec [::hoopgain::extract::python] -c $script $gds]] \n
}
package require hoopgain::extract

# the schematic's spiral INSTANCE with its d 20 um larger
proc wider {text instance} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "$instance *" $line] && [regexp {d=([0-9.]+)u} $line -> d]} {
            regsub {d=[0-9.]+u} $line "d=[expr {$d + 20}]u" line
        }
        lappend lines $line
    }
    join $lines \n
}

# the spirals of one drawing that the other lacks, and those it has in their place
proc exchanged {before after} {
    set gone $before
    set new {}
    foreach spiral $after {
        set i [lsearch -exact $gone $spiral]
        if {$i >= 0} { set gone [lreplace $gone $i $i] } else { lappend new $spiral }
    }
    list $gone $new
}

test sizes-1 {every spiral follows the schematic's d: 20 um more on one spiral widens that one alone by 20 um} -body {
    lassign [draw base { set text }] rc exists
    set before [spiral_widths [file join $::runs base.gds]]
    set result [list $rc $exists [llength $before]]
    foreach {instance kind} {XLB inductor2 XLE inductor2 XT1 inductor3 XLD inductor2} {
        lassign [draw wide_$instance "wider \$text $instance"] rc
        lassign [exchanged $before [spiral_widths [file join $::runs wide_$instance.gds]]] gone new
        lappend result [expr {$rc == 0 && [llength $gone] == 1 && [llength $new] == 1 &&
            [lindex $gone 0 0] eq $kind && [lindex $new 0 0] eq $kind &&
            abs([lindex $new 0 1] - [lindex $gone 0 1] - 20) < 0.005}]
    }
    set result
} -result {0 1 4 1 1 1 1}
test sizes-2 {a schematic without T1 fails the layout} -body {
    lassign [draw not1 { join [lsearch -all -inline -not -glob [split $text \n] {XT1 *}] \n }] rc exists message
    list $rc $exists $message
} -result {1 0 {the schematic gives no w for XT1}}
test sizes-3 {a cap that the schematic gives m=2 fails the layout, which draws one device} -body {
    lassign [draw m2 { regsub {(XCB [^\n]*)m=1} $text {\1m=2} }] rc exists message
    list $rc $exists $message
} -result {1 0 {lna24_s1: XCB has m other than 1; it is drawn as one device}}
test sizes-4 {a missing netlist fails the layout} -body {
    set scratch [file join $::runs tmp_none]
    file mkdir $scratch
    set rc [catch {exec env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] TMPDIR=$scratch klayout -zz \
        -rd netlist=[file join $::runs none.spice] -rd out=[file join $::runs none.gds] \
        -r [file join $::root designs lna24 layout lna24_s1.py]} message]
    list $rc [string match {schematic netlist missing*} $message]
} -result {1 1}

# emitter windows of the drawn HBTs
proc emitters {gds} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print(db.Region(layout.top_cell().begin_shapes_rec(layout.layer(33, 0))).count())
}
    exec [::hoopgain::extract::python] -c $script $gds
}

test sizes-5 {Q1 and Q2 take their own Nx from the schematic} -body {
    set f [open [file join $::root build netlists lna24_s1.spice]]; set text [read $f]; close $f
    regexp {XQ2 [^\n]*Nx=(\d+)} $text -> nx2
    set other [expr {$nx2 == 1 ? 2 : 1}]
    draw base { set text }
    lassign [draw nx "regsub {(XQ2 \[^\\n\]*)Nx=\\d+} \$text {\\1Nx=$other}"] rc
    list $rc [expr {[emitters [file join $::runs base.gds]] - [emitters [file join $::runs nx.gds]] == $nx2 - $other}]
} -result {0 1}

cleanupTests
