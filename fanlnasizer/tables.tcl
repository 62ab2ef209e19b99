# ============================================================================
#  tables.tcl      device, junction and inverter tables per corner
# ============================================================================

namespace eval ::fan::tables {
    variable forward_step  0.1       ;# V, body bias steps of the device tables
    variable forward_max   0.6       ;# V
    variable junction_max  0.7       ;# V, end of the junction sweep
    variable vgs_step      0.01      ;# V
    variable rail_min      0.4       ;# V, inverter rail sweep
    variable rail_max      1.4       ;# V
    variable probe_volts   0.05      ;# V across the rppd segment and the gate

    variable mos_columns      {vbs vgs id_w gm_id gds_id ft cgg_w cgd_w cdb_w}
    variable junction_columns {vf nmos_main_ijs nmos_dummy_ijs nmos_dummy_ijd
                               pmos_main_ijs pmos_dummy_ijs pmos_dummy_ijd
                               nmos_gate_ijs pmos_gate_ijs}
    variable inverter_columns {rail idd trip vbn vbp}
}

# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

proc ::fan::tables::opvar {instance model name} {
    return "@n.$instance.n$model\[$name\]"
}

# gm/ID sweep of one transistor tile: VGS over the rail, body stepped
# forward, VDS at half the rail.  The PMOS is driven with negative voltages
# from a grounded source.
proc ::fan::tables::mos_deck {corner device tile l} {
    variable forward_step
    variable forward_max
    variable vgs_step
    set vdd [dict get $corner vdd]
    set model sg13_lv_$device
    set sign [expr {$device eq "nmos" ? 1 : -1}]
    set vars {}
    foreach name {ids gm gds cgg cgsol cgdol cgd cdb cjd} {
        lappend vars [opvar x1 $model $name]
    }
    set lines {}
    lappend lines "* tables: $device l=${l}u at [dict get $corner name]"
    lappend lines [::fan::kit::header $corner]
    lappend lines "vd d 0 [expr {$sign * $vdd / 2.0}]"
    lappend lines "vg g 0 0"
    lappend lines "vb b 0 0"
    lappend lines [format "x1 d g 0 b %s w=%gu l=%gu ng=%d" $model \
        [dict get $tile w] $l [dict get $tile fingers]]
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "save v(b) [join $vars]"
    lappend lines [format "dc vg 0 %g %g vb 0 %g %g" [expr {$sign * $vdd}] \
        [expr {$sign * $vgs_step}] [expr {$sign * $forward_max}] [expr {$sign * $forward_step}]]
    lappend lines "wrdata sweep.dat v(b) [join $vars]"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines "\n"]
}

# Junction currents of each tile of the cell against forward bias, with
# every other terminal grounded, and the two passives of the divider: one
# rppd segment and the closed transmission gate at the middle of the rail.
proc ::fan::tables::junction_deck {corner design} {
    variable junction_max
    variable probe_volts
    set vdd [dict get $corner vdd]
    set vbs [dict get $design divider vbs]
    set gate [dict get $design gate]
    set middle [expr {$vdd / 2.0}]
    set half [expr {$probe_volts / 2.0}]
    set lines {}
    lappend lines "* tables: junctions and divider passives at [dict get $corner name]"
    lappend lines [::fan::kit::header $corner]
    lappend lines "vf f 0 0"
    lappend lines "ep fp 0 f 0 -1"
    foreach {device body} {nmos f pmos fp} {
        set tile [dict get $design $device]
        set model sg13_lv_$device
        lappend lines [format "x%smain 0 0 0 %s %s w=%gu l=%gu ng=%d" $device $body $model \
            [dict get $tile w] [dict get $tile l] [dict get $tile fingers]]
        lappend lines [format "x%sdummy 0 0 0 %s %s w=%gu l=%gu ng=1" $device $body $model \
            [dict get $tile finger] [dict get $tile l]]
        lappend lines [format "x%sgate 0 0 0 %s %s w=%gu l=%gu ng=1" $device $body $model \
            [dict get $gate ${device}_w] [dict get $gate l]]
    }

    # divider passives
    lappend lines "vra ra 0 [expr {$middle + $half}]"
    lappend lines "vrb rb 0 [expr {$middle - $half}]"
    lappend lines [format "xseg ra rb 0 rppd w=%gu l=%gu" \
        [dict get $design divider w] [dict get $design divider l]]
    lappend lines "vtp tp 0 [expr {$middle + $half}]"
    lappend lines "vtn tn 0 [expr {$middle - $half}]"
    lappend lines "vgate gn 0 $vdd"
    lappend lines "vbn bn 0 $vbs"
    lappend lines "vbp bp 0 [expr {$vdd - $vbs}]"
    lappend lines [format "xtgn tp gn tn bn sg13_lv_nmos w=%gu l=%gu ng=1" \
        [dict get $gate nmos_w] [dict get $gate l]]
    lappend lines [format "xtgp tp 0 tn bp sg13_lv_pmos w=%gu l=%gu ng=1" \
        [dict get $gate pmos_w] [dict get $gate l]]

    set vars {}
    foreach device {nmos pmos} {
        lappend vars [opvar x${device}main sg13_lv_$device ijs]
        lappend vars [opvar x${device}dummy sg13_lv_$device ijs]
        lappend vars [opvar x${device}dummy sg13_lv_$device ijd]
    }
    lappend vars [opvar xnmosgate sg13_lv_nmos ijs] [opvar xpmosgate sg13_lv_pmos ijs]
    lappend vars i(vra) i(vtp)
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "save [join $vars]"
    lappend lines [format "dc vf 0 %g 0.01" $junction_max]
    lappend lines "wrdata sweep.dat [join $vars]"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines "\n"]
}

# The unit cell with IN tied to OUT, enabled, against the rail that feeds it.
proc ::fan::tables::inverter_deck {corner netlist cell} {
    variable rail_min
    variable rail_max
    set lines {}
    lappend lines "* tables: unit inverter against its rail at [dict get $corner name]"
    lappend lines [::fan::kit::header $corner]
    lappend lines ".include [file normalize $netlist]"
    lappend lines "vrail rail 0 [dict get $corner vdd]"
    lappend lines "x1 io io 0 rail rail 0 $cell"
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "save i(vrail) v(io) v(x1.bn) v(x1.bp)"
    lappend lines [format "dc vrail %g %g 0.01" $rail_min $rail_max]
    lappend lines "wrdata sweep.dat i(vrail) v(io) v(x1.bn) v(x1.bp)"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
#  Table files
# ----------------------------------------------------------------------------

# Reads a wrdata file written with one scale column and a name row.
proc ::fan::tables::read_sweep {path count} {
    if {![file readable $path]} {
        error "$path:0: no sweep data"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split [string trim $text] "\n"] {
        incr number
        if {$number == 1} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count + 1} {
            error "$path:$number: expected [expr {$count + 1}] columns, found [llength $values]"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "$path:0: empty sweep"
    }
    return $rows
}

# Writes a table: a header of 'key value' comment lines, then the rows.
proc ::fan::tables::write_table {path header columns rows} {
    set lines [list "# fanlnasizer table"]
    dict for {key value} $header {
        lappend lines "# $key $value"
    }
    lappend lines "# columns [join $columns]"
    lappend lines "# rows [llength $rows]"
    foreach row $rows {
        set formatted {}
        foreach value $row {
            lappend formatted [format %.6e $value]
        }
        lappend lines [join $formatted " "]
    }
    ::fan::write $path [join $lines "\n"]
}

# Reads a table back: returns a dictionary of its header entries, columns
# and rows.  A short, long or garbled table stops with the file and line.
proc ::fan::tables::load {path {expected {}}} {
    variable loaded
    if {![file readable $path]} {
        error "$path:0: missing table"
    }

    # A table read once in a run is kept, keyed by its path and the time of
    # its last change.
    set key [list [file normalize $path] [file mtime $path] $expected]
    if {[info exists loaded] && [dict exists $loaded $key]} {
        return [dict get $loaded $key]
    }
    set table [read_table $path $expected]
    dict set loaded $key $table
    return $table
}

proc ::fan::tables::read_table {path expected} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set header [dict create]
    set rows {}
    set columns {}
    set declared -1
    set number 0
    set lines [split $text "\n"]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            set fields [regexp -all -inline {\S+} [string range $line 1 end]]
            if {$number == 1} {
                if {$fields ne {fanlnasizer table}} {
                    error "$path:1: not a fanlnasizer table"
                }
                continue
            }
            set key [lindex $fields 0]
            set value [lrange $fields 1 end]
            switch -- $key {
                columns { set columns $value }
                rows {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "$path:$number: garbled row count '$value'"
                    }
                    set declared $value
                }
                default { dict set header $key $value }
            }
            continue
        }
        if {[llength $columns] == 0 || $declared < 0} {
            error "$path:$number: data before the columns and rows lines"
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "$path:$number: expected [llength $columns] values, found [llength $values]"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {$number == 0 || $declared < 0} {
        error "$path:$number: no header"
    }
    if {[llength $rows] != $declared} {
        error "$path:$number: table holds [llength $rows] rows of the $declared declared, it is truncated"
    }
    if {$expected ne "" && [join $columns] ne [join $expected]} {
        error "$path:0: columns '$columns' are not the expected '$expected'"
    }
    return [dict create path $path header $header columns $columns rows $rows]
}

# One column of a loaded table as a list.
proc ::fan::tables::column {table name} {
    set index [lsearch -exact [dict get $table columns] $name]
    if {$index < 0} {
        error "[dict get $table path]:0: no column '$name'"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# A header entry of a loaded table that must be a number.
proc ::fan::tables::number {table key} {
    set path [dict get $table path]
    if {![dict exists $table header $key]} {
        error "$path:0: no '$key' in the header"
    }
    set value [dict get $table header $key]
    if {![string is double -strict $value]} {
        error "$path:0: garbled '$key' in the header"
    }
    return $value
}

# ----------------------------------------------------------------------------
#  Post-processing
# ----------------------------------------------------------------------------

proc ::fan::tables::mos_rows {sweep w} {
    set pi 3.141592653589793
    set rows {}
    foreach values $sweep {
        lassign $values vgs vb ids gm gds cgg cgsol cgdol cgd cdb cjd
        set current [expr {max(abs($ids), 1e-30)}]
        set cggt [expr {abs($cgg) + abs($cgsol) + abs($cgdol)}]
        lappend rows [list [expr {abs($vb)}] [expr {abs($vgs)}] [expr {$current / $w}] \
            [expr {abs($gm) / $current}] [expr {abs($gds) / $current}] \
            [expr {abs($gm) / (2.0 * $pi * $cggt)}] [expr {$cggt / $w}] \
            [expr {(abs($cgd) + abs($cgdol)) / $w}] [expr {(abs($cdb) + abs($cjd)) / $w}]]
    }
    return $rows
}

proc ::fan::tables::junction_rows {sweep} {
    set rows {}
    foreach values $sweep {
        set row [list [lindex $values 0]]
        foreach value [lrange $values 1 8] {
            lappend row [expr {abs($value)}]
        }
        lappend rows $row
    }
    return $rows
}

proc ::fan::tables::inverter_rows {sweep} {
    set rows {}
    foreach values $sweep {
        lassign $values rail current trip vbn vbp
        lappend rows [list $rail [expr {abs($current)}] $trip $vbn $vbp]
    }
    return $rows
}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

proc ::fan::tables::plan {corners design netlist out long} {
    set cell [dict get $design cell]
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach device {nmos pmos} {
            foreach l [list [dict get $design $device l] $long] {
                set sweep ${device}_l$l
                set folder [file join $out $name $sweep]
                ::fan::kit::spiceinit $folder
                ::fan::write [file join $folder deck.sp] \
                    [mos_deck $corner $device [dict get $design $device] $l]
                lappend jobs [list "$name $sweep" $folder deck.sp]
            }
        }
        set folder [file join $out $name junction]
        ::fan::kit::spiceinit $folder
        ::fan::write [file join $folder deck.sp] [junction_deck $corner $design]
        lappend jobs [list "$name junction" $folder deck.sp]

        set folder [file join $out $name inverter]
        ::fan::kit::spiceinit $folder
        ::fan::write [file join $folder deck.sp] [inverter_deck $corner $netlist $cell]
        lappend jobs [list "$name inverter" $folder deck.sp]
    }
    return $jobs
}

proc ::fan::tables::corner_header {corner} {
    return [dict create corner [dict get $corner name] process [dict get $corner process] \
                temp [dict get $corner temp] vdd [dict get $corner vdd] \
                res [dict get $corner res] cap [dict get $corner cap]]
}

proc ::fan::tables::collect {corners design out long} {
    variable mos_columns
    variable junction_columns
    variable inverter_columns
    variable probe_volts
    foreach corner $corners {
        set name [dict get $corner name]
        set base [corner_header $corner]
        foreach device {nmos pmos} {
            set tile [dict get $design $device]
            foreach l [list [dict get $tile l] $long] {
                set sweep ${device}_l$l
                set rows [read_sweep [file join $out $name $sweep sweep.dat] 10]
                set header [dict merge $base [dict create device sg13_lv_$device \
                    w [dict get $tile w] l $l ng [dict get $tile fingers] \
                    vds [expr {[dict get $corner vdd] / 2.0}]]]
                write_table [file join $out $name $sweep.tbl] $header $mos_columns \
                    [mos_rows $rows [dict get $tile w]]
            }
        }

        set sweep [read_sweep [file join $out $name junction sweep.dat] 10]
        lassign [lindex $sweep 0] - - - - - - - - - segment_amps gate_amps
        set header [dict merge $base [dict create \
            rppd_ohm [format %.6g [expr {$probe_volts / abs($segment_amps)}]] \
            gate_ohm [format %.6g [expr {$probe_volts / abs($gate_amps)}]]]]
        write_table [file join $out $name junction.tbl] $header $junction_columns \
            [junction_rows $sweep]

        set sweep [read_sweep [file join $out $name inverter sweep.dat] 4]
        set header [dict merge $base [dict create nmos_w [dict get $design nmos w] \
            pmos_w [dict get $design pmos w]]]
        write_table [file join $out $name inverter.tbl] $header $inverter_columns \
            [inverter_rows $sweep]
    }
}

proc ::fan::tables::run {args} {
    set options [::fan::options $args {
        -spec specs/sfbb_inv.spec  -limits signoff/lna.limits.toml  -netlist ""
        -out build/tables  -corners all  -jobs 0  -long 0.5
    } "tables ?-spec FILE? ?-limits FILE? ?-netlist FILE? ?-out DIR? ?-corners LIST? ?-jobs N? ?-long L?"]
    dict with options {
        set limits_path $limits
        set names $corners
    }
    if {![string is integer -strict $jobs] || $jobs < 0} {
        error "-jobs must be a whole number, not '$jobs'"
    }
    if {![string is double -strict $long] || $long <= 0} {
        error "-long must be a length in um, not '$long'"
    }
    set design [::fan::cell::design $spec]
    if {$netlist eq ""} {
        set netlist sch/[dict get $design cell].spice
    }
    if {![file readable $netlist]} {
        error "$netlist:0: cannot read the cell netlist"
    }
    set limits [::fan::limits::read $limits_path]
    set corners [::fan::limits::select [::fan::limits::corners $limits] $names]

    set plan [plan $corners $design $netlist $out $long]
    puts "fanlnasizer tables: [llength $plan] ngspice runs at [llength $corners] corners, up to [expr {$jobs > 0 ? min($jobs, [::fan::jobs::cores]) : [::fan::jobs::cores]}] at a time"
    ::fan::jobs::run $plan $jobs
    collect $corners $design $out $long
    puts "fanlnasizer tables: wrote [llength $plan] tables under $out"
}
