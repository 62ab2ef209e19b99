# ============================================================================
#  floorplan.tcl      wiring capacitance of the RF core before drawing
# ============================================================================

namespace eval ::fan::floorplan {
    # Magic 8.3 on the typical style of the kit, as extracted on test lines
    variable halo     8.0       ;# um, the style's sidehalo
    variable grid     0.01      ;# um, Magic's unit when it reads the offset
    variable fringe   0.02      ;# per um and aF/um2 of area cap, Magic's FRINGE_MULT
    variable spread   0.6366    ;# Magic's 2/pi, to its four places

    variable orders   {BAAB ABBA}
    variable keys     {net layer width length neighbours}
}

# ----------------------------------------------------------------------------
#  One line
# ----------------------------------------------------------------------------

# The sidewall offset that Magic applies.  It reads the offset to the
# nanometre and keeps whole units of its grid, truncated toward zero, so
# -0.045 um acts as -0.04 um and 0.004 um as none.
proc ::fan::floorplan::offset {value} {
    variable grid
    set nanometres [expr {int(0.5 + $value * 1000.0)}]
    return [expr {int($nanometres / ($grid * 1000.0)) * $grid}]
}

# Capacitance of one straight line as a dictionary: ground, in fF to the
# substrate, and sides, net -> fF of sidewall to the line beside it.  The
# ends are left out, since a line of the floorplan runs on into another
# line or a via.  As in Magic, a line at space s on one side couples
# cap * length / (s + offset) and leaves 0.6366 atan(0.02 A s) of that
# edge's fringe to the substrate, A being the area cap in aF/um2.  What the
# neighbour shields is lost, not added to the coupling, and nothing at the
# halo or beyond couples or shields.
proc ::fan::floorplan::line_cap {layer width length neighbours {path ""}} {
    variable halo
    variable fringe
    variable spread
    foreach {name value} [list width $width length $length] {
        if {![::fan::is_number $value] || $value <= 0} {
            error "the $name of a $layer line must be a positive number of um, not '$value'"
        }
    }
    if {[catch {llength $neighbours} count] || $count > 2} {
        error "a $layer line has at most one neighbour on each side, not '$neighbours'"
    }
    lassign [::fan::kit::layer_cap $layer $path] area edge
    lassign [::fan::kit::layer_sidewall $layer $path] sidewall offset
    set offset [offset $offset]

    set attofarads [expr {$area * $width * $length + $edge * (2 - $count) * $length}]
    set sides [dict create]
    foreach neighbour $neighbours {
        if {[catch {llength $neighbour} size] || $size != 2} {
            error "a neighbour of a $layer line must be {net space}, not '$neighbour'"
        }
        lassign $neighbour net space
        if {$net eq "" || ![::fan::is_number $space] || $space <= 0} {
            error "a neighbour of a $layer line must be {net space} with a positive space, not '$neighbour'"
        }
        if {$space + $offset <= 0} {
            error "a $layer line at $space um lies inside the sidewall offset of $offset um"
        }
        set coupled 0.0
        if {$space >= $halo} {
            set attofarads [expr {$attofarads + $edge * $length}]
        } else {
            set attofarads [expr {$attofarads + $edge * $length * $spread * atan($fringe * $area * $space)}]
            set coupled [expr {$sidewall * $length / ($space + $offset) * 1e-3}]
        }
        if {[dict exists $sides $net]} {
            set coupled [expr {$coupled + [dict get $sides $net]}]
        }
        dict set sides $net $coupled
    }
    return [dict create ground [expr {$attofarads * 1e-3}] sides $sides]
}

# ----------------------------------------------------------------------------
#  Nets
# ----------------------------------------------------------------------------

# The signal nets of a layout budget, in the order of its wiring, or
# without a budget every net that one may name.
proc ::fan::floorplan::signals {budget} {
    if {$budget eq ""} {
        return $::fan::check::budget_nets
    }
    set nets [dict keys [dict get $budget wire]]
    foreach pair [dict keys [dict get $budget coupling]] {
        foreach net [split $pair :] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# The key of a pair of signal nets: as the budget's coupling writes it,
# else the earlier net of the signals first.
proc ::fan::floorplan::pair_key {first second signals written} {
    foreach key [list $first:$second $second:$first] {
        if {$key in $written} {
            return $key
        }
    }
    if {[lsearch -exact $signals $first] < [lsearch -exact $signals $second]} {
        return $first:$second
    }
    return $second:$first
}

# The estimate of the lines of a floorplan as {nets NET -> fF, pairs A:B
# -> fF}.  A net's figure is its substrate capacitance and its sidewall to
# every neighbour that is no signal net of the budget, and a pair of signal
# nets holds their sidewall under the key of pair_key.  Two lines side by
# side may each name the other, so a pair's sidewall is the larger of its
# two sides' sums and never their total.
proc ::fan::floorplan::estimate {lines {budget ""} {path ""}} {
    variable keys
    set signals [signals $budget]
    set written [expr {$budget eq "" ? {} : [dict keys [dict get $budget coupling]]}]
    set ground [dict create]
    set sides [dict create]
    set index 0
    foreach line $lines {
        incr index
        if {[catch {dict size $line}]} {
            error "line $index of the floorplan is no dictionary: '$line'"
        }
        foreach key $keys {
            if {![dict exists $line $key]} {
                error "line $index of the floorplan has no $key"
            }
        }
        lassign [lmap key $keys {dict get $line $key}] net layer width length neighbours
        if {[catch {line_cap $layer $width $length $neighbours $path} result]} {
            error "line $index of the floorplan, net $net: $result"
        }
        dict set ground $net [expr {[value $ground $net] + [dict get $result ground]}]
        dict for {other ff} [dict get $result sides] {
            if {$other ne $net} {
                dict set sides $net $other [expr {[value $sides $net $other] + $ff}]
            }
        }
    }

    set nets $ground
    set pairs [dict create]
    set done {}
    dict for {first others} $sides {
        foreach second [dict keys $others] {
            set pair [lsort [list $first $second]]
            if {$pair in $done} {
                continue
            }
            lappend done $pair
            set ff [expr {max([value $sides $first $second], [value $sides $second $first])}]
            set signal_first [expr {$first in $signals}]
            set signal_second [expr {$second in $signals}]
            if {$signal_first && $signal_second} {
                dict set pairs [pair_key $first $second $signals $written] $ff
                continue
            }
            if {!$signal_second && [dict exists $nets $first]} {
                dict set nets $first [expr {[dict get $nets $first] + $ff}]
            }
            if {!$signal_first && [dict exists $nets $second]} {
                dict set nets $second [expr {[dict get $nets $second] + $ff}]
            }
        }
    }
    return [dict create nets $nets pairs $pairs]
}

proc ::fan::floorplan::value {table args} {
    if {[dict exists $table {*}$args]} {
        return [dict get $table {*}$args]
    }
    return 0.0
}

# ----------------------------------------------------------------------------
#  Budget
# ----------------------------------------------------------------------------

# Every figure of an estimate held against the layout budget as rows {name
# figure budget state}, state being over, within or absent, with the
# meaning of the extracted figures, because the estimate is held by the
# same step as an extraction: each net's substrate figure stands as its
# capacitance to VSS and each pair's sidewall between its two nets.
proc ::fan::floorplan::held {estimate budget} {
    set table [dict create caps {} names {}]
    dict for {net ff} [dict get $estimate nets] {
        set table [::fan::parasitics::name $table $net]
        dict set table caps [::fan::parasitics::key $net] VSS $ff
    }
    dict for {pair ff} [dict get $estimate pairs] {
        lassign [lmap net [split $pair :] {::fan::parasitics::key $net}] first second
        dict set table caps $first $second $ff
        dict set table caps $second $first $ff
    }
    return [::fan::parasitics::held $table $budget]
}

# The held rows as an aligned table.
proc ::fan::floorplan::table {rows} {
    return [::fan::parasitics::held_table $rows estimate]
}

# The lines of a floorplan summed by net, layer, width and neighbours, as
# the aligned text of the floorplan table: the length of each group and
# its estimate, ground and sidewall together.
proc ::fan::floorplan::breakdown {lines {path ""}} {
    set groups [dict create]
    foreach line $lines {
        set sides [lmap neighbour [dict get $line neighbours] {
            format "%s at %.2f" {*}$neighbour
        }]
        set key [list [dict get $line net] [dict get $line layer] [format %.2f [dict get $line width]] \
            [expr {[llength $sides] ? [join [lsort $sides] ", "] : "none"}]]
        set cap [line_cap [dict get $line layer] [dict get $line width] [dict get $line length] \
            [dict get $line neighbours] $path]
        set ff [expr {[dict get $cap ground] + [::tcl::mathop::+ 0.0 {*}[dict values [dict get $cap sides]]]}]
        if {![dict exists $groups $key]} {
            dict set groups $key {0.0 0.0}
        }
        lassign [dict get $groups $key] length total
        dict set groups $key [list [expr {$length + [dict get $line length]}] [expr {$total + $ff}]]
    }
    set out [list [format "%-7s %-7s %6s %9s %9s   %s" net layer width "length" "fF" neighbours]]
    foreach key [lsort -index 0 [dict keys $groups]] {
        lassign $key net layer width sides
        lassign [dict get $groups $key] length total
        lappend out [format "%-7s %-7s %6s %9.1f %9.2f   %s" $net $layer $width $length $total $sides]
    }
    return [join $out "\n"]
}

# The smaller margin of S and Y, which the array order is chosen by.
proc ::fan::floorplan::room {rows order} {
    set margins {}
    foreach net {S Y} {
        set row [lsearch -inline -exact -index 0 $rows $net]
        if {$row eq "" || [lindex $row 3] eq "absent"} {
            error "order $order: the floorplan holds no figure of $net against the budget"
        }
        lassign $row name figure limit
        lappend margins [expr {$limit - $figure}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

proc ::fan::floorplan::run {args} {
    variable orders
    set options [::fan::options $args [list \
        -sizes specs/lna_sizes.spec  -orders $orders  -out build/floorplan/lna_core.txt \
    ] "floorplan ?-sizes FILE? ?-orders LIST? ?-out FILE?"]
    set chosen_orders [dict get $options orders]
    if {[llength $chosen_orders] == 0} {
        error "-orders needs at least one array order"
    }
    foreach command {plan_lines plan_summary} {
        if {[info commands ::fan::core::$command] eq ""} {
            error "no RF core placer: ::fan::core::$command comes from fanlnasizer/core.tcl, which is not loaded"
        }
    }
    set sizes [dict get $options sizes]
    set design [::fan::lna::design $sizes]
    set budget [::fan::lna::budget $design]

    # every order
    set results [dict create]
    foreach order $chosen_orders {
        set summary [::fan::core::plan_summary $design $order]
        foreach key {S_length Y_length} {
            if {![dict exists $summary $key] || ![::fan::is_number [dict get $summary $key]]} {
                error "order $order: the core's summary has no $key"
            }
        }
        set plan [::fan::core::plan_lines $design $order]
        set rows [held [estimate $plan $budget] $budget]
        dict set results $order [dict create summary $summary rows $rows room [room $rows $order] \
            breakdown [breakdown $plan]]
    }

    # order with more room
    set best [lindex $chosen_orders 0]
    foreach order $chosen_orders {
        if {[dict get $results $order room] > [dict get $results $best room]} {
            set best $order
        }
    }

    # report
    set lines [list "Floorplan estimate of the RF core of $sizes in fF, from the kit's typical extraction values" ""]
    foreach order $chosen_orders {
        set summary [dict get $results $order summary]
        lappend lines [format "Order %s: S %.1f um, Y %.1f um, %.2f fF left under the budgets of S and Y" \
            $order [dict get $summary S_length] [dict get $summary Y_length] [dict get $results $order room]]
        lappend lines "" [table [dict get $results $order rows]] "" [dict get $results $order breakdown] ""
    }
    set others {}
    foreach order $chosen_orders {
        if {$order ne $best} {
            lappend others [format "%.2f fF of %s" [dict get $results $order room] $order]
        }
    }
    set choice [format "Order %s is chosen, leaving %.2f fF under the budgets of S and Y" \
        $best [dict get $results $best room]]
    if {[llength $others]} {
        append choice " against [join $others {, }]"
    }
    lappend lines "$choice."

    set text [join $lines "\n"]
    set out [dict get $options out]
    ::fan::write $out $text
    puts $text
    puts ""
    set rows [dict get $results $best rows]
    if {[catch {::fan::parasitics::judge $rows 1} message]} {
        error "order $best is $message"
    }
    set within [llength [lsearch -all -index 3 $rows within]]
    puts "fanlnasizer floorplan: order $best, $within figures within the layout budget, report in $out"
}
