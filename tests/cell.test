# ============================================================================
#  cell.test      fanlnasizer cell: spec checks, netlist and placement
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::test_root tests geometry.tcl]

# ----------------------------------------------------------------------------
#  Spec errors name the file and line
# ----------------------------------------------------------------------------

proc cell_case {name} {
    set out [scratch cell_$name]
    return [run_tool cell -spec [file join $::cases sfbb_inv_$name.spec] \
        -netlist $out/sfbb_inv.spice -place $out/sfbb_inv.place]
}

test spec-missing {a missing parameter stops with file and line} -body {
    cell_case missing
} -match glob -result {1 {*sfbb_inv_missing.spec:16: missing parameter 'gate'}}

test spec-garbled {a value that is no number stops with file and line} -body {
    cell_case garbled
} -match glob -result {1 {*sfbb_inv_garbled.spec:4: 'vdd' must be a number above zero, not '1.2V'}}

test spec-unbalanced {an open brace stops with the line of its entry} -body {
    cell_case unbalanced
} -match glob -result {1 {*sfbb_inv_unbalanced.spec:8: garbled entry*}}

test spec-unknown {an unknown parameter stops with file and line} -body {
    cell_case unknown
} -match glob -result {1 {*sfbb_inv_unknown.spec:*: unknown parameter 'bypass bq'}}

test spec-zero {a count of zero stops} -body {
    cell_case zero_fingers
} -match glob -result {1 {*sfbb_inv_zero_fingers.spec:8: 'pmos fingers' must be a whole number above zero*}}

test spec-nokit {a kit that does not exist stops} -body {
    cell_case nokit
} -match glob -result {1 {*sfbb_inv_nokit.spec:2: unknown kit 'nokit'*}}

test spec-no-file {a spec file that is not there stops} -body {
    run_tool cell -spec [file join $::cases no_such.spec]
} -match glob -result {1 {*no_such.spec:0: cannot read the parameter file}}

test spec-finger-below {a finger of 0.29 um is refused} -body {
    cell_case narrow
} -match glob -result {1 {*sfbb_inv_narrow.spec:7: nmos finger width 0.29 um is below 0.3 um}}

test spec-finger-limit {a finger of exactly 0.30 um is taken} -body {
    lindex [cell_case finger_limit] 0
} -result 0

test spec-offgrid {a finger off the 10 nm grid is refused} -body {
    cell_case offgrid
} -match glob -result {1 {*sfbb_inv_offgrid.spec:7: nmos finger width 2.505 um is not on the 10 nm grid}}

test spec-no-rm {half the supply on each junction leaves no RM} -body {
    cell_case no_rm
} -match glob -result {1 {*sfbb_inv_no_rm.spec:14: a body bias of 0.6 V*}}

test spec-least-rm {just under half the supply still has an RM} -body {
    lindex [cell_case least_rm] 0
} -result 0

# ----------------------------------------------------------------------------
#  Divider: netlist and placement agree
# ----------------------------------------------------------------------------

proc built {} {
    set out [scratch cell_built]
    lassign [run_tool cell -netlist $out/sfbb_inv.spice -place $out/sfbb_inv.place] status output
    if {$status} {
        error $output
    }
    return $out
}

proc netlist_resistors {path} {
    set handle [open $path]
    set result [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+w=(\S+)u\s+l=(\S+)u} $line -> name a b bulk w l]} {
            dict set result $name [list $w $l]
        }
    }
    close $handle
    return $result
}

proc placed_resistors {path} {
    set result [dict create]
    foreach record [read_place $path] {
        if {[lindex $record 0] eq "pcell" && [lindex $record 2] eq "rppd"} {
            set params [dict create]
            foreach item [lrange $record 6 end] {
                lassign [split $item =] key value
                dict set params $key [string trimright $value u]
            }
            dict set result [lindex $record 1] [list [dict get $params w] [dict get $params l]]
        }
    }
    return $result
}

test divider-agree {every rppd segment has the same w and l in both files} -body {
    set out [built]
    set netlist [netlist_resistors $out/sfbb_inv.spice]
    set placed [placed_resistors $out/sfbb_inv.place]
    set differences {}
    foreach name [lsort [concat [dict keys $netlist] [dict keys $placed]]] {
        if {![dict exists $netlist $name] || ![dict exists $placed $name]
                || [dict get $netlist $name] ne [dict get $placed $name]} {
            lappend differences $name
        }
    }
    list [dict size $netlist] [lsort -unique $differences]
} -result {24 {}}

test divider-ratio {RT, RM and RB give 0.35 V on each junction at 1.2 V} -body {
    set out [built]
    set counts [dict create RT 0 RMP 0 RMN 0 RB 0]
    dict for {name size} [netlist_resistors $out/sfbb_inv.spice] {
        regexp {^X(RT|RMP|RMN|RB)\d+$} $name -> string
        dict incr counts $string
    }
    set rt [dict get $counts RT]
    set total [expr {$rt + [dict get $counts RMP] + [dict get $counts RMN] + [dict get $counts RB]}]
    list $counts [format %.3f [expr {1.2 * $rt / $total}]]
} -result {{RT 7 RMP 5 RMN 5 RB 7} 0.350}

test divider-segment {one rppd segment against the model card formula} -body {
    # 260 ohm/sq over 10 um / 0.506 um plus two 70 ohm heads
    format %.1f [::fan::kit::rppd_ohm 0.5 10.0]
} -result 5278.3

# ----------------------------------------------------------------------------
#  Guard ring around the isolbox and the n-well
# ----------------------------------------------------------------------------

test ring-closed {the P+ ring encloses the isolbox and the PMOS well} -body {
    set out [built]
    set records [read_place $out/sfbb_inv.place]
    set ring [ring_boxes $records]
    set result {}
    foreach well [well_boxes $records] {
        lappend result [lindex $well 0] [ring_encloses $ring [lrange $well 1 4]]
    }
    set result
} -result {isolbox 1 nwell 1}

test ring-open {the ring test finds a ring with one bar left out} -body {
    set out [built]
    set records [read_place $out/sfbb_inv.place]
    set ring [ring_boxes $records]
    set wells [well_boxes $records]
    set result {}
    foreach index [lsearch -all -exact $ring [lindex $ring 0]] {
        set open [lreplace $ring $index $index]
        foreach well $wells {
            lappend result [ring_encloses $open [lrange $well 1 4]]
        }
    }
    set result
} -result {0 0}

test ring-gap {a 0.1 um gap in one bar opens the ring} -body {
    set ring {{0 0 10 0.6} {0 9.4 10 10} {0 0 0.6 10} {9.4 0 10 4.9} {9.4 5.0 10 10}}
    list [ring_encloses $ring {2 2 8 8}] \
         [ring_encloses {{0 0 10 0.6} {0 9.4 10 10} {0 0 0.6 10} {9.4 0 10 10}} {2 2 8 8}]
} -result {0 1}

test ring-touch {a well that overlaps its ring is not enclosed} -body {
    ring_encloses {{0 0 10 0.6} {0 9.4 10 10} {0 0 0.6 10} {9.4 0 10 10}} {0.3 2 8 8}
} -result 0

test ring-none {no ring pieces enclose nothing} -body {
    ring_encloses {} {2 2 8 8}
} -result 0

test ring-contacted {every ring bar carries a contact row} -body {
    set out [built]
    set records [read_place $out/sfbb_inv.place]
    set bare 0
    foreach piece [ring_boxes $records] {
        set found 0
        foreach record $records {
            if {[lindex $record 0] eq "via" && [lindex $record 1] eq "Activ"} {
                lassign $record - - - x y
                lassign $piece x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} { set found 1 }
            }
        }
        if {!$found} { incr bare }
    }
    list [llength [ring_boxes $records]] $bare
} -result {5 0}

test place-garbled {a garbled placement record stops with file and line} -body {
    read_place [file join $::cases garbled.place]
} -returnCodes error -match glob -result {*garbled.place:5: not a number: '1.0u'}

test place-unknown {an unknown placement record stops with file and line} -body {
    read_place [file join $::cases unknown.place]
} -returnCodes error -match glob -result {*unknown.place:4: unknown record 'poly'}

# ----------------------------------------------------------------------------
#  Committed netlists
# ----------------------------------------------------------------------------

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test committed-netlists {sch/sfbb_inv.spice and sch/sfbb_inv_klayout.spice equal what the tool writes now} -body {
    set out [built]
    set result {}
    foreach name {sfbb_inv.spice sfbb_inv_klayout.spice} {
        lappend result $name [expr {[text_of [file join $::test_root sch $name]] eq [text_of [file join $out $name]] ? "same" : "differs"}]
    }
    set result
} -result {sfbb_inv.spice same sfbb_inv_klayout.spice same}

test klayout-isolbox {the KLayout netlist has one isolbox of the placed size} -body {
    set out [built]
    set design [::fan::cell::design [file join $::test_root specs sfbb_inv.spec]]
    set iso [::fan::place::isolbox $design]
    set found {}
    foreach line [split [text_of [file join $out sfbb_inv_klayout.spice]] "\n"] {
        if {[regexp {^D\S+\s+BN\s+\S+\s+VSS\s+isolbox\s+l=(\S+)u\s+w=(\S+)u} $line -> l w]} {
            lappend found [expr {abs($l - [dict get $iso l]) < 1e-6 && abs($w - [dict get $iso w]) < 1e-6}]
        }
    }
    set found
} -result 1

cleanupTests
