# ============================================================================
#  tables.test      tables, divider, check and limits reader
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The steps take their default spec and limits paths from the top folder.
cd $::test_root

set ::limits [::fan::limits::read [file join $::test_root signoff lna.limits.toml]]

proc corner {name} {
    return [lindex [::fan::limits::select [::fan::limits::corners $::limits] $name] 0]
}

# Runs one deck with ngspice in a fresh folder set up by the kit, one
# thread, and returns its printed 'name = value' lines as a dictionary.
proc simulate {folder deck} {
    ::fan::kit::spiceinit $folder
    ::fan::write [file join $folder deck.sp] $deck
    set script {cd "$1" && exec ngspice -b deck.sp}
    set status [catch {exec env PDK_ROOT=[::fan::kit::root] PDK=ihp-sg13g2 HOME=$folder \
        sh -c $script sh $folder 2>@1} output]
    if {$status} {
        error "ngspice failed in $folder:\n$output"
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

proc value {values name} {
    set key [string tolower $name]
    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
        error "ngspice printed no number for $name"
    }
    return [dict get $values $key]
}

proc relative {value reference limit} {
    set error [expr {abs($value / $reference - 1.0)}]
    return [expr {$error <= $limit ? "agree" : [format "differ %.2f %%" [expr {100.0 * $error}]]}]
}

# ----------------------------------------------------------------------------
#  Device tables against a single operating point
# ----------------------------------------------------------------------------

# Tiles of the unit inverter, written out here rather than read from the spec
set ::tiles {
    nmos {w 10   l 0.13   fingers 4   sign  1}
    pmos {w 20   l 0.13   fingers 8   sign -1}
}

proc typical_tables {} {
    if {![info exists ::typical_tables]} {
        set out [scratch tables_tt]
        lassign [run_tool tables -corners tt -jobs 4 -out $out] status output
        if {$status} {
            error $output
        }
        set ::typical_tables $out
    }
    return $::typical_tables
}

# ID and gm of the tile from the row of a device table at one bias
proc table_point {device vgs vbs} {
    set path [file join [typical_tables] tt ${device}_l0.13.tbl]
    set table [::fan::tables::load $path $::fan::tables::mos_columns]
    foreach row [dict get $table rows] {
        lassign $row row_vbs row_vgs id_w gm_id
        if {abs($row_vbs - $vbs) < 1e-6 && abs($row_vgs - $vgs) < 1e-6} {
            set id [expr {$id_w * [dict get $::tiles $device w]}]
            return [list $id [expr {$gm_id * $id}]]
        }
    }
    error "$path: no row at VBS $vbs V and VGS $vgs V"
}

# ID and gm of the tile from an op at VDS = vdd/2, the PMOS in its own sense
proc tile_op {device vgs vbs} {
    set tile [dict get $::tiles $device]
    set sign [dict get $tile sign]
    set corner [corner tt]
    set model sg13_lv_$device
    set ids "@n.x1.n$model\[ids\]"
    set gm "@n.x1.n$model\[gm\]"
    set deck [join [list \
        "* $device tile at VGS $vgs V and VBS $vbs V" \
        [::fan::kit::header $corner] \
        "vd d 0 [expr {$sign * [dict get $corner vdd] / 2.0}]" \
        "vg g 0 [expr {$sign * $vgs}]" \
        "vb b 0 [expr {$sign * $vbs}]" \
        [format "x1 d g 0 b %s w=%gu l=%gu ng=%d" $model \
            [dict get $tile w] [dict get $tile l] [dict get $tile fingers]] \
        .control op "print $ids $gm" .endc .end] "\n"]
    set values [simulate [scratch tables_op_$device] $deck]
    return [list [expr {abs([value $values $ids])}] [expr {abs([value $values $gm])}]]
}

proc compare_tile {device} {
    lassign [table_point $device 0.6 0.3] table_id table_gm
    lassign [tile_op $device 0.6 0.3] op_id op_gm
    return [list id [relative $table_id $op_id 0.01] gm [relative $table_gm $op_gm 0.01]]
}

test mos-op-nmos {NMOS table row at VGS 0.6 V, VBS 0.3 V matches an op within 1 percent at tt} -body {
    compare_tile nmos
} -result {id agree gm agree}

test mos-op-pmos {PMOS table row at VSG 0.6 V, VSB 0.3 V matches an op within 1 percent at tt} -body {
    compare_tile pmos
} -result {id agree gm agree}

# ----------------------------------------------------------------------------
#  Divider solution against the unit cell
# ----------------------------------------------------------------------------

# Segment counts as the divider step derives them from the typical table
proc design_segments {} {
    set design [::fan::cell::design [file join $::test_root specs sfbb_inv.spec]]
    set typical [::fan::tables::load [file join $::cases tables tt junction.tbl]]
    return [::fan::cell::segments [dict get [corner tt] vdd] \
        [dict get $design divider target_vbs] [dict get $design divider target_ua] \
        [::fan::tables::number $typical rppd_ohm]]
}

# Body voltages and main source junction currents of sfbb_inv with IN tied
# to OUT, PD low and PDB at VDD
proc cell_op {name} {
    set corner [corner $name]
    set vdd [dict get $corner vdd]
    set nmos {@n.xdut.xmn.nsg13_lv_nmos[ijs]}
    set pmos {@n.xdut.xmp.nsg13_lv_pmos[ijs]}
    set deck [join [list \
        "* sfbb_inv with IN tied to OUT at $name" \
        [::fan::kit::header $corner] \
        ".include [file join $::test_root sch sfbb_inv.spice]" \
        "vsupply vdd 0 $vdd" \
        "vtie in out 0" \
        "xdut in out 0 vdd vdd 0 sfbb_inv" \
        .control op "print v(xdut.bn) v(xdut.bp) $nmos $pmos" .endc .end] "\n"]
    set values [simulate [scratch tables_cell_$name] $deck]
    return [dict create vbs_n [value $values v(xdut.bn)] \
        vsb_p [expr {$vdd - [value $values v(xdut.bp)]}] \
        nmos [expr {abs([value $values $nmos])}] pmos [expr {abs([value $values $pmos])}]]
}

# Currents where the solution or the op lies at or below floor count as
# agreeing.
proc compare_divider {name floor} {
    lassign [design_segments] outer middle
    set path [file join $::cases tables $name junction.tbl]
    set table [::fan::tables::load $path $::fan::tables::junction_columns]
    set state [::fan::divider::solve $table [dict get [corner $name] vdd] $outer $middle $outer]
    set cell [cell_op $name]
    set result [list segments [list $outer $middle $outer]]
    foreach key {vbs_n vsb_p} {
        set error [expr {abs([dict get $state $key] - [dict get $cell $key])}]
        lappend result $key [expr {$error <= 5e-3 ? "agree" : [format "differ %.1f mV" [expr {1e3 * $error}]]}]
    }
    foreach device {nmos pmos} {
        set solved [dict get $state $device main]
        set simulated [dict get $cell $device]
        if {$floor > 0 && min($solved, $simulated) <= $floor} {
            lappend result $device agree
        } else {
            lappend result $device [relative $solved $simulated 0.10]
        }
    }
    return $result
}

test divider-cell-ff-hot {solved body voltages within 5 mV and main junction currents within 10 percent of the cell op at ff_hot} -body {
    compare_divider ff_hot 0
} -result {segments {7 10 7} vbs_n agree vsb_p agree nmos agree pmos agree}

test divider-cell-ss-cold {solved body voltages within 5 mV of the cell op at ss_cold, currents compared only where both exceed 1e-12 A} -body {
    compare_divider ss_cold 1e-12
} -result {segments {7 10 7} vbs_n agree vsb_p agree nmos agree pmos agree}

# ----------------------------------------------------------------------------
#  Junction current limit
# ----------------------------------------------------------------------------

test divider-over {a flat 1.01 uA on the NMOS main source fails the 1 uA row} -body {
    run_tool divider -tables [file join $::cases junction_over] -corners tt
} -match glob -result {1 {*fanlnasizer divider: junction current above 1 uA: tt nmos main junction 1.01 uA}}

test divider-under {a flat 0.99 uA on the NMOS main source passes} -body {
    run_tool divider -tables [file join $::cases junction_under] -corners tt
} -match glob -result {0 {*largest junction current 990 nA at tt, limit 1 uA*}}

test worst-last {the greatest value wins when it comes last} -body {
    ::fan::divider::worst {{tt 3.4e-12} {ff_hot 3.3e-8}}
} -result {ff_hot 3.3e-8}

test worst-first {the greatest value wins when it comes first} -body {
    ::fan::divider::worst {{ff_hot 3.3e-8} {tt 3.4e-12}}
} -result {ff_hot 3.3e-8}

test worst-garbled {a value that is no number stops} -body {
    ::fan::divider::worst {{tt 3.4e-12} {ss_cold 3.3e-8A}}
} -returnCodes error -result {corner 'ss_cold' has no number, '3.3e-8A'}

test worst-empty {no corners stop} -body {
    ::fan::divider::worst {}
} -returnCodes error -result {no corners to compare}

# The totals are the largest entries and must be passed over.
test largest-nmos {the NMOS main source is the largest junction} -body {
    ::fan::divider::largest {
        nmos {main 3.4e-9 dummy_source 1.3e-9 dummy_drain 1.3e-9 total 8.8e-9}
        pmos {main 3.3e-9 dummy_source 4.3e-10 dummy_drain 4.3e-10 total 5.0e-9}
    }
} -result {3.4e-9 {nmos main}}

test largest-pmos {a PMOS dummy drain is the largest junction} -body {
    ::fan::divider::largest {
        nmos {main 3.4e-9 dummy_source 1.3e-9 dummy_drain 1.3e-9 total 8.8e-9}
        pmos {main 3.3e-9 dummy_source 4.3e-10 dummy_drain 3.5e-9 total 1.1e-8}
    }
} -result {3.5e-9 {pmos dummy_drain}}

# ----------------------------------------------------------------------------
#  Table reader
# ----------------------------------------------------------------------------

test load-truncated {a table cut after 50 of its 71 rows stops at its last line} -body {
    ::fan::tables::load [file join $::cases truncated tt junction.tbl]
} -returnCodes error -match glob -result {*truncated/tt/junction.tbl:62: table holds 50 rows of the 71 declared, it is truncated}

test load-garbled {a word in a data line stops with file and line} -body {
    ::fan::tables::load [file join $::cases garbled tt junction.tbl]
} -returnCodes error -match glob -result {*garbled/tt/junction.tbl:30: '0.2x' is not a number}

test load-missing {a table that is not there stops} -body {
    ::fan::tables::load [file join $::cases tables no_such junction.tbl]
} -returnCodes error -match glob -result {*tables/no_such/junction.tbl:0: missing table}

test load-columns {the test tables hold the junction columns and their stamp} -body {
    set table [::fan::tables::load [file join $::cases tables ff_hot junction.tbl] \
        $::fan::tables::junction_columns]
    list [llength [dict get $table rows]] [dict get $table header corner] \
        [dict get $table header generated]
} -result {71 ff_hot {by tests/cases/make_table_cases.sh}}

test divider-one-corner {a tables folder with tt alone stops at the next corner} -body {
    run_tool divider -tables [file join $::cases one_corner]
} -match glob -result {1 {*fanlnasizer divider: *one_corner/tt_cold/junction.tbl:0: missing table}}

# ----------------------------------------------------------------------------
#  Unknown kit
# ----------------------------------------------------------------------------

test nokit-tables {the tables step stops on the kit nokit} -body {
    run_tool tables -spec [file join $::cases sfbb_inv_nokit.spec] -corners tt -jobs 4 \
        -out [scratch tables_nokit]
} -match glob -result {1 {fanlnasizer tables: *sfbb_inv_nokit.spec:2: unknown kit 'nokit'*}}

test nokit-divider {the divider step stops on the kit nokit} -body {
    run_tool divider -spec [file join $::cases sfbb_inv_nokit.spec] \
        -tables [file join $::cases tables] -corners tt
} -match glob -result {1 {fanlnasizer divider: *sfbb_inv_nokit.spec:2: unknown kit 'nokit'*}}

test nokit-check {the check step stops on the kit nokit} -body {
    run_tool check [file join $::cases lna_nokit.spec]
} -match glob -result {1 {fanlnasizer check: *lna_nokit.spec:5: unknown kit 'nokit'*}}

# ----------------------------------------------------------------------------
#  Design targets
# ----------------------------------------------------------------------------

test check-pass {the design targets pass against the limits} -body {
    run_tool check specs/lna.spec
} -match glob -result {0 {*current split 4.40 mA at tt against the 8 mA of row idd}}

test check-missing {a missing entry stops with file and line} -body {
    run_tool check [file join $::cases lna_missing.spec]
} -match glob -result {1 {fanlnasizer check: *lna_missing.spec:22: missing parameter 'load'}}

test check-garbled {a value with its unit stops with file and line} -body {
    run_tool check [file join $::cases lna_garbled.spec]
} -match glob -result {1 {fanlnasizer check: *lna_garbled.spec:14: 'supply vdd' must be a number above zero, not '1.2V'}}

test check-split-over {a split of 8.01 mA is above the idd row} -body {
    run_tool check [file join $::cases lna_split_over.spec]
} -match glob -result {1 {fanlnasizer check: *lna_split_over.spec:17: the split adds up to 8.01 mA, above the 8 mA of row idd}}

test check-split-limit {a split of exactly 8.0 mA passes} -body {
    run_tool check [file join $::cases lna_split_limit.spec]
} -match glob -result {0 {*current split 8.00 mA at tt*}}

# 2.1 + 2.7 + 0.7 + 2.1 + 0.4 sums to 8.000000000000002 in binary.
test check-split-tenths {a split of 8.0 mA given in tenths passes} -body {
    run_tool check [file join $::cases lna_split_tenths.spec]
} -match glob -result {0 {*current split 8.00 mA at tt*}}

# ----------------------------------------------------------------------------
#  Limits reader
# ----------------------------------------------------------------------------

test limits-garbled {a bound with its unit stops with file and line} -body {
    ::fan::limits::read [file join $::cases limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml:11: garbled value '8 mA'}

test limits-unclosed {an array without its closing bracket stops with file and line} -body {
    ::fan::limits::read [file join $::cases limits_unclosed.toml]
} -returnCodes error -match glob -result {*limits_unclosed.toml:12: unclosed array}

test limits-duplicate {a key given twice in a row stops with file and line} -body {
    ::fan::limits::read [file join $::cases limits_duplicate.toml]
} -returnCodes error -match glob -result {*limits_duplicate.toml:12: 'max' is given twice in this \[\[spec\]\]}

# ----------------------------------------------------------------------------
#  Job pool
# ----------------------------------------------------------------------------

test jobs-error {an unknown model fails the run and names its job alone} -body {
    set out [scratch tables_jobs]
    set header [::fan::kit::header [corner tt]]
    set jobs {}
    foreach {label model} {good sg13_lv_nmos bad nokit_nmos} {
        set folder [file join $out $label]
        ::fan::kit::spiceinit $folder
        ::fan::write [file join $folder deck.sp] [join [list "* $label model" $header \
            "vd d 0 0.6" "x1 d d 0 0 $model w=1u l=0.13u ng=1" .control op .endc .end] "\n"]
        lappend jobs [list "$label model" $folder deck.sp]
    }
    ::fan::jobs::run $jobs 2
} -returnCodes error -match glob -result {ngspice failed in: bad model (see *bad/deck.log)}

cleanupTests
