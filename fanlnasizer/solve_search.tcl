# ============================================================================
#  solve_search.tcl pattern search over the sizing
# ============================================================================

# ----------------------------------------------------------------------------
#  Search
# ----------------------------------------------------------------------------

# The bounds that the sizing must hold at every corner, each limit of the
# locked table less the margin of the design targets: S11, gain and the
# supply current, S11 and both ends of the gain in the low step, and the
# gain peaking of the design targets.  Where the targets hold a layout
# budget these are figures of the budgeted schematic, and the plain
# schematic, which the rows judge until the layout exists, also holds the
# peaking of the design targets and the upper end of the low step.
proc ::fan::solve::bounds {limits targets} {
    foreach {entry key} {
        response peaking_db  margins s11_db  margins s11_low_db  margins gain_db
        margins gain_low_db  margins peaking_db  margins idd_ma
    } {
        if {![dict exists $targets $entry $key]} {
            error "the design targets hold no '$entry $key'"
        }
    }
    set margins [dict get $targets margins]
    set margin_low [dict get $margins gain_low_db]
    set peaking [expr {[dict get $targets response peaking_db] - [dict get $margins peaking_db]}]
    set low_max [expr {[::fan::limits::bound $limits gain_low max] - $margin_low}]
    set result [dict create \
        s11_db       [list max [expr {[::fan::limits::bound $limits s11 max] - [dict get $margins s11_db]}]] \
        gain_db      [list min [expr {[::fan::limits::bound $limits gain min] + [dict get $margins gain_db]}]] \
        idd_ma       [list max [expr {[::fan::limits::bound $limits idd max] - [dict get $margins idd_ma]}]] \
        peaking_db   [list max $peaking] \
        s11_low_db   [list max [expr {[::fan::limits::bound $limits s11_low max] - [dict get $margins s11_low_db]}]] \
        gain_low_min [list min [expr {[::fan::limits::bound $limits gain_low min] + $margin_low}]] \
        gain_low_max [list max $low_max]]
    if {[dict exists $targets budget]} {
        if {![dict exists $targets response budget_peaking_db]} {
            error "the design targets hold no 'response budget_peaking_db'"
        }
        dict set result peaking_db [list max [expr {[dict get $targets response budget_peaking_db] \
            - [dict get $margins peaking_db]}]]
        dict set result plain_peaking_db [list max $peaking]
        dict set result plain_gain_low_max [list max $low_max]
    }
    return $result
}

# How far figures lie outside the bounds, summed in their own units (dB,
# mA); zero when every bound is held.
proc ::fan::solve::excess {figures bounds} {
    set total 0.0
    dict for {key bound} $bounds {
        lassign $bound sense limit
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

# The candidate of least score from {name score} pairs, where a score is
# {excess nf} and a smaller excess always wins; the first of equals kept.
proc ::fan::solve::least {candidates} {
    if {[llength $candidates] == 0} {
        error "no candidates to compare"
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[better [lindex $candidate 1] [lindex $best 1]]} {
            set best $candidate
        }
    }
    return $best
}

# Whether one score beats another: less excess, or as little excess and
# lower NF.
proc ::fan::solve::better {score other} {
    lassign $score excess nf
    lassign $other other_excess other_nf
    foreach value [list $excess $nf $other_excess $other_nf] {
        if {![::fan::is_number $value]} {
            error "a score holds no number, '$value'"
        }
    }
    if {abs($excess - $other_excess) > 1e-9} {
        return [expr {$excess < $other_excess}]
    }
    return [expr {$nf < $other_nf - 1e-9}]
}

# Figures of a sizing at every corner, with each corner's offset of
# simulation over prediction added where one is known.  Peaking is left
# out when wide is 0, to be added by wide_rows.
proc ::fan::solve::evaluate {folder corners sizes targets offsets {wide 1}} {
    set rows [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        input_reactance $folder $corner $sizes $targets
        set figures [corner_figures $folder $corner $sizes $targets "" $wide]

        # the plain schematic beside the budgeted one
        if {[dict exists $targets budget]} {
            set plain [corner_figures $folder $corner $sizes [dict remove $targets budget coupling] "" $wide 0]
            foreach key {peaking_db gain_low_max points network stamped} {
                if {[dict exists $plain $key]} {
                    dict set figures plain_$key [dict get $plain $key]
                }
            }
        }
        set row [dict create]
        foreach key $::fan::solve::figure_keys {
            if {![dict exists $figures $key]} {
                continue
            }
            set value [dict get $figures $key]
            set shift [offset $offsets $name $key]
            dict set row $key [expr {$value + $shift}]
            dict set row raw_$key $value
        }
        foreach key {points network stamped plain_points plain_network plain_stamped} {
            if {[dict exists $figures $key]} {
                dict set row $key [dict get $figures $key]
            }
        }
        dict set rows $name $row
    }
    return $rows
}

# Stops when the reactance of CIN at the band's low edge exceeds the
# bound of the solver at a corner, whose cap_cmim may lie below typical.
proc ::fan::solve::input_reactance {folder corner sizes targets} {
    variable cin_ohm
    set context [context $folder $corner]
    set farad [capacitance $context [dict get $sizes input cin_pf] [dict get $sizes input pieces]]
    set ohm [expr {1.0 / (2.0 * 3.141592653589793 * [dict get $targets band low_ghz] * 1e9 * $farad)}]
    if {$ohm > $cin_ohm} {
        error [format "CIN of %g pF has %.2f ohm at %g GHz at %s, above %g ohm" [dict get $sizes input cin_pf] \
            $ohm [dict get $targets band low_ghz] [dict get $corner name] $cin_ohm]
    }
    return $ohm
}

# Rows of evaluate with the peaking of each corner added.
proc ::fan::solve::wide_rows {rows offsets} {
    dict for {name row} $rows {
        foreach prefix {"" plain_} {
            if {[dict exists $row ${prefix}peaking_db] || ![dict exists $row ${prefix}network]} {
                continue
            }
            set band_max [tcl::mathfunc::max {*}[lmap {frequency figures} [dict get $row ${prefix}points] \
                {dict get $figures gain_db}]]
            set value [peaking [dict get $row ${prefix}network] [dict get $row ${prefix}stamped] $band_max]
            dict set rows $name raw_${prefix}peaking_db $value
            dict set rows $name ${prefix}peaking_db [expr {$value + [offset $offsets $name ${prefix}peaking_db]}]
        }
    }
    return $rows
}

# The offset of one figure at a corner: the corner's own where it was
# simulated, otherwise the mean over the simulated corners, otherwise none.
proc ::fan::solve::offset {offsets name key} {
    if {[dict exists $offsets $name $key]} {
        return [dict get $offsets $name $key]
    }
    set sum 0.0
    set count 0
    dict for {corner values} $offsets {
        if {[dict exists $values $key]} {
            set sum [expr {$sum + [dict get $values $key]}]
            incr count
        }
    }
    return [expr {$count ? $sum / $count : 0.0}]
}

# Worst figure of each row over the corners, as {corner value}.
proc ::fan::solve::worst_rows {rows} {
    set result [dict create]
    foreach {key sense} $::fan::solve::figure_senses {
        set pairs {}
        dict for {name row} $rows {
            if {[dict exists $row $key]} {
                lappend pairs [list $name [dict get $row $key]]
            }
        }
        if {[llength $pairs]} {
            dict set result $key [::fan::worst $pairs $sense]
        }
    }
    return $result
}

# Score of evaluated rows: the excess over the bounds and the worst NF.
# Without peaking in the rows the excess leaves its bound out, so it can
# only grow once peaking is added.
proc ::fan::solve::score {rows bounds} {
    set worst [worst_rows $rows]
    set figures [dict map {key pair} $worst {lindex $pair 1}]
    foreach key {peaking_db plain_peaking_db} {
        if {![dict exists $figures $key]} {
            dict unset bounds $key
        }
    }
    return [list [excess $figures $bounds] [dict get $figures nf_db]]
}

# The values that the search moves, read from a sizing.
proc ::fan::solve::values {sizes} {
    set stages [dict get $sizes stages]
    set result [dict create]
    foreach key {a b c1 l d} {
        dict set result $key [expr {[dict exists $stages $key] ? [dict get $stages $key] : [dict get $stages c1]}]
    }
    dict set result rf [dict get $sizes feedback rf_ohm]
    dict set result rd [dict get $sizes feedback rd_ohm]
    dict set result sink [dict get $sizes bias sink_fingers]
    dict set result diode [dict get $sizes bias diode_fingers]
    dict set result cin [dict get $sizes input cin_pf]
    dict set result rg [dict get $sizes gain_step rg_ohm]
    dict set result step_cap [dict get $sizes gain_step cap_pf]
    return $result
}

# A sizing with the search's values put in and its C path from condition (1).
proc ::fan::solve::candidate {folder corner sizes targets values} {
    set stages [dict get $sizes stages]
    foreach key {a b c1 l d} {
        dict set stages $key [dict get $values $key]
    }
    if {![dict exists $stages c2]} {
        dict set stages c2 0.25
    }
    dict set sizes stages $stages
    dict set sizes cpath inversions 2
    dict set sizes feedback rf_ohm [dict get $values rf]
    dict set sizes feedback rd_ohm [dict get $values rd]
    dict set sizes bias sink_fingers [dict get $values sink]
    dict set sizes bias diode_fingers [dict get $values diode]
    dict set sizes input cin_pf [dict get $values cin]
    dict set sizes gain_step rg_ohm [dict get $values rg]
    dict set sizes gain_step cap_pf [dict get $values step_cap]
    return [with_cpath $folder $corner $sizes $targets]
}

# The corner at which condition (1) is held: tt when it is there.
proc ::fan::solve::cancel_corner {corners} {
    foreach corner $corners {
        if {[dict get $corner name] eq "tt"} {
            return $corner
        }
    }
    return [lindex $corners 0]
}

# Neighbours of a point of the search: one value moved by 1, 2, 4 or 8
# steps either way, or, for pairs, two values moved by one step each.
proc ::fan::solve::moves {current names half pairs} {
    variable steps
    variable ranges
    set step_of [dict create]
    foreach name $names {
        set step [dict get $steps $name]
        if {$name eq "diode" && $half} {
            set step [expr {2 * $step}]
        }
        dict set step_of $name $step
    }
    set inside {{name value} {
        lassign [dict get $::fan::solve::ranges $name] low high
        expr {$value >= $low - 1e-9 && $value <= $high + 1e-9}
    }}
    set result {}
    if {!$pairs} {
        foreach name $names {
            foreach multiple {1 -1 2 -2 4 -4 8 -8} {
                set value [expr {[dict get $current $name] + $multiple * [dict get $step_of $name]}]
                if {[apply $inside $name $value]} {
                    lappend result [dict replace $current $name $value]
                }
            }
        }
        return $result
    }
    foreach first $names {
        foreach second [lrange $names [expr {[lsearch $names $first] + 1}] end] {
            foreach {one two} {1 1 1 -1 -1 1 -1 -1} {
                set a [expr {[dict get $current $first] + $one * [dict get $step_of $first]}]
                set b [expr {[dict get $current $second] + $two * [dict get $step_of $second]}]
                if {[apply $inside $first $a] && [apply $inside $second $b]} {
                    lappend result [dict replace $current $first $a $second $b]
                }
            }
        }
    }
    return $result
}

# Pattern search from a sizing over the named values.  Each pass moves to
# the best neighbour that beats the current point, trying single moves
# first and pairs of moves only when no single move wins, so that the
# search can also slide along a bound that holds it; it stops when neither
# wins or after the given passes.  A candidate that the tables or the
# netlist writer cannot take (a density off the tables, a resistor too
# short to draw) is passed over and counted.
proc ::fan::solve::search {folder corners sizes targets bounds offsets names {passes ""}} {
    if {$passes eq ""} {
        set passes $::fan::solve::passes
    }
    set anchor [cancel_corner $corners]
    set current [values $sizes]
    set best_sizes [candidate $folder $anchor $sizes $targets $current]
    set best_rows [wide_rows [evaluate $folder $corners $best_sizes $targets $offsets] $offsets]
    set best_score [score $best_rows $bounds]
    set seen [dict create $current 1]
    set skipped 0
    set tried 1
    set half [expr {[llength [half $sizes]] > 0}]
    set pass 0
    while {$pass < $passes} {
        incr pass
        set improved 0
        foreach pairs {0 1} {
            foreach next [moves $current $names $half $pairs] {
                if {[dict exists $seen $next]} {
                    continue
                }
                dict set seen $next 1
                incr tried
                if {[catch {
                    set next_sizes [candidate $folder $anchor $sizes $targets $next]
                    set rows [evaluate $folder $corners $next_sizes $targets $offsets 0]
                }]} {
                    incr skipped
                    continue
                }

                # peaking only for a candidate that wins without it
                set next_score [score $rows $bounds]
                if {![better $next_score $best_score]} {
                    continue
                }
                set rows [wide_rows $rows $offsets]
                set next_score [score $rows $bounds]
                if {[better $next_score $best_score]} {
                    set best_score $next_score
                    set best_sizes $next_sizes
                    set best_rows $rows
                    set best_values $next
                    set improved 1
                }
            }
            if {$improved} {
                break
            }
        }
        if {!$improved} {
            break
        }
        set current $best_values
    }
    return [dict create sizes $best_sizes rows $best_rows score $best_score tried $tried \
        skipped $skipped passes $pass]
}
