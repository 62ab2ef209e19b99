# ============================================================================
#  solve.tcl      small-signal prediction of the LNA from the tables
# ============================================================================

namespace eval ::fan::solve {
    variable boltzmann   1.380649e-23
    variable t0          290.0
    variable gamma       1.0                ;# channel noise factor of every device
    variable frequencies {3e9 4e9 5e9}
    variable nodes       {IN X Y Z S OUT}

    # stages: name, input node, output node
    variable stages {
        a   X  Y
        b   X  S
        c1  Y  Z
        l   Z  Z
        c2  Z  S
        d   S  OUT
    }
}

# ----------------------------------------------------------------------------
#  Complex arithmetic on {re im} pairs
# ----------------------------------------------------------------------------

proc ::fan::solve::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::fan::solve::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ::fan::solve::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::fan::solve::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::fan::solve::abs2 {a} {
    return [expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2}]
}

# Solves the complex system matrix * v = rhs by Gaussian elimination with
# partial pivoting.  A singular matrix stops.
proc ::fan::solve::linear {matrix rhs} {
    set n [llength $rhs]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {[abs2 [lindex $matrix $row $col]] > [abs2 [lindex $matrix $pivot $col]]} {
                set pivot $row
            }
        }
        if {[abs2 [lindex $matrix $pivot $col]] < 1e-60} {
            error "the small-signal matrix is singular at column $col"
        }
        if {$pivot != $col} {
            set line [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $line
            set value [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [div [lindex $matrix $row $col] [lindex $matrix $col $col]]
            for {set k $col} {$k < $n} {incr k} {
                lset matrix $row $k [sub [lindex $matrix $row $k] [mul $factor [lindex $matrix $col $k]]]
            }
            lset rhs $row [sub [lindex $rhs $row] [mul $factor [lindex $rhs $col]]]
        }
    }
    set result [lrepeat $n {0.0 0.0}]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [sub $sum [mul [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [div $sum [lindex $matrix $row $row]]
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Stage models
# ----------------------------------------------------------------------------

# The small-signal model of one stage at a corner: the unit runs at the rail
# that gives it its current, or at rail_max when the current needs more,
# and every figure scales with the stage's units.
proc ::fan::solve::stage {folder corner unit_design units unit_ma rail_max} {
    set name [dict get $corner name]
    set inverter [::fan::tables::load [file join $folder $name inverter.tbl] $::fan::tables::inverter_columns]
    set top [::fan::report::along $inverter rail $rail_max idd]
    if {$unit_ma * 1e-3 >= $top} {
        set rail $rail_max
    } else {
        set rail [::fan::report::rail_for $inverter $unit_ma]
    }
    set unit [::fan::report::unit $folder $corner $unit_design $rail]
    set model [dict create units $units rail $rail idd [expr {$units * [dict get $unit idd]}]]
    foreach key {gm gds cgg cgd cdb} {
        dict set model $key [expr {$units * ([dict get $unit nmos $key] + [dict get $unit pmos $key])}]
    }
    return $model
}

# ----------------------------------------------------------------------------
#  Network
# ----------------------------------------------------------------------------

# Nodal admittance matrix of the high-gain step at one frequency.
proc ::fan::solve::matrix {models circuit frequency} {
    variable nodes
    variable stages
    set n [llength $nodes]
    set omega [expr {2.0 * 3.141592653589793 * $frequency}]
    set matrix [lrepeat $n [lrepeat $n {0.0 0.0}]]
    set index [dict create]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }

    # element stamps
    set stamp {{matrix row col value} {
        upvar 1 $matrix m
        lset m $row $col [::fan::solve::add [lindex $m $row $col] $value]
    }}
    set two {{matrix a b value} {
        upvar 1 $matrix m
        foreach {row col sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
            if {$row ne "" && $col ne ""} {
                lset m $row $col [::fan::solve::add [lindex $m $row $col] \
                    [list [expr {$sign * [lindex $value 0]}] [expr {$sign * [lindex $value 1]}]]]
            }
        }
    }}

    set in [dict get $index IN]
    apply $stamp matrix $in $in [list [expr {1.0 / [dict get $circuit rs]}] 0.0]
    apply $two matrix $in [dict get $index X] [list 0.0 [expr {$omega * [dict get $circuit cin]}]]
    apply $two matrix [dict get $index Y] [dict get $index X] [list [expr {1.0 / [dict get $circuit rf]}] 0.0]
    apply $two matrix [dict get $index OUT] [dict get $index S] [list [expr {1.0 / [dict get $circuit rd]}] 0.0]
    apply $stamp matrix [dict get $index OUT] [dict get $index OUT] [list 0.0 [expr {$omega * [dict get $circuit cload]}]]

    foreach {stage input output} $stages {
        set model [dict get $models $stage]
        set i [dict get $index $input]
        set o [dict get $index $output]
        apply $stamp matrix $o $i [list [dict get $model gm] 0.0]
        apply $stamp matrix $o $o [list [dict get $model gds] [expr {$omega * [dict get $model cdb]}]]
        if {$i == $o} {
            apply $stamp matrix $o $o [list 0.0 [expr {$omega * [dict get $model cgg]}]]
        } else {
            set cgs [expr {[dict get $model cgg] - [dict get $model cgd]}]
            apply $stamp matrix $i $i [list 0.0 [expr {$omega * $cgs}]]
            apply $two matrix $i $o [list 0.0 [expr {$omega * [dict get $model cgd]}]]
        }
    }
    return [list $matrix $index]
}

# Gain, S11 and NF at one frequency and temperature.
proc ::fan::solve::point {models circuit frequency temp} {
    variable boltzmann
    variable t0
    variable gamma
    variable stages
    lassign [matrix $models $circuit $frequency] matrix index
    set n [dict size $index]
    set rs [dict get $circuit rs]
    set zero [lrepeat $n {0.0 0.0}]
    set out [dict get $index OUT]
    set in [dict get $index IN]

    # signal: a source of 1 V behind RS
    set rhs $zero
    lset rhs $in [list [expr {1.0 / $rs}] 0.0]
    set voltages [linear $matrix $rhs]
    set vin [lindex $voltages $in]
    set vout [lindex $voltages $out]
    set gain [div $vout $vin]
    set current [list [expr {(1.0 - [lindex $vin 0]) / $rs}] [expr {-[lindex $vin 1] / $rs}]]
    set zin [div $vin $current]
    set gamma_in [div [sub $zin [list $rs 0.0]] [add $zin [list $rs 0.0]]]

    # noise: each source as a current into its node, at the corner's temperature
    set kelvin [expr {$temp + 273.15}]
    set sources {}
    foreach {stage input output} $stages {
        lappend sources $stage [list $output "" [expr {4.0 * $boltzmann * $kelvin * $gamma * [dict get $models $stage gm]}]]
    }
    lappend sources rf [list Y X [expr {4.0 * $boltzmann * $kelvin / [dict get $circuit rf]}]]
    lappend sources rd [list OUT S [expr {4.0 * $boltzmann * $kelvin / [dict get $circuit rd]}]]
    set reference [expr {4.0 * $boltzmann * $t0 * $rs * [abs2 $vout]}]
    set noise 0.0
    set terms [dict create]
    foreach {name source} $sources {
        lassign $source a b density
        set rhs $zero
        lset rhs [dict get $index $a] {1.0 0.0}
        if {$b ne ""} {
            lset rhs [dict get $index $b] {-1.0 0.0}
        }
        set part [expr {[abs2 [lindex [linear $matrix $rhs] $out]] * $density}]
        set noise [expr {$noise + $part}]
        dict set terms $name [expr {$part / $reference}]
    }
    set nf [expr {10.0 * log10(1.0 + $noise / $reference)}]
    return [dict create gain_db [expr {10.0 * log10([abs2 $gain])}] \
        s11_db [expr {10.0 * log10([abs2 $gamma_in])}] nf_db $nf terms $terms]
}

# ----------------------------------------------------------------------------
#  Figures of a sizing at a corner
# ----------------------------------------------------------------------------

# The most extreme value of {corner value} pairs, as ::fan::worst.
proc ::fan::solve::worst {pairs sense} {
    return [::fan::worst $pairs $sense]
}

# gmC2 that cancels the noise of A, from condition (1) with signed path
# gains: the C path turns a noise voltage at Y into a current at S of sign
# sign_c (C1 into L inverts, C2 inverts), and B turns the same noise at X
# into a current of the opposite sign.  A negative width stops.
proc ::fan::solve::cancel_gm {gm_b gm_c1 gm_l rf rs {sign_c 1}} {
    if {$gm_l <= 0 || $gm_b <= 0} {
        error "gm of B and of L must be above zero"
    }
    set gm_c2 [expr {$gm_b * $rs / (($rs + $rf) * $sign_c * $gm_c1 / $gm_l)}]
    if {$gm_c2 <= 0} {
        error "condition (1) asks for a negative width of C2 ([format %.3g [expr {$gm_c2 * 1e3}]] mS): the C path has the wrong polarity"
    }
    return $gm_c2
}

proc ::fan::solve::corner_figures {folder corner sizes targets} {
    variable stages
    variable frequencies
    set unit_design [dict create nmos [dict create w [dict get $sizes unit nmos_w]] \
        pmos [dict create w [dict get $sizes unit pmos_w]]]
    set unit_ma [expr {[dict get $sizes rail unit_ua] * 1e-3}]
    set rail_max [dict get $targets supply rail_max]
    set models [dict create]
    set idd 0.0
    foreach {stage input output} $stages {
        set model [stage $folder $corner $unit_design [dict get $sizes stages $stage] $unit_ma $rail_max]
        dict set models $stage $model
        set idd [expr {$idd + [dict get $model idd]}]
    }
    set circuit [dict create rs [dict get $targets source ohm] \
        cin [expr {[dict get $sizes input cin_pf] * 1e-12}] \
        rf [dict get $sizes feedback rf_ohm] rd [dict get $sizes feedback rd_ohm] \
        cload [expr {[dict get $targets load cload_ff] * 1e-15}]]
    set points {}
    foreach frequency $frequencies {
        lappend points [point $models $circuit $frequency [dict get $corner temp]]
    }
    set result [dict create idd_ma [expr {$idd * 1e3}] rail_v [dict get $models a rail]]
    foreach {key sense} {s11_db max gain_db min nf_db max} {
        set pairs [lmap frequency $frequencies point $points {list $frequency [dict get $point $key]}]
        dict set result $key [lindex [worst $pairs $sense] 1]
    }
    dict set result models $models
    return $result
}

# ----------------------------------------------------------------------------
#  Search
# ----------------------------------------------------------------------------

# How far a set of worst-corner figures lies outside the rows, as a sum of
# the excess of each row in its own unit (dB, mA).  Zero means every row is
# met.
proc ::fan::solve::excess {figures bounds} {
    set total 0.0
    foreach {key sense limit} $bounds {
        if {![dict exists $figures $key]} {
            error "no figure '$key' to judge"
        }
        set value [dict get $figures $key]
        set over [expr {$sense eq "max" ? $value - $limit : $limit - $value}]
        if {$over > 0} {
            set total [expr {$total + $over}]
        }
    }
    return $total
}

# The candidate of least excess from {name excess} pairs, the first of
# equals kept.
proc ::fan::solve::least {candidates} {
    if {[llength $candidates] == 0} {
        error "no candidates to compare"
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[lindex $candidate 1] < [lindex $best 1]} {
            set best $candidate
        }
    }
    return $best
}

# Worst figures of a sizing over the corners.
proc ::fan::solve::worst_figures {folder corners sizes targets} {
    set rows [dict create]
    foreach corner $corners {
        dict set rows [dict get $corner name] [corner_figures $folder $corner $sizes $targets]
    }
    set result [dict create]
    foreach {key sense} {s11_db max gain_db min nf_db max idd_ma max} {
        set pairs {}
        dict for {name figures} $rows {
            lappend pairs [list $name [dict get $figures $key]]
        }
        dict set result $key [lindex [worst $pairs $sense] 1]
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

proc ::fan::solve::run {args} {
    set options [::fan::options $args {
        -sizes specs/lna_sizes.spec  -tables build/tables  -corners all  -out build/solve
        -search ""
    } "solve ?-sizes FILE? ?-tables DIR? ?-corners LIST? ?-out DIR? ?-search {a LIST b LIST c1 LIST l LIST d LIST rf LIST}?"]
    set sizes [::fan::lna::design [dict get $options sizes]]
    set checked [::fan::check::targets [dict get $sizes targets]]
    set targets [dict get $checked params]
    set corners [::fan::limits::select [dict get $checked corners] [dict get $options corners]]
    set folder [dict get $options tables]
    if {[dict get $options search] ne ""} {
        search $folder $corners $sizes $targets [dict get $checked limits] \
            [dict get $options search] [dict get $options out]
        return
    }

    set lines {}
    lappend lines [format "%-9s %7s %7s %9s %9s %9s" corner rail_v idd_ma s11_db gain_db nf_db]
    set rows [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [corner_figures $folder $corner $sizes $targets]
        dict set rows $name $figures
        lappend lines [format "%-9s %7.3f %7.2f %9.2f %9.2f %9.2f" $name [dict get $figures rail_v] \
            [dict get $figures idd_ma] [dict get $figures s11_db] [dict get $figures gain_db] \
            [dict get $figures nf_db]]
    }

    # worst corner of each row
    foreach {key sense} {s11_db max gain_db min nf_db max idd_ma max} {
        set pairs {}
        dict for {name figures} $rows {
            lappend pairs [list $name [dict get $figures $key]]
        }
        lassign [worst $pairs $sense] corner value
        lappend lines [format "worst %-8s %9.2f at %s" $key $value $corner]
    }

    # condition (1) at the first corner
    set first [dict get $rows [dict get [lindex $corners 0] name] models]
    set gm_c2 [cancel_gm [dict get $first b gm] [dict get $first c1 gm] [dict get $first l gm] \
        [dict get $sizes feedback rf_ohm] [dict get $targets source ohm]]
    set per_unit [expr {[dict get $first c2 gm] / [dict get $sizes stages c2]}]
    lappend lines [format "condition (1) at %s: gmC2 %.2f mS cancels A, %.2f units of C2 against %g in the sizing" \
        [dict get [lindex $corners 0] name] [expr {$gm_c2 * 1e3}] [expr {$gm_c2 / $per_unit}] [dict get $sizes stages c2]]

    # noise terms at the band edges of the first corner, as parts of F - 1
    set first_corner [lindex $corners 0]
    set circuit [dict create rs [dict get $targets source ohm] \
        cin [expr {[dict get $sizes input cin_pf] * 1e-12}] \
        rf [dict get $sizes feedback rf_ohm] rd [dict get $sizes feedback rd_ohm] \
        cload [expr {[dict get $targets load cload_ff] * 1e-15}]]
    foreach frequency {3e9 5e9} {
        set terms [dict get [point $first $circuit $frequency [dict get $first_corner temp]] terms]
        set line [format "noise at %s, %g GHz, F - 1:" [dict get $first_corner name] [expr {$frequency / 1e9}]]
        dict for {name value} $terms {
            append line [format " %s %.3f" $name $value]
        }
        lappend lines $line
    }

    set text [join $lines "\n"]
    ::fan::write [file join [dict get $options out] predicted.txt] $text
    puts $text
}

# Every combination of stage A, B, C1, L and D units and RF from the lists,
# with C2 from condition (1) at the first corner in whole quarter units,
# judged at the corners by the excess over rows s11, gain, nf and idd.
# Prints the ten best and writes the table.
proc ::fan::solve::search {folder corners sizes targets limits grid out} {
    foreach key [dict keys $grid] {
        if {$key ni {a b c1 l d rf}} {
            error "-search takes lists of a, b, c1, l, d and rf, not '$key'"
        }
    }
    foreach key {a b c1 l d rf} {
        if {![dict exists $grid $key]} {
            dict set grid $key [expr {$key eq "rf" ? [dict get $sizes feedback rf_ohm] : [dict get $sizes stages $key]}]
        }
        foreach value [dict get $grid $key] {
            if {![string is double -strict $value] || $value <= 0} {
                error "-search $key holds '$value', which is no number above zero"
            }
        }
    }
    set bounds [list s11_db max [::fan::limits::bound $limits s11 max] \
        gain_db min [::fan::limits::bound $limits gain min] \
        nf_db max [::fan::limits::bound $limits nf max] \
        idd_ma max [::fan::limits::bound $limits idd max]]
    # gm of one unit at the first corner, for C2 from condition (1)
    set unit_design [dict create nmos [dict create w [dict get $sizes unit nmos_w]] \
        pmos [dict create w [dict get $sizes unit pmos_w]]]
    set unit_gm [dict get [stage $folder [lindex $corners 0] $unit_design 1.0 \
        [expr {[dict get $sizes rail unit_ua] * 1e-3}] [dict get $targets supply rail_max]] gm]
    set rs [dict get $targets source ohm]

    set results {}
    foreach a [dict get $grid a] {
     foreach b [dict get $grid b] {
      foreach c1 [dict get $grid c1] {
       foreach l [dict get $grid l] {
        foreach d [dict get $grid d] {
         foreach rf [dict get $grid rf] {
            set gm_c2 [cancel_gm [expr {$b * $unit_gm}] [expr {$c1 * $unit_gm}] [expr {$l * $unit_gm}] $rf $rs]
            set c2 [expr {max(0.25, round(4.0 * $gm_c2 / $unit_gm) / 4.0)}]
            set candidate $sizes
            foreach {key value} [list a $a b $b c1 $c1 l $l c2 $c2 d $d] {
                dict set candidate stages $key $value
            }
            dict set candidate feedback rf_ohm $rf
            set figures [worst_figures $folder $corners $candidate $targets]
            lappend results [list "a $a b $b c1 $c1 l $l c2 $c2 d $d rf $rf" [excess $figures $bounds] $figures]
         }
        }
       }
      }
     }
    }
    set lines [list [format "%-46s %7s %8s %8s %8s %8s" candidate excess s11_db gain_db nf_db idd_ma]]
    foreach result [lsort -real -index 1 $results] {
        lassign $result name total figures
        lappend lines [format "%-46s %7.2f %8.2f %8.2f %8.2f %8.2f" $name $total \
            [dict get $figures s11_db] [dict get $figures gain_db] [dict get $figures nf_db] [dict get $figures idd_ma]]
    }
    ::fan::write [file join $out search.txt] [join $lines "\n"]
    puts [join [lrange $lines 0 10] "\n"]
    puts "fanlnasizer solve: [llength $results] candidates at [llength $corners] corners, best [lindex [least [lmap r $results {lrange $r 0 1}]] 0]"
}
