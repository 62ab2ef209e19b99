# ============================================================================
#  solve_bias.tcl   corner tables and bias of the solver
# ============================================================================

# ----------------------------------------------------------------------------
#  Corner data from the tables
# ----------------------------------------------------------------------------

# Drops every table and result kept so far.
proc ::fan::solve::forget {} {
    foreach name {contexts biased bodies grouped} {
        variable $name
        set $name [dict create]
    }
}

# The tables of one corner, loaded once a run.  Tables written again since
# they were loaded drop everything kept from them.
proc ::fan::solve::context {folder corner} {
    variable contexts
    set name [dict get $corner name]
    set path [file join $folder $name]
    set stamp [expr {[file exists [file join $path split.tbl]] ? [file mtime [file join $path split.tbl]] : 0}]
    set key [list [file normalize $folder] $name]
    if {[info exists contexts] && [dict exists $contexts $key]} {
        set context [dict get $contexts $key]
        if {[dict get $context stamp] == $stamp} {
            return $context
        }
        forget
    }
    set context [dict create corner $corner folder $folder stamp $stamp]
    foreach {part file columns} [list \
            nmos        nmos_l0.13.tbl   $::fan::tables::mos_columns \
            nmos_output nmos_output.tbl  $::fan::tables::output_columns \
            pmos_output pmos_output.tbl  $::fan::tables::output_columns \
            nmos_tiles  nmos_tiles.tbl   $::fan::tables::tile_columns \
            pmos_tiles  pmos_tiles.tbl   $::fan::tables::tile_columns \
            junction    junction.tbl     $::fan::tables::junction_columns \
            reference   reference.tbl    $::fan::tables::reference_columns \
            split       split.tbl        $::fan::tables::split_columns] {
        dict set context $part [::fan::tables::load [file join $path $file] $columns]
    }
    set reference [dict get $context reference]
    foreach part {rppd_sheet rppd_delta_w rppd_head cmim_area cmim_edge} {
        dict set context $part [::fan::tables::number $reference $part]
    }
    dict set context footer_ohm_um [::fan::tables::number [dict get $context split] footer_ohm_um]
    dict set contexts $key $context
    return $context
}

# Stops when the tables were made for another stage unit or reference.
proc ::fan::solve::agree {context sizes} {
    set split [dict get $context split]
    foreach key {nmos_w pmos_w l} {
        if {abs([::fan::tables::number $split $key] - [dict get $sizes unit $key]) > 1e-9} {
            error "[dict get $split path]:0: the table holds a unit of $key [::fan::tables::number $split $key], the sizing [dict get $sizes unit $key]"
        }
    }
    foreach device {nmos pmos} {
        set tiles [dict get $context ${device}_tiles]
        if {abs([::fan::tables::number $tiles finger] - $::fan::lna::finger) > 1e-9} {
            error "[dict get $tiles path]:0: the table's fingers are [::fan::tables::number $tiles finger] um, the netlist's $::fan::lna::finger um"
        }
    }
    set reference [dict get $context reference]
    foreach key {gm_ohm vt_ohm gm_fingers vt_fingers} {
        if {abs([::fan::tables::number $reference $key] - [dict get $sizes bias $key]) > 1e-9} {
            error "[dict get $reference path]:0: the table holds a reference of $key [::fan::tables::number $reference $key], the sizing [dict get $sizes bias $key]; run fanlnasizer tables again"
        }
    }
}

# Resistance at the corner of an rppd resistor as the netlist writer draws it.
proc ::fan::solve::resistance {context ohm w} {
    set total 0.0
    foreach line [::fan::lna::resistor R X Y $ohm $w] {
        if {![regexp {w=([0-9.eE+-]+)u l=([0-9.eE+-]+)u} $line -> width length]} {
            error "no rppd size in '$line'"
        }
        set total [expr {$total + [resistance_segment $context $width $length]}]
    }
    return $total
}

# Capacitance in F at the corner of cap_cmim pieces as the writer draws them.
proc ::fan::solve::capacitance {context pf pieces} {
    set total 0.0
    foreach line [::fan::lna::capacitor C X Y $pf $pieces] {
        if {![regexp {w=([0-9.eE+-]+)u l=([0-9.eE+-]+)u} $line -> width length]} {
            error "no cap_cmim size in '$line'"
        }
        set total [expr {$total + [dict get $context cmim_area] * $width * $length \
            + [dict get $context cmim_edge] * 2.0 * ($width + $length)}]
    }
    return [expr {$total * 1e-12}]
}

# A table's rows at one body bias, kept once a run.
proc ::fan::solve::at_bias {table vbs} {
    variable biased
    set key [list [dict get $table path] [format %.4f $vbs]]
    if {[info exists biased] && [dict exists $biased $key]} {
        return [dict get $biased $key]
    }
    set rows [::fan::report::at_bias $table $vbs]
    dict set biased $key $rows
    return $rows
}

# Small-signal figures of a device of the given fingers at a current
# density in A/um: gm and gds from the output table at its VDS, noise and
# capacitances from the tile table.  The capacitances grow by the same step
# for each finger but differ between odd and even counts, whose drains
# differ, so an odd count is placed on the line through one and three
# fingers and an even count on the line through two and the unit tile.
proc ::fan::solve::device {table tiles vbs vds density fingers} {
    set finger [::fan::tables::number $tiles finger]
    set unit [::fan::tables::number $tiles ng]
    set w [expr {$fingers * $finger}]
    set id [expr {$density * $w}]
    lassign [output $table $vbs $vds id_w $density {gm_id gds_id}] gm_id gds_id
    set model [dict create id $id gm [expr {$gm_id * $id}] gds [expr {$gds_id * $id}]]
    set rows [at_bias $tiles $vbs]
    dict set model gamma [::fan::report::along $rows id_w $density gamma]
    foreach {key column} {cgg cgt cgd cgd cdb cdt} {
        if {$fingers % 2} {
            set low [::fan::report::along $rows id_w $density ${column}_1]
            set high [::fan::report::along $rows id_w $density ${column}_3]
            set t [expr {($fingers - 1) / 2.0}]
        } else {
            set low [::fan::report::along $rows id_w $density ${column}_2]
            set high [::fan::report::along $rows id_w $density ${column}_u]
            set t [expr {($fingers - 2) / double($unit - 2)}]
        }
        dict set model $key [expr {$low + $t * ($high - $low)}]
    }
    return $model
}

# ----------------------------------------------------------------------------
#  Bias
# ----------------------------------------------------------------------------

# Body biases of one stage's divider: the junctions scale with the stage's
# units (no dummies), and the stage mirror's diode adds to stage A's PMOS.
proc ::fan::solve::body {context sizes nmos_units pmos_units} {
    variable bodies
    set corner [dict get $context corner]
    set key [list [dict get $context folder] [dict get $corner name] [dict get $sizes body] \
        [format %.3f $nmos_units] [format %.3f $pmos_units]]
    if {[info exists bodies] && [dict exists $bodies $key]} {
        return [dict get $bodies $key]
    }
    set vdd [dict get $corner vdd]
    set body [dict get $sizes body]
    set segment [resistance_segment $context [dict get $body w] [dict get $body l]]
    lassign [::fan::cell::segments $vdd [dict get $body vbs] [dict get $body divider_ua] \
        [::fan::kit::rppd_ohm [dict get $body w] [dict get $body l]]] outer middle
    set counts [dict create nmos [dict create main $nmos_units dummies 0] \
        pmos [dict create main $pmos_units dummies 0]]
    set state [::fan::divider::solve [dict get $context junction] $vdd $outer $middle $outer $counts $segment]
    set result [dict create vbs_n [dict get $state vbs_n] vsb_p [dict get $state vsb_p] \
        current [dict get $state current]]
    dict set bodies $key $result
    return $result
}

# One straight rppd segment at the corner, w and l in um.
proc ::fan::solve::resistance_segment {context w l} {
    return [expr {[dict get $context rppd_sheet] * $l / ($w + [dict get $context rppd_delta_w]) \
        + 2.0 * [dict get $context rppd_head] / $w}]
}

# The voltage at PB of the split table for a current of the unit-wide
# diode, at one body bias.
proc ::fan::solve::diode_pb {context vbs unit_diode} {
    return [::fan::report::along [at_bias [dict get $context split] $vbs] i_diode $unit_diode v_pb]
}

# The output table grouped by body bias and VDS, kept once a run.
proc ::fan::solve::output_groups {table} {
    variable grouped
    set key [dict get $table path]
    if {[info exists grouped] && [dict exists $grouped $key]} {
        return [dict get $grouped $key]
    }
    set names [lrange [dict get $table columns] 2 end]
    set lists [dict create]
    foreach row [dict get $table rows] {
        set group [list [lindex $row 0] [lindex $row 1]]
        foreach name $names value [lrange $row 2 end] {
            dict lappend lists [list $group $name] $value
        }
    }
    set groups [dict create]
    dict for {pair values} $lists {
        lassign $pair group name
        dict set groups $group $name $values
    }
    set result [dict create path $key groups $groups \
        biases [lsort -real -unique [lmap group [dict keys $groups] {lindex $group 0}]] \
        drains [lsort -real -unique [lmap group [dict keys $groups] {lindex $group 1}]]]
    dict set grouped $key $result
    return $result
}

# The two grid values around x and the weight of the upper one.
proc ::fan::solve::bracket {values x what path} {
    set last [expr {[llength $values] - 1}]
    if {$x < [lindex $values 0] - 1e-9 || $x > [lindex $values $last] + 1e-9} {
        error "$path: $what [format %.4f $x] V lies outside [lindex $values 0] to [lindex $values $last] V"
    }
    set index 1
    while {$index < $last && $x > [lindex $values $index]} {
        incr index
    }
    set low [lindex $values [expr {$index - 1}]]
    set high [lindex $values $index]
    return [list $low $high [expr {max(0.0, min(1.0, ($x - $low) / ($high - $low)))}]]
}

# Linear interpolation of ys at x along rising xs.
proc ::fan::solve::lookup {xs ys x what path} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] - 1e-9 || $x > [lindex $xs $last] + 1e-9} {
        error "$path: $what [format %.4g $x] lies outside [format %.4g [lindex $xs 0]] to [format %.4g [lindex $xs $last]]"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] < $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set t [expr {$x1 > $x0 ? ($x - $x0) / ($x1 - $x0) : 0.0}]
    set y0 [lindex $ys $low]
    return [expr {$y0 + $t * ([lindex $ys $high] - $y0)}]
}

# Columns of the output table at a body bias and VDS, for a value of
# another column, interpolated in all three.
proc ::fan::solve::output {table vbs vds xname x ynames} {
    set data [output_groups $table]
    set path [dict get $data path]
    lassign [bracket [dict get $data biases] $vbs "body bias" $path] b0 b1 tb
    lassign [bracket [dict get $data drains] $vds "VDS" $path] d0 d1 td
    set result [lrepeat [llength $ynames] 0.0]
    foreach b [list $b0 $b1] wb [list [expr {1.0 - $tb}] $tb] {
        foreach d [list $d0 $d1] wd [list [expr {1.0 - $td}] $td] {
            set weight [expr {$wb * $wd}]
            if {$weight == 0.0} {
                continue
            }
            set group [dict get $data groups [list $b $d]]
            set xs [dict get $group $xname]
            set index 0
            foreach yname $ynames {
                set y [lookup $xs [dict get $group $yname] $x $xname $path]
                lset result $index [expr {[lindex $result $index] + $weight * $y}]
                incr index
            }
        }
    }
    return $result
}

# The operating point of a unit stage whose PMOS, of share of the unit
# width, sits at vsg: the node where the diode-connected NMOS above the
# footer at vsss carries the PMOS current.  Bisection on the node.
proc ::fan::solve::stage_point {context unit vsg share vbs_n vsb_p vsss} {
    set nmos [dict get $context nmos_output]
    set pmos [dict get $context pmos_output]
    set vdd [dict get $context corner vdd]
    set wn [dict get $unit nmos_w]
    set wp [expr {$share * [dict get $unit pmos_w]}]
    set vbs [expr {$vbs_n - $vsss}]
    set drains [dict get [output_groups $nmos] drains]
    set balance {{node} {
        upvar 1 nmos nmos pmos pmos vbs vbs vsss vsss vdd vdd vsg vsg vsb_p vsb_p wn wn wp wp i_p i_p
        set vds [expr {$node - $vsss}]
        set i_n [expr {$wn * [lindex [::fan::solve::output $nmos $vbs $vds vgs $vds id_w] 0]}]
        set i_p [expr {$wp * [lindex [::fan::solve::output $pmos $vsb_p [expr {$vdd - $node}] vgs $vsg id_w] 0]}]
        expr {$i_n - $i_p}
    }}
    set low [expr {$vsss + [lindex $drains 0] + 1e-6}]
    set high [expr {min($vsss + [lindex $drains end], $vdd - [lindex $drains 0]) - 1e-6}]
    set f_low [apply $balance $low]
    set f_high [apply $balance $high]
    if {$f_low > 0 || $f_high < 0} {
        error "[dict get $nmos path]: no node between [format %.3f $low] and [format %.3f $high] V balances the stage at VSG [format %.3f $vsg] V"
    }

    # regula falsi, Illinois form
    set side 0
    for {set step 0} {$step < 60} {incr step} {
        set node [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        set f [apply $balance $node]
        if {abs($f) < 1e-12 || $high - $low < 1e-7} {
            break
        }
        if {$f > 0} {
            set high $node
            set f_high $f
            if {$side == 1} {
                set f_low [expr {$f_low / 2.0}]
            }
            set side 1
        } else {
            set low $node
            set f_low $f
            if {$side == -1} {
                set f_high [expr {$f_high / 2.0}]
            }
            set side -1
        }
    }
    return [dict create node $node unit $i_p]
}

# Current of a sink of the given fingers with PB at vpb, between the two
# finger counts of the table around it.
proc ::fan::solve::sink {reference fingers vpb} {
    set counts $::fan::tables::sink_fingers
    if {$fingers < [lindex $counts 0] || $fingers > [lindex $counts end]} {
        error "[dict get $reference path]: a sink of $fingers fingers lies outside the [lindex $counts 0] to [lindex $counts end] of the table"
    }
    set index 1
    while {$index < [llength $counts] - 1 && $fingers > [lindex $counts $index]} {
        incr index
    }
    set low [lindex $counts [expr {$index - 1}]]
    set high [lindex $counts $index]
    set i_low [::fan::report::along $reference vpb $vpb sink_$low]
    set i_high [::fan::report::along $reference vpb $vpb sink_$high]
    return [expr {$i_low + ($fingers - $low) / double($high - $low) * ($i_high - $i_low)}]
}

# Stages whose PMOS is half as wide, fed from the second mirror.
proc ::fan::solve::half {sizes} {
    if {![dict exists $sizes bias half_pmos]} {
        return {}
    }
    return [::fan::lna::half_stages $sizes]
}

# The bias of every stage at a corner.  Each sink draws its current from
# the reference table at the voltage of its PB, and the diode of the split
# table turns that current into PB.  Every stage PMOS then sits at the VSG
# of its diode, and the output tables give the current and the node.  The
# second mirror, for the stages of half PMOS width, has half the diode
# fingers and so twice the density.
proc ::fan::solve::bias {context sizes} {
    set finger $::fan::lna::finger
    set bias [dict get $sizes bias]
    set unit [dict get $sizes unit]
    set order [stage_order $sizes]
    set reference [dict get $context reference]
    set half [half $sizes]
    set diode [dict get $bias diode_fingers]

    # bodies first, the diodes on the body of A
    set diode_units [expr {$diode * $finger / [dict get $unit pmos_w] * ([llength $half] ? 1.5 : 1.0)}]
    set bodies [dict create]
    foreach {stage input output} $order {
        set units [dict get $sizes stages $stage]
        set pmos_units [expr {$stage in $half ? $units / 2.0 : $units}]
        if {$stage eq "a"} {
            set pmos_units [expr {$pmos_units + $diode_units}]
        }
        dict set bodies $stage [body $context $sizes $units $pmos_units]
    }
    set vsb [dict get $bodies a vsb_p]

    # sink and diode meet at each PB
    set mirrors [dict create PB $diode]
    if {[llength $half]} {
        dict set mirrors PB2 [expr {$diode / 2.0}]
    }
    set points [dict create]
    set sinks 0.0
    dict for {node fingers} $mirrors {
        set width_ratio [expr {[dict get $unit pmos_w] / ($fingers * $finger)}]
        set pb [expr {[dict get $context corner vdd] / 2.0}]
        set settled 0
        for {set step 0} {$step < 50 && !$settled} {incr step} {
            set current [sink $reference [dict get $bias sink_fingers] $pb]
            set next [diode_pb $context $vsb [expr {$current * $width_ratio}]]
            set settled [expr {abs($next - $pb) < 1e-7}]
            set pb $next
        }
        if {!$settled} {
            error "the bias at [dict get $context corner name] did not settle in 50 steps"
        }
        dict set points $node [dict create pb $pb sink $current]
        set sinks [expr {$sinks + $current}]
    }

    # Each stage PMOS takes the VSG of its diode, and its node settles
    # where the diode-connected NMOS carries the same current.  The footer
    # lifts every NMOS source by the drop of the total stage current.
    set footer_ohm [expr {[dict get $context footer_ohm_um] / [dict get $bias footer_w]}]
    set vdd [dict get $context corner vdd]
    set vsss 0.0
    for {set pass 0} {$pass < 5} {incr pass} {
        set operating [dict create]
        dict for {node point} $points {
            set share [expr {$node eq "PB" ? 1.0 : 0.5}]
            dict set operating $node [stage_point $context $unit [expr {$vdd - [dict get $point pb]}] \
                $share [dict get $bodies a vbs_n] [dict get $bodies a vsb_p] $vsss]
        }
        set total 0.0
        foreach {stage input output} $order {
            set mirror [expr {$stage in $half ? "PB2" : "PB"}]
            set total [expr {$total + [dict get $operating $mirror unit] * [dict get $sizes stages $stage]}]
        }
        set drop [expr {$total * $footer_ohm}]
        if {abs($drop - $vsss) < 1e-5} {
            break
        }
        set vsss $drop
    }
    set stages [dict create]
    foreach {stage input output} $order {
        set share [expr {$stage in $half ? 0.5 : 1.0}]
        set state [dict get $operating [expr {$stage in $half ? "PB2" : "PB"}]]
        set per_unit [dict get $state unit]
        dict set stages $stage [dict create unit $per_unit share $share node [dict get $state node] \
            nmos_density [expr {$per_unit / [dict get $unit nmos_w]}] \
            pmos_density [expr {$per_unit / ($share * [dict get $unit pmos_w])}] \
            vds_n [expr {[dict get $state node] - $vsss}] vsd_p [expr {$vdd - [dict get $state node]}]]
    }

    # supply: stages, diodes, reference cores and dividers
    set idd [expr {$total + $sinks + [::fan::report::along $reference vpb [dict get $points PB pb] i_supply]}]
    dict for {stage state} $bodies {
        set idd [expr {$idd + [dict get $state current]}]
    }
    return [dict create stages $stages mirrors $points pb [dict get $points PB pb] \
        unit_a [dict get $stages a unit] node [dict get $stages a node] vsss $vsss \
        footer_ohm $footer_ohm idd $idd bodies $bodies]
}
