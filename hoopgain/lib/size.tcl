package require Tcl 8.6
package require json
package require hoopgain::spice
package require hoopgain::units
package require hoopgain::twoport
package require hoopgain::network
package require hoopgain::spiral
package require hoopgain::bias
package require hoopgain::sweep
namespace eval ::hoopgain::size {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    # the kit's MIM: CJ per um2 and CJSW per um of perimeter (capacitors_mod.lib), largest single unit
    variable mim {area 1.5e-15 perimeter 40e-18 side 75.0}
    # rppd as the kit's symbol computes it: contact head and sheet, for w in m
    variable rppd {head 70e-6 sheet 260.0 widen 6e-9}
    # the architecture's tolerances of a prediction against simulation
    variable tolerances {s21_db {1.0 dB} nf_db {0.3 dB} s11_db_max {2.0 dB} k_min {0.1 side} mu_min {0.1 side} stage_ma {0.05 ratio}}
    # the parameters that a sizing record may set on each kind of instance
    variable parameters {
        npn13G2 {Nx} npn13G2l {Nx le} npn13G2v {Nx le}
        inductor2 {w s d nr_r} inductor3 {w s d nr_r}
        cap_cmim {w l m} rppd {w l b}
    }
    namespace export readrecord writerecord apply intent table rank mimsize mimvalue rppdsize size compare predict
}

proc ::hoopgain::size::Fail {message} {
    return -level 2 -code error -errorcode {HOOPGAIN SIZE} $message
}

# JSON text of a value: a dict whose keys start with a letter or an underscore is an object, a
# string that is a number is written bare, everything else a quoted string; TYPES maps a key path
# (a.b.c) to "list" where a value is a list of values
proc ::hoopgain::size::Json {value indent path types} {
    set pad [string repeat "  " $indent]
    if {[dict exists $types $path] && [dict get $types $path] eq "list"} {
        if {![llength $value]} { return {[]} }
        set items [lmap item $value { Json $item [expr {$indent + 1}] $path.* $types }]
        return "\[\n$pad  [join $items ",\n$pad  "]\n$pad\]"
    }
    if {[llength $value] > 1 && [llength $value] % 2 == 0 && [Keys $value]} {
        set items {}
        dict for {key item} $value {
            lappend items "[Quote $key]: [Json $item [expr {$indent + 1}] [string trimleft $path.$key .] $types]"
        }
        return "{\n$pad  [join $items ",\n$pad  "]\n$pad}"
    }
    if {[string is double -strict $value] && ![regexp -nocase {^\s*[+-]?(nan|inf)} $value]} { return $value }
    return [Quote $value]
}

proc ::hoopgain::size::Keys {value} {
    foreach {key -} $value {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} { return 0 }
    }
    return 1
}

proc ::hoopgain::size::Quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

# writerecord PATH GENERATED BODY ?TYPES?: the record as JSON, whose first line names its generator
proc ::hoopgain::size::writerecord {path generated body {types {}}} {
    set text [Json $body 0 {} $types]
    set text "\{\"generated\": [Quote $generated],[string range $text 1 end]\n"
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# readrecord PATH: the record as a dict; it must say that it was generated
proc ::hoopgain::size::readrecord {path} {
    if {![file readable $path]} { Fail "sizing record missing: $path" }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {^\{"generated": "[^\n]*hoopgain size} $text]} { Fail "$path does not say on its first line that hoopgain size made it" }
    if {[catch {::json::json2dict $text} record]} { Fail "$path is no JSON: $record" }
    return $record
}

# apply RECORD STAGE NETLIST OUT: the netlisted schematic of STAGE with every parameter that the
# record's stage gives written onto its instance; an instance of the record that the netlist lacks,
# one of another model, or a parameter left at SIZED fails
proc ::hoopgain::size::apply {record stage netlist out} {
    variable parameters
    if {![dict exists $record $stage instances]} { Fail "the record has no instances for $stage" }
    set sized [dict get $record $stage instances]
    if {![file isfile $netlist]} { Fail "netlist missing: $netlist" }
    set f [open $netlist]
    set lines {}
    foreach line [split [string trimright [read $f] \n] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $f
    set done {}
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set name [string toupper [lindex $words 0]]
        if {![string match {[Xx]*} $name] || ![dict exists $sized $name]} {
            lappend result $line
            continue
        }
        set entry [dict get $sized $name]
        set model [lindex [lsearch -all -inline -not -glob [lrange $words 1 end] *=*] end]
        if {![string equal -nocase $model [dict get $entry model]]} {
            Fail "$name is a $model in $netlist, the record sizes a [dict get $entry model]"
        }
        set kind [dict get $entry model]
        set keys [dict get [dict create {*}[string map {npn13G2L npn13G2l npn13G2V npn13G2v} $parameters]] \
            [string map {npn13G2L npn13G2l npn13G2V npn13G2v} $kind]]
        foreach key $keys {
            if {![dict exists $entry $key]} { Fail "the record gives $name no $key" }
            set value [dict get $entry $key]
            set index [lsearch -glob -nocase $words $key=*]
            if {$index < 0} {
                lappend words $key=$value
            } else {
                lset words $index $key=$value
            }
        }
        if {[lsearch -glob $words *=SIZED] >= 0} { Fail "$name keeps a SIZED value the record does not give" }
        lappend result [join $words]
        lappend done $name
    }
    foreach name [dict keys $sized] {
        if {$name ni $done} { Fail "the record sizes $name, which $netlist does not hold" }
    }
    foreach line $result {
        if {[regexp {=SIZED(\s|$)} $line]} { Fail "an instance keeps a SIZED value: $line" }
    }
    set f [open $out w]
    puts $f [join $result \n]
    close $f
    return [llength $done]
}


# intent PATH: the design intent as a dict; the file is a script of "intent KEY VALUE" and
# "stage NAME {KEY VALUE ...}" lines, run in a safe interpreter
proc ::hoopgain::size::intent {path} {
    if {![file readable $path]} { Fail "design intent missing: $path" }
    set f [open $path]
    set script [read $f]
    close $f
    set child [interp create -safe]
    set result [dict create stages {}]
    interp alias $child intent {} ::hoopgain::size::Collect intent
    interp alias $child stage {} ::hoopgain::size::Collect stage
    variable collected {}
    try {
        if {[catch {$child eval $script} message]} { Fail "$path: $message" }
    } finally {
        interp delete $child
    }
    foreach {kind key value} $collected {
        if {$kind eq "intent"} {
            dict set result $key $value
        } else {
            if {[catch {dict size $value}]} { Fail "$path: stage $key is no list of keys and values" }
            dict set result stages $key $value
        }
    }
    foreach key {frequency band z0 vdd temperature stage_current base_feed cascode_base cascode_feed table cards legal} {
        if {![dict exists $result $key]} { Fail "$path gives no $key" }
    }
    foreach key {frequency z0 vdd stage_current base_feed cascode_base cascode_feed} {
        set value [dict get $result $key]
        if {![string is double -strict $value] || $value <= 0} { Fail "$path: $key is not a positive number: \"$value\"" }
    }
    return $result
}

proc ::hoopgain::size::Collect {kind key value args} {
    variable collected
    if {[llength $args]} { Fail "$kind $key takes one value" }
    lappend collected $kind $key $value
    return
}

# table PATH: the rows of the step-1 table (hoopgain::sweep::read_table), which must hold the columns
# that sizing reads
proc ::hoopgain::size::table {path} {
    if {[catch {::hoopgain::sweep::read_table $path} rows]} { Fail $rows }
    if {![llength $rows]} { Fail "$path holds no rows" }
    foreach column {variant nx le ic_ma wrap gain_db ft_ghz nfmin_db gamma_opt_mag gamma_opt_deg zopt_r zopt_x rn_ohm valid} {
        if {![dict exists [lindex $rows 0] $column]} { Fail "$path has no column $column" }
    }
    return $rows
}

# rank ROWS CURRENT FREQUENCY Z0 VARIANTS: the wrapped, valid rows at the table current nearest
# CURRENT, with the noise figure predicted at the source that an inductively degenerated match
# presents: Re(Zs) = Z0 and the series reactance 1 / (omega Cpi) that cancels the input's Cpi, with
# Cpi = gm / omega_T from the row's fT; best first
proc ::hoopgain::size::rank {rows current frequency z0 variants} {
    variable pi
    variable boltzmann
    variable charge
    set currents [lsort -real -unique [lmap row $rows { dict get $row ic_ma }]]
    set nearest [lindex [lsort -real -index 1 [lmap value $currents { list $value [expr {abs(log($value * 1e-3 / $current))}] }]] 0 0]
    set vt [expr {$boltzmann * 300.15 / $charge}]
    set omega [expr {2 * $pi * $frequency}]
    set ranked {}
    foreach row $rows {
        if {[dict get $row wrap] ne "wrapped" || [dict get $row valid] ne "ok"} continue
        if {[dict get $row ic_ma] != $nearest || [dict get $row variant] ni $variants} continue
        foreach key {ft_ghz nfmin_db rn_ohm zopt_r zopt_x} {
            if {![string is double -strict [dict get $row $key]]} { Fail "table row [dict get $row variant] Nx [dict get $row nx]: $key is not a number" }
        }
        set gm [expr {$nearest * 1e-3 / $vt}]
        set cpi [expr {$gm / (2 * $pi * [dict get $row ft_ghz] * 1e9)}]
        set zs [list $z0 [expr {1.0 / ($omega * $cpi)}]]
        set ys [::math::complexnumbers::/ {1.0 0.0} $zs]
        set yopt [::math::complexnumbers::/ {1.0 0.0} [list [dict get $row zopt_r] [dict get $row zopt_x]]]
        set fmin [expr {10 ** ([dict get $row nfmin_db] / 10.0)}]
        set factor [::hoopgain::twoport::noisefactor $fmin [dict get $row rn_ohm] $ys -yopt $yopt]
        lappend ranked [dict merge $row [dict create nf_db [expr {10 * log10($factor)}] cpi $cpi xs [lindex $zs 1]]]
    }
    if {![llength $ranked]} { Fail "no wrapped, valid row of [join $variants {, }] at [expr {$current * 1e3}] mA" }
    return [lsort -real -command [list ::hoopgain::size::ByNoise] $ranked]
}

proc ::hoopgain::size::ByNoise {a b} {
    set d [expr {[dict get $a nf_db] - [dict get $b nf_db]}]
    expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}
}

# mimsize C: {w l m} of square MIM units, in um, whose capacitance by the kit's area and perimeter
# terms is C; one unit while its side stays within the kit's largest
proc ::hoopgain::size::mimsize {c} {
    variable mim
    if {![string is double -strict $c] || $c <= 0} { Fail "a MIM capacitance must be positive: \"$c\"" }
    set area [dict get $mim area]
    set edge [dict get $mim perimeter]
    for {set m 1} {$m < 100} {incr m} {
        set each [expr {$c / $m}]
        set side [expr {(-4 * $edge + sqrt(16 * $edge * $edge + 4 * $area * $each)) / (2 * $area)}]
        if {$side <= [dict get $mim side]} {
            set side [expr {round($side * 100) / 100.0}]
            return [list $side $side $m]
        }
    }
    Fail "a MIM of $c F needs more than 99 units"
}

# mimvalue W L M: the capacitance of M units of w x l um
proc ::hoopgain::size::mimvalue {w l m} {
    variable mim
    expr {$m * ([dict get $mim area] * $w * $l + [dict get $mim perimeter] * 2 * ($w + $l))}
}

# rppdsize R W: the length in um of a straight rppd of width W um with resistance R
proc ::hoopgain::size::rppdsize {r w} {
    variable rppd
    set wm [expr {$w * 1e-6}]
    set length [expr {($r - [dict get $rppd head] / $wm) * ($wm + [dict get $rppd widen]) / [dict get $rppd sheet] * 1e6}]
    if {$length < 0.5} { Fail "an rppd of $r ohm at w $w um is shorter than 0.5 um" }
    return [expr {round($length * 100) / 100.0}]
}


# the stage-1 netlist of an instance dict, in the schematic's own topology, with the floor plan's
# wiring: each net's capacitance to VSS and its resistance in series with one instance's pin
proc ::hoopgain::size::Stage1 {instances {wiring {}}} {
    set nodes {
        XCIN {IN NI} XLB {NI VB1 VSS} XQ1 {C1 VB1 E1 VSS} XLE {E1 VSS VSS} XT1 {C1 X XE VSS}
        XCX {X VSS} XQ2 {C2 B2 XE VSS} XRBB {VB2 B2 VSS} XCB {B2 VSS} XLD {C2 VDD VSS} XCC {C2 OUT}
    }
    set lines [list ".subckt lna24_s1 IN OUT VB1 VB2 X VDD VSS"]
    foreach wire $wiring {
        lassign $wire net c r pin
        if {$r > 0} {
            if {![dict exists $nodes $pin] || $net ni [dict get $nodes $pin]} { Fail "the wiring puts $net's resistance at $pin, which $net does not reach" }
            set at [lsearch -exact [dict get $nodes $pin] $net]
            dict set nodes $pin [lreplace [dict get $nodes $pin] $at $at ${net}__W]
            lappend lines "RW_$net ${net}__W $net $r"
        }
        if {$c > 0} { lappend lines "CW_$net $net VSS $c" }
    }
    dict for {name pins} $nodes {
        if {![dict exists $instances $name]} { Fail "the stage has no $name" }
        set entry [dict get $instances $name]
        set line "$name $pins [dict get $entry model]"
        dict for {key value} $entry {
            if {$key ne "model"} { append line " $key=$value" }
        }
        lappend lines $line
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# each spiral's capacitance to its shield, half at each outer terminal, as the own extraction and
# `hoopgain spiral ground` place it
proc ::hoopgain::size::Shields {instances prefix ports cards} {
    set nodes {XLB {NI VB1} XLE {E1 VSS} XT1 {C1 XE} XLD {C2 VDD}}
    set lines {}
    dict for {name ends} $nodes {
        set card [Card $cards [dict get $instances $name]]
        set half [expr {[dict get $card c_shield] / 2}]
        foreach end $ends side {a b} {
            if {$end eq "VSS"} continue
            set node [expr {[dict exists $ports $end] ? [dict get $ports $end] : "$prefix.[string tolower $end]"}]
            lappend lines [format "CG_%s_%s_%s %s 0 %.6e" $prefix $name $side $node $half]
        }
    }
    return "[join $lines \n]\n"
}

proc ::hoopgain::size::Card {cards entry} {
    set sizes {}
    foreach key {w s d} { lappend sizes [expr {[::hoopgain::units::spice [dict get $entry $key]] * 1e6}] }
    ::hoopgain::spiral::lookup $cards [dict get $entry model] {*}$sizes [dict get $entry nr_r]
}

# the model's bench: Q1 fed from a replica of itself through the same base resistor (lna24_bias's
# beta helper), Q2's base from a source through the bias cell's string resistance, two 50 ohm
# ports, and a noise copy from a noiseless source into a noiseless load
proc ::hoopgain::size::Deck {context instances what} {
    set intent [dict get $context intent]
    set q1 [dict get $instances XQ1]
    set size "Nx=[dict get $q1 Nx]"
    if {[dict exists $q1 le]} { append size " le=[dict get $q1 le]" }
    set deck "* hoopgain size: stage-1 model\n.lib cornerHBT.lib hbt_typ\n.lib cornerCAP.lib cap_typ\n.lib cornerRES.lib res_typ\n"
    append deck ".temp [dict get $intent temperature]\n.include [dict get $context root]/models/spirals.lib\n"
    append deck [Stage1 $instances [dict get $context stage wiring]]
    append deck "VDD VDD 0 [dict get $intent vdd]\nIREF VDD QRC [dict get $intent stage_current]\n"
    append deck "XQR QRC QRB 0 0 [dict get $q1 model] $size\nEH H 0 QRC 0 1\nRBR H QRB [dict get $intent base_feed]\nCH H 0 1n\n"
    append deck "VB2S VB2S 0 [dict get $intent cascode_base]\n"
    foreach copy {xdut xnoise} {
        append deck "RB1_$copy H VB1_$copy [dict get $intent base_feed]\nRB2_$copy VB2S VB2_$copy [dict get $intent cascode_feed]\n"
    }
    append deck "XDUT P1 P2 VB1_xdut VB2_xdut X_xdut VDD 0 lna24_s1\n"
    append deck "V1 P1 0 dc 0 ac 1 portnum 1 z0 [dict get $intent z0]\nV2 P2 0 dc 0 ac 0 portnum 2 z0 [dict get $intent z0]\n"
    append deck "XNOISE NS NO VB1_xnoise VB2_xnoise X_xnoise VDD 0 lna24_s1\n"
    append deck "VS VS 0 dc 0 ac 1\nRS VS NS [dict get $intent z0] noisy=0\nRL NO 0 [dict get $intent z0] noisy=0\n"
    append deck [Shields $instances xdut {IN P1 OUT P2 VB1 VB1_xdut VB2 VB2_xdut X X_xdut VDD VDD} [dict get $context cards]]
    append deck [Shields $instances xnoise {IN NS OUT NO VB1 VB1_xnoise VB2 VB2_xnoise X X_xnoise VDD VDD} [dict get $context cards]]
    set q1model q[string tolower [dict get $q1 model]]
    set q2model q[string tolower [dict get $instances XQ2 model]]
    lassign [dict get $intent band] low high
    set f0 [dict get $intent frequency]
    append deck ".control\nset filetype=ascii\nop\n"
    append deck "let size_ic1 = @q.xdut.xq1.$q1model\[ic\]\nlet size_ic2 = @q.xdut.xq2.$q2model\[ic\]\n"
    foreach device {xq1 xq2} model [list $q1model $q2model] {
        foreach cap {cbe cbex cbep cbc cbcx cbcp gm} {
            append deck "let size_${device}_$cap = @q.xdut.$device.$model\[$cap\]\n"
        }
    }
    append deck "write op.raw size_ic1 size_ic2 [join [lmap d {xq1 xq2} { join [lmap c {cbe cbex cbep cbc cbcx cbcp gm} { set x size_${d}_$c }] }]]\n"
    append deck "destroy all\nsp lin 21 $low $high\nwrdata band.dat s_1_1 s_2_1 s_1_2 s_2_2\ndestroy all\n"
    if {$what eq "full"} {
        append deck "sp lin 1181 1e9 60e9\nwrdata wide.dat s_1_1 s_2_1 s_1_2 s_2_2\ndestroy all\n"
    }
    append deck "noise v(no) vs lin 1 $f0 $f0\nsetplot noise1\n[::hoopgain::network::nfcontrol [dict get $intent z0]]\n"
    append deck "echo \"size_nf_db = \$&nf_db\"\n.endc\n.end\n"
    return $deck
}

# Evaluate CONTEXT INSTANCES WHAT: the model's figures at the intent's frequency, band and
# temperature: s21_db, s11_db_max, s22_db_max, nf_db, ic1, ic2, the device capacitances, and with
# WHAT full also k_min and mu_min over 1-60 GHz with their frequencies
proc ::hoopgain::size::Evaluate {context instances {what quick}} {
    set folder [dict get $context folder]
    set deck [Deck $context $instances $what]
    set f [open [file join $folder model.sp] w]
    puts -nonewline $f $deck
    close $f
    foreach name {op.raw band.dat wide.dat} { file delete [file join $folder $name] }
    set output [::hoopgain::spice::run $folder model.sp]
    dict incr context runs
    set figures [::hoopgain::spice::figures $output size_nf_db]
    set point [::hoopgain::bias::rawpoint [file join $folder op.raw]]
    set result [dict create nf_db [dict get $figures size_nf_db]]
    dict for {name value} $point {
        if {[regexp {^size_(.*)$} $name -> key]} { dict set result $key $value }
        if {[regexp {^i\(size_(.*)\)$} $name -> key]} { dict set result $key $value }
    }
    set band [::hoopgain::twoport::readwrdata [file join $folder band.dat]]
    set f0 [dict get $context intent frequency]
    set s11 {}; set s22 {}; set s21 {}; set gains {}
    foreach row $band {
        lassign $row frequency s
        lappend s11 [list $frequency [::hoopgain::twoport::db [expr {[::math::complexnumbers::mod [lindex $s 0]] ** 2}]]]
        lappend s22 [list $frequency [::hoopgain::twoport::db [expr {[::math::complexnumbers::mod [lindex $s 3]] ** 2}]]]
        lappend gains [list $frequency [::hoopgain::twoport::db [expr {[::math::complexnumbers::mod [lindex $s 1]] ** 2}]]]
        if {abs($frequency - $f0) < 1.0} {
            set s21 [lindex $gains end 1]
            set gamma [lindex $s 0]
            set zin [::math::complexnumbers::* [list [dict get $context intent z0] 0.0] \
                [::math::complexnumbers::/ [::math::complexnumbers::+ {1.0 0.0} $gamma] [::math::complexnumbers::- {1.0 0.0} $gamma]]]
            dict set result zin_re [lindex $zin 0]
            dict set result zin_im [lindex $zin 1]
        }
    }
    dict set result s21_db_min [lindex [::hoopgain::twoport::least $gains] 1]
    if {$s21 eq {}} { Fail "the band sweep does not hold [expr {$f0 / 1e9}] GHz" }
    dict set result s21_db $s21
    dict set result s11_db_max [lindex [::hoopgain::twoport::greatest $s11] 1]
    dict set result s22_db_max [lindex [::hoopgain::twoport::greatest $s22] 1]
    if {$what eq "full"} {
        set wide [::hoopgain::twoport::readwrdata [file join $folder wide.dat]]
        set k [::hoopgain::twoport::least [lmap row $wide { list [lindex $row 0] [::hoopgain::twoport::rollett [lindex $row 1]] }]]
        set mu [::hoopgain::twoport::least [lmap row $wide { list [lindex $row 0] [::hoopgain::twoport::mu [lindex $row 1]] }]]
        dict set result k_min [lindex $k 1]
        dict set result k_min_ghz [expr {[lindex $k 0] / 1e9}]
        dict set result mu_min [lindex $mu 1]
        dict set result mu_min_ghz [expr {[lindex $mu 0] / 1e9}]
    }
    return $result
}


# the legal cards of a kind, least inductance first
proc ::hoopgain::size::Family {cards kind {shape {}}} {
    set found {}
    foreach card $cards {
        if {[dict get $card kind] ne $kind} continue
        if {[dict exists $shape w] && abs([dict get $card w] - [dict get $shape w]) > 1e-6} continue
        if {[dict exists $shape s] && abs([dict get $card s] - [dict get $shape s]) > 1e-6} continue
        lappend found $card
    }
    if {![llength $found]} { Fail "no legal $kind of [join $shape { }]" }
    lsort -real -command [list ::hoopgain::size::ByInductance] $found
}

proc ::hoopgain::size::ByInductance {a b} {
    set d [expr {[dict get $a l] - [dict get $b l]}]
    expr {$d < 0 ? -1 : ($d > 0 ? 1 : [string compare [Geometry $a] [Geometry $b]])}
}

proc ::hoopgain::size::Geometry {card} {
    format "w %g s %g d %g nr_r %d" [dict get $card w] [dict get $card s] [dict get $card d] [dict get $card nr_r]
}

# the card nearest in inductance (by ratio); a tie goes to the narrower, then the smaller
proc ::hoopgain::size::Snap {family inductance} {
    set best {}
    foreach card $family {
        set distance [expr {abs(log([dict get $card l] / $inductance))}]
        if {$best eq {} || $distance < [lindex $best 0] - 1e-12} { set best [list $distance $card] }
    }
    lindex $best 1
}

proc ::hoopgain::size::Spiral {card} {
    dict create model [dict get $card kind] w [format %gu [dict get $card w]] s [format %gu [dict get $card s]] \
        d [format %gu [dict get $card d]] nr_r [dict get $card nr_r]
}

proc ::hoopgain::size::Mim {c} {
    lassign [mimsize $c] w l m
    dict create model cap_cmim w ${w}u l ${l}u m $m
}

proc ::hoopgain::size::Hbt {row} {
    set model [string map {npn13G2L npn13G2l npn13G2V npn13G2v} [dict get $row variant]]
    set entry [dict create model $model Nx [dict get $row nx]]
    if {$model ne "npn13G2"} { dict set entry le [format %gu [dict get $row le]] }
    return $entry
}

# t1 CONTEXT FIGURES: T1 from the low root of equation 3.5 at the frequency. Cp1 is Q1's collector
# capacitance from the model's .op, Cp2 Q2's gm / omega_T with omega_T from its table row, each with
# half the card's shield capacitance and the floor plan's wiring of C1 and XE. L1 = L2 is found for the card's k, turned into the spiral's
# total by equation 3.3 (series aiding) and snapped to the legal inductor3 set; this repeats with the
# snapped card's k and shield until the snap holds. Returns the card and the figures of the choice.
proc ::hoopgain::size::T1 {context figures q2row} {
    variable pi
    set family [Family [dict get $context cards] inductor3 [dict get $context stage transformer_family]]
    set f0 [dict get $context intent frequency]
    set device1 [expr {[dict get $figures xq1_cbc] + [dict get $figures xq1_cbcx] + [dict get $figures xq1_cbep] + [dict get $figures xq1_cbcp]}]
    set device2 [expr {[dict get $figures xq2_gm] / (2 * $pi * [dict get $q2row ft_ghz] * 1e9)}]
    if {[dict exists $context stage wiring]} {
        foreach wire [dict get $context stage wiring] {
            lassign $wire net c
            if {$net eq "C1"} { set device1 [expr {$device1 + $c}] }
            if {$net eq "XE"} { set device2 [expr {$device2 + $c}] }
        }
    }
    set card [lindex $family [expr {[llength $family] / 2}]]
    set seen {}
    for {set pass 0} {$pass < 6} {incr pass} {
        set k [dict get $card k]
        set cp1 [expr {$device1 + [dict get $card c_shield] / 2}]
        set cp2 [expr {$device2 + [dict get $card c_shield] / 2}]
        set reference [lindex [::hoopgain::network::resonances 1e-9 1e-9 $k $cp1 $cp2] 0]
        set wanted [expr {1e-9 * ($reference / $f0) ** 2}]
        set total [::hoopgain::network::ltotal $wanted $wanted $k aiding]
        set next [Snap $family $total]
        if {[Geometry $next] in $seen} { set card $next; break }
        lappend seen [Geometry $next]
        set card $next
    }
    set root [Root $card $device1 $device2]
    set snapped $card
    set retuned 0

    # a snap that moves the resonance by more than 0.5 GHz is re-tuned: every legal inductor3 within
    # 25% of the wanted total is a candidate, which the caller weighs in the model
    set candidates [list $card]
    if {abs($root - $f0) > 0.5e9} {
        foreach other [Family [dict get $context cards] inductor3] {
            if {abs(log([dict get $other l] / $total)) > log(1.25)} continue
            if {[Geometry $other] ne [Geometry $card]} { lappend candidates $other }
        }
    }
    dict create card $card snapped $snapped candidates $candidates device1 $device1 device2 $device2 wanted_l1 $wanted wanted_total $total \
        cp1 [expr {$device1 + [dict get $card c_shield] / 2}] cp2 [expr {$device2 + [dict get $card c_shield] / 2}] \
        resonance $root moved [expr {$root - $f0}] snapped_resonance [Root $snapped $device1 $device2] retuned $retuned
}

# the low root of equation 3.5 for a card's own L1, L2 and k, with half its shield capacitance at each end
proc ::hoopgain::size::Root {card device1 device2} {
    set cp1 [expr {$device1 + [dict get $card c_shield] / 2}]
    set cp2 [expr {$device2 + [dict get $card c_shield] / 2}]
    lindex [::hoopgain::network::resonances [dict get $card l1] [dict get $card l2] [dict get $card k] $cp1 $cp2] 0
}


proc ::hoopgain::size::Say {context text} {
    if {[dict get $context verbose]} { puts $text }
}

# the best of a list of {figures instances} pairs: the least noise figure among those whose band
# S11 lies 3 dB inside its target and whose gain meets its own; where none has the gain, the most
# gain among those matched; where none is matched, the least worst S11
proc ::hoopgain::size::Best {context trials} {
    set targets [dict get $context stage targets]
    set matched {}
    set meeting {}
    foreach trial $trials {
        set figures [lindex $trial 0]
        if {[dict get $figures s11_db_max] > [dict get $targets s11_db_max] - 3} continue
        lappend matched $trial
        if {[dict get $figures s21_db] >= [dict get $targets s21_db]} { lappend meeting $trial }
    }
    if {[llength $meeting]} {
        return [lindex [lsort -real -index 0 [lmap trial $meeting { list [dict get [lindex $trial 0] nf_db] [lindex $trial 1] }]] 0 1]
    }
    if {[llength $matched]} {
        return [lindex [lsort -real -decreasing -index 0 [lmap trial $matched { list [dict get [lindex $trial 0] s21_db] [lindex $trial 1] }]] 0 1]
    }
    lindex [lsort -real -index 0 [lmap trial $trials { list [dict get [lindex $trial 0] s11_db_max] [lindex $trial 1] }]] 0 1
}

# input match: for each Le of the family up to 0.6 nH and each Lb, the model's band S11 and noise
# figure; Best picks
proc ::hoopgain::size::Input {context instances} {
    set family [Family [dict get $context cards] inductor2 [dict get $context stage spiral_family]]
    set trials {}
    foreach le $family {
        if {[dict get $le l] > 0.6e-9} continue
        foreach lb $family {
            if {[dict get $lb l] > 1.5e-9} continue
            set trial $instances
            dict set trial XLE [Spiral $le]
            dict set trial XLB [Spiral $lb]
            lappend trials [list [Evaluate $context $trial] $trial]
        }
    }
    Best $context $trials
}

# output: for each Ld of the family between 0.2 and 1.5 nH and each CC of the intent's range, the
# model's least S21 over the band; the most wins
proc ::hoopgain::size::Output {context instances} {
    set family [Family [dict get $context cards] inductor2 [dict get $context stage spiral_family]]
    lassign [dict get $context stage output_coupling] low high step
    set best {}
    foreach ld $family {
        if {[dict get $ld l] < 0.2e-9 || [dict get $ld l] > 1.5e-9} continue
        for {set c $low} {$c <= $high * (1 + 1e-9)} {set c [expr {$c + $step}]} {
            set trial $instances
            dict set trial XLD [Spiral $ld]
            dict set trial XCC [Mim $c]
            set figures [Evaluate $context $trial]
            if {$best eq {} || [dict get $figures s21_db_min] > [lindex $best 0]} {
                set best [list [dict get $figures s21_db_min] $trial $c]
            }
        }
    }
    return [lrange $best 1 2]
}

# size ROOT DESIGN ?-verbose 0|1?: the sizing record of the design's stage 1 as a dict, with the
# decisions and the model's predicted figures
proc ::hoopgain::size::size {root design args} {
    variable pi
    set options [dict merge {-verbose 1 -folder {}} $args]
    set intent [intent $design]
    if {![dict exists $intent stages stage1]} { Fail "$design has no stage stage1" }
    set stage [dict get $intent stages stage1]
    foreach key {targets input_variants cascode_variants coupling_reactance bypass_reactance cascode_base_resistor output_coupling spiral_family transformer_family cascode_candidates wiring} {
        if {![dict exists $stage $key]} { Fail "$design: stage1 gives no $key" }
    }
    foreach key {table cards legal} {
        set path [file join $root [dict get $intent $key]]
        if {![file readable $path]} { Fail "$key missing: [dict get $intent $key]" }
    }
    foreach wire [dict get $stage wiring] {
        if {[llength $wire] != 4} { Fail "$design: a wiring entry is not {net capacitance resistance pin}: \"$wire\"" }
        lassign $wire net c r pin
        foreach value [list $c $r] {
            if {![string is double -strict $value] || $value < 0} { Fail "$design: wiring of $net: \"$value\" is no capacitance or resistance" }
        }
    }
    set rows [table [file join $root [dict get $intent table]]]
    set cards [dict get [::hoopgain::spiral::readcards [file join $root [dict get $intent cards]]] cards]
    set legal [::hoopgain::spiral::legal [file join $root [dict get $intent legal]]]
    set folder [expr {[dict get $options -folder] eq {} ? [file join $root build size] : [dict get $options -folder]}]
    ::hoopgain::spice::runfolder $folder
    set context [dict create intent $intent stage $stage root $root cards $cards folder $folder verbose [dict get $options -verbose]]
    set f0 [dict get $intent frequency]
    set omega [expr {2 * $pi * $f0}]
    set current [dict get $intent stage_current]
    set decisions [dict create]

    # Q1 by the noise figure at the match's source
    set ranked [rank $rows $current $f0 [dict get $intent z0] [dict get $stage input_variants]]
    Say $context "Q1: wrapped devices at [dict get [lindex $ranked 0] ic_ma] mA by the noise figure at Zs = [dict get $intent z0] + j/(omega Cpi):"
    Say $context "  device                    NF (dB)  NFmin (dB)  Zopt (ohm)       Rn (ohm)  fT (GHz)"
    set top {}
    foreach row [lrange $ranked 0 4] {
        set name [format "%s Nx %s le %s" [dict get $row variant] [dict get $row nx] [dict get $row le]]
        Say $context [format "  %-24s %7.3f %10.3f  %6.1f%+7.1fj %9.1f %9.1f" $name [dict get $row nf_db] [dict get $row nfmin_db] \
            [dict get $row zopt_r] [dict get $row zopt_x] [dict get $row rn_ohm] [dict get $row ft_ghz]]
        lappend top [dict create device $name nf_db [Round [dict get $row nf_db]] nfmin_db [dict get $row nfmin_db] \
            zopt_ohm [list [dict get $row zopt_r] [dict get $row zopt_x]] rn_ohm [dict get $row rn_ohm] ft_ghz [dict get $row ft_ghz]]
    }
    set q1row [lindex $ranked 0]
    dict set decisions q1 [dict create chosen [dict get [lindex $top 0] device] ranked $top]

    # cascode candidates: the lowest NFmin of the cascode variants at the same current
    set cascodes {}
    foreach row $rows {
        if {[dict get $row wrap] ne "wrapped" || [dict get $row valid] ne "ok"} continue
        if {[dict get $row ic_ma] != [dict get $q1row ic_ma] || [dict get $row variant] ni [dict get $stage cascode_variants]} continue
        lappend cascodes $row
    }
    set cascodes [lrange [lsort -real -command [list ::hoopgain::size::ByTable nfmin_db] $cascodes] 0 [expr {[dict get $stage cascode_candidates] - 1}]]
    if {![llength $cascodes]} { Fail "no cascode candidate at [dict get $q1row ic_ma] mA" }

    # first cut: the coupling and bypass MIMs from their reactance, Le from omega_T Le = z0, Lb
    # from Cpi, the first cascode candidate
    set family [Family $cards inductor2 [dict get $stage spiral_family]]
    set coupling [expr {1.0 / ($omega * [dict get $stage coupling_reactance])}]
    set bypass [expr {1.0 / ($omega * [dict get $stage bypass_reactance])}]
    set le0 [expr {[dict get $intent z0] / (2 * $pi * [dict get $q1row ft_ghz] * 1e9)}]
    set lb0 [expr {1.0 / ($omega * $omega * [dict get $q1row cpi]) - $le0}]
    set instances [dict create XQ1 [Hbt $q1row] XQ2 [Hbt [lindex $cascodes 0]] \
        XLB [Spiral [Snap $family $lb0]] XLE [Spiral [Snap $family $le0]] \
        XT1 [Spiral [lindex [Family $cards inductor3 [dict get $stage transformer_family]] 0]] \
        XLD [Spiral [Snap $family 0.5e-9]] XCIN [Mim $coupling] XCX [Mim $bypass] XCB [Mim $bypass] \
        XCC [Mim [lindex [dict get $stage output_coupling] 0]] \
        XRBB [dict create model rppd w 0.5u l [rppdsize [dict get $stage cascode_base_resistor] 0.5]u b 0]]
    Say $context [format "Le: omega_T Le = %g ohm asks %.1f pH (fT %.1f GHz); Lb: 1/(omega^2 Cpi) - Le = %.1f pH (Cpi %.1f fF)" \
        [dict get $intent z0] [expr {$le0 * 1e12}] [dict get $q1row ft_ghz] [expr {$lb0 * 1e12}] [expr {[dict get $q1row cpi] * 1e15}]]
    dict set decisions first_cut [dict create le_ph [Round [expr {$le0 * 1e12}]] lb_ph [Round [expr {$lb0 * 1e12}]] \
        coupling_ff [Round [expr {$coupling * 1e15}]] bypass_ff [Round [expr {$bypass * 1e15}]]]

    # each cascode candidate: T1 from its capacitances, the output for gain, the input for noise
    set results {}
    foreach row $cascodes {
        set trial $instances
        dict set trial XQ2 [Hbt $row]
        lassign [Pass $context $trial $row] trial t1
        set figures [Evaluate $context $trial]
        set name [format "%s Nx %s le %s" [dict get $row variant] [dict get $row nx] [dict get $row le]]
        Say $context [format "Q2 %-24s T1 %-26s S21 %6.2f dB  NF %5.2f dB  S11 %6.2f dB" $name \
            [Geometry [dict get $t1 card]] [dict get $figures s21_db] [dict get $figures nf_db] [dict get $figures s11_db_max]]
        lappend results [list $figures $trial $name $t1]
    }
    set chosen [Best $context [lmap result $results { lrange $result 0 1 }]]
    set index [lsearch -exact [lmap result $results { lindex $result 1 }] $chosen]
    lassign [lindex $results $index] - instances q2name t1
    lassign [Pass $context $instances [lindex $cascodes $index]] instances t1
    dict set decisions q2 [dict create chosen $q2name tried [lmap result $results {
        dict create device [lindex $result 2] s21_db [Round [dict get [lindex $result 0] s21_db]] nf_db [Round [dict get [lindex $result 0] nf_db]] \
            s11_db_max [Round [dict get [lindex $result 0] s11_db_max]]
    }]]

    # the figures of the choice
    set figures [Evaluate $context $instances full]
    set card [dict get $t1 card]
    Say $context [format "T1: L1 = L2 = %.1f pH for the low root at %g GHz with Cp1 %.1f fF, Cp2 %.1f fF; equation 3.3 asks %.3f nH in all" \
        [expr {[dict get $t1 wanted_l1] * 1e12}] [expr {$f0 / 1e9}] [expr {[dict get $t1 cp1] * 1e15}] [expr {[dict get $t1 cp2] * 1e15}] [expr {[dict get $t1 wanted_total] * 1e9}]]
    set snapped [dict get $t1 snapped]
    Say $context [format "    snapped to inductor3 %s: %.3f nH, L1 = L2 = %.1f pH, k %.3f; its own root %.2f GHz" [Geometry $snapped] \
        [expr {[dict get $snapped l] * 1e9}] [expr {[dict get $snapped l1] * 1e12}] [dict get $snapped k] [expr {[dict get $t1 snapped_resonance] / 1e9}]]
    if {[dict get $t1 retuned]} {
        Say $context [format "    re-tuned, of the legal inductor3 within 25%% of the wanted total, by the model's least band S21, to %s: %.3f nH, k %.3f; its own root %.2f GHz (%+.2f GHz)" [Geometry $card] \
            [expr {[dict get $card l] * 1e9}] [dict get $card k] [expr {[dict get $t1 resonance] / 1e9}] [expr {[dict get $t1 moved] / 1e9}]]
    }
    if {abs([dict get $t1 moved]) > 0.5e9} { Say $context [format "    the resonance stays %+.2f GHz from the frequency" [expr {[dict get $t1 moved] / 1e9}]] }
    dict set decisions t1 [dict create wanted_l1_ph [Round [expr {[dict get $t1 wanted_l1] * 1e12}]] wanted_total_nh [Round [expr {[dict get $t1 wanted_total] * 1e9}]] \
        cp1_ff [Round [expr {[dict get $t1 cp1] * 1e15}]] cp2_ff [Round [expr {[dict get $t1 cp2] * 1e15}]] snapped [Geometry $snapped] \
        snapped_nh [Round [expr {[dict get $snapped l] * 1e9}]] snapped_resonance_ghz [Round [expr {[dict get $t1 snapped_resonance] / 1e9}]] \
        chosen [Geometry $card] chosen_nh [Round [expr {[dict get $card l] * 1e9}]] k [dict get $card k] resonance_ghz [Round [expr {[dict get $t1 resonance] / 1e9}]]]
    set smallest [dict get [lindex $family 0] l]
    set chosenle [dict get [Card $cards [dict get $instances XLE]] l]
    Say $context [format "input match at %g GHz: Zin = %.1f %+.1fj ohm, Le and Lb from the legal family by the model's noise figure and band S11" \
        [expr {$f0 / 1e9}] [dict get $figures zin_re] [dict get $figures zin_im]]
    if {abs($chosenle - $smallest) < 1e-15} {
        Say $context [format "    Le sits at the family's smallest member (%.3f nH, omega_T Le = z0 asks %.1f pH); less would need parallel copies or a legal-set extension, which size does not try" \
            [expr {$smallest * 1e9}] [expr {$le0 * 1e12}]]
    }
    dict set decisions input [dict create zin_ohm [list [Round [dict get $figures zin_re]] [Round [dict get $figures zin_im]]] s11_db_max [Round [dict get $figures s11_db_max]]]
    foreach {name what} {XLE Le XLB Lb XLD Ld} {
        set spiral [Card $cards [dict get $instances $name]]
        Say $context [format "%s: inductor2 %s, %.3f nH" $what [Geometry $spiral] [expr {[dict get $spiral l] * 1e9}]]
        dict set decisions [string tolower $what] [dict create geometry [Geometry $spiral] l_nh [Round [expr {[dict get $spiral l] * 1e9}]]]
    }
    set cc [mimvalue [expr {[::hoopgain::units::spice [dict get $instances XCC w]] * 1e6}] [expr {[::hoopgain::units::spice [dict get $instances XCC l]] * 1e6}] 1]
    lassign [dict get $stage output_coupling] low high
    if {abs($cc - $low) < 0.02 * $low || abs($cc - $high) < 0.02 * $high} {
        Say $context [format "    CC sits at an end of the intent's output_coupling range (%.0f-%.0f fF)" [expr {$low * 1e15}] [expr {$high * 1e15}]]
    }
    foreach name {XCIN XCX XCB XCC} {
        set entry [dict get $instances $name]
        set w [::hoopgain::units::spice [dict get $entry w]]
        set value [mimvalue [expr {$w * 1e6}] [expr {$w * 1e6}] [dict get $entry m]]
        Say $context [format "%s: %d x %s square, %.1f fF" $name [dict get $entry m] [dict get $entry w] [expr {$value * 1e15}]]
        dict set decisions [string tolower [string range $name 1 end]] [dict create c_ff [Round [expr {$value * 1e15}]]]
    }
    set predicted [dict create]
    foreach key {s21_db nf_db s11_db_max s22_db_max k_min k_min_ghz mu_min mu_min_ghz} {
        dict set predicted $key [Round [dict get $figures $key]]
    }
    dict set predicted ic1_ma [Round [expr {[dict get $figures ic1] * 1e3}]]
    dict set predicted ic2_ma [Round [expr {[dict get $figures ic2] * 1e3}]]
    Say $context [format "predicted at tt: S21 %.2f dB, NF %.2f dB, band S11 at most %.2f dB, K min %.3f at %.2f GHz, mu min %.5f at %.2f GHz, Ic1 %.3f mA" \
        [dict get $figures s21_db] [dict get $figures nf_db] [dict get $figures s11_db_max] [dict get $figures k_min] [dict get $figures k_min_ghz] \
        [dict get $figures mu_min] [dict get $figures mu_min_ghz] [expr {[dict get $figures ic1] * 1e3}]]
    foreach {key sense} {s21_db min nf_db max s11_db_max max k_min min mu_min min} {
        set target [dict get $stage targets $key]
        set value [dict get $figures $key]
        if {($sense eq "min" && $value < $target) || ($sense eq "max" && $value > $target)} {
            Say $context "  $key [Round $value] misses the target $target at tt"
        }
    }

    dict create design lna24 stage_current_ma [Round [expr {$current * 1e3}]] \
        stage1 [dict create ports "IN OUT VB1 VB2 X VDD VSS" instances $instances decisions $decisions predicted $predicted]
}

# one round of T1, output and input on a trial
proc ::hoopgain::size::Pass {context trial row} {
    set t1 [T1 $context [Evaluate $context $trial] $row]
    set best {}
    foreach card [dict get $t1 candidates] {
        dict set trial XT1 [Spiral $card]
        set gain [dict get [Evaluate $context $trial] s21_db_min]
        if {$best eq {} || $gain > [lindex $best 0]} { set best [list $gain $card] }
    }
    set card [lindex $best 1]
    if {[Geometry $card] ne [Geometry [dict get $t1 snapped]]} { dict set t1 retuned 1 }
    dict set t1 card $card
    dict set t1 resonance [Root $card [dict get $t1 device1] [dict get $t1 device2]]
    dict set t1 moved [expr {[dict get $t1 resonance] - [dict get $context intent frequency]}]
    dict set t1 cp1 [expr {[dict get $t1 device1] + [dict get $card c_shield] / 2}]
    dict set t1 cp2 [expr {[dict get $t1 device2] + [dict get $card c_shield] / 2}]
    dict set trial XT1 [Spiral $card]
    lassign [Output $context $trial] trial -
    list [Input $context $trial] $t1
}

proc ::hoopgain::size::ByTable {column a b} {
    set d [expr {[dict get $a $column] - [dict get $b $column]}]
    expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}
}

proc ::hoopgain::size::Round {value} {
    if {![string is double -strict $value]} { return $value }
    format %.6g $value
}

# a path under ROOT relative to it, any other as it is
proc ::hoopgain::size::Relative {root path} {
    set root [file normalize $root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# compare PREDICTED SIMULATED: a row {name predicted simulated tolerance held} for each figure of
# the tolerance table; a figure missing on either side fails
proc ::hoopgain::size::compare {predicted simulated} {
    variable tolerances
    set rows {}
    dict for {name rule} $tolerances {
        lassign $rule limit kind
        foreach side {predicted simulated} {
            if {![dict exists [set $side] $name]} { Fail "no $side $name" }
            set value [dict get [set $side] $name]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { Fail "$side $name is not a number: \"$value\"" }
        }
        set p [dict get $predicted $name]
        set s [dict get $simulated $name]
        switch -exact -- $kind {
            dB { set held [expr {abs($p - $s) <= $limit}] }
            side { set held [expr {abs($p - $s) <= $limit && ($p >= 1) == ($s >= 1)}] }
            ratio { set held [expr {$s > 0 && abs($p / $s - 1) <= $limit}] }
        }
        lappend rows [list $name $p $s "$limit [expr {$kind eq {side} ? {and the same side of 1} : $kind}]" $held]
    }
    return $rows
}

# predict ROOT RECORD NETLIST FOLDER: the stage bench at tt on NETLIST against the record's
# predicted figures
proc ::hoopgain::size::predict {root record netlist folder} {
    if {![dict exists $record stage1 predicted]} { Fail "the record holds no predicted figures" }
    set predicted [dict get $record stage1 predicted]
    dict set predicted stage_ma [dict get $predicted ic2_ma]
    set simulated [dict create]
    foreach bench {sp noise} {
        set command [list [info nameofexecutable] [file join $root tools benches stage.tcl] $bench --stage s1 \
            --corner tt --netlist $netlist --folder [file join $folder $bench]]
        if {[catch {exec {*}$command 2>@1} output]} { Fail "the $bench bench failed:\n$output" }
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set simulated $name $value }
        }
    }
    compare $predicted $simulated
}

package provide hoopgain::size 0.1
