package require Tcl 8.6
package require json
package require hoopgain::spice
package require hoopgain::units
package require hoopgain::twoport
package require hoopgain::network
package require hoopgain::spiral
package require hoopgain::bias
package require hoopgain::sweep
package require hoopgain::rfbench
package require hoopgain::wiring
namespace eval ::hoopgain::size {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable peaks {}
    variable counted {runs 0}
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
    namespace export readrecord writerecord apply intent table rank mimsize mimvalue rppdsize rppdvalue budget worst best settle better size compare predict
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
    foreach key {frequency band z0 vdd stage_current table cards legal corners screen match_screen jobs budget currents feeds bias} {
        if {![dict exists $result $key]} { Fail "$path gives no $key" }
    }
    foreach key {frequency z0 vdd stage_current} {
        set value [dict get $result $key]
        if {![string is double -strict $value] || $value <= 0} { Fail "$path: $key is not a positive number: \"$value\"" }
    }
    foreach key {currents feeds} {
        foreach value [dict get $result $key] {
            if {![string is double -strict $value] || $value <= 0} { Fail "$path: $key holds \"$value\", not a positive number" }
        }
        if {![llength [dict get $result $key]]} { Fail "$path: $key is empty" }
    }
    set jobs [dict get $result jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} { Fail "$path: jobs is not a positive whole number: \"$jobs\"" }
    if {[catch {dict size [dict get $result budget]}]} { Fail "$path: budget is no list of keys and values" }
    foreach key {supply sigma stage2_share corner} {
        if {![dict exists $result budget $key]} { Fail "$path: the budget gives no $key" }
        if {$key ne "corner" && (![string is double -strict [dict get $result budget $key]] || [dict get $result budget $key] < 0)} {
            Fail "$path: the budget's $key is not a number: \"[dict get $result budget $key]\""
        }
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

# rppdsize R W ?BENDS?: the length in um of each of the BENDS + 1 legs of an rppd of width W um with
# resistance R, by the kit symbol's formula, whose every bend adds 1.081 (w + 6 nm) + 0.18 um of length
proc ::hoopgain::size::rppdsize {r w {bends 0}} {
    variable rppd
    set wm [expr {$w * 1e-6}]
    set width [expr {$wm + [dict get $rppd widen]}]
    set length [expr {(($r - [dict get $rppd head] / $wm) * $width / [dict get $rppd sheet] - (1.081 * $width + 0.18e-6) * $bends) / ($bends + 1) * 1e6}]
    if {$length < 0.5} { Fail "an rppd of $r ohm at w $w um is shorter than 0.5 um" }
    return [expr {round($length * 100) / 100.0}]
}

# rppdvalue W L ?BENDS?: the resistance of an rppd of BENDS + 1 legs of w x l um, by the same formula
proc ::hoopgain::size::rppdvalue {w l {bends 0}} {
    variable rppd
    set wm [expr {$w * 1e-6}]
    set width [expr {$wm + [dict get $rppd widen]}]
    expr {[dict get $rppd head] / $wm + [dict get $rppd sheet] * (($bends + 1) * $l * 1e-6 + (1.081 * $width + 0.18e-6) * $bends) / $width}
}

# budget BUDGET IDD: the supply current at the budget's corner with 3 sigma of mismatch, and whether
# it stays within the supply limit
proc ::hoopgain::size::budget {budget idd} {
    foreach key {supply sigma} {
        if {![dict exists $budget $key] || ![string is double -strict [dict get $budget $key]] || [dict get $budget $key] < 0} {
            Fail "the budget gives no $key"
        }
    }
    if {![string is double -strict $idd] || $idd != $idd || $idd < 0} { Fail "supply current is not a number: \"$idd\"" }
    set total [expr {$idd * (1 + 3 * [dict get $budget sigma])}]
    list $total [expr {$total <= [dict get $budget supply]}]
}

# worst FIGURES: the worst of each figure over a dict corner -> figures, and the corner that bound it:
# a dict of figure -> {value corner}
proc ::hoopgain::size::worst {figures} {
    set senses {s21_db min s21_db_min min s11_db_max max s22_db_max max nf_db max nf_db_max max k_min min mu_min min}
    set result [dict create]
    dict for {corner values} $figures {
        dict for {name sense} $senses {
            if {![dict exists $values $name]} continue
            set value [dict get $values $name]
            if {![string is double -strict $value] || $value != $value} { Fail "$name at $corner is not a number: \"$value\"" }
            if {![dict exists $result $name]} { dict set result $name [list $value $corner]; continue }
            set held [lindex [dict get $result $name] 0]
            if {($sense eq "min" && $value < $held) || ($sense eq "max" && $value > $held)} { dict set result $name [list $value $corner] }
        }
    }
    if {![dict size $result]} { Fail "no figures to take the worst of" }
    return $result
}

# best TARGETS TRIALS ?MARGIN?: the index of the best of TRIALS, each a dict corner -> figures, judged
# by its worst corner: the least noise figure among those whose band S11 lies MARGIN dB inside its
# target and whose gain meets its own; where none has the gain, the most gain among those matched;
# where none is matched, the least worst S11
proc ::hoopgain::size::best {targets trials {margin 3}} {
    if {![llength $trials]} { Fail "no trials to choose from" }
    set matched {}
    set meeting {}
    set all {}
    set index 0
    foreach trial $trials {
        dict for {corner values} $trial {
            foreach name {s21_db s11_db_max nf_db} {
                if {![dict exists $values $name]} { Fail "trial $index has no $name at $corner" }
            }
        }
        set w [worst $trial]
        foreach name {s21_db s11_db_max nf_db} {
            set $name [lindex [dict get $w $name] 0]
        }
        lappend all [list $index $s11_db_max]
        if {$s11_db_max <= [dict get $targets s11_db_max] - $margin} {
            lappend matched [list $index $s21_db]
            if {$s21_db >= [dict get $targets s21_db]} { lappend meeting [list $index $nf_db] }
        }
        incr index
    }
    if {[llength $meeting]} { return [lindex [lsort -real -index 1 $meeting] 0 0] }
    if {[llength $matched]} { return [lindex [lsort -real -decreasing -index 1 $matched] 0 0] }
    lindex [lsort -real -index 1 $all] 0 0
}

# the index of the trial with the most of FIGURE at its worst corner
proc ::hoopgain::size::Most {trials figure} {
    set scored {}
    set index 0
    foreach trial $trials {
        lappend scored [list $index [lindex [dict get [worst $trial] $figure] 0]]
        incr index
    }
    lindex [lsort -real -decreasing -index 1 $scored] 0 0
}


# the model: the netlisted schematics of the stage and of lna24_bias with a trial's values written in
# by apply, the stage's wiring from the wire table, inside the stage bench's own body with each spiral's
# shield capacitance, at one corner of the specification
proc ::hoopgain::size::Write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc ::hoopgain::size::Prepare {context trial folder} {
    file mkdir $folder
    set record [dict create stage1 [dict create instances [dict get $trial stage]] bias [dict create instances [dict get $trial bias]]]
    set stage [file join $folder stage.spice]
    set bias [file join $folder bias.spice]
    apply $record stage1 [dict get $context netlists stage] $stage
    apply $record bias [dict get $context netlists bias] $bias
    set f [open $stage]; set text [read $f]; close $f
    Write $stage [::hoopgain::wiring::place $text lna24_s1 [dict get $context wiring]]
    set spirals [file join [dict get $context root] models spirals.lib]
    set body [file join [dict get $context root] [dict get $context stage bench]]
    lassign [::hoopgain::rfbench::assemble $body [list $stage $bias $spirals] [dict get $context root] \
        [dict create build/netlists/lna24_bias.spice $bias]] text
    set assembled [Write [file join $folder body.sp] $text]
    ::hoopgain::rfbench::once [list $stage $bias $spirals $assembled]
    Write [file join $folder ground.inc] [::hoopgain::spiral::ground shield $stage $assembled [file join [dict get $context root] [dict get $context intent cards]]]
    return $folder
}

proc ::hoopgain::size::Deck {context trial folder corner} {
    set intent [dict get $context intent]
    set parent [file dirname $folder]
    set deck "* hoopgain size: stage-1 model at $corner\n[::hoopgain::bias::header $corner]\n"
    append deck ".include [file join [dict get $context root] models spirals.lib]\n"
    foreach name {stage.spice bias.spice body.sp ground.inc} { append deck ".include [file join $parent $name]\n" }
    set q1model q[string tolower [dict get $trial stage XQ1 model]]
    set q2model q[string tolower [dict get $trial stage XQ2 model]]
    lassign [dict get $intent band] low high
    set f0 [dict get $intent frequency]
    append deck ".control\nset filetype=ascii\nop\n"
    set saved {i(vstage) i(vcell)}
    foreach device {xq1 xq2} model [list $q1model $q2model] {
        append deck "let size_${device}_ic = @q.xdut.$device.$model\[ic\]\n"
        lappend saved size_${device}_ic
        foreach cap {cbe cbex cbep cbc cbcx cbcp gm} {
            append deck "let size_${device}_$cap = @q.xdut.$device.$model\[$cap\]\n"
            lappend saved size_${device}_$cap
        }
    }
    append deck "write op.raw $saved\ndestroy all\nsp lin 21 $low $high\nwrdata band.dat s_1_1 s_2_1 s_1_2 s_2_2\ndestroy all\n"
    append deck "noise v(nout) vs lin 1 $f0 $f0\nsetplot noise1\n[::hoopgain::network::nfcontrol [dict get $intent z0]]\n"
    append deck "echo \"size_nf_db = \$&nf_db\"\n.endc\n.end\n"
    return $deck
}

# the figures of one model run
proc ::hoopgain::size::Read {context folder output} {
    set figures [::hoopgain::spice::figures $output size_nf_db]
    set result [dict create nf_db [dict get $figures size_nf_db]]
    set point [::hoopgain::bias::rawpoint [file join $folder op.raw]]
    dict for {name value} $point {
        if {[regexp {^size_(.*)$} $name -> key]} { dict set result $key $value }
    }
    foreach {source key} {i(vstage) istage i(vcell) icell} {
        if {![dict exists $point $source]} { Fail "op.raw holds no $source" }
        dict set result $key [dict get $point $source]
    }
    set f0 [dict get $context intent frequency]
    set z0 [dict get $context intent z0]
    set s11 {}; set s22 {}; set gains {}; set s21 {}
    foreach row [::hoopgain::twoport::readwrdata [file join $folder band.dat]] {
        lassign $row frequency s
        lappend s11 [list $frequency [::hoopgain::twoport::db [expr {[::math::complexnumbers::mod [lindex $s 0]] ** 2}]]]
        lappend s22 [list $frequency [::hoopgain::twoport::db [expr {[::math::complexnumbers::mod [lindex $s 3]] ** 2}]]]
        lappend gains [list $frequency [::hoopgain::twoport::db [expr {[::math::complexnumbers::mod [lindex $s 1]] ** 2}]]]
        if {abs($frequency - $f0) < 1.0} {
            set s21 [lindex $gains end 1]
            set gamma [lindex $s 0]
            set zin [::math::complexnumbers::* [list $z0 0.0] \
                [::math::complexnumbers::/ [::math::complexnumbers::+ {1.0 0.0} $gamma] [::math::complexnumbers::- {1.0 0.0} $gamma]]]
            dict set result zin_re [lindex $zin 0]
            dict set result zin_im [lindex $zin 1]
        }
    }
    if {$s21 eq {}} { Fail "the band sweep does not hold [expr {$f0 / 1e9}] GHz" }
    dict set result s21_db $s21
    dict set result s21_db_min [lindex [::hoopgain::twoport::least $gains] 1]
    dict set result s11_db_max [lindex [::hoopgain::twoport::greatest $s11] 1]
    dict set result s22_db_max [lindex [::hoopgain::twoport::greatest $s22] 1]
    return $result
}

# Evaluate CONTEXT TRIALS CORNERS: for each trial a dict corner -> the model's figures, every
# trial and corner its own ngspice run, the intent's jobs at once
proc ::hoopgain::size::Evaluate {context trials corners} {
    set base [file join [dict get $context folder] batch]
    file delete -force $base
    set runs {}
    set index 0
    foreach trial $trials {
        set folder [Prepare $context $trial [file join $base t$index]]
        foreach corner $corners {
            set run [file join $folder $corner]
            ::hoopgain::spice::runfolder $run
            Write [file join $run model.sp] [Deck $context $trial $run $corner]
            lappend runs [list $run model.sp]
        }
        incr index
    }
    set outputs [::hoopgain::spice::runmany [dict get $context intent jobs] $runs]
    set results {}
    set k 0
    foreach trial $trials {
        set figures [dict create]
        foreach corner $corners {
            lassign [lindex $runs $k] run
            if {[catch {Read $context $run [lindex $outputs $k]} values]} { Fail "model run in $run: $values" }
            dict set figures $corner $values
            incr k
        }
        lappend results $figures
    }
    dict set ::hoopgain::size::counted runs [expr {[dict get $::hoopgain::size::counted runs] + [llength $runs]}]
    return $results
}

# the stage bench itself (sp and noise) on a trial at each corner, for the record's predictions
proc ::hoopgain::size::Bench {context trial corners} {
    set folder [Prepare $context $trial [file join [dict get $context folder] final]]
    set commands {}
    foreach corner $corners {
        foreach bench {sp noise} {
            lappend commands [list [info nameofexecutable] [file join [dict get $context root] tools benches stage.tcl] $bench --stage s1 \
                --corner $corner --netlist [file join $folder stage.spice] --bias [file join $folder bias.spice] \
                --folder [file join $folder $corner $bench]]
        }
    }
    set results [dict create]
    foreach command $commands output [::hoopgain::spice::parallel [dict get $context intent jobs] $commands] {
        set corner [lindex $command 6]
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set results $corner $name $value }
        }
    }
    foreach corner $corners {
        foreach name {s21_db s11_db_max s22_db_max k_min mu_min stage_ma nf_db nf_db_max} {
            if {![dict exists $results $corner $name]} { Fail "the stage bench printed no $name at $corner" }
        }
    }
    return $results
}

# the |Zx| peak of each trial at each corner, from the zx form of the stage bench on its model. A run
# keeps each peak under its T1 and Q2 and measures a pair once, on the first trial that asks; the
# output and input networks move the peak too (by 0.5 GHz between the passes of the committed record),
# which that approximation leaves out.
proc ::hoopgain::size::Peaks {context trials corners} {
    variable peaks
    set commands {}
    set index 0
    set measured {}
    foreach trial $trials {
        set key [list [dict get $trial stage XQ2] [dict get $trial stage XT1] $corners]
        if {[dict exists $peaks $key] || $key in $measured} { incr index; continue }
        lappend measured $key
        set folder [Prepare $context $trial [file join [dict get $context folder] peaks t$index]]
        foreach corner $corners {
            lappend commands [list [info nameofexecutable] [file join [dict get $context root] tools benches stage.tcl] zx --stage s1 \
                --corner $corner --netlist [file join $folder stage.spice] --bias [file join $folder bias.spice] --folder [file join $folder $corner]]
        }
        incr index
    }
    # a candidate whose zx bench fails cannot be shown inside the window and reads as failed
    set outputs [::hoopgain::spice::parallel [dict get $context intent jobs] $commands 1]
    set k 0
    foreach key $measured {
        set peak {}
        foreach corner $corners {
            lassign [lindex $outputs $k] failed output
            if {$failed} {
                set value failed
            } elseif {![regexp -line {^zx_peak_ghz = (\S+)$} $output -> value] || ![string is double -strict $value]} {
                Fail "the zx bench printed no peak at $corner:\n$output"
            }
            lappend peak $value
            incr k
        }
        dict set peaks $key $peak
    }
    lmap trial $trials { dict get $peaks [list [dict get $trial stage XQ2] [dict get $trial stage XT1] $corners] }
}

# the legal cards of a kind, least inductance first
proc ::hoopgain::size::Family {cards kind {shape {}}} {
    set found {}
    foreach card $cards {
        if {[dict get $card kind] ne $kind} continue
        if {[dict exists $shape w] && abs([dict get $card w] - [dict get $shape w]) > 1e-6} continue
        if {[dict exists $shape s] && abs([dict get $card s] - [dict get $shape s]) > 1e-6} continue
        if {[dict exists $shape nr_r] && [dict get $card nr_r] != [dict get $shape nr_r]} continue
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
# half the card's shield capacitance and the wire table's capacitance of C1 and XE. L1 = L2 is found for the card's k, turned into the spiral's
# total by equation 3.3 (series aiding) and snapped to the legal inductor3 set; this repeats with the
# snapped card's k and shield until the snap holds. Returns the card and the figures of the choice.
proc ::hoopgain::size::T1 {context figures q2row} {
    variable pi
    set family [Family [dict get $context cards] inductor3 [dict get $context stage transformer_family]]
    set f0 [dict get $context intent frequency]
    set device1 [expr {[dict get $figures xq1_cbc] + [dict get $figures xq1_cbcx] + [dict get $figures xq1_cbep] + [dict get $figures xq1_cbcp]}]
    set device2 [expr {[dict get $figures xq2_gm] / (2 * $pi * [dict get $q2row ft_ghz] * 1e9)}]
    if {[dict exists $context wiring_c]} {
        set device1 [expr {$device1 + [dict get $context wiring_c C1]}]
        set device2 [expr {$device2 + [dict get $context wiring_c XE]}]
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

proc ::hoopgain::size::Card {cards entry} {
    set sizes {}
    foreach key {w s d} { lappend sizes [expr {[::hoopgain::units::spice [dict get $entry $key]] * 1e6}] }
    ::hoopgain::spiral::lookup $cards [dict get $entry model] {*}$sizes [dict get $entry nr_r]
}

# the bias cell's sized entries for a stage current and a base feed. Q1 runs at exp(4 ln 8 RE / RP)
# times QR's density, so RE moves by RP ln(ratio) / (4 ln 8) for a current ratio; RB1B and RB3B are
# the feed, and RX keeps its ratio to the whole base resistance so that beta still cancels
proc ::hoopgain::size::Bias {intent current feed} {
    set plan [dict get $intent bias]
    foreach key {re rp feed_fixed feed helper} {
        if {![dict exists $plan $key] || [llength [dict get $plan $key]] != 3} { Fail "the intent's bias gives no {w l bends} of $key" }
        set value($key) [rppdvalue {*}[dict get $plan $key]]
    }
    set re [expr {$value(re) + $value(rp) * log($current / [dict get $intent stage_current]) / (4 * log(8))}]
    set helper [expr {$value(helper) * ($value(feed_fixed) + $feed) / ($value(feed_fixed) + $value(feed))}]
    set entries [dict create]
    foreach name {XRE XRB1B XRB3B XRX} key {re feed feed helper} r [list $re $feed $feed $helper] {
        lassign [dict get $plan $key] w - b
        dict set entries $name [dict create model rppd w ${w}u l [rppdsize $r $w $b]u b $b]
    }
    return $entries
}

# the figures of a trial at every corner, with the corner that bound each
proc ::hoopgain::size::Corners {context trial} {
    set figures [lindex [Evaluate $context [list $trial] [dict get $context intent corners]] 0]
    Summary $figures
}

proc ::hoopgain::size::Summary {figures} {
    set corners [dict create]
    dict for {corner values} $figures {
        foreach name {s21_db nf_db s11_db_max s22_db_max} { dict set corners $corner $name [Round [dict get $values $name]] }
        dict set corners $corner ic1_ma [Round [expr {[dict get $values xq1_ic] * 1e3}]]
    }
    set binding [dict create]
    dict for {name pair} [worst $figures] {
        if {$name in {s21_db nf_db s11_db_max s22_db_max}} { dict set binding $name [lindex $pair 1] }
    }
    dict create corners $corners binding $binding
}

proc ::hoopgain::size::Worst {figures name} {
    lindex [dict get [worst $figures] $name] 0
}

# T1 from equation 3.5, then among its candidates the most least band S21 at the screen corners, or
# with MATCHED, where the input is matched already, best at the corners that screen the match; with
# WINDOW, only those whose |Zx| peak on the zx bench lies inside the stage's window at the screen
# corners, where any does
proc ::hoopgain::size::Transformer {context trial row {window 0} {matched 0}} {
    set screen [dict get $context intent screen]
    set figures [lindex [Evaluate $context [list $trial] [lrange $screen 0 0]] 0]
    set t1 [T1 $context [dict get $figures [lindex $screen 0]] $row]
    set trials [lmap card [dict get $t1 candidates] { dict set trial stage XT1 [Spiral $card]; set trial }]
    set results [Evaluate $context $trials [expr {$matched ? [dict get $context intent match_screen] : $screen}]]
    set keep [lsearch -all $trials *]
    if {$window} {
        set peaks [Peaks $context $trials $screen]
        lassign [dict get $context stage zx_window] low high
        set margin [dict get $context stage zx_margin]
        set inside [lmap index $keep peak $peaks {
            if {"failed" in $peak} continue
            expr {[tcl::mathfunc::min {*}$peak] >= $low + $margin && [tcl::mathfunc::max {*}$peak] <= $high - $margin ? $index : [continue]}
        }]
        dict set t1 peaks [lmap card [dict get $t1 candidates] peak $peaks { list [Geometry $card] $peak }]
        if {[llength $inside]} { set keep $inside } else { dict set t1 outside 1 }
    }
    set kept [lmap index $keep { lindex $results $index }]
    if {$matched} {
        set chosen [lindex $keep [best [dict get $context stage targets] $kept [dict get $context stage s11_margin]]]
    } else {
        set chosen [lindex $keep [Most $kept s21_db_min]]
    }
    set card [lindex [dict get $t1 candidates] $chosen]
    if {[Geometry $card] ne [Geometry [dict get $t1 snapped]]} { dict set t1 retuned 1 }
    dict set t1 card $card
    dict set t1 resonance [Root $card [dict get $t1 device1] [dict get $t1 device2]]
    dict set t1 moved [expr {[dict get $t1 resonance] - [dict get $context intent frequency]}]
    dict set t1 cp1 [expr {[dict get $t1 device1] + [dict get $card c_shield] / 2}]
    dict set t1 cp2 [expr {[dict get $t1 device2] + [dict get $card c_shield] / 2}]
    list [lindex $trials $chosen] $t1
}

# output: each Ld of the family between 0.2 and 1.5 nH with each CC of the intent's range; the most
# least band S21 at the screen corners wins
proc ::hoopgain::size::Output {context trial} {
    set family [Family [dict get $context cards] inductor2 [dict get $context stage spiral_family]]
    lassign [dict get $context stage output_coupling] low high step
    set trials {}
    foreach ld $family {
        if {[dict get $ld l] < 0.2e-9 || [dict get $ld l] > 1.5e-9} continue
        for {set c $low} {$c <= $high * (1 + 1e-9)} {set c [expr {$c + $step}]} {
            dict set trial stage XLD [Spiral $ld]
            dict set trial stage XCC [Mim $c]
            lappend trials $trial
        }
    }
    lindex $trials [Most [Evaluate $context $trials [dict get $context intent screen]] s21_db_min]
}

# input match at CORNERS by best: each Le of the spiral family up to 0.6 nH with each Lb up to 1.5 nH,
# then Le once more over the finer degeneration family with that Lb
proc ::hoopgain::size::Input {context trial corners} {
    set cards [dict get $context cards]
    set targets [dict get $context stage targets]
    set margin [dict get $context stage s11_margin]
    set family [Family $cards inductor2 [dict get $context stage spiral_family]]
    set trials {}
    foreach le $family {
        if {[dict get $le l] > 0.6e-9} continue
        foreach lb $family {
            if {[dict get $lb l] > 1.5e-9} continue
            dict set trial stage XLE [Spiral $le]
            dict set trial stage XLB [Spiral $lb]
            lappend trials $trial
        }
    }
    set results [Evaluate $context $trials $corners]
    set chosen [best $targets $results $margin]
    set trial [lindex $trials $chosen]
    set figures [lindex $results $chosen]
    set finer [lmap card [Family $cards inductor2 [dict get $context stage degeneration_family]] { expr {[dict get $card l] <= 0.6e-9 ? $card : [continue]} }]
    set trials [concat [list $trial] [lmap card $finer { dict set trial stage XLE [Spiral $card]; set trial }]]
    set results [concat [list $figures] [Evaluate $context [lrange $trials 1 end] $corners]]
    set chosen [best $targets $results $margin]
    list [lindex $trials $chosen] [lindex $results $chosen]
}

# one round of T1, output and input on a trial, the input matched at CORNERS, T1 held to the |Zx|
# window where WINDOW and ranked on the trial's own match where MATCHED: {trial t1 figures}
proc ::hoopgain::size::Pass {context trial row corners {window 0} {matched 0}} {
    lassign [Transformer $context $trial $row $window $matched] trial t1
    set trial [Output $context $trial]
    lassign [Input $context $trial $corners] trial figures
    list $trial $t1 $figures
}

proc ::hoopgain::size::Name {row} {
    format "%s Nx %s le %s" [dict get $row variant] [dict get $row nx] [dict get $row le]
}

# size ROOT DESIGN ?-verbose 0|1? ?-folder DIR?: the sizing record of the design's stage 1 as a dict,
# with each decision's figures at the corners and the model's predicted figures at every corner
proc ::hoopgain::size::size {root design args} {
    variable pi
    variable counted
    variable peaks
    set counted [dict create runs 0]
    set peaks [dict create]
    set started [clock milliseconds]
    set options [dict merge {-verbose 1 -folder {} -jobs {}} $args]
    set intent [intent $design]
    if {[dict get $options -jobs] ne {}} {
        if {![string is integer -strict [dict get $options -jobs]] || [dict get $options -jobs] < 1} { Fail "-jobs is not a positive whole number" }
        dict set intent jobs [dict get $options -jobs]
    }
    if {![dict exists $intent stages stage1]} { Fail "$design has no stage stage1" }
    set stage [dict get $intent stages stage1]
    foreach key {schematic bias_schematic bench wiring targets s11_margin zx_window zx_margin degeneration_family input_variants cascode_variants coupling_reactance bypass_reactance
            cascode_base_resistor output_coupling spiral_family transformer_family cascode_candidates} {
        if {![dict exists $stage $key]} { Fail "$design: stage1 gives no $key" }
    }
    foreach key {table cards legal} {
        set path [file join $root [dict get $intent $key]]
        if {![file readable $path]} { Fail "$key missing: [dict get $intent $key]" }
    }
    foreach corner [dict get $intent corners] {
        if {[catch {::hoopgain::bias::header $corner} message]} { Fail "$design: corner $corner: $message" }
    }
    foreach corner [concat [dict get $intent screen] [dict get $intent match_screen]] {
        if {$corner ni [dict get $intent corners]} { Fail "$design: the screen corner $corner is none of the corners" }
    }
    if {[dict get $intent budget corner] ni [dict get $intent corners]} { Fail "$design: the budget's corner is none of the corners" }
    set rows [table [file join $root [dict get $intent table]]]
    set cards [dict get [::hoopgain::spiral::readcards [file join $root [dict get $intent cards]]] cards]
    ::hoopgain::spiral::legal [file join $root [dict get $intent legal]]
    set folder [file normalize [expr {[dict get $options -folder] eq {} ? [file join $root build size] : [dict get $options -folder]}]]
    file delete -force $folder
    ::hoopgain::spice::runfolder $folder
    set wiring [::hoopgain::wiring::read [file join $root [dict get $stage wiring]]]
    set totals [::hoopgain::wiring::totals $wiring]
    set wiringc [dict create]
    foreach net {C1 XE} { dict set wiringc $net [expr {[dict exists $totals $net] ? [lindex [dict get $totals $net] 0] : 0.0}] }
    set netlists [dict create]
    foreach {key path} [list stage [dict get $stage schematic] bias [dict get $stage bias_schematic]] {
        if {[catch {::hoopgain::spice::xschem [file join $root $path] [file join $folder netlists]} netlist]} { Fail $netlist }
        dict set netlists $key $netlist
    }
    set context [dict create intent $intent stage $stage root $root cards $cards folder $folder verbose [dict get $options -verbose] \
        netlists $netlists wiring $wiring wiring_c $wiringc]
    set corners [dict get $intent corners]
    set screen [dict get $intent screen]
    set f0 [dict get $intent frequency]
    set omega [expr {2 * $pi * $f0}]
    set planned [dict get $intent stage_current]
    set decisions [dict create]
    Say $context "corners [join $corners {, }]; searches at [join $screen {, }], the last input match at [join [dict get $intent match_screen] {, }]; [dict get $intent jobs] jobs; wire table [dict get $stage wiring]"

    # Q1 by the noise figure at the match's source
    set ranked [rank $rows $planned $f0 [dict get $intent z0] [dict get $stage input_variants]]
    Say $context "Q1: wrapped devices at [dict get [lindex $ranked 0] ic_ma] mA by the noise figure at Zs = [dict get $intent z0] + j/(omega Cpi):"
    Say $context "  device                    NF (dB)  NFmin (dB)  Zopt (ohm)       Rn (ohm)  fT (GHz)"
    set top {}
    foreach row [lrange $ranked 0 4] {
        Say $context [format "  %-24s %7.3f %10.3f  %6.1f%+7.1fj %9.1f %9.1f" [Name $row] [dict get $row nf_db] [dict get $row nfmin_db] \
            [dict get $row zopt_r] [dict get $row zopt_x] [dict get $row rn_ohm] [dict get $row ft_ghz]]
        lappend top [dict create device [Name $row] nf_db [Round [dict get $row nf_db]] nfmin_db [dict get $row nfmin_db] \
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
    # from Cpi, the first cascode candidate, the planned current and the first feed
    set family [Family $cards inductor2 [dict get $stage spiral_family]]
    set coupling [expr {1.0 / ($omega * [dict get $stage coupling_reactance])}]
    set bypass [expr {1.0 / ($omega * [dict get $stage bypass_reactance])}]
    set le0 [expr {[dict get $intent z0] / (2 * $pi * [dict get $q1row ft_ghz] * 1e9)}]
    set lb0 [expr {1.0 / ($omega * $omega * [dict get $q1row cpi]) - $le0}]
    set instances [dict create XQ1 [Hbt $q1row] XQ2 [Hbt [lindex $cascodes 0]] \
        XLB [Spiral [Snap $family $lb0]] XLE [Spiral [Snap [Family $cards inductor2 [dict get $stage degeneration_family]] $le0]] \
        XT1 [Spiral [lindex [Family $cards inductor3 [dict get $stage transformer_family]] 0]] \
        XLD [Spiral [Snap $family 0.5e-9]] XCIN [Mim $coupling] XCX [Mim $bypass] XCB [Mim $bypass] \
        XCC [Mim [lindex [dict get $stage output_coupling] 0]] \
        XRBB [dict create model rppd w 0.5u l [rppdsize [dict get $stage cascode_base_resistor] 0.5]u b 0]]
    set feed [lindex [dict get $intent feeds] 0]
    set trial [dict create stage $instances bias [Bias $intent $planned $feed]]
    Say $context [format "Le: omega_T Le = %g ohm asks %.1f pH (fT %.1f GHz); Lb: 1/(omega^2 Cpi) - Le = %.1f pH (Cpi %.1f fF)" \
        [dict get $intent z0] [expr {$le0 * 1e12}] [dict get $q1row ft_ghz] [expr {$lb0 * 1e12}] [expr {[dict get $q1row cpi] * 1e15}]]
    dict set decisions first_cut [dict create le_ph [Round [expr {$le0 * 1e12}]] lb_ph [Round [expr {$lb0 * 1e12}]] \
        coupling_ff [Round [expr {$coupling * 1e15}]] bypass_ff [Round [expr {$bypass * 1e15}]]]

    # each cascode candidate with T1 tuned to its capacitance; the chosen one then gets the output for
    # gain and the input for noise
    set results {}
    foreach row $cascodes {
        dict set trial stage XQ2 [Hbt $row]
        lassign [Transformer $context $trial $row] tuned t1
        lappend results [list $tuned [Name $row] $t1 $row]
    }
    set figures [Evaluate $context [lmap result $results { lindex $result 0 }] $screen]
    foreach result $results values $figures {
        set w [worst $values]
        Say $context [format "Q2 %-24s T1 %-26s S21 %6.2f dB  NF %5.2f dB  S11 %6.2f dB (worst of %s)" [lindex $result 1] \
            [Geometry [dict get [lindex $result 2] card]] [lindex [dict get $w s21_db] 0] [lindex [dict get $w nf_db] 0] [lindex [dict get $w s11_db_max] 0] [join $screen {, }]]
    }
    # the input is matched only after the choice, so S11 does not rank the cascode
    set loose [dict merge [dict get $stage targets] {s11_db_max 1e9}]
    set index [best $loose $figures 0]
    lassign [lindex $results $index] trial q2name t1 q2row
    dict set decisions q2 [dict create chosen $q2name screen $screen tried [lmap result $results values $figures {
        set w [worst $values]
        dict create device [lindex $result 1] t1 [Geometry [dict get [lindex $result 2] card]] s21_db [Round [lindex [dict get $w s21_db] 0]] \
            nf_db [Round [lindex [dict get $w nf_db] 0]] s11_db_max [Round [lindex [dict get $w s11_db_max] 0]]
    }]]
    lassign [Pass $context $trial $q2row $screen 1] trial q2t1 -
    dict set decisions q2 figures [Corners $context $trial]

    # the stage current and the base feed at the screen corners, within the supply budget at its corner
    set budget [dict get $intent budget]
    set share [dict get $budget stage2_share]
    set trials {}
    set pairs {}
    foreach current [dict get $intent currents] {
        foreach value [dict get $intent feeds] {
            dict set trial bias [Bias $intent $current $value]
            lappend trials $trial
            lappend pairs [list $current $value]
        }
    }
    set figures [Evaluate $context $trials [lsort -unique [concat $screen [list [dict get $budget corner]]]]]
    set allowed {}
    set tried {}
    foreach pair $pairs result $figures {
        lassign $pair current value
        set at [dict get $result [dict get $budget corner]]
        set idd [expr {[dict get $at icell] + [dict get $at istage] * (1 + $share)}]
        lassign [budget $budget $idd] total within
        set w [worst $result]
        set entry [dict create current_ma [Round [expr {$current * 1e3}]] feed_ohm $value idd_ma [Round [expr {$idd * 1e3}]] \
            budget_ma [Round [expr {$total * 1e3}]] within $within s21_db [Round [lindex [dict get $w s21_db] 0]] \
            nf_db [Round [lindex [dict get $w nf_db] 0]] s11_db_max [Round [lindex [dict get $w s11_db_max] 0]] \
            bound_by [lindex [dict get $w nf_db] 1]]
        lappend tried $entry
        Say $context [format "current %.3f mA, feed %g ohm: idd %.3f mA at %s, %.3f mA with 3 sigma%s; worst S21 %.2f dB, NF %.2f dB, S11 %.2f dB" \
            [expr {$current * 1e3}] $value [expr {$idd * 1e3}] [dict get $budget corner] [expr {$total * 1e3}] \
            [expr {$within ? {} : { (over the budget, refused)}}] [dict get $entry s21_db] [dict get $entry nf_db] [dict get $entry s11_db_max]]
        if {$within} { lappend allowed [list $pair $result] }
    }
    if {![llength $allowed]} { Fail "every stage current of the intent breaks the supply budget" }
    # the final pass matches the input again at the chosen current, so S11 does not rank it here
    set index [best $loose [lmap item $allowed { lindex $item 1 }] 0]
    lassign [lindex $allowed $index 0] current feed
    dict set trial bias [Bias $intent $current $feed]
    dict set decisions current [dict create chosen_ma [Round [expr {$current * 1e3}]] feed_ohm $feed budget $budget tried $tried]
    Say $context [format "chosen: stage current %.3f mA, base feed %g ohm" [expr {$current * 1e3}] $feed]

    # Q1 at the chosen current; where its table row changes, the networks follow it once more
    set again [rank $rows $current $f0 [dict get $intent z0] [dict get $stage input_variants]]
    if {[Name [lindex $again 0]] ne [Name $q1row] || [dict get [lindex $again 0] ic_ma] != [dict get $q1row ic_ma]} {
        set q1row [lindex $again 0]
        dict set trial stage XQ1 [Hbt $q1row]
        dict set decisions q1 at_current [Name $q1row]
        Say $context "Q1 at [dict get $q1row ic_ma] mA: [Name $q1row]"
    }
    # a pass is greedy, so its result is kept only where it ranks ahead of its start at every corner
    set start $trial
    lassign [Pass $context $trial $q2row [dict get $intent match_screen] 1 1] passed t1 -
    set both [Evaluate $context [list $start $passed] $corners]
    set index [best [dict get $stage targets] $both [dict get $stage s11_margin]]
    set trial [lindex [list $start $passed] $index]
    dict set decisions final_pass [dict create kept [expr {$index ? "pass" : "start"}] \
        start [Summary [lindex $both 0]] pass [Summary [lindex $both 1]]]
    if {!$index} {
        Say $context "the last pass ranks behind its start at the worst corner; the start is kept"
        set t1 $q2t1
    }
    set instances [dict get $trial stage]

    # the choice at every corner: the model's figures and the stage bench's
    set final [Corners $context $trial]
    set bench [Bench $context $trial $corners]
    set predicted [dict create]
    dict for {corner values} $bench {
        dict for {name value} $values { dict set predicted $corner $name [Round $value] }
        dict set predicted $corner ic1_ma [dict get $final corners $corner ic1_ma]
    }
    set bound [dict create]
    set screened 1
    set senses {s21_db min nf_db max s11_db_max max k_min min mu_min min}
    dict for {name pair} [worst $bench] {
        if {![dict exists $senses $name]} continue
        dict set bound $name [lindex $pair 1]
        if {$name in {s21_db nf_db} && [lindex $pair 1] ni $screen} { set screened 0 }
        if {$name eq "s11_db_max" && [lindex $pair 1] ni [dict get $intent match_screen]} { set screened 0 }
    }

    set card [dict get $t1 card]
    set snapped [dict get $t1 snapped]
    Say $context [format "T1: L1 = L2 = %.1f pH for the low root at %g GHz with Cp1 %.1f fF, Cp2 %.1f fF; equation 3.3 asks %.3f nH in all" \
        [expr {[dict get $t1 wanted_l1] * 1e12}] [expr {$f0 / 1e9}] [expr {[dict get $t1 cp1] * 1e15}] [expr {[dict get $t1 cp2] * 1e15}] [expr {[dict get $t1 wanted_total] * 1e9}]]
    Say $context [format "    snapped to inductor3 %s: %.3f nH, L1 = L2 = %.1f pH, k %.3f; its own root %.2f GHz" [Geometry $snapped] \
        [expr {[dict get $snapped l] * 1e9}] [expr {[dict get $snapped l1] * 1e12}] [dict get $snapped k] [expr {[dict get $t1 snapped_resonance] / 1e9}]]
    if {[dict get $t1 retuned]} {
        Say $context [format "    re-tuned among the legal inductor3 within 25%% of the wanted total whose |Zx| peak lies in the window, to %s: %.3f nH, k %.3f; its own root %.2f GHz (%+.2f GHz)" [Geometry $card] \
            [expr {[dict get $card l] * 1e9}] [dict get $card k] [expr {[dict get $t1 resonance] / 1e9}] [expr {[dict get $t1 moved] / 1e9}]]
    }
    dict set decisions t1 [dict create wanted_l1_ph [Round [expr {[dict get $t1 wanted_l1] * 1e12}]] wanted_total_nh [Round [expr {[dict get $t1 wanted_total] * 1e9}]] \
        cp1_ff [Round [expr {[dict get $t1 cp1] * 1e15}]] cp2_ff [Round [expr {[dict get $t1 cp2] * 1e15}]] snapped [Geometry $snapped] \
        snapped_nh [Round [expr {[dict get $snapped l] * 1e9}]] snapped_resonance_ghz [Round [expr {[dict get $t1 snapped_resonance] / 1e9}]] \
        chosen [Geometry $card] chosen_nh [Round [expr {[dict get $card l] * 1e9}]] k [dict get $card k] resonance_ghz [Round [expr {[dict get $t1 resonance] / 1e9}]] \
        zx_peaks [lmap pair [expr {[dict exists $t1 peaks] ? [dict get $t1 peaks] : {}}] { dict create t1 [lindex $pair 0] ghz [lmap value [lindex $pair 1] { Round $value }] }] \
        zx_window_held [expr {[dict exists $t1 peaks] && ![dict exists $t1 outside]}]]
    foreach pair [expr {[dict exists $t1 peaks] ? [dict get $t1 peaks] : {}}] {
        Say $context [format "    |Zx| peak of %s on the zx bench at %s: %s GHz" [lindex $pair 0] [join $screen {, }] \
            [join [lmap value [lindex $pair 1] { expr {[string is double -strict $value] ? [format %.2f $value] : $value} }] {, }]]
    }
    if {[dict exists $t1 outside]} { Say $context "    no candidate keeps its |Zx| peak inside the window with its margin; T1 is chosen by gain alone" }
    set tt [dict get $final corners [lindex $corners 0]]
    Say $context "input match at [join [dict get $intent match_screen] {, }]: Le and Lb from the spiral family, then Le from the degeneration family, by the noise figure and band S11"
    foreach {name what} {XLE Le XLB Lb XLD Ld} {
        set spiral [Card $cards [dict get $instances $name]]
        Say $context [format "%s: inductor2 %s, %.3f nH" $what [Geometry $spiral] [expr {[dict get $spiral l] * 1e9}]]
        dict set decisions [string tolower $what] [dict create geometry [Geometry $spiral] l_nh [Round [expr {[dict get $spiral l] * 1e9}]]]
    }
    set smallest [dict get [lindex [Family $cards inductor2 [dict get $stage degeneration_family]] 0] l]
    if {abs([dict get [Card $cards [dict get $instances XLE]] l] - $smallest) < 1e-15} {
        Say $context [format "    Le sits at the family's smallest member (%.3f nH, omega_T Le = z0 asks %.1f pH); less would need parallel copies or a legal-set extension, which size does not try" \
            [expr {$smallest * 1e9}] [expr {$le0 * 1e12}]]
    }
    lassign [dict get $stage output_coupling] low high
    set cc [mimvalue [expr {[::hoopgain::units::spice [dict get $instances XCC w]] * 1e6}] [expr {[::hoopgain::units::spice [dict get $instances XCC l]] * 1e6}] 1]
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
    dict set decisions final $final

    Say $context "predicted by the stage bench on the model (the schematic with the wire table):"
    Say $context [format "  %-10s %8s %8s %9s %9s %9s %9s %8s" corner S21 NF S11max S22max "K min" "mu min" "Ic1 mA"]
    foreach corner $corners {
        set p [dict get $predicted $corner]
        Say $context [format "  %-10s %8.2f %8.2f %9.2f %9.2f %9.3f %9.5f %8.3f" $corner [dict get $p s21_db] [dict get $p nf_db] \
            [dict get $p s11_db_max] [dict get $p s22_db_max] [dict get $p k_min] [dict get $p mu_min] [dict get $p ic1_ma]]
    }
    dict for {name corner} $bound { Say $context "  $name bound by $corner" }
    if {!$screened} { Say $context "  the screen corners do not bound every row on this record" }
    foreach {key sense} {s21_db min nf_db max s11_db_max max k_min min mu_min min} {
        set target [dict get $stage targets $key]
        lassign [dict get [worst $bench] $key] value corner
        if {($sense eq "min" && $value < $target) || ($sense eq "max" && $value > $target)} {
            Say $context "  $key [Round $value] at $corner misses the target $target"
        }
    }
    Say $context [format "%d model runs and %d bench runs in %.0f s" [dict get $counted runs] [expr {2 * [llength $corners]}] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]

    dict create design lna24 corners $corners screen $screen match_screen [dict get $intent match_screen] screen_bounds $screened stage_current_ma [Round [expr {$current * 1e3}]] \
        wiring [dict get $stage wiring] \
        stage1 [dict create ports "IN OUT VB1 VB2 X VDD VSS" instances $instances decisions $decisions predicted $predicted bound $bound] \
        bias [dict create instances [dict get $trial bias]]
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

# predict ROOT RECORD NETLIST FOLDER ?CORNERS? ?JOBS?: the stage bench on NETLIST at each corner
# against the record's predicted figures there; {corner rows} pairs
proc ::hoopgain::size::predict {root record netlist folder {corners {}} {jobs 2}} {
    if {![dict exists $record stage1 predicted]} { Fail "the record holds no predicted figures" }
    if {$corners eq {}} { set corners [dict get $record corners] }
    set commands {}
    foreach corner $corners {
        if {![dict exists $record stage1 predicted $corner]} { Fail "the record predicts nothing at $corner" }
        foreach bench {sp noise} {
            lappend commands [list [info nameofexecutable] [file join $root tools benches stage.tcl] $bench --stage s1 \
                --corner $corner --netlist $netlist --folder [file join $folder $corner $bench]]
        }
    }
    set simulated [dict create]
    foreach command $commands output [::hoopgain::spice::parallel $jobs $commands] {
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set simulated [lindex $command 6] $name $value }
        }
    }
    set result {}
    foreach corner $corners {
        set predicted [dict get $record stage1 predicted $corner]
        if {![dict exists $simulated $corner]} { Fail "the stage bench printed nothing at $corner" }
        lappend result $corner [compare $predicted [dict get $simulated $corner]]
    }
    return $result
}

# settle RECORDS BOUND: where the passes of size, layout, extraction and wire table stand, from the
# records of the passes so far in order: {done N} when the last record repeats the one before it,
# {cycle K N} when it repeats the earlier record K (counted from 1), {fail N} past BOUND passes,
# else {more N}
proc ::hoopgain::size::settle {records bound} {
    if {![string is integer -strict $bound] || $bound < 1} { Fail "the bound is no positive whole number: \"$bound\"" }
    set count [llength $records]
    if {!$count} { Fail "no pass has run" }
    set last [lindex $records end]
    if {$count > 1 && [lindex $records end-1] eq $last} { return [list done $count] }
    set earlier [lsearch -exact [lrange $records 0 end-2] $last]
    if {$earlier >= 0} { return [list cycle [expr {$earlier + 1}] $count] }
    if {$count >= $bound} { return [list fail $count] }
    list more $count
}

# better TARGETS MARGIN A B: 1 when record A's predicted figures rank ahead of B's by best at the worst corner
proc ::hoopgain::size::better {targets margin a b} {
    set trials {}
    foreach record [list $a $b] {
        if {![dict exists $record stage1 predicted]} { Fail "a record holds no predicted figures" }
        lappend trials [dict get $record stage1 predicted]
    }
    expr {[best $targets $trials $margin] == 0}
}

package provide hoopgain::size 0.1
