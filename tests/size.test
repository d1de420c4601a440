source [file join [file dirname [info script]] common.tcl]
package require hoopgain::size
namespace import ::hoopgain::size::intent ::hoopgain::size::rank ::hoopgain::size::mimsize ::hoopgain::size::rppdsize ::hoopgain::size::readrecord ::hoopgain::size::compare \
    ::hoopgain::size::best ::hoopgain::size::worst ::hoopgain::size::budget

set ::work [file join $::root build tests size]
file delete -force $::work
file mkdir $::work
set ::record [readrecord [file join $::root designs lna24 sizing.json]]

proc write {name text} {
    set path [file join $::work $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

proc hoopgain {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::root hoopgain bin hoopgain] {*}$args 2>@1} out]
    list $rc $out
}

# the committed tables and intent, copied without any build folder
proc fresh {name} {
    set folder [file join $::work $name]
    file mkdir $folder
    set files [exec git -C $::root ls-files --cached --others --exclude-standard]
    foreach path [split $files \n] {
        if {![file exists [file join $::root $path]]} continue
        file mkdir [file join $folder [file dirname $path]]
        file copy -force [file join $::root $path] [file join $folder $path]
    }
    return $folder
}

# intent
test intent-read {the design intent gives the stage current of lna24_bias's plan} -body {
    dict get [intent [file join $::root designs lna24 design.tcl]] stage_current
} -result 1.15e-3
test intent-missing {a missing intent fails} -body { intent /nonexistent/design.tcl } -returnCodes error -match glob -result {design intent missing*}
test intent-key {an intent without z0 fails} -body {
    intent [write nokey.tcl "intent frequency 24e9\nintent band {23e9 25e9}\n"]
} -returnCodes error -match glob -result {*gives no*}
test intent-garbled {a stage current that is no number fails} -body {
    set f [open [file join $::root designs lna24 design.tcl]]; set text [read $f]; close $f
    intent [write garbled.tcl [string map {{stage_current 1.15e-3} {stage_current 1.15mA}} $text]]
} -returnCodes error -match glob -result {*stage_current is not a positive number*}
test intent-safe {an intent cannot run a command of the tool's interpreter} -body {
    intent [write unsafe.tcl "exec ls\n"]
} -returnCodes error -match glob -result {*invalid command name*}

# the stage current is one value in the record and in the bias cell's planned loads
test current-one {the record's stage current equals bias_loads.sp's ic_plan} -body {
    set f [open [file join $::root designs lna24 benches bias_loads.sp]]; set text [read $f]; close $f
    regexp -line {^\.param ic_plan = (\S+)$} $text -> plan
    expr {abs([::hoopgain::units::spice $plan] - [dict get $::record stage_current_ma] * 1e-3) < 1e-9}
} -result 1
test current-budget {the record's chosen current and feed lie within the supply budget} -body {
    set chosen [dict get $::record stage1 decisions current]
    set within {}
    foreach entry [dict get $chosen tried] {
        if {[dict get $entry current_ma] == [dict get $chosen chosen_ma] && [dict get $entry feed_ohm] == [dict get $chosen feed_ohm]} { lappend within [dict get $entry within] }
    }
    set within
} -result 1
test record-corners {every decision after Q1 keeps its figures at each corner and the corner that bound each} -body {
    set missing {}
    foreach decision {q2 final} {
        foreach corner [dict get $::record corners] {
            if {![dict exists $::record stage1 decisions $decision figures corners $corner s21_db] &&
                ![dict exists $::record stage1 decisions $decision corners $corner s21_db]} { lappend missing $decision.$corner }
        }
    }
    foreach corner [dict get $::record corners] {
        if {![dict exists $::record stage1 predicted $corner s21_db]} { lappend missing predicted.$corner }
    }
    list $missing [lsort [dict keys [dict get $::record stage1 bound]]]
} -result {{} {k_min mu_min nf_db s11_db_max s21_db}}
# the searches run at the screen corners alone; the record must show that they bound its rows
test screen-bounds {on the record, the screen corners give the worst S21, NF and band S11 of the five} -body {
    dict get $::record screen_bounds
} -result 1
test loads-follow {the bias cell's planned Q1, Q2 and CX are the record's} -body {
    set subckts [::hoopgain::spice::subckts [file join $::root designs lna24 benches bias_loads.sp]]
    set wrong {}
    foreach instance [dict get $subckts {} instances] {
        lassign $instance name nodes model params
        set key [string toupper $name]
        if {$key ni {XQ1 XQ2 XCX}} continue
        set entry [dict get $::record stage1 instances $key]
        if {![string equal -nocase $model [dict get $entry model]]} { lappend wrong $key }
        dict for {parameter value} $entry {
            if {$parameter eq "model"} continue
            if {![dict exists $params [string tolower $parameter]] ||
                [::hoopgain::units::spice [dict get $params [string tolower $parameter]]] != [::hoopgain::units::spice $value]} { lappend wrong $key.$parameter }
        }
    }
    set wrong
} -result {}

# table
test table-missing {a missing table fails} -body { ::hoopgain::size::table /nonexistent.tsv } -returnCodes error -match glob -result {table missing*}
test table-short {a row with a field missing fails} -body {
    set f [open [file join $::root doc step1_devices.tsv]]; set lines [split [read $f] \n]; close $f
    set row [join [lrange [split [lindex $lines 2] \t] 0 end-1] \t]
    ::hoopgain::size::table [write short.tsv [join [list [lindex $lines 0] [lindex $lines 1] $row] \n]]
} -returnCodes error -match glob -result {*short or long row*}
test table-origin {a table that no sweep made fails} -body {
    ::hoopgain::size::table [write origin.tsv "variant\tnx\n"]
} -returnCodes error -match glob -result {*no generated header}
test table-column {a table without an Rn column fails} -body {
    set f [open [file join $::root doc step1_devices.tsv]]; set lines [split [string trim [read $f]] \n]; close $f
    set trimmed [lmap line $lines { expr {[string index $line 0] eq "#" ? $line : [join [lrange [split $line \t] 0 end-4] \t]} }]
    ::hoopgain::size::table [write column.tsv [join $trimmed \n]]
} -returnCodes error -match glob -result {*has no column*}

# ranking: two rows alike but for NFmin, in both orders
proc row {variant nfmin} {
    dict create variant $variant nx 4 le 2.5 ic_ma 1.13 wrap wrapped valid ok gain_db 12 ft_ghz 84 nfmin_db $nfmin \
        gamma_opt_mag 0.5 gamma_opt_deg 60 zopt_r 48.8 zopt_x 108.4 rn_ohm 26
}
test rank-order {the lower predicted noise figure first, in both orders} -body {
    set a [row npn13G2L 0.9]
    set b [row npn13G2V 0.7]
    list [dict get [lindex [rank [list $a $b] 1.15e-3 24e9 50 {npn13G2L npn13G2V}] 0] variant] \
        [dict get [lindex [rank [list $b $a] 1.15e-3 24e9 50 {npn13G2L npn13G2V}] 0] variant]
} -result {npn13G2V npn13G2V}
# hand: Cpi = (1.13 mA / VT) / (2 pi 84 GHz) = 82.8 fF at 300.15 K; Xs = 1 / (2 pi 24 GHz Cpi) = 80.1 ohm;
# F = Fmin + Rn/Gs |Ys - Yopt|^2 with Zs = 50 + j80.0 and Zopt = 48.8 + j108.4
test rank-hand {the predicted noise figure of one row against the hand value} -body {
    set ranked [lindex [rank [list [row npn13G2L 0.743]] 1.15e-3 24e9 50 npn13G2L] 0]
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set cpi [expr {1.13e-3 / $vt / (2 * acos(-1) * 84e9)}]
    set xs [expr {1.0 / (2 * acos(-1) * 24e9 * $cpi)}]
    set gs [expr {50.0 / (50.0 ** 2 + $xs ** 2)}]
    set bs [expr {-$xs / (50.0 ** 2 + $xs ** 2)}]
    set go [expr {48.8 / (48.8 ** 2 + 108.4 ** 2)}]
    set bo [expr {-108.4 / (48.8 ** 2 + 108.4 ** 2)}]
    set hand [expr {10 * log10(10 ** 0.0743 + 26.0 / $gs * (($gs - $go) ** 2 + ($bs - $bo) ** 2))}]
    list [format %.1f $xs] [expr {abs([dict get $ranked nf_db] - $hand) < 1e-9}]
} -result {80.1 1}
test rank-none {no row of the variants at the current fails} -body {
    rank [list [row npn13G2L 0.7]] 1.15e-3 24e9 50 npn13G2V
} -returnCodes error -match glob -result {no wrapped, valid row*}

# best: the least noise figure among trials whose S11 is 3 dB inside the target and whose S21
# meets it, each judged at its worst corner; trials just past either edge drop out
proc trial {nf s11 s21} { dict create slow_hot [dict create nf_db $nf s11_db_max $s11 s21_db $s21] }
set ::targets {s21_db 10 nf_db 2.5 s11_db_max -10 k_min 1 mu_min 1}
test best-order {the lower noise figure wins in both orders} -body {
    list [best $::targets [list [trial 2.2 -15 12] [trial 2.1 -15 12]]] [best $::targets [list [trial 2.1 -15 12] [trial 2.2 -15 12]]]
} -result {1 0}
test best-s11-edge {S11 of -12.99 dB (just past -13) drops the quieter trial} -body {
    best $::targets [list [trial 2.0 -12.99 12] [trial 2.3 -13.01 12]]
} -result 1
test best-s21-edge {S21 of 9.99 dB drops the quieter trial} -body {
    best $::targets [list [trial 2.0 -15 9.99] [trial 2.3 -15 10.0]]
} -result 1
test best-none {with none inside, the least S11 wins, in both orders} -body {
    list [best $::targets [list [trial 2.0 -5 12] [trial 2.0 -8 12]]] [best $::targets [list [trial 2.0 -8 12] [trial 2.0 -5 12]]]
} -result {1 0}
# a wins at tt (quieter) but its slow_hot noise is the worse of the two worst corners
test best-worst-corner {a candidate that wins at tt but loses at slow_hot is not chosen, in both orders} -body {
    set a [dict create tt {nf_db 1.9 s11_db_max -15 s21_db 12} slow_hot {nf_db 2.45 s11_db_max -14 s21_db 10.2}]
    set b [dict create tt {nf_db 2.0 s11_db_max -15 s21_db 12} slow_hot {nf_db 2.40 s11_db_max -14 s21_db 10.2}]
    list [best $::targets [list $a $b]] [best $::targets [list $b $a]]
} -result {1 0}
test best-corner-missing {a trial that lacks a figure at one of its corners fails} -body {
    best $::targets [list [dict create tt {nf_db 2.0 s11_db_max -15 s21_db 12} slow_hot {nf_db 2.4 s21_db 10.5}]]
} -returnCodes error -match glob -result {*no s11_db_max at slow_hot}
test best-empty {no trial fails} -body { best $::targets {} } -returnCodes error -match glob -result {no trials*}

# worst of each figure over the corners, in both orders of the corners
test worst-order {the least S21 and the greatest NF with their corners, in both orders} -body {
    set one {tt {s21_db 12 nf_db 2.0} slow_hot {s21_db 10 nf_db 2.6}}
    set two {slow_hot {s21_db 10 nf_db 2.6} tt {s21_db 12 nf_db 2.0}}
    list [dict get [worst $one] s21_db] [dict get [worst $one] nf_db] [dict get [worst $two] s21_db] [dict get [worst $two] nf_db]
} -result {{10 slow_hot} {2.6 slow_hot} {10 slow_hot} {2.6 slow_hot}}
test worst-garbled {a figure that is no number fails} -body { worst {tt {s21_db nan}} } -returnCodes error -match glob -result {*not a number*}

# the supply budget with 3 sigma of 15.1%: 3.441 mA x 1.453 lies just inside 5 mA, 3.442 mA just past
test budget-inside {a supply current just inside 5 mA with 3 sigma holds} -body {
    lassign [budget {supply 5e-3 sigma 0.151} 3.441e-3] total within
    list [format %.4f [expr {$total * 1e3}]] $within
} -result {4.9998 1}
test budget-past {a supply current just past 5 mA with 3 sigma is refused} -body {
    lassign [budget {supply 5e-3 sigma 0.151} 3.442e-3] total within
    list [format %.4f [expr {$total * 1e3}]] $within
} -result {5.0012 0}
test budget-garbled {a budget without sigma, or a current that is no number, fails} -body {
    list [catch {budget {supply 5e-3} 3e-3}] [catch {budget {supply 5e-3 sigma 0.1} nan}]
} -result {1 1}

# the passes of size, layout and extraction: a repeat ends them, two records that alternate are a
# cycle, and the bound ends a run that neither settles nor cycles
test settle-done {a record that repeats the one before has settled} -body { ::hoopgain::size::settle {a b b} 4 } -result {done 3}
test settle-cycle {two records that alternate are a cycle back to the first} -body { ::hoopgain::size::settle {a b a} 4 } -result {cycle 1 3}
test settle-more {a new record asks for another pass} -body { ::hoopgain::size::settle {a b c} 4 } -result {more 3}
test settle-bound {past the bound without a repeat the loop fails} -body { ::hoopgain::size::settle {a b c d} 4 } -result {fail 4}
test settle-none {no pass fails} -body { ::hoopgain::size::settle {} 4 } -returnCodes error -match glob -result {no pass*}
test better-order {of two records in a cycle the one with more gain at its worst corner is kept, in both orders} -body {
    set a [dict create stage1 [dict create predicted [dict create slow_hot {s21_db 10.2 nf_db 3.3 s11_db_max -12}]]]
    set b [dict create stage1 [dict create predicted [dict create slow_hot {s21_db 9.8 nf_db 3.2 s11_db_max -12}]]]
    list [::hoopgain::size::better $::targets 1 $a $b] [::hoopgain::size::better $::targets 1 $b $a]
} -result {1 0}

# snapping to the legal set
proc card {l} { dict create kind inductor2 w 2 s 2.1 d [expr {$l * 1e12}] nr_r 1 l $l }
# 0.5 nH lies 1.25 times 0.4 nH and 1.2 times under 0.6 nH; 0.48 nH lies 1.2 times 0.4 nH
test snap-order {the card nearest by ratio, in both orders} -body {
    set a [card 0.4e-9]
    set b [card 0.6e-9]
    list [dict get [::hoopgain::size::Snap [list $a $b] 0.5e-9] l] [dict get [::hoopgain::size::Snap [list $b $a] 0.5e-9] l] \
        [dict get [::hoopgain::size::Snap [list $b $a] 0.48e-9] l]
} -result {0.6e-9 0.6e-9 0.4e-9}
test snap-family {a family with no legal member fails} -body {
    ::hoopgain::size::Family [dict get [::hoopgain::spiral::readcards [file join $::root models spiral_cards.tsv]] cards] inductor3 {w 7 s 2.1}
} -returnCodes error -match glob -result {no legal inductor3*}

# MIM and rppd sizes against the kit's formulas by hand
test mim-hand {1 pF: 1.5 fF/um2 w^2 + 0.16 fF/um w = 1000 fF gives w = 25.77 um} -body {
    set hand [expr {(-0.16 + sqrt(0.16 ** 2 + 4 * 1.5 * 1000)) / (2 * 1.5)}]
    list [mimsize 1e-12] [format %.2f $hand]
} -result {{25.77 25.77 1} 25.77}
test mim-units {20 pF needs units under the 75 um side} -body { lindex [mimsize 20e-12] 2 } -result 3
test mim-garbled {a capacitance that is no number fails} -body { mimsize 1pF } -returnCodes error -match glob -result {*must be positive*}
test rppd-hand {1 kohm at w 0.5 um: (1000 - 140) ohm / (260 ohm / 0.506 um) = 1.67 um} -body { rppdsize 1000 0.5 } -result 1.67
test rppd-short {a value below the contact heads fails} -body { rppdsize 100 0.5 } -returnCodes error -match glob -result {*shorter than 0.5 um}
# the kit symbol's formula with five bends: 70e-6 / 0.5u + 260 (6 x 25u + 5 (1.081 x 0.506u + 0.18u)) / 0.506u
test rppd-bends {RX of lna24_bias, six legs of 25 um at w 0.5 um, against the kit formula both ways} -body {
    set hand [expr {140.0 + 260.0 * (150e-6 + 5 * (1.081 * 0.506e-6 + 0.18e-6)) / 0.506e-6}]
    list [format %.0f $hand] [expr {abs([::hoopgain::size::rppdvalue 0.5 25 5] / $hand - 1) < 1e-9}] [rppdsize $hand 0.5 5]
} -result {79083 1 25.0}

# the record onto a netlist
set ::netlist [write stage.spice ".subckt lna24_s1 IN OUT VB1 VB2 X VDD VSS\nXLE E1 VSS VSS inductor2 w=SIZED s=SIZED d=SIZED nr_r=SIZED\n.ends\n"]
proc one {entry} { dict create stage1 [dict create instances [dict create XLE $entry]] }
test apply-values {each parameter of the record lands on its instance} -body {
    ::hoopgain::size::apply [one {model inductor2 w 2u s 2.1u d 60u nr_r 1}] stage1 $::netlist [file join $::work applied.spice]
    set f [open [file join $::work applied.spice]]; set text [read $f]; close $f
    regexp -line -inline {^XLE .*$} $text
} -result {{XLE E1 VSS VSS inductor2 w=2u s=2.1u d=60u nr_r=1}}
test apply-model {a record of another model fails} -body {
    ::hoopgain::size::apply [one {model inductor3 w 2u s 2.1u d 60u nr_r 1}] stage1 $::netlist [file join $::work applied.spice]
} -returnCodes error -match glob -result {*the record sizes a inductor3}
test apply-missing-value {a parameter the record does not give fails} -body {
    ::hoopgain::size::apply [one {model inductor2 w 2u s 2.1u d 60u}] stage1 $::netlist [file join $::work applied.spice]
} -returnCodes error -match glob -result {*gives XLE no nr_r}
test apply-missing-instance {an instance of the record that the netlist lacks fails} -body {
    ::hoopgain::size::apply [dict create stage1 [dict create instances [dict create XLE {model inductor2 w 2u s 2.1u d 60u nr_r 1} XLB {model inductor2 w 2u s 2.1u d 60u nr_r 1}]]] \
        stage1 $::netlist [file join $::work applied.spice]
} -returnCodes error -match glob -result {*sizes XLB, which*}
test apply-sized {a SIZED value that no record entry fills fails} -body {
    ::hoopgain::size::apply [dict create stage1 [dict create instances {}]] stage1 $::netlist [file join $::work applied.spice]
} -returnCodes error -match glob -result {*keeps a SIZED value*}
test record-origin {a record that does not say hoopgain size made it fails} -body {
    readrecord [write plain.json "{\"design\": \"lna24\"}\n"]
} -returnCodes error -match glob -result {*hoopgain size made it}

# the model is the netlisted schematic: a node renamed in a copy reaches the model's deck, and a wire
# table that puts a pin on another net fails
proc model {edit rows} {
    set folder [file join $::work model]
    file delete -force $folder
    file mkdir $folder
    set raw [::hoopgain::spice::xschem [file join $::root designs lna24 xschem lna24_s1.sch] $folder]
    set f [open $raw]; set text [read $f]; close $f
    set f [open $raw w]; puts -nonewline $f [apply [list {text} $edit] $text]; close $f
    set bias [::hoopgain::spice::xschem [file join $::root designs lna24 xschem lna24_bias.sch] $folder]
    set intent [intent [file join $::root designs lna24 design.tcl]]
    set context [dict create intent $intent stage [dict get $intent stages stage1] root $::root folder $folder \
        netlists [dict create stage $raw bias $bias] wiring $rows]
    set trial [dict create stage [dict get $::record stage1 instances] bias [dict get $::record bias instances]]
    ::hoopgain::size::Prepare $context $trial [file join $folder trial]
    set f [open [file join $folder trial stage.spice]]; set text [read $f]; close $f
    return $text
}
test model-rename {a node renamed in the netlisted schematic reaches the model} -body {
    set text [model { regsub -all {\mC2\M} $text C2RENAMED } {{C B2 VSS 1e-15 -}}]
    list [regexp -line {^XQ2 C2RENAMED B2 XE VSS npn13G2l } $text] [regexp -line {^CWIRE1 B2 VSS 1e-15$} $text]
} -result {1 1}
test model-wire {the committed wire table's resistor lands between the net and the pin it names} -body {
    set text [model { set text } [::hoopgain::wiring::read [file join $::root designs lna24 wiring lna24_s1.tsv]]]
    list [regexp -line {^XLE E1__1 VSS__1 VSS inductor2 } $text] [regexp -line {^RWIRE\d+ E1 E1__1 } $text]
} -result {1 1}
test model-wrong-net {a wire table that puts a pin on another net fails} -body {
    model { regsub -all {\mC2\M} $text C2RENAMED } [::hoopgain::wiring::read [file join $::root designs lna24 wiring lna24_s1.tsv]]
} -returnCodes error -match glob -result {*wire table puts it on*}
test model-corner {an intent whose corners name a corner of no kit on this machine fails} -body {
    set f [open [file join $::root designs lna24 design.tcl]]; set text [read $f]; close $f
    set path [write nokit.tcl [regsub -line {^intent corners .*$} $text {intent corners {tt nokit}}]]
    ::hoopgain::size::size $::root $path -verbose 0 -folder [file join $::work nokit]
} -returnCodes error -match glob -result {*corner nokit*}
test model-wiring-missing {an intent whose wire table is missing fails} -body {
    set f [open [file join $::root designs lna24 design.tcl]]; set text [read $f]; close $f
    set path [write nowires.tcl [string map {wiring/lna24_s1.tsv wiring/none.tsv} $text]]
    ::hoopgain::size::size $::root $path -verbose 0 -folder [file join $::work nowires]
} -returnCodes error -match glob -result {*wire table missing*}

# prediction tolerances: a figure just past each fails, one just inside holds
set ::predicted {s21_db 15.0 nf_db 2.0 s11_db_max -16.0 k_min 5.0 mu_min 1.0001 stage_ma 1.10}
proc verdicts {simulated} { lmap row [compare $::predicted $simulated] { lindex $row 4 } }
test compare-inside {every figure just inside its tolerance holds} -body {
    verdicts {s21_db 14.01 nf_db 2.29 s11_db_max -14.01 k_min 4.91 mu_min 1.05 stage_ma 1.155}
} -result {1 1 1 1 1 1}
test compare-past {every figure just past its tolerance misses} -body {
    verdicts {s21_db 13.99 nf_db 2.31 s11_db_max -13.99 k_min 4.89 mu_min 0.9999 stage_ma 1.16}
} -result {0 0 0 0 0 0}
test compare-missing {a missing simulated figure fails} -body {
    compare $::predicted {s21_db 15}
} -returnCodes error -match glob -result {no simulated *}
test compare-nan {a nan figure fails} -body {
    compare $::predicted {s21_db nan nf_db 2 s11_db_max -16 k_min 5 mu_min 1.1 stage_ma 1.1}
} -returnCodes error -match glob -result {*not a number*}

# m_sign: the flipped equation 3.3 must change T1's snapped geometry, and the cards must not
# share that code, else the flip would cancel
test m-sign-geometry {under tests/faults/m_sign.patch the snapped T1 differs} -body {
    set copy [file join $::work m_sign]
    file mkdir $copy
    file copy -force [file join $::root hoopgain] $copy
    if {[catch {exec patch -p1 -d $copy -i [file join $::root tests faults m_sign.patch] 2>@1} out]} { error "patch failed: $out" }
    set script {
        lappend auto_path [lindex $argv 0]
        package require hoopgain::size
        set cards [dict get [::hoopgain::spiral::readcards [lindex $argv 1]] cards]
        set context [dict create cards $cards intent {frequency 24e9} stage {transformer_family {w 2 s 2.1}}]
        set figures {xq1_cbc 3.6e-15 xq1_cbcx 0 xq1_cbep 7.2e-15 xq1_cbcp 6.2e-15 xq2_gm 0.042}
        set t1 [::hoopgain::size::T1 $context $figures {ft_ghz 101.0}]
        puts [::hoopgain::size::Geometry [dict get $t1 snapped]]
    }
    set path [write t1.tcl $script]
    set cards [file join $::root models spiral_cards.tsv]
    set plain [exec [info nameofexecutable] $path [file join $::root hoopgain] $cards]
    set flipped [exec [info nameofexecutable] $path [file join $copy hoopgain] $cards]
    list [expr {$plain ne $flipped}] $plain $flipped
} -match glob -result {1 *}
test cards-own-equation {the spiral cards do not call the network module's equation 3.3} -body {
    set f [open [file join $::root hoopgain lib spiral.tcl]]; set text [read $f]; close $f
    regexp {network::(ltotal|leq)} $text
} -result 0

# the record made again from the committed inputs by the build (make build/size/sizing.json), which
# runs size in its own folder with no record at hand
test regenerate {hoopgain size lna24 writes the committed record byte for byte} -body {
    set made [file join $::root build size sizing.json]
    if {![file exists $made]} { error "$made missing (make build/size/sizing.json)" }
    set f [open $made]; set text [read $f]; close $f
    set f [open [file join $::root designs lna24 sizing.json]]; set committed [read $f]; close $f
    expr {$text eq $committed}
} -result 1
test size-unknown-design {size of a design with no intent fails} -body {
    lassign [hoopgain size nokit] rc out
    list $rc [string match {*design intent missing*} $out]
} -result {1 1}

# the record's predictions against the stage bench at every corner on the own extraction, whose
# wiring the model's wire table carries
test predict {every prediction of stage 1 holds against the stage bench at each corner on the own extraction} -body {
    set netlist [file join $::root build extracted lna24_s1.spice]
    if {![file exists $netlist]} { error "$netlist missing (make extract)" }
    lassign [hoopgain predict lna24 -netlist $netlist -folder [file join $::work predict]] rc out
    puts $out
    set rc
} -result 0

cleanupTests
