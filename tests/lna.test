# ============================================================================
#  lna.test      schematic netlist of the LNA
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $::test_root

proc netlist_case {name} {
    set out [scratch lna_$name]
    return [run_tool netlist -sizes [file join $::cases lna_sizes_$name.spec] -netlist $out/lna.spice]
}

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every device line of a netlist as {name model nodes parameters}.
proc devices {path} {
    set result {}
    foreach line [split [text_of $path] "\n"] {
        if {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            set fields [regexp -all -inline {\S+} $rest]
            set positional {}
            set params [dict create]
            foreach field $fields {
                if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                    dict set params $key $value
                } else {
                    lappend positional $field
                }
            }
            lappend result [list $name [lindex $positional end] [lrange $positional 0 end-1] $params]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Sizing file
# ----------------------------------------------------------------------------

test sizes-missing {a missing entry stops with file and line} -body {
    netlist_case missing
} -match glob -result {1 {fanlnasizer netlist: *lna_sizes_missing.spec:*: missing parameter 'stages'}}

test sizes-garbled {a resistor with its unit stops with file and line} -body {
    netlist_case garbled
} -match glob -result {1 {fanlnasizer netlist: *lna_sizes_garbled.spec:16: 'feedback rf_ohm' must be a number above zero, not '500ohm'}}

test sizes-nokit {the made-up kit nokit stops} -body {
    netlist_case nokit
} -match glob -result {1 {fanlnasizer netlist: *lna_sizes_nokit.spec:5: unknown kit 'nokit'*}}

test sizes-quarter {a stage that is no whole number of quarter units stops} -body {
    netlist_case quarter
} -match glob -result {1 {fanlnasizer netlist: *lna_sizes_quarter.spec:13: stage b of 8.1 units is no whole number of quarter units}}

test sizes-ratio {a reference ratio below 2 stops} -body {
    netlist_case ratio
} -match glob -result {1 {fanlnasizer netlist: *reference ratio must be at least 2}}

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

proc built {} {
    if {![info exists ::built]} {
        set out [scratch lna_built]
        lassign [run_tool netlist -netlist $out/lna.spice] status output
        if {$status} {
            error $output
        }
        set ::built $out/lna.spice
    }
    return $::built
}

test committed {sch/lna.spice equals what the tool writes now} -body {
    expr {[text_of [file join $::test_root sch lna.spice]] eq [text_of [built]]}
} -result 1

test kit-devices {every device is a kit device and none carries m=} -body {
    set bad {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {$model ni {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim} || [dict exists $params m]} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test no-ideal {the netlist has no source, ideal resistor, capacitor or controlled source} -body {
    regexp -all -line -nocase {^[rcleghfbv]\S*\s} [text_of [built]]
} -result 0

test stage-fingers {each stage tile has the width and fingers of its units} -body {
    set design [::fan::lna::design [file join $::test_root specs lna_sizes.spec]]
    set result {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {[regexp {^M([NP])(A|B|C1|L|C2|D)$} $name -> kind stage]} {
            set units [dict get $design stages [string tolower $stage]]
            set unit_w [dict get $design unit [expr {$kind eq "N" ? "nmos_w" : "pmos_w"}]]
            set w [string trimright [dict get $params w] u]
            if {abs($w - $units * $unit_w) > 1e-6 || [dict get $params ng] != round($w / 2.5)} {
                lappend result $name
            }
        }
    }
    set result
} -result {}

test bodies {every stage device has its body on its own BN or BP net} -body {
    set result {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {[regexp {^M([NP])(A|B|C1|L|C2|D)$} $name -> kind stage]} {
            if {[lindex $nodes 3] ne "B$kind$stage"} {
                lappend result $name
            }
        }
    }
    set result
} -result {}

test mirror-ratio {each stage source is the reference finger times the stage current} -body {
    set design [::fan::lna::design [file join $::test_root specs lna_sizes.spec]]
    set per_finger [expr {[dict get $design reference current_ua] / 2.0}]
    set result {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {[regexp {^MS(A|B|C1|L|C2|D)$} $name -> stage]} {
            set current [expr {[dict get $design stages [string tolower $stage]] * [dict get $design rail unit_ua]}]
            set expected [expr {max(1, round($current / $per_finger))}]
            if {[dict get $params ng] != $expected} {
                lappend result "$name [dict get $params ng] not $expected"
            }
        }
    }
    set result
} -result {}

test feedback-ohm {RF, RD and RG add up to their values within 1 percent} -body {
    set design [::fan::lna::design [file join $::test_root specs lna_sizes.spec]]
    set totals [dict create RF 0.0 RD 0.0 RG 0.0]
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {[regexp {^(RF|RD|RG)\d+$} $name -> resistor]} {
            set w [string trimright [dict get $params w] u]
            set l [string trimright [dict get $params l] u]
            dict set totals $resistor [expr {[dict get $totals $resistor] + [::fan::kit::rppd_ohm $w $l]}]
        }
    }
    set result {}
    foreach {resistor key} {RF rf_ohm RD rd_ohm RG rg_ohm} {
        set target [dict get $design feedback $key]
        lappend result $resistor [expr {abs([dict get $totals $resistor] / $target - 1) < 0.01 ? "agree" : [dict get $totals $resistor]}]
    }
    set result
} -result {RF agree RD agree RG agree}

cleanupTests
