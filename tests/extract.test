source [file join [file dirname [info script]] common.tcl]
package require hoopgain::extract
package require json
source [file join $::root tests cases ext_hand.tcl]

set ::runs [file join $::root build tests extract]
file mkdir $::runs

proc within {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

proc extract_into {cell args} {
    set work [file join $::runs $cell]
    set out [file join $::runs $cell.spice]
    ::hoopgain::extract::run $cell -work $work -out $out {*}$args
    return $out
}

# name -> {nodes value} of the R and C cards of a netlist, and the X cards as lines
proc read_netlist {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set cards [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([RC]\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b value]} {
            dict set cards $name [list [list $a $b] [::hoopgain::units::spice $value]]
        } elseif {[regexp {^(X\S+)\s+(.*)$} $line -> name rest]} {
            dict set cards $name $rest
        }
    }
    return $cards
}

proc resistor_between {cards a b} {
    set found {}
    dict for {name card} $cards {
        if {[string match R* $name] && [lsort [lindex $card 0]] eq [lsort [list $a $b]]} { lappend found [lindex $card 1] }
    }
    if {[llength $found] != 1} { error "[llength $found] resistors between $a and $b" }
    return [lindex $found 0]
}

# the comparison window
test within-1 {just inside 10% above} -body { within 1.0999 1.0 0.10 } -result 1
test within-2 {just past 10% above} -body { within 1.1001 1.0 0.10 } -result 0
test within-3 {just past 10% below} -body { within 0.8999 1.0 0.10 } -result 0
test within-4 {a factor of 2 either way} -body { list [within 2.0 1.0 0.10] [within 0.5 1.0 0.10] } -result {0 0}

# proofs on the drawn cells
test extract-spiral-c {ext_spiral: spiral substrate C against plate plus fringe on the drawn winding} -body {
    set cards [read_netlist [extract_into ext_spiral]]
    set extracted 0.0
    dict for {name card} $cards { if {[string match CS* $name]} { set extracted [expr {$extracted + [lindex $card 1]}] } }
    set measured [exec [::hoopgain::extract::python] [file join $::root tests tools measure_spiral.py] \
        [file join $::root build gds ext_spiral.gds] ext_spiral $::hand(close_um)]
    set figures [::hoopgain::spice::figures $measured {area_um2 outline_um}]
    set hand_f [expr {([dict get $figures area_um2] * $::hand(plate_af_um2) + [dict get $figures outline_um] * $::hand(fringe_af_um)) * 1e-18}]
    puts "ext_spiral substrate C: extracted [format %.2f [expr {$extracted * 1e15}]] fF, hand [format %.2f [expr {$hand_f * 1e15}]] fF"
    within $extracted $hand_f $::hand(tolerance)
} -result 1

test extract-spiral-card {ext_spiral: the extracted spiral capacitance is its card's, to the substrate (no shield)} -body {
    set cards [read_netlist [file join $::runs ext_spiral.spice]]
    set extracted 0.0
    dict for {name card} $cards { if {[string match CS* $name]} { set extracted [expr {$extracted + [lindex $card 1]}] } }
    set card [exec [info nameofexecutable] [file join $::root hoopgain bin hoopgain] spiral card inductor3 4 2.1 200 2]
    regexp -line {^c_substrate = (\S+)$} $card -> value
    expr {abs($extracted - $value) <= 1e-5 * $value}
} -result 1

test extract-spiral-wire {ext_spiral: LA wire against squares times sheet resistance} -body {
    set cards [read_netlist [file join $::runs ext_spiral.spice]]
    set r [resistor_between $cards LA LA__1]
    puts "ext_spiral LA wire: extracted [format %.4f $r] ohm, hand [format %.4f $::hand(spiral_wire_ohm)] ohm"
    within $r $::hand(spiral_wire_ohm) $::hand(tolerance)
} -result 1

test extract-hbt-wire {ext_hbt: base wire with its via stack against the hand count} -body {
    set cards [read_netlist [extract_into ext_hbt]]
    set r [resistor_between $cards B B__1]
    puts "ext_hbt base wire: extracted [format %.4f $r] ohm, hand [format %.4f $::hand(hbt_wire_ohm)] ohm"
    list [within $r $::hand(hbt_wire_ohm) $::hand(tolerance)] [dict get $cards XQ1]
} -result {1 {C__1 B__1 VSS VSS npn13G2 Nx=2}}

# schematic net of an extracted node: NAME__2 is a piece of NAME
proc base_net {node} { regsub {__\d+$} $node {} }

test extract-s1 {lna24_s1: every schematic device under its name and on its nets, the RPPD with the schematic's size, and each RF wire between two pieces of one net} -body {
    set cards [read_netlist [extract_into lna24_s1]]
    set f [open [file join $::root build netlists lna24_s1.spice]]; set text [read $f]; close $f
    set schematic [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s+(.*)$} $line -> name rest]} { dict set schematic $name $rest }
    }
    set wrong {}
    if {[lsort [dict keys $schematic]] ne [lsort [lmap {name card} $cards { if {[string match X* $name]} { set name } else continue }]]} {
        lappend wrong "devices differ from the schematic's"
    }
    dict for {name card} $schematic {
        if {![dict exists $cards $name]} continue
        set nets [lmap word [dict get $cards $name] { if {[string match *=* $word]} break; base_net $word }]
        set want [lsearch -all -inline -not -glob [lrange $card 0 end] *=*]
        if {$nets ne $want} { lappend wrong "$name on {$nets}, the schematic's on {$want}" }
    }
    foreach key {w l} {
        regexp "$key=(\\S+)" [dict get $schematic XRBB] -> want
        regexp "$key=(\\S+)" [dict get $cards XRBB] -> drawn
        if {abs([::hoopgain::units::spice $drawn] / [::hoopgain::units::spice $want] - 1) > 0.01} { lappend wrong "XRBB $key $drawn" }
    }
    set wires {}
    dict for {name card} $cards {
        if {![string match RW* $name]} continue
        lassign [lindex $card 0] a b
        if {[base_net $a] ne [base_net $b] || $a eq $b} { lappend wrong "$name joins $a and $b" }
        lappend wires [base_net $a]
    }
    list $wrong [lsort $wires]
} -result {{} {B2 C1 C2 E1 NI VB1 VDD VSS X XE}}

test extract-inductor2 {a one-turn inductor2, which the kit's deck names 'inductor'} -body {
    set cell inductor2_w4_s2p1_d60_n1
    file mkdir [file join $::runs drawn]
    set gds [file join $::runs drawn $cell.gds]
    set scratch [file join $::runs drawn tmp_$cell]
    file mkdir $scratch
    exec env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] TMPDIR=$scratch klayout -zz -rd cell=$cell \
        -rd kind=inductor2 -rd w=4 -rd s=2.1 -rd d=60 -rd nr_r=1 -rd out=$gds -r [file join $::root tools spirals draw_spiral.py] 2>@1
    set cards [read_netlist [extract_into $cell -gds $gds -schematic [file join $::runs drawn $cell.spice]]]
    list [dict get $cards XT1] [llength [lsearch -all [dict keys $cards] CS*]]
} -match glob -result {{LA LB VSS inductor2 w=4e-06 s=2.1e-06 d=6* nr_r=1} 2}

# inputs that must fail, on copies of the ext_spiral work folder; no netlist may be left behind
proc assemble_copy {name edit args} {
    set work [file join $::runs fault_$name]
    file delete -force $work
    file copy [file join $::runs ext_spiral] $work
    apply [list {work} $edit] $work
    set out [file join $::runs fault_$name.spice]
    set f [open $out w]; puts $f stale; close $f
    set rc [catch {::hoopgain::extract::run ext_spiral -work $work -out $out -stage assemble \
        -schematic [file join $::root build netlists ext_spiral.spice] {*}$args} message]
    list $rc [file exists $out] [lindex [split $message \n] 1]
}

proc rewrite {path map} {
    set f [open $path]; set text [read $f]; close $f
    set f [open $path w]; puts -nonewline $f [string map $map $text]; close $f
}

test extract-fault-1 {garbled LVS netlist: an unknown device class} -body {
    assemble_copy garbled { rewrite [file join $work cut.cir] {inductor3 inductor9} }
} -match glob -result {1 0 {*device class inductor9 is not handled*}}

test extract-fault-2 {truncated LVS netlist} -body {
    assemble_copy truncated {
        set f [open [file join $work cut.cir]]; set lines [split [read $f] \n]; close $f
        set f [open [file join $work cut.cir] w]; puts $f [join [lrange $lines 0 3] \n]; close $f
    }
} -match glob -result {1 0 {*no complete .subckt*}}

test extract-fault-3 {missing layer table} -body {
    assemble_copy table {} -stack [file join $::runs nothing.json]
} -match glob -result {1 0 {*layer table missing*}}

test extract-fault-4 {layer table without its vias} -body {
    set table [file join $::runs novias.json]
    set f [open [file join $::root tools extract sg13g2_stack.json]]; set text [read $f]; close $f
    set f [open $table w]; puts $f [string map {"\"vias\"" "\"cuts\""} $text]; close $f
    assemble_copy novias {} -stack $table
} -match glob -result {1 0 {*layer table*lacks an entry*vias*}}

test extract-fault-5 {a KPEX net that maps onto no layout net} -body {
    assemble_copy unmapped { set f [open [file join $work kpex.csv] a]; puts $f {C99;$77;VSUBS;1.0;}; close $f }
} -match glob -result {1 0 {*KPEX net $77 maps onto 0 nets*}}

test extract-fault-6 {a KPEX net that spans two layout nets} -body {
    assemble_copy spanning { set f [open [file join $work kpex.csv] a]; puts $f {C98;hgp2,hgp3;VSUBS;1.0;}; close $f }
} -match glob -result {1 0 {*maps onto 2 nets*}}

test extract-fault-7 {a garbled KPEX capacitance} -body {
    assemble_copy value { set f [open [file join $work kpex.csv] a]; puts $f {C97;hgp1;VSUBS;1.0e;}; close $f }
} -match glob -result {1 0 {*unreadable capacitance*}}

test extract-fault-8 {KPEX table missing} -body {
    assemble_copy nokpex { file delete [file join $work kpex.csv] }
} -match glob -result {1 0 {*KPEX table missing*}}

test extract-fault-9 {record of the prepare stage missing} -body {
    assemble_copy norecord { file delete [file join $work pieces.json] }
} -match glob -result {1 0 {*pieces.json*}}

test extract-fault-10 {a layout that is not there} -body {
    set out [file join $::runs nolayout.spice]
    set rc [catch {::hoopgain::extract::run ext_spiral -gds [file join $::runs none.gds] -out $out \
        -work [file join $::runs nolayout]} message]
    list $rc [file exists $out] [lindex [split $message \n] 1]
} -match glob -result {1 0 {*cannot read*}}

# the piece that keeps the plain name: the one with more terminals, whichever label comes first
proc order_case {swap} {
    set work [file join $::runs order_$swap]
    file delete -force $work
    file mkdir $work
    set one [expr {$swap ? "hgp3" : "hgp2"}]
    set two [expr {$swap ? "hgp2" : "hgp3"}]
    set source [file join $::root tests cases extract_order]
    foreach name {cut.cir pieces.json kpex.csv} {
        set f [open [file join $source $name]]; set text [read $f]; close $f
        set f [open [file join $work $name] w]
        puts -nonewline $f [string map [list ONE $one TWO $two] $text]
        close $f
    }
    set out [file join $::runs order_$swap.spice]
    ::hoopgain::extract::run tiny -work $work -out $out -stage assemble \
        -schematic [file join $source tiny.spice]
    set cards [read_netlist $out]
    list [dict get $cards XC1] [dict get $cards XC2] [lindex [dict get $cards RW1] 0] \
        [lindex [dict values [dict filter $cards key C?]] 0 0]
}

test extract-order-1 {two-terminal piece has the higher label} -body { order_case 0 } \
    -result {{A N__1 cap_cmim w=1e-05 l=1e-05} {N VSS cap_cmim w=1e-05 l=1e-05} {N__1 N} {N VSS}}
test extract-order-2 {two-terminal piece has the lower label} -body { order_case 1 } \
    -result {{A N__1 cap_cmim w=1e-05 l=1e-05} {N VSS cap_cmim w=1e-05 l=1e-05} {N__1 N} {N VSS}}

cleanupTests
