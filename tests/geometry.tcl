# ============================================================================
#  geometry.tcl      placement record reader and ring test
# ============================================================================

# Reads a placement file into a list of records, each a list of fields.
# A record of unknown kind or with a field that is not a number where a
# number belongs stops with the file and line.
proc read_place {path} {
    if {![file readable $path]} {
        error "$path:0: cannot read the placement file"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set records {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        switch -- [lindex $fields 0] {
            cell  { set numbers {} }
            pcell { set numbers {3 4 5} }
            inst  { set numbers {3 4 5} ; set count 7 }
            box   { set numbers {2 3 4 5} ; set count 6 }
            via   { set numbers {3 4} ; set count 6 }
            label { set numbers {2 3} ; set count 5 }
            path  { set numbers {} }
            default { error "$path:$number: unknown record '[lindex $fields 0]'" }
        }
        if {[info exists count] && [llength $fields] != $count} {
            error "$path:$number: [lindex $fields 0] record with [llength $fields] fields"
        }
        unset -nocomplain count
        foreach index $numbers {
            if {![string is double -strict [lindex $fields $index]]} {
                error "$path:$number: not a number: '[lindex $fields $index]'"
            }
        }
        lappend records $fields
    }
    return $records
}

# Outer boxes of the wells: every isolbox PCell (its n-well ring reaches
# 1.05 um outside the inner p-well) and every drawn NWell box.
proc well_boxes {records} {
    set wells {}
    foreach record $records {
        lassign $record kind
        if {$kind eq "pcell" && [lindex $record 2] eq "isolbox"} {
            lassign $record - name - x y
            set params [dict create]
            foreach item [lrange $record 6 end] {
                lassign [split $item =] key value
                dict set params $key [string trimright $value u]
            }
            lappend wells [list isolbox [expr {$x - 1.05}] [expr {$y - 1.05}] \
                [expr {$x + [dict get $params l] - 1.05}] [expr {$y + [dict get $params w] - 1.05}]]
        } elseif {$kind eq "box" && [lindex $record 1] eq "NWell.drawing"} {
            lappend wells [list nwell {*}[lrange $record 2 5]]
        }
    }
    return $wells
}

proc inside {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    return [expr {$ix1 >= $ox1 - 1e-9 && $iy1 >= $oy1 - 1e-9 && $ix2 <= $ox2 + 1e-9 && $iy2 <= $oy2 + 1e-9}]
}

proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# P+ guard ring pieces: Activ boxes inside a pSD box and clear of every well.
proc ring_boxes {records} {
    set wells [lmap well [well_boxes $records] {lrange $well 1 4}]
    set implants {}
    foreach record $records {
        if {[lindex $record 0] eq "box" && [lindex $record 1] eq "pSD.drawing"} {
            lappend implants [lrange $record 2 5]
        }
    }
    set ring {}
    foreach record $records {
        if {[lindex $record 0] ne "box" || [lindex $record 1] ne "Activ.drawing"} {
            continue
        }
        set activ [lrange $record 2 5]
        set doped 0
        foreach implant $implants {
            if {[inside $implant $activ]} { set doped 1 }
        }
        set clear 1
        foreach well $wells {
            if {[overlap $well $activ]} { set clear 0 }
        }
        if {$doped && $clear} {
            lappend ring $activ
        }
    }
    return $ring
}

# True when the ring pieces enclose the target box: a flood fill from the
# target over a 50 nm raster, stopped by ring cells, must not reach the
# edge of the raster.
proc ring_encloses {ring target {step 0.05}} {
    if {[llength $ring] == 0} {
        return 0
    }
    lassign $target tx1 ty1 tx2 ty2
    set xs [list $tx1 $tx2]
    set ys [list $ty1 $ty2]
    foreach piece $ring {
        lassign $piece x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 2 * $step}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 2 * $step}]
    set columns [expr {int(ceil(([tcl::mathfunc::max {*}$xs] + 2 * $step - $x0) / $step))}]
    set rows [expr {int(ceil(([tcl::mathfunc::max {*}$ys] + 2 * $step - $y0) / $step))}]

    # mark ring cells
    set blocked [dict create]
    foreach piece $ring {
        lassign $piece x1 y1 x2 y2
        set c1 [expr {int(ceil(($x1 - $x0) / $step - 0.5))}]
        set c2 [expr {int(floor(($x2 - $x0) / $step - 0.5))}]
        set r1 [expr {int(ceil(($y1 - $y0) / $step - 0.5))}]
        set r2 [expr {int(floor(($y2 - $y0) / $step - 0.5))}]
        for {set c $c1} {$c <= $c2} {incr c} {
            for {set r $r1} {$r <= $r2} {incr r} {
                dict set blocked $c,$r 1
            }
        }
    }

    # the target must not touch the ring
    set start [list [expr {int((($tx1 + $tx2) / 2.0 - $x0) / $step)}] \
                    [expr {int((($ty1 + $ty2) / 2.0 - $y0) / $step)}]]
    if {[dict exists $blocked [join $start ,]]} {
        return 0
    }
    set seen [dict create [join $start ,] 1]
    set queue [list $start]
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] c r
        incr head
        if {$c <= 0 || $r <= 0 || $c >= $columns - 1 || $r >= $rows - 1} {
            return 0
        }
        foreach {dc dr} {1 0 -1 0 0 1 0 -1} {
            set next "[expr {$c + $dc}],[expr {$r + $dr}]"
            if {![dict exists $seen $next] && ![dict exists $blocked $next]} {
                dict set seen $next 1
                lappend queue [split $next ,]
            }
        }
    }

    # every corner of the target lies in the enclosed region
    foreach {x y} [list $tx1 $ty1 $tx2 $ty1 $tx1 $ty2 $tx2 $ty2] {
        set cell "[expr {int(($x - $x0) / $step)}],[expr {int(($y - $y0) / $step)}]"
        if {![dict exists $seen $cell]} {
            return 0
        }
    }
    return 1
}
