set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root hoopgain]
package require hoopgain::size
source [file join $root tools benches command.tcl]
set prefix resize

set bound [lindex $argv 0]
if {$bound eq {}} { set bound 4 }
set record [file join $root designs lna24 sizing.json]
set table [file join $root designs lna24 wiring lna24_s1.tsv]
set hoopgain [list [info nameofexecutable] [file join $root hoopgain bin hoopgain]]
set stage [dict get [::hoopgain::size::intent [file join $root designs lna24 design.tcl]] stages stage1]
cd $root

proc step {args} {
    puts "resize: [join $args]"
    if {[catch {exec {*}$args >@stdout 2>@stderr}]} { puts stderr "resize: [join $args] failed"; exit 1 }
}

# one pass: size on the present table, then the layout that the record draws, its own extraction and
# the table made from it
proc pass {} {
    global hoopgain
    step {*}$hoopgain size lna24
    step make -B build/netlists/lna24_s1.spice build/netlists/lna24_bias.spice build/gds/lna24_s1.gds build/extracted/lna24_s1.spice
    step {*}$hoopgain wiring lna24_s1
}

set records {}
set tables {}
while 1 {
    pass
    lappend records [readfile $record]
    lappend tables [readfile $table]
    lassign [::hoopgain::size::settle $records $bound] state count earlier
    switch $state {
        done {
            puts "resize: the record held still after $count passes"
            exit 0
        }
        cycle {
            # the passes from the earlier record on repeat; keep the best of them with the table of its own layout
            set best [expr {$earlier - 1}]
            for {set k $earlier} {$k < $count - 1} {incr k} {
                if {[::hoopgain::size::better [dict get $stage targets] [dict get $stage s11_margin] \
                        [::json::json2dict [lindex $records $k]] [::json::json2dict [lindex $records $best]]]} { set best $k }
            }
            puts "resize: pass $count repeats the record of pass $earlier; the cycle runs over passes $earlier to [expr {$count - 1}]"
            puts "resize: keeping the record of pass [expr {$best + 1}], the best at its worst corner, with its own table"
            writefile $record [lindex $records $best]
            writefile $table [lindex $tables $best]
            step make -B build/netlists/lna24_s1.spice build/netlists/lna24_bias.spice build/gds/lna24_s1.gds build/extracted/lna24_s1.spice
            exit 0
        }
        fail {
            puts stderr "resize: no fixed point after $count passes; the records of the passes differ:"
            set index 0
            foreach text $records {
                set data [::json::json2dict $text]
                puts stderr "  pass [incr index]: [join [lmap name {XLB XLE XT1 XLD} { list $name [dict get $data stage1 instances $name d] }]]"
            }
            exit 1
        }
    }
}
