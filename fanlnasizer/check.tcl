# ============================================================================
#  check.tcl      design targets read against the locked limits
# ============================================================================

namespace eval ::fan::check {
    variable schema {
        kit     word
        limits  word
        band    {low_ghz positive high_ghz positive}
        source  {ohm positive}
        load    {cload_ff positive}
        supply  {vdd positive rail_max positive dropout positive}
        current {a positive b positive c positive d positive bias positive}
        body    {vbs positive divider_ua positive}
        input   {rf_ohm positive gmb_ms positive}
    }

    # The reference geometry of the split-gate bias and the response targets
    # of the solver are read only where they are given, so that targets
    # without them still pass; the steps that need them stop on their
    # absence.
    variable optional {
        reference {gm_ohm positive vt_ohm positive gm_fingers count vt_fingers count}
        response  {peaking_db positive budget_peaking_db positive}
        margins   {s11_db nonnegative s11_low_db nonnegative gain_db nonnegative
                   gain_low_db nonnegative peaking_db nonnegative idd_ma nonnegative}
    }
    variable divider_range {1.0 10.0}

    # signal nets that the layout budget may name
    variable budget_nets {RFIN X Y Z S RFOUT PGA PGB PGC1 PGL PGC2 PGD NGA NGC}
}

# Reads the targets and the limits they point to, and stops at the first
# entry that is missing, garbled or at odds with the limits.
proc ::fan::check::targets {path {limits_path ""}} {
    variable schema
    variable optional
    variable divider_range
    set spec [::fan::spec::read $path]
    set lines [dict get $spec lines]
    set extra [dict create]
    dict for {key type} $optional {
        if {[dict exists $spec entries $key]} {
            dict set extra $key [::fan::spec::check_value $path [dict get $lines $key] $key \
                [dict get $spec entries $key] $type]
            dict unset spec entries $key
        }
    }
    foreach key {budget coupling} {
        if {[dict exists $spec entries $key]} {
            dict set extra $key [budget_entry $path [dict get $lines $key] $key [dict get $spec entries $key]]
            dict unset spec entries $key
        }
    }
    set params [dict merge [::fan::spec::check $spec $schema] $extra]
    set at [dict create]
    foreach key [dict keys $lines] {
        dict set at $key "$path:[dict get $lines $key]"
    }
    ::fan::kit::require [dict get $params kit] [dict get $at kit]
    if {$limits_path eq ""} {
        set limits_path [dict get $params limits]
    }
    set limits [::fan::limits::read $limits_path]
    set corners [::fan::limits::corners $limits]
    set kit [dict get $limits top kit]
    if {$kit ne [dict get $params kit]} {
        error "[dict get $at kit]: kit '[dict get $params kit]' differs from '$kit' of $limits_path"
    }

    if {[dict get $params band low_ghz] >= [dict get $params band high_ghz]} {
        error "[dict get $at band]: the band's low edge must lie below its high edge"
    }
    set vdd [dict get $params supply vdd]
    foreach corner $corners {
        if {[dict get $corner vdd] != $vdd} {
            error "[dict get $at supply]: vdd $vdd differs from [dict get $corner vdd] V of corner [dict get $corner name] ($limits_path:[dict get $corner line])"
        }
    }
    if {[dict get $params supply rail_max] + [dict get $params supply dropout] > $vdd + 1e-9} {
        error "[dict get $at supply]: rail_max and the dropout of the pass device exceed vdd"
    }
    set total 0.0
    dict for {stage ma} [dict get $params current] {
        set total [expr {$total + $ma}]
    }
    set idd [::fan::limits::bound $limits idd max]
    if {$total > $idd + 1e-9} {
        error "[dict get $at current]: the split adds up to [format %g $total] mA, above the $idd mA of row idd"
    }
    if {2.0 * [dict get $params body vbs] >= $vdd} {
        error "[dict get $at body]: a body bias of [dict get $params body vbs] V on each junction leaves nothing for RM"
    }
    lassign $divider_range low high
    set divider [dict get $params body divider_ua]
    if {$divider < $low || $divider > $high} {
        error "[dict get $at body]: divider current $divider uA lies outside $low to $high uA"
    }
    return [dict create path $path params $params limits $limits corners $corners \
        total_ma $total idd_ma $idd]
}

# The layout budget in fF: budget names signal nets, coupling names pairs
# of them as A:B, each with a capacitance of zero or more.
proc ::fan::check::budget_entry {path line key value} {
    variable budget_nets
    if {[catch {dict size $value}]} {
        error "$path:$line: '$key' must be a dictionary of 'net fF' pairs"
    }
    set result [dict create]
    foreach {name ff} $value {
        if {[dict exists $result $name]} {
            error "$path:$line: '$key $name' is given twice"
        }
        if {$key eq "budget"} {
            set nets [list $name]
        } elseif {![regexp {^([^:]+):([^:]+)$} $name -> first second] || $first eq $second} {
            error "$path:$line: '$key $name' must name two different nets as A:B"
        } else {
            set nets [list $first $second]
            foreach other [dict keys $result] {
                if {[lsort [split $other :]] eq [lsort $nets]} {
                    error "$path:$line: '$key $name' repeats '$other'"
                }
            }
        }
        foreach net $nets {
            if {$net ni $budget_nets} {
                error "$path:$line: '$key $name' names no signal net, expected [join $budget_nets {, }]"
            }
        }
        if {![::fan::is_number $ff] || $ff < 0} {
            error "$path:$line: '$key $name' must be a capacitance of zero or more, not '$ff'"
        }
        dict set result $name $ff
    }
    return $result
}

# The layout budget of checked targets as {budget coupling}; stops when
# either is not given.
proc ::fan::check::budget {checked} {
    set params [dict get $checked params]
    foreach key {budget coupling} {
        if {![dict exists $params $key]} {
            error "[dict get $checked path]:0: missing parameter '$key'"
        }
    }
    return [list [dict get $params budget] [dict get $params coupling]]
}

# The reference geometry of checked targets; stops when it is not given.
proc ::fan::check::reference {checked} {
    set params [dict get $checked params]
    if {![dict exists $params reference]} {
        error "[dict get $checked path]:0: missing parameter 'reference'"
    }
    return [dict get $params reference]
}

proc ::fan::check::run {args} {
    set path specs/lna.spec
    set limits ""
    if {[llength $args] == 1} {
        set path [lindex $args 0]
    } elseif {[llength $args] == 3 && [lindex $args 1] eq "-limits"} {
        set path [lindex $args 0]
        set limits [lindex $args 2]
    } elseif {[llength $args] != 0} {
        error "usage: fanlnasizer check ?SPEC? ?-limits FILE?"
    }
    set result [targets $path $limits]
    set limits [dict get $result limits]
    set rows [llength [dict get $limits arrays spec]]
    puts "fanlnasizer check: $path read against [dict get $limits path]: $rows rows, [llength [dict get $result corners]] corners"
    puts [format "fanlnasizer check: current split %.2f mA at tt against the %g mA of row idd" \
        [dict get $result total_ma] [dict get $result idd_ma]]
}
