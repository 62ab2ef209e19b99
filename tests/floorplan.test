# ============================================================================
#  floorplan.test      capacitance estimate of the floorplan
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The small sizing names its targets relative to the project root.
cd $::test_root

set ::sizes [file join $::cases parasitics_sizes.spec]

# A line of the floorplan as the core placer writes it.
proc line {net layer width length {neighbours {}}} {
    return [dict create net $net layer $layer width $width length $length neighbours $neighbours]
}

# Every figure of a dictionary to 0.001 fF, inner dictionaries in turn.
proc rounded {table} {
    set result {}
    dict for {key value} $table {
        if {[string is double -strict $value]} {
            lappend result $key [format %.3f $value]
        } else {
            lappend result $key [rounded $value]
        }
    }
    return $result
}

proc states {rows} {
    return [lmap row $rows {list [lindex $row 0] [lindex $row 3]}]
}

# ----------------------------------------------------------------------------
#  Kit values
# ----------------------------------------------------------------------------

test floorplan-sidewall-kit {sidewall cap and offset of Metal3 and Metal5, typical style of the kit's Magic rules} -body {
    list [::fan::kit::layer_sidewall metal3] [::fan::kit::layer_sidewall metal5]
} -result {{37.679 -0.045} {53.129 0.021}}

test floorplan-sidewall-unknown {a layer that is no metal stops} -body {
    ::fan::kit::layer_sidewall poly
} -returnCodes error -result {no wiring layer 'poly', expected metal1 to metal7}

test floorplan-sidewall-no-file {missing extraction rules stop} -body {
    ::fan::kit::layer_sidewall metal3 [file join $::cases no_such.tech]
} -returnCodes error -match glob -result {cannot read the kit's extraction rules at *no_such.tech}

# The cut copy keeps the Metal3 sidewall of the other styles, which must
# not stand in for the typical one.
test floorplan-sidewall-absent {rules without a typical Metal3 sidewall stop the reader and the estimate} -body {
    set path [file join $::cases floorplan_no_metal3.tech]
    list [::fan::kit::layer_sidewall metal2 $path] \
        [catch {::fan::kit::layer_sidewall metal3 $path} message] $message \
        [catch {::fan::floorplan::estimate [list [line X metal3 0.3 10.0]] {} $path} message] $message
} -match glob -result {{40.981 -0.033} 1 {*floorplan_no_metal3.tech: no typical defaultsidewall of metal3} 1 {line 1 of the floorplan, net X: *floorplan_no_metal3.tech: no typical defaultsidewall of metal3}}

test floorplan-sidewall-garbled {a garbled typical sidewall stops with file and line} -body {
    ::fan::floorplan::line_cap metal3 0.3 10.0 {} [file join $::cases floorplan_garbled.tech]
} -returnCodes error -match glob -result {*floorplan_garbled.tech:15: garbled defaultsidewall of metal3, '37.6x9'}

test floorplan-offset {Magic keeps the offset in whole 10 nm, truncated toward zero} -body {
    lmap value {-0.057 -0.045 -0.033 0.004 0.021 0.0} {format %.2f [::fan::floorplan::offset $value]}
} -result {-0.05 -0.04 -0.03 0.00 0.02 0.00}

# ----------------------------------------------------------------------------
#  One line
# ----------------------------------------------------------------------------

# Metal3 0.3 um by 100 um with Y 0.5 um away on one side: area 11.994 * 30
# = 359.82 aF, the free edge 31.352 * 100 = 3135.2 aF, the edge facing Y
# 3135.2 * 0.6366 * atan(0.02 * 11.994 * 0.5) = 238.25 aF, and the
# sidewall 37.679 * 100 / (0.5 - 0.04) = 8191.09 aF.
test floorplan-hand {one Metal3 line with one neighbour against area, edges and sidewall by hand} -body {
    set hand_ground [expr {(11.994 * 0.3 * 100.0 + 31.352 * 100.0
        + 31.352 * 100.0 * 0.6366 * atan(0.02 * 11.994 * 0.5)) * 1e-3}]
    set hand_sidewall [expr {37.679 * 100.0 / (0.5 - 0.04) * 1e-3}]
    set cap [::fan::floorplan::line_cap metal3 0.3 100.0 {{Y 0.5}}]
    list [format %.3f $hand_ground] [format %.3f $hand_sidewall] [rounded $cap]
} -result {3.733 8.191 {ground 3.733 sides {Y 8.191}}}

test floorplan-lone {a line without neighbours has area and both edges, and no sidewall} -body {
    rounded [::fan::floorplan::line_cap metal3 0.3 100.0 {}]
} -result {ground 6.630 sides {}}

test floorplan-sides-order {two neighbours at one space give the same figures in either order, on the line and in the estimate} -body {
    set first [::fan::floorplan::line_cap metal3 0.3 100.0 {{VSS 0.5} {Y 0.5}}]
    set second [::fan::floorplan::line_cap metal3 0.3 100.0 {{Y 0.5} {VSS 0.5}}]
    list [rounded $first] [format %.3f [dict get $second ground]] \
        [format %.3f [dict get $second sides VSS]] [format %.3f [dict get $second sides Y]] \
        [rounded [::fan::floorplan::estimate [list [line X metal3 0.3 100.0 {{VSS 0.5} {Y 0.5}}]]]] \
        [rounded [::fan::floorplan::estimate [list [line X metal3 0.3 100.0 {{Y 0.5} {VSS 0.5}}]]]]
} -result {{ground 0.836 sides {VSS 8.191 Y 8.191}} 0.836 8.191 8.191 {nets {X 9.027} pairs {X:Y 8.191}} {nets {X 9.027} pairs {X:Y 8.191}}}

test floorplan-sides-unequal {unequal neighbours in either order keep each its own sidewall and the same ground} -body {
    set first [::fan::floorplan::line_cap metal3 0.3 100.0 {{VSS 0.5} {Y 1.0}}]
    set second [::fan::floorplan::line_cap metal3 0.3 100.0 {{Y 1.0} {VSS 0.5}}]
    list [rounded $first] [format %.3f [dict get $second ground]] \
        [format %.3f [dict get $second sides VSS]] [format %.3f [dict get $second sides Y]] \
        [rounded [::fan::floorplan::estimate [list [line X metal3 0.3 100.0 {{VSS 0.5} {Y 1.0}}]]]] \
        [rounded [::fan::floorplan::estimate [list [line X metal3 0.3 100.0 {{Y 1.0} {VSS 0.5}}]]]]
} -result {{ground 1.068 sides {VSS 8.191 Y 3.925}} 1.068 8.191 3.925 {nets {X 9.259} pairs {X:Y 3.925}} {nets {X 9.259} pairs {X:Y 3.925}}}

test floorplan-halo {a neighbour at the 8 um halo neither couples nor shields} -body {
    list [rounded [::fan::floorplan::line_cap metal3 0.3 100.0 {{Y 7.95}}]] \
        [rounded [::fan::floorplan::line_cap metal3 0.3 100.0 {{Y 8.0}}]]
} -result {{ground 5.666 sides {Y 0.476}} {ground 6.630 sides {Y 0.000}}}

test floorplan-same-side-net {two neighbours of one net add up} -body {
    rounded [::fan::floorplan::line_cap metal3 0.3 100.0 {{VSS 0.5} {VSS 1.0}}]
} -result {ground 1.068 sides {VSS 12.116}}

test floorplan-bad-lines {a line of no size, three neighbours or a neighbour without its space stop} -body {
    lmap arguments {
        {metal3 0 100.0 {}}
        {metal3 0.3 long {}}
        {metal3 0.3 100.0 {{A 1.0} {B 1.0} {C 1.0}}}
        {metal3 0.3 100.0 {{A}}}
        {metal3 0.3 100.0 {{A -1.0}}}
        {metal3 0.3 100.0 {{A 0.03}}}
        {metal9 0.3 100.0 {}}
    } {
        catch {::fan::floorplan::line_cap {*}$arguments} message
        set message
    }
} -result {{the width of a metal3 line must be a positive number of um, not '0'} {the length of a metal3 line must be a positive number of um, not 'long'} {a metal3 line has at most one neighbour on each side, not '{A 1.0} {B 1.0} {C 1.0}'} {a neighbour of a metal3 line must be {net space}, not 'A'} {a neighbour of a metal3 line must be {net space} with a positive space, not 'A -1.0'} {a metal3 line at 0.03 um lies inside the sidewall offset of -0.04 um} {no wiring layer 'metal9', expected metal1 to metal7}}

# ----------------------------------------------------------------------------
#  Calibration against Magic
# ----------------------------------------------------------------------------

# The rows of tests/cases/floorplan_magic.txt were extracted by Magic 8.3.629
# on the kit's typical style with tests/cases/floorplan_magic.py: Metal3 lines
# 0.3 um by 100 um alone, beside one line at 0.21, 0.5, 1, 2, 4 and 8 um and
# between two at 0.5 and 1 um, and Metal1, 2, 4 and 5 at 0.21 um.  The
# estimate leaves out the two line ends of 0.3 um that Magic counts, about
# 0.02 fF of each ground.
test floorplan-magic {the estimate agrees within 15 percent with Magic 8.3.629 on every case of floorplan_magic.txt} -body {
    set misses {}
    set count 0
    foreach row [split [::fan::read_file [file join $::cases floorplan_magic.txt]] "\n"] {
        if {[string trim $row] eq "" || [string index $row 0] eq "#"} {
            continue
        }
        lassign $row name layer width length spaces ground couplings
        set neighbours {}
        set extracted [list $ground]
        if {$spaces ne "-"} {
            foreach space [split $spaces ,] {
                lappend neighbours [list B[llength $neighbours] $space]
            }
            lappend extracted {*}[split $couplings ,]
        }
        set cap [::fan::floorplan::line_cap $layer $width $length $neighbours]
        set estimated [list [dict get $cap ground] {*}[dict values [dict get $cap sides]]]
        foreach magic $extracted estimate $estimated {
            incr count
            if {abs($estimate - $magic) > 0.15 * abs($magic)} {
                lappend misses [format "%s: %.3f fF against %.3f fF of Magic" $name $estimate $magic]
            }
        }
    }
    list $count $misses
} -result {24 {}}

# ----------------------------------------------------------------------------
#  Nets
# ----------------------------------------------------------------------------

test floorplan-estimate-nets {sidewall to VSS adds to the ground, a signal pair is held apart and a net's own line only shields} -body {
    rounded [::fan::floorplan::estimate [list \
        [line X metal3 0.3 100.0 {{VSS 0.5} {X 0.5}}] \
        [line X metal3 0.3 50.0 {{Y 1.0}}] \
        [line Y metal4 0.5 20.0]]]
} -result {nets {X 11.010 Y 1.253} pairs {X:Y 1.962}}

test floorplan-pair-named-twice {two lines that name each other count their sidewall once} -body {
    set once [::fan::floorplan::estimate [list [line X metal3 0.3 100.0 {{Y 1.0}}] [line Y metal3 0.3 100.0]]]
    set twice [::fan::floorplan::estimate [list [line X metal3 0.3 100.0 {{Y 1.0}}] \
        [line Y metal3 0.3 100.0 {{X 1.0}}]]]
    list [rounded [dict get $once pairs]] [rounded [dict get $twice pairs]]
} -result {{X:Y 3.925} {X:Y 3.925}}

test floorplan-pair-key {the pair key follows the order of the nets that a budget may name, whichever line names the pair, and a budget finds it in both orders} -body {
    set estimate [::fan::floorplan::estimate [list [line Y metal3 0.3 100.0 {{X 1.0}}] [line X metal3 0.3 100.0] \
        [line S metal3 0.3 100.0]]]
    set figures {}
    foreach pair {X:Y Y:X S:X X:RFIN} {
        set budget [dict create wire {X 50.0} plate {} coupling [list $pair 1.0]]
        lassign [lsearch -inline -index 0 [::fan::floorplan::held $estimate $budget] $pair] - figure - state
        lappend figures [if {$figure eq ""} {set state} {format %.3f $figure}]
    }
    list [dict keys [dict get $estimate pairs]] {*}$figures
} -result {X:Y 3.925 3.925 0.000 absent}

test floorplan-pair-key-budget {with a budget the pair key is written as its coupling table writes it} -body {
    set budget [dict create wire {RFIN 5.0 X 20.0 Y 20.0 S 20.0} plate {} coupling {S:X 1.0 Y:X 1.0}]
    set lines [list [line X metal3 0.3 100.0 {{Y 1.0} {S 2.0}}] [line RFIN metal3 0.3 10.0 {{Y 1.0}}]]
    rounded [dict get [::fan::floorplan::estimate $lines $budget] pairs]
} -result {Y:X 3.925 S:X 1.922 RFIN:Y 0.392}

test floorplan-non-signal-pair {a net outside the budget couples into the ground of the nets beside it} -body {
    rounded [::fan::floorplan::estimate [list [line X metal3 0.3 100.0 {{BPA 1.0}}] [line BPA metal3 0.3 100.0 {{VDD 0.5}}]]]
} -result {nets {X 7.890 BPA 11.924} pairs {}}

test floorplan-bad-estimate {a line without its layer stops, naming the line} -body {
    ::fan::floorplan::estimate [list [line X metal3 0.3 100.0] [dict create net Y width 0.3 length 1.0 neighbours {}]]
} -returnCodes error -result {line 2 of the floorplan has no layer}

# ----------------------------------------------------------------------------
#  Budget
# ----------------------------------------------------------------------------

# X and Y side by side at 1 um, X with VSS on its other side.
proc two_nets {} {
    return [::fan::floorplan::estimate [list \
        [line X metal3 0.3 100.0 {{VSS 0.5} {Y 1.0}}] \
        [line Y metal3 0.3 100.0]]]
}

test floorplan-held-edges {a net 0.01 fF past its budget is over and one 0.01 fF inside is within} -body {
    set estimate [two_nets]
    set x [dict get $estimate nets X]
    set y [dict get $estimate nets Y]
    set budget [dict create wire [dict create X [expr {$x - 0.01}] Y [expr {$y + 0.01}]] plate {} \
        coupling [dict create X:Y 10.0]]
    states [::fan::floorplan::held $estimate $budget]
} -result {{X over} {Y within} {X:Y within}}

test floorplan-held-partners {a pair of the budget stays out of both nets' figures, any other pair is counted in them} -body {
    set estimate [two_nets]
    set apart [dict create wire {X 20.0 Y 20.0} plate {} coupling {X:Y 5.0}]
    set together [dict create wire {X 20.0 Y 20.0} plate {} coupling {X:S 5.0}]
    lmap budget [list $apart $together] {
        lmap row [::fan::floorplan::held $estimate $budget] {
            if {[lindex $row 1] eq ""} {
                string cat -
            } else {
                format %.3f [lindex $row 1]
            }
        }
    }
} -result {{9.259 6.630 3.925} {13.184 10.555 -}}

test floorplan-held-reversed {a coupling written Y:X in the budget is held against the estimate's X:Y} -body {
    set budget [dict create wire {X 20.0 Y 20.0} plate {} coupling {Y:X 3.9}]
    lmap row [::fan::floorplan::held [two_nets] $budget] {
        list [lindex $row 0] [format %.3f [lindex $row 1]] [lindex $row 3]
    }
} -result {{X 9.259 within} {Y 6.630 within} {Y:X 3.925 over}}

test floorplan-held-plate {a net is held to its wiring and its plate} -body {
    set budget [dict create wire {X 5.0} plate {X 4.5} coupling {X:Y 5.0}]
    lmap row [::fan::floorplan::held [two_nets] $budget] {
        list [lindex $row 0] [format %.2f [lindex $row 2]] [lindex $row 3]
    }
} -result {{X 9.50 within} {X:Y 5.00 within}}

test floorplan-held-absent {a budgeted net that the floorplan does not draw is absent, and so is its pair} -body {
    set budget [dict create wire {X 20.0 S 20.0} plate {} coupling {X:S 1.0}]
    ::fan::floorplan::held [two_nets] $budget
} -match glob -result {{X 13.18* 20.0 within} {S {} 20.0 absent} {X:S {} 1.0 absent}}

test floorplan-table {the table aligns estimate, budget, margin and verdict} -body {
    ::fan::floorplan::table {{X 9.174 10.0 within} {Y 12.5 10.0 over} {S {} 20.0 absent}}
} -result {net                    estimate     budget     margin   verdict
X                          9.17      10.00       0.83   within
Y                         12.50      10.00      -2.50   over
S                             -      20.00          -   absent}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

test floorplan-step-usage {an unknown option fails with the usage} -body {
    run_tool floorplan -bogus 1
} -match glob -result {1 {fanlnasizer floorplan: usage: fanlnasizer floorplan ?-sizes FILE? ?-orders LIST? ?-out FILE?}}

# The placer is set aside here, in case core.tcl is loaded, and put back.
test floorplan-step-no-core {without the core placer the step fails naming core.tcl} -setup {
    foreach command {plan_lines plan_summary} {
        if {[info commands ::fan::core::$command] ne ""} {
            rename ::fan::core::$command ::fan::core::set_aside_$command
        }
    }
} -body {
    ::fan::floorplan::run -sizes $::sizes -out [file join [scratch floorplan_no_core] core.txt]
} -cleanup {
    foreach command {plan_lines plan_summary} {
        if {[info commands ::fan::core::set_aside_$command] ne ""} {
            rename ::fan::core::set_aside_$command ::fan::core::$command
        }
    }
} -returnCodes error -result {no RF core placer: ::fan::core::plan_lines comes from fanlnasizer/core.tcl, which is not loaded}

# Stand-in for the core placer: lone Metal3 lines, 6.630 fF per 100 um.
# BAAB leaves 3.48 fF under S (budget 30) and ABBA 5.75 fF under Y
# (budget 20); LONG draws S past its budget.
set ::plans {
    BAAB {S 400.0 Y 200.0}
    ABBA {S 300.0 Y 215.0}
    LONG {S 460.0 Y 100.0}
}

proc run_plans {orders} {
    namespace eval ::fan::core {}
    proc ::fan::core::plan_summary {design order} {
        set lengths [dict get $::plans $order]
        return [dict create S_length [dict get $lengths S] Y_length [dict get $lengths Y]]
    }
    proc ::fan::core::plan_lines {design order} {
        set result {}
        dict for {net length} [dict get $::plans $order] {
            lappend result [line $net metal3 0.3 $length]
        }
        lappend result [line X metal3 0.3 100.0]
        return $result
    }
    set out [file join [scratch floorplan_step] lna_core.txt]
    set status [catch {::fan::floorplan::run -sizes $::sizes -orders $orders -out $out} message]
    return [list $status $message [::fan::read_file $out]]
}

test floorplan-step-choice {the order with more room under S and Y is chosen and the report lists every order} -body {
    lassign [run_plans {BAAB ABBA}] status message report
    list $status \
        [regexp -line {^Order BAAB: S 400\.0 um, Y 200\.0 um, 3\.48 fF left under the budgets of S and Y$} $report] \
        [regexp -line {^Order ABBA: S 300\.0 um, Y 215\.0 um, 5\.75 fF left under the budgets of S and Y$} $report] \
        [regexp -line {^S\s+19\.89\s+30\.00\s+10\.11\s+within$} $report] \
        [regexp -line {^RFIN\s+-\s+\S+\s+-\s+absent$} $report] \
        [regexp -line {^Order ABBA is chosen, leaving 5\.75 fF under the budgets of S and Y against 3\.48 fF of BAAB\.$} $report]
} -result {0 1 1 1 1 1}

test floorplan-step-over {the step fails when the chosen order is over its budget, after writing its report} -body {
    lassign [run_plans {LONG}] status message report
    list $status $message [regexp -line {^S\s+30\.50\s+30\.00\s+-0\.50\s+over$} $report]
} -result {1 {order LONG is over the layout budget: S by 0.50 fF} 1}

cleanupTests
