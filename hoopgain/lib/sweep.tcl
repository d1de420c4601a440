package require Tcl 8.6
package require hoopgain::spice
package require hoopgain::twoport
package require hoopgain::network
namespace eval ::hoopgain::sweep {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# grid file: a Tcl dict
proc ::hoopgain::sweep::read_grid {path} {
    if {![file exists $path]} { error "grid file missing: $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set grid [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} { error "grid file $path is not a Tcl dict" }
    set grid $body
    foreach key {variants ic_ma vce frequency ft_frequency band temperature wrap nf_passes extracted le_half_from} {
        if {![dict exists $grid $key]} { error "grid file $path lacks $key" }
    }
    dict for {variant sizes} [dict get $grid variants] {
        if {$variant ni {npn13G2 npn13G2L npn13G2V}} { error "grid: unknown variant $variant" }
        foreach key {nx le} {
            if {![dict exists $sizes $key]} { error "grid: $variant lacks $key" }
        }
    }
    return $grid
}

proc ::hoopgain::sweep::cell_name {variant nx le} {
    if {$variant eq "npn13G2"} { return dev_${variant}_nx$nx }
    return dev_${variant}_nx${nx}_le[string map {. p} [format %g $le]]
}

# every point of the grid, as dicts
proc ::hoopgain::sweep::points {grid} {
    set points {}
    dict for {variant sizes} [dict get $grid variants] {
        foreach nx [dict get $sizes nx] {
            foreach le [dict get $sizes le] {
                foreach ic [dict get $grid ic_ma] {
                    foreach wrap [dict get $grid wrap] {
                        lappend points [dict create variant $variant nx $nx le $le ic_ma $ic wrap $wrap \
                            cell [cell_name $variant $nx $le]]
                    }
                }
            }
        }
    }
    return $points
}

proc ::hoopgain::sweep::point_id {point} {
    dict with point {
        return [cell_name $variant $nx $le]_ic[string map {. p} [format %g $ic_ma]]_$wrap
    }
}

# the device between base B, collector C and ground, bare or in its extracted layout
proc ::hoopgain::sweep::dut {point extracted} {
    dict with point {}
    set model [dict get {npn13G2 npn13G2 npn13G2L npn13G2l npn13G2V npn13G2v} $variant]
    set size [expr {$variant eq "npn13G2" ? "Nx=$nx" : "Nx=$nx El=$le"}]
    if {$wrap eq "bare"} {
        return "XQ c b 0 0 $model $size"
    }
    if {![file exists $extracted]} { error "extracted netlist missing: $extracted" }
    return ".include [file normalize $extracted]\nXDUT b c 0 $cell"
}

proc ::hoopgain::sweep::header {title grid} {
    return "* $title\n.lib cornerHBT.lib hbt_typ\n.temp [dict get $grid temperature]\n"
}

# bias search on the base drive, then S-parameters and ngspice's own noise parameters
proc ::hoopgain::sweep::bias_deck {point grid extracted} {
    set f0 [dict get $grid frequency]
    lassign [dict get $grid band] fstart fstop fstep
    set count [expr {int(round(($fstop - $fstart) / $fstep)) + 1}]
    append deck [header "bias and sp of [point_id $point]" $grid]
    append deck [dut $point $extracted] \n
    append deck "VB vb 0 dc 0.8\nLB vb b 1u\nCB1 p1 b 1u\nV1 p1 0 dc 0 ac 1 portnum 1 z0 50\n"
    append deck "VC vc 0 dc [dict get $grid vce]\nLC vc c 1u\nCB2 c p2 1u\nV2 p2 0 dc 0 ac 0 portnum 2 z0 50\n"
    append deck [string map [list @TARGET [expr {[dict get $point ic_ma] * 1e-3}] @COUNT $count \
        @START $fstart @STOP $fstop @F0 $f0] {.control
let target = @TARGET
let lo = 0.5
let hi = 1.4
let k = 0
while k < 48
  let vbe = (lo + hi) / 2
  alter vb dc = vbe
  op
  let ic = -i(vc)
  if ic > target
    let hi = vbe
  else
    let lo = vbe
  end
  let k = k + 1
end
echo "vbe = $&vbe"
echo "ic = $&ic"
sp lin @COUNT @START @STOP 1
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
destroy all
sp lin 1 @F0 @F0 1
let nfmin_sp = NFmin
let rn_sp = Rn
let sopt_re = real(SOpt)
let sopt_im = imag(SOpt)
echo "nfmin_sp_db = $&nfmin_sp"
echo "rn_sp = $&rn_sp"
echo "sopt_re = $&sopt_re"
echo "sopt_im = $&sopt_im"
.endc
.end
}]
    return $deck
}

# .noise at the frequency for each source impedance; prints "point I NF" lines. The source reactance is
# an inductor against a capacitor, neither below 50 ohm of reactance, because a near-zero element standing
# for a short (1 F, 1e-18 H) leaves the ac matrix so badly conditioned that NF steps by about 3e-4 between
# neighbouring impedances.
proc ::hoopgain::sweep::noise_deck {point grid extracted vbe impedances} {
    set f0 [dict get $grid frequency]
    set omega [expr {2 * acos(-1) * $f0}]
    set offset 50.0
    set rs {}; set ls {}; set cs {}
    foreach z $impedances {
        lassign $z r x
        if {[llength $z] != 2 || ![string is double -strict $r] || ![string is double -strict $x] || !($r > 0)} {
            error "noise deck: unread source impedance \"$z\""
        }
        lappend rs $r
        if {$x >= 0} {
            lappend ls [expr {($x + $offset) / $omega}]
            lappend cs [expr {1.0 / ($omega * $offset)}]
        } else {
            lappend ls [expr {$offset / $omega}]
            lappend cs [expr {1.0 / ($omega * ($offset - $x))}]
        }
    }
    append deck [header "noise of [point_id $point] over source impedances" $grid]
    append deck [dut $point $extracted] \n
    append deck "VB vb 0 dc $vbe\nLB vb b 1u\n"
    append deck "VS vs 0 dc 0 ac 1\nRS vs x1 50 noisy=0\nLS x1 x2 1n\nCS x2 b 1p\n"
    append deck "VC vc 0 dc [dict get $grid vce]\nLC vc c 1u\nCB2 c o 1u\nRL o 0 50 noisy=0\n"
    append deck ".control\n"
    append deck "compose rlist values $rs\ncompose llist values $ls\ncompose clist values $cs\n"
    append deck [string map [list @F0 $f0 @NF [::hoopgain::network::nfcontrol r]] {let n = length(rlist)
let i = 0
while i < n
  let r = rlist[i]
  let lval = llist[i]
  let cval = clist[i]
  alter rs = r
  alter ls = lval
  alter cs = cval
  noise v(o) vs lin 1 @F0 @F0
  @NF
  echo "point $&i $&nf"
  destroy all
  let i = i + 1
end
.endc
.end
}]
    return $deck
}

proc ::hoopgain::sweep::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# NF (as a factor) for each impedance, by one ngspice run
proc ::hoopgain::sweep::noise_pass {folder name point grid extracted vbe impedances} {
    if {[llength $impedances] == 1} {
        # ngspice will not index a vector of one element
        return [lrange [noise_pass $folder $name $point $grid $extracted $vbe [lrepeat 2 [lindex $impedances 0]]] 0 0]
    }
    write [file join $folder $name.sp] [noise_deck $point $grid $extracted $vbe $impedances]
    return [noise_values [::hoopgain::spice::run $folder $name.sp] [llength $impedances] $name]
}

# the "point I NF" lines of a noise pass, in order; each index once, each NF a factor of at least 1
proc ::hoopgain::sweep::noise_values {output count name} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^point\s} $line]} {
            if {![regexp {^point (\d+) (\S+)$} $line -> index value]} { error "noise pass $name: unread line \"$line\"" }
            if {![string is double -strict $value] || $value != $value || $value < 1.0} {
                error "noise pass $name: NF of point $index is \"$value\""
            }
            if {[dict exists $values $index]} { error "noise pass $name: point $index twice" }
            dict set values $index $value
        }
    }
    if {[dict size $values] != $count || [lsort -integer [dict keys $values]] ne [lsearch -all [lrepeat $count x] x]} {
        error "noise pass $name: [dict size $values] NF values for $count impedances"
    }
    return [lmap i [lsort -integer [dict keys $values]] { dict get $values $i }]
}

# source reflection grid of n x n points, half-width h around a centre, inside |gamma| < 0.98
proc ::hoopgain::sweep::gamma_grid {centre half n} {
    lassign $centre cr ci
    set grid {}
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set gr [expr {$cr - $half + 2.0 * $half * $i / ($n - 1)}]
            set gi [expr {$ci - $half + 2.0 * $half * $j / ($n - 1)}]
            if {hypot($gr, $gi) < 0.98} { lappend grid [list $gr $gi] }
        }
    }
    return $grid
}

# least NF over a source-impedance grid, refined around the best point, then the four noise parameters
# fitted over a 7 x 7 grid of half-width 0.3 around that point. The grid's last step still moves Zopt by
# several percent where abs(Gamma_opt) is large, so gamma_opt and zopt are the fit's, and nfmin (a factor)
# is NF simulated at that zopt.
proc ::hoopgain::sweep::nf_search {folder point grid extracted vbe} {
    set centre {0.0 0.0}
    set half 0.9
    set best {}
    set passes [dict get $grid nf_passes]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set gammas [gamma_grid $centre $half 7]
        set impedances [lmap g $gammas { ::hoopgain::twoport::gamma2z $g 50.0 }]
        set values [noise_pass $folder noise$pass $point $grid $extracted $vbe $impedances]
        foreach g $gammas v $values {
            if {$best eq {} || $v < [lindex $best 0]} { set best [list $v $g] }
        }
        set centre [lindex $best 1]
        set half [expr {$half / 3.0}]
    }
    lassign $best searched centre

    # noise fit
    set gammas [gamma_grid $centre 0.3 7]
    set impedances [lmap g $gammas { ::hoopgain::twoport::gamma2z $g 50.0 }]
    set values [noise_pass $folder noisefit $point $grid $extracted $vbe $impedances]
    set fit [noise_fit [lmap g $gammas v $values { list $g $v }]]

    # NF at the fitted optimum
    set gopt [dict get $fit gamma_opt]
    set zopt [::hoopgain::twoport::gamma2z $gopt 50.0]
    set at [lindex [noise_pass $folder noiseopt $point $grid $extracted $vbe [list $zopt]] 0]
    return [dict create nfmin [optimum $searched $fit $at] gamma_opt $gopt zopt $zopt rn [dict get $fit rn] fit $fit]
}

# NF simulated at the fitted optimum, against the fit's Fmin and the search's least NF (factors); it may
# differ from the first, or exceed the second, by at most limit of F
proc ::hoopgain::sweep::optimum {searched fit at {limit 2e-4}} {
    foreach {name value} [list "the search's least NF" $searched "NF at the fitted optimum" $at "the fit's Fmin" [dict get $fit fmin]] {
        if {![string is double -strict $value] || $value != $value || $value < 1.0} { error "noise search: $name is \"$value\"" }
    }
    set fmin [dict get $fit fmin]
    if {abs($at - $fmin) > $limit * $at} {
        error "noise search: NF at the fitted optimum [format %.6f $at] and the fit's Fmin [format %.6f $fmin] differ by more than $limit of F"
    }
    if {$at > $searched * (1.0 + $limit)} {
        error "noise search: NF at the fitted optimum [format %.6f $at] lies above the search's least [format %.6f $searched]"
    }
    return $at
}

# the four noise parameters by weighted least squares over {gamma F} samples (F a factor), from
# F gs = rn |ys|^2 + (fmin - 2 rn go) gs - 2 rn bo bs + rn |yo|^2 in admittances normalised to z0;
# returns fmin, gamma_opt, rn (ohm) and the largest misfit as a fraction of F
proc ::hoopgain::sweep::noise_fit {samples {z0 50.0} {limit 2e-4}} {
    if {[llength $samples] < 8} { error "noise fit: [llength $samples] samples, at least 8 needed" }
    set rows {}
    foreach sample $samples {
        if {[llength $sample] != 2 || [llength [lindex $sample 0]] != 2} { error "noise fit: unread sample \"$sample\"" }
        lassign $sample gamma f
        lassign $gamma gr gi
        foreach number [list $gr $gi $f] {
            if {![string is double -strict $number] || $number != $number} { error "noise fit: unread sample \"$sample\"" }
        }
        if {$f < 1.0} { error "noise fit: F below 1 in \"$sample\"" }
        if {hypot($gr, $gi) >= 1.0} { error "noise fit: |gamma| of 1 or more in \"$sample\"" }
        set d [expr {(1.0 + $gr) ** 2 + $gi ** 2}]
        set gs [expr {(1.0 - $gr * $gr - $gi * $gi) / $d}]
        set bs [expr {-2.0 * $gi / $d}]
        lappend rows [list [list [expr {($gs * $gs + $bs * $bs) / $gs}] 1.0 [expr {$bs / $gs}] [expr {1.0 / $gs}]] $f]
    }

    # normal equations, each row weighted by 1/F
    set a [lrepeat 4 [lrepeat 4 0.0]]
    set b [lrepeat 4 0.0]
    foreach row $rows {
        lassign $row x f
        set weight [expr {1.0 / ($f * $f)}]
        for {set i 0} {$i < 4} {incr i} {
            lset b $i [expr {[lindex $b $i] + $weight * [lindex $x $i] * $f}]
            for {set j 0} {$j < 4} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + $weight * [lindex $x $i] * [lindex $x $j]}]
            }
        }
    }
    set parameters [Solve $a $b]
    lassign $parameters rn c1 c2 c3
    if {$rn <= 0} { error "noise fit: Rn of [format %.4g [expr {$rn * $z0}]] ohm" }
    set bo [expr {-$c2 / (2.0 * $rn)}]
    set go2 [expr {$c3 / $rn - $bo * $bo}]
    if {$go2 <= 0} { error "noise fit: no positive optimum conductance" }
    set go [expr {sqrt($go2)}]
    set fmin [expr {$c1 + 2.0 * $rn * $go}]

    # misfit
    set worst 0.0
    foreach row $rows {
        lassign $row x f
        set model 0.0
        foreach term $x parameter $parameters { set model [expr {$model + $term * $parameter}] }
        set worst [expr {max($worst, abs($model - $f) / $f)}]
    }
    if {$worst > $limit} { error "noise fit: misfit of [format %.3g $worst] of F, above $limit" }
    set gamma [::hoopgain::twoport::y2gamma [list [expr {$go / $z0}] [expr {$bo / $z0}]] $z0]
    return [dict create fmin $fmin gamma_opt $gamma rn [expr {$rn * $z0}] misfit $worst]
}

# Gaussian elimination with partial pivoting on a small dense system
proc ::hoopgain::sweep::Solve {a b} {
    set n [llength $b]
    set scale [tcl::mathfunc::max {*}[lmap value [concat {*}$a] { expr {abs($value)} }]]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $a $pivot $k]) <= 1e-12 * $scale} { error "noise fit: the samples do not fix the four parameters" }
        if {$pivot != $k} {
            set row [lindex $a $k]; lset a $k [lindex $a $pivot]; lset a $pivot $row
            set value [lindex $b $k]; lset b $k [lindex $b $pivot]; lset b $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $b $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}] }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# one grid point: bias, two-port figures over the band, NFmin by the source-impedance search
proc ::hoopgain::sweep::run_point {point grid folder extracted} {
    file delete -force $folder
    ::hoopgain::spice::runfolder $folder
    write [file join $folder bias.sp] [bias_deck $point $grid $extracted]
    set output [::hoopgain::spice::run $folder bias.sp]
    set bias [::hoopgain::spice::figures $output {vbe ic nfmin_sp_db rn_sp sopt_re sopt_im}]
    set ic [dict get $bias ic]
    set target [expr {[dict get $point ic_ma] * 1e-3}]
    if {$ic < $target && [dict get $bias vbe] > 1.399} {
        return [dict create {*}$point id [point_id $point] vbe [dict get $bias vbe] ic $ic unreached 1]
    }
    if {abs($ic - $target) > 1e-3 * $target} {
        error "[point_id $point]: bias search ended at [format %.4g $ic] A for [format %.4g $target] A"
    }
    set sweep [::hoopgain::twoport::readwrdata [file join $folder sp.dat]]
    set f0 [dict get $grid frequency]
    set ft_at [dict get $grid ft_frequency]
    set at_f0 {}; set at_ft {}
    set ks {}; set mus {}
    foreach row $sweep {
        lassign $row f s
        lappend ks [list $f [::hoopgain::twoport::rollett $s]]
        lappend mus [list $f [::hoopgain::twoport::mu $s]]
        if {abs($f - $f0) < 1.0} { set at_f0 $s }
        if {abs($f - $ft_at) < 1.0} { set at_ft $s }
    }
    if {$at_f0 eq {} || $at_ft eq {}} { error "[point_id $point]: the sp sweep misses $f0 or $ft_at Hz" }
    lassign [::hoopgain::twoport::gmax $at_f0] gain_kind gain
    set noise [nf_search $folder $point $grid $extracted [dict get $bias vbe]]
    set temperature [expr {[dict get $grid temperature] + 273.15}]
    set half {}
    set halved [halved $point $grid]
    if {$halved ne {}} {
        set half [list nf_le_half_db [half_nf $halved $grid $folder [dict get $noise zopt]]]
    }
    # ngspice gives its sp noise parameters at the deck temperature, Rn in ohm
    set fmin_sp [expr {10 ** ([dict get $bias nfmin_sp_db] / 10.0)}]
    set fmin_sp290 [expr {1 + ($fmin_sp - 1) * $temperature / 290.0}]
    set rn_sp290 [expr {[dict get $bias rn_sp] * $temperature / 290.0}]
    return [dict create {*}$point id [point_id $point] vbe [dict get $bias vbe] ic $ic \
        gain_kind $gain_kind gain_db [expr {10 * log10($gain)}] \
        k_f0 [::hoopgain::twoport::rollett $at_f0] mu_f0 [::hoopgain::twoport::mu $at_f0] \
        k_min [::hoopgain::twoport::least $ks] mu_min [::hoopgain::twoport::least $mus] \
        ft [::hoopgain::twoport::ft $ft_at [lindex [::hoopgain::twoport::s2h $at_ft] 1]] \
        nfmin_db [expr {10 * log10([dict get $noise nfmin])}] gamma_opt [dict get $noise gamma_opt] \
        zopt [dict get $noise zopt] rn [dict get $noise rn] fit [dict get $noise fit] \
        nfmin_sp_db [expr {10 * log10($fmin_sp290)}] \
        sopt_sp [list [dict get $bias sopt_re] [dict get $bias sopt_im]] \
        zopt_sp [::hoopgain::twoport::gamma2z [list [dict get $bias sopt_re] [dict get $bias sopt_im]] 50.0] \
        rn_sp $rn_sp290 {*}$half]
}

# the same device with half the emitter length at half the current (one mirror reference unchanged),
# for npn13G2L and npn13G2V from le_half_from up; empty where the grid wants none
proc ::hoopgain::sweep::halved {point grid} {
    if {[dict get $point variant] eq "npn13G2" || [dict get $point le] < [dict get $grid le_half_from]} { return {} }
    set le [expr {[dict get $point le] / 2.0}]
    dict merge $point [dict create le $le ic_ma [expr {[dict get $point ic_ma] / 2.0}] \
        cell [cell_name [dict get $point variant] [dict get $point nx] $le]]
}

# every drawn cell that the wrapped points and their halved devices read, once each, as {variant nx le cell}
proc ::hoopgain::sweep::cells {grid} {
    set cells [dict create]
    foreach point [points $grid] {
        if {[dict get $point wrap] ne "wrapped"} continue
        foreach device [list $point [halved $point $grid]] {
            if {$device eq {}} continue
            dict with device {
                dict set cells $cell [list $variant $nx [format %g $le] $cell]
            }
        }
    }
    return [dict values $cells]
}

# NF of the halved device from the source impedance that is optimum for the full device
proc ::hoopgain::sweep::half_nf {halved grid folder zopt} {
    set extracted [extracted_path $grid $halved]
    set sub [file join $folder le_half]
    ::hoopgain::spice::runfolder $sub
    write [file join $sub bias.sp] [bias_deck $halved $grid $extracted]
    set bias [::hoopgain::spice::figures [::hoopgain::spice::run $sub bias.sp] {vbe ic}]
    set target [expr {[dict get $halved ic_ma] * 1e-3}]
    if {abs([dict get $bias ic] - $target) > 1e-3 * $target} {
        error "[point_id $halved]: bias search ended at [format %.4g [dict get $bias ic]] A for [format %.4g $target] A"
    }
    set value [noise_pass $sub noise $halved $grid $extracted [dict get $bias vbe] [list $zopt]]
    return [expr {10 * log10([lindex $value 0])}]
}

# the ngspice release, for the table's header
proc ::hoopgain::sweep::simulator {} {
    if {[catch {exec ngspice -v 2>@1} text] || ![regexp {ngspice-\S+} $text release]} {
        error "ngspice -v names no release: [string range $text 0 200]"
    }
    return $release
}

proc ::hoopgain::sweep::extracted_path {grid point} {
    variable root
    return [file join $root [dict get $grid extracted] [dict get $point cell].spice]
}

# worker side: one point by its index, result written beside its runs
proc ::hoopgain::sweep::work {gridfile index outdir} {
    set grid [read_grid $gridfile]
    set point [lindex [points $grid] $index]
    if {$point eq {}} { error "no point $index in $gridfile" }
    set folder [file join $outdir [point_id $point]]
    set result [run_point $point $grid $folder [extracted_path $grid $point]]
    write [file join $folder result.tcl] "$result\n"
    return $result
}

# every point in parallel, each in its own ngspice run folder; returns the results in grid order
proc ::hoopgain::sweep::run_all {gridfile outdir jobs {only {}}} {
    variable root
    set grid [read_grid $gridfile]
    set all [points $grid]
    set indices [expr {$only eq {} ? [lsearch -all $all *] : $only}]
    file mkdir $outdir
    variable pending $indices
    variable running 0
    variable done 0
    variable failed {}
    variable total [llength $indices]
    set command [list [info nameofexecutable] [file join $root hoopgain bin hoopgain] sweep-point $gridfile]
    proc start {command outdir} {
        variable pending
        variable running
        set index [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set channel [open |[list {*}$command $index $outdir 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::hoopgain::sweep::finish $channel $index $command $outdir]
        incr running
    }
    proc finish {channel index command outdir} {
        variable pending
        variable running
        variable done
        variable failed
        variable total
        variable log
        append log($index) [read $channel]
        if {![eof $channel]} return
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} { lappend failed $index }
        incr running -1
        incr done
        puts stderr "sweep: $done/$total points, [llength $failed] failed"
        if {[llength $pending]} { start $command $outdir }
        if {$running == 0} { set ::hoopgain::sweep::finished 1 }
    }
    variable log
    array unset log
    for {set k 0} {$k < $jobs && [llength $pending]} {incr k} { start $command $outdir }
    if {$running > 0} { vwait ::hoopgain::sweep::finished }
    set results {}
    foreach index $indices {
        set point [lindex $all $index]
        set path [file join $outdir [point_id $point] result.tcl]
        if {$index in $failed || ![file exists $path]} {
            lappend results [dict create {*}$point id [point_id $point] error [string trim [lindex [split [string trim $log($index)] \n] end]]]
            continue
        }
        set f [open $path]; lappend results [string trim [read $f]]; close $f
    }
    return $results
}

# the model's stated range, and high injection past the fT peak of the device over the current grid;
# points outside are marked, not ranked
proc ::hoopgain::sweep::valid {result {peak {}}} {
    dict with result {}
    if {$peak ne {}} {
        lassign $peak ft_peak ic_peak
        if {$ic_ma > $ic_peak && $ft < 0.7 * $ft_peak} { return "out: fT below 0.7 of its peak (high injection)" }
    }
    if {$variant eq "npn13G2"} {
        if {$ic_ma >= 3.0 * $nx} { return "out: Ic >= 3 mA x Nx" }
        if {$vbe < 0.65 || $vbe > 0.96} { return "out: VBE [format %.3f $vbe] V" }
    }
    return ok
}

proc ::hoopgain::sweep::table {results header} {
    set columns {variant nx le ic_ma wrap vbe_v gain_kind gain_db k_24g mu_24g k_min k_min_ghz mu_min
        mu_min_ghz ft_ghz nfmin_db gamma_opt_mag gamma_opt_deg zopt_r zopt_x zopt_sp_r zopt_sp_x rn_ohm
        nfmin_sp_db nf_le_half_db valid}
    set lines [list "# $header" [join $columns \t]]
    set peak [dict create]
    foreach result $results {
        if {[dict exists $result error] || [dict exists $result unreached]} continue
        set key [dict get $result cell]/[dict get $result wrap]
        if {![dict exists $peak $key] || [dict get $result ft] > [lindex [dict get $peak $key] 0]} {
            dict set peak $key [list [dict get $result ft] [dict get $result ic_ma]]
        }
    }
    foreach result $results {
        if {[dict exists $result error]} {
            dict with result {}
            lappend lines [join [list $variant $nx $le $ic_ma $wrap {*}[lrepeat 20 -] "error: $error"] \t]
            continue
        }
        if {[dict exists $result unreached]} {
            dict with result {}
            lappend lines [join [list $variant $nx $le $ic_ma $wrap [format %.4f $vbe] {*}[lrepeat 19 -] \
                "out: Ic reaches [format %.3g [expr {$ic * 1e3}]] mA at VBE 1.4 V"] \t]
            continue
        }
        dict with result {}
        lassign $gamma_opt gr gi
        lassign $zopt zr zx
        lassign $zopt_sp zsr zsx
        lassign $k_min kf kv
        lassign $mu_min mf mv
        set half [expr {[dict exists $result nf_le_half_db] ? [format %.3f $nf_le_half_db] : "-"}]
        lappend lines [join [list $variant $nx $le $ic_ma $wrap [format %.4f $vbe] $gain_kind \
            [format %.2f $gain_db] [format %.3f $k_f0] [format %.3f $mu_f0] [format %.3f $kv] \
            [format %g [expr {$kf / 1e9}]] [format %.3f $mv] [format %g [expr {$mf / 1e9}]] \
            [format %.1f [expr {$ft / 1e9}]] [format %.3f $nfmin_db] [format %.3f [expr {hypot($gr, $gi)}]] \
            [format %.1f [expr {atan2($gi, $gr) * 180 / acos(-1)}]] [format %.1f $zr] [format %.1f $zx] \
            [format %.1f $zsr] [format %.1f $zsx] [format %.1f $rn] [format %.3f $nfmin_sp_db] $half [valid $result [dict get $peak $cell/$wrap]]] \t]
    }
    return [join $lines \n]\n
}

# rows of a committed table, as dicts keyed by its column names
proc ::hoopgain::sweep::read_table {path} {
    if {![file exists $path]} { error "table missing: $path" }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {![string match "# generated by hoopgain sweep*" [lindex $lines 0]]} { error "$path: no generated header" }
    set columns [split [lindex $lines 1] \t]
    if {"nfmin_db" ni $columns || "variant" ni $columns} { error "$path: no column line" }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} { error "$path: short or long row: $line" }
        set row [dict create]
        foreach column $columns field $fields { dict set row $column $field }
        lappend rows $row
    }
    return $rows
}

# a table made from the whole grid: one row a point in the grid's order, none of them failed
proc ::hoopgain::sweep::check_table {rows grid} {
    set points [points $grid]
    if {[llength $rows] != [llength $points]} { error "table has [llength $rows] rows for [llength $points] points" }
    foreach row $rows point $points {
        foreach key {variant nx le ic_ma wrap} {
            set value [dict get $row $key]
            set expected [dict get $point $key]
            if {[string is double -strict $expected] ? ![string is double -strict $value] || $value != $expected : $value ne $expected} {
                error "table row [dict values $row] is not point [point_id $point]"
            }
        }
        if {[string match error* [dict get $row valid]]} { error "table row of [point_id $point] failed: [dict get $row valid]" }
    }
    return [llength $rows]
}

# rows of a table whose Zopt lies farther than limit of abs(SOpt) from SOpt, ngspice's sp noise optimum,
# as "variant nx le ic_ma wrap"; rows without figures ("-" in all four) are passed over
proc ::hoopgain::sweep::zopt_outside {rows {limit 0.01}} {
    set outside {}
    foreach row $rows {
        set values [lmap column {zopt_r zopt_x zopt_sp_r zopt_sp_x} {
            if {![dict exists $row $column]} { error "table row [dict values $row] has no $column" }
            dict get $row $column
        }]
        if {$values eq {- - - -}} continue
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} { error "table row [dict values $row]: Zopt figure \"$value\"" }
        }
        lassign $values r x spr spx
        set size [expr {hypot($spr, $spx)}]
        if {!($size > 0)} { error "table row [dict values $row]: sp optimum of zero" }
        if {hypot($r - $spr, $x - $spx) > $limit * $size} {
            lappend outside [join [lmap key {variant nx le ic_ma wrap} { dict get $row $key }]]
        }
    }
    return $outside
}

# figures of a re-simulated point that lie outside the tolerances (dict figure -> {kind amount}),
# where kind is abs (in the figure's unit) or rel (a fraction)
proc ::hoopgain::sweep::compare {row result tolerances} {
    set fresh [dict create nfmin_db [dict get $result nfmin_db] gain_db [dict get $result gain_db] \
        k_24g [dict get $result k_f0] ft_ghz [expr {[dict get $result ft] / 1e9}] \
        zopt_r [lindex [dict get $result zopt] 0] zopt_x [lindex [dict get $result zopt] 1] nfmin_sp_db [dict get $result nfmin_sp_db] rn_ohm [dict get $result rn]]
    set outside {}
    dict for {figure tolerance} $tolerances {
        lassign $tolerance kind amount
        set committed [dict get $row $figure]
        if {![string is double -strict $committed]} { error "table figure $figure is \"$committed\"" }
        set difference [expr {abs([dict get $fresh $figure] - $committed)}]
        set limit [expr {$kind eq "rel" ? $amount * abs($committed) : $amount}]
        if {$difference > $limit} { lappend outside $figure }
    }
    return $outside
}

package provide hoopgain::sweep 0.1
