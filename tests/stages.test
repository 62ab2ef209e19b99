# ============================================================================
#  stages.test      placement of the LNA's periphery cells
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc slot_names {slots} {
    return [lmap slot $slots {dict get $slot device name}]
}

proc tile {name} {
    return [dict create device [dict create name $name] dummies 1]
}

# ----------------------------------------------------------------------------
#  Netlist reading
# ----------------------------------------------------------------------------

test read-chain {a cell's ports and devices with their nodes and sizes} -body {
    lassign [::fan::stages::read_cell [file join $::cases stages_chain.spice]] name ports devices
    set first [lindex $devices 0]
    list $name $ports [llength $devices] [dict get $first name] [dict get $first nodes] \
        [dict get $first w] [dict get $first l] [dict get $first ng]
} -result {stages_chain {X Y S VDD VSS BNA BNB} 20 RT1 {VDD RT_1 VSS} 0.5 10 1}

test read-missing {a missing netlist fails} -body {
    ::fan::stages::read_cell [file join $::cases no_such.spice]
} -returnCodes error -match glob -result {*no_such.spice: cannot read the cell netlist}

test read-garbled {a device of no kit model fails, naming its line} -body {
    ::fan::stages::read_cell [file join $::cases stages_garbled.spice]
} -returnCodes error -match glob -result {*stages_garbled.spice:7: Q1 is no kit device with its nodes}

test read-no-width {a transistor with no width fails} -body {
    ::fan::stages::read_cell [file join $::cases stages_no_width.spice]
} -returnCodes error -match glob -result {*stages_no_width.spice:6: MN has no w in um}

test read-no-subckt {a file with no subcircuit fails} -body {
    set path [file join [scratch stages_read] empty.spice]
    ::fan::write $path "* nothing here"
    ::fan::stages::read_cell $path
} -returnCodes error -match glob -result {*empty.spice: no .subckt}

# ----------------------------------------------------------------------------
#  Slots
# ----------------------------------------------------------------------------

test centroid-a-first {A before B in the netlist, A in the middle: B A A B} -body {
    slot_names [::fan::stages::common_centroid [lmap name {MNA_1 MNA_2 MNB_1 MNB_2} {tile $name}] MNA]
} -result {MNB_1 MNA_1 MNA_2 MNB_2}

test centroid-b-first {B before A in the netlist, A in the middle: B A A B} -body {
    slot_names [::fan::stages::common_centroid [lmap name {MNB_1 MNA_1 MNA_2 MNB_2} {tile $name}] MNA]
} -result {MNB_1 MNA_1 MNA_2 MNB_2}

test centroid-no-centre {without a centre device the first one is outside: A B B A} -body {
    slot_names [::fan::stages::common_centroid [lmap name {MNA_1 MNB_1 MNB_2 MNA_2} {tile $name}]]
} -result {MNA_1 MNB_1 MNB_2 MNA_2}

test slots-chain {the transistors in netlist order, dummies go with their tile} -body {
    lassign [::fan::stages::read_cell [file join $::cases stages_chain.spice]] name ports devices
    set slots [::fan::stages::slots $devices]
    list [slot_names $slots] [lmap slot $slots {dict get $slot dummies}]
} -result {{MNB_1 MNA_1 MNA_2 MNB_2 MW MS} {1 1 1 1 0 0}}

test slots-enclosure {an isolbox on a body of its own, a well for a PMOS, none on VSS} -body {
    lassign [::fan::stages::read_cell [file join $::cases stages_chain.spice]] name ports devices
    lmap slot [::fan::stages::slots $devices] {::fan::stages::enclosure [dict get $slot device]}
} -result {isolbox isolbox isolbox isolbox well bare}

test pitch-dog-bone {a finger below a contact's width moves the gates out} -body {
    list [::fan::stages::pitch {w 0.15 l 20 ng 1}] [::fan::stages::pitch {w 0.3 l 1 ng 1}] \
        [::fan::stages::pitch {w 5 l 0.13 ng 2}]
} -result {{0.37 20.44} {0.34 1.38} {0.34 0.51}}

test slot-width {a tile with dummies is two fingers wider than without} -body {
    set device {name M model sg13_lv_nmos nodes {D G S BN} w 5 l 0.13 ng 2}
    set with [::fan::stages::slot_size [dict create device $device dummies 1]]
    set without [::fan::stages::slot_size [dict create device $device dummies 0]]
    format %.3f [expr {[dict get $with width] - [dict get $without width]}]
} -result 1.020

# ----------------------------------------------------------------------------
#  Resistor bank
# ----------------------------------------------------------------------------

test bank-joined {inner nets of two rppd ends are joined, ports and shared nets are not} -body {
    lassign [::fan::stages::read_cell [file join $::cases stages_chain.spice]] name ports devices
    lsort [::fan::stages::bank_nets $devices $ports]
} -result {RS_1 RT_1 RT_2}

test bank-ends {the chain of three leaves its two outer ends, the unequal pair RS leads its join out twice} -body {
    lassign [::fan::stages::read_cell [file join $::cases stages_chain.spice]] name ports devices
    set ::fan::place::records {}
    lassign [::fan::stages::draw_bank $devices $ports 0.0 0.0] terminals
    lsort [lmap terminal $terminals {lindex $terminal 0}]
} -result {RS_1 RS_1 S VDD VSS X Y Y}

test bank-unequal-join {a join of segments of unequal length at the top is led out instead} -body {
    set devices {
        {name R1 model rppd nodes {A N VSS} w 0.5 l 10 ng 1}
        {name R2 model rppd nodes {N B VSS} w 0.5 l 5 ng 1}
    }
    set ::fan::place::records {}
    lassign [::fan::stages::draw_bank $devices {A B} 0.0 0.0] terminals
    lsort [lmap terminal $terminals {lindex $terminal 0}]
} -result {A B N N}

# ----------------------------------------------------------------------------
#  Cells
# ----------------------------------------------------------------------------

test cell-chain {each tile, transistor and rppd segment is one PCell, four isolboxes in the KLayout netlist, seven ports and one inner trunk labelled} -body {
    set result [::fan::stages::cell [file join $::cases stages_chain.spice]]
    set place [dict get $result place]
    list [dict get $result slots] [dict get $result isolboxes] \
        [regexp -all {\npcell } $place] [regexp -all {\nDISO_} [dict get $result klayout]] \
        [regexp -all {\nlabel Metal3.text} $place] [regexp -all {\nbox Metal3.pin} $place]
} -result {6 4 16 4 8 7}

test cell-unused-port {a port that reaches no device fails} -body {
    ::fan::stages::cell [file join $::cases stages_ports.spice]
} -returnCodes error -match glob -result {*stages_ports.spice: ports SPARE reach no device}

test place-unknown-cell {a cell that is no periphery cell fails} -body {
    lassign [run_tool place -cells nokit -out [scratch stages_unknown]] status output
    list $status [string match "*no periphery cell 'nokit'*" $output]
} -result {1 1}

# The drawn input array in the core, read from the placement that the GDS
# is made of, against the sizing file: each device's active width summed over its
# tiles, without the dummy fingers, and its finger count.
test drawn-input-array {the drawn widths and fingers of A and B match specs/lna_sizes.spec} -body {
    set folder [scratch stages_drawn]
    run_tool place -out $folder -gds [file join $folder gds]
    set design [::fan::lna::design specs/lna_sizes.spec]
    set handle [open [file join $folder lna_core.place]]
    set drawn [dict create]
    foreach line [split [read $handle] "\n"] {
        if {![regexp {^pcell (M[NP][AB])\S* (nmos|pmos) \S+ \S+ \S+ w=([0-9.]+)u l=\S+ ng=(\d+)$} $line -> name cell w ng]} {
            continue
        }
        set active [expr {$ng - 2}]
        dict incr drawn "$name fingers" $active
        dict set drawn "$name width" [expr {([dict exists $drawn "$name width"] ? [dict get $drawn "$name width"] : 0.0) \
            + double($w) / $ng * $active}]
    }
    close $handle
    set rows {}
    foreach {stage kind key} {a N nmos_w a P pmos_w b N nmos_w b P pmos_w} {
        set name M$kind[string toupper $stage]
        set width [expr {[dict get $design stages $stage] * [dict get $design unit $key]}]
        lappend rows [list $name [expr {abs([dict get $drawn "$name width"] - $width) < 1e-6}] \
            [expr {[dict get $drawn "$name fingers"] == round($width / 2.5)}]]
    }
    set rows
} -result {{MNA 1 1} {MPA 1 1} {MNB 1 1} {MPB 1 1}}

# ----------------------------------------------------------------------------
#  Kit's KLayout LVS of the core
# ----------------------------------------------------------------------------

set ::script [file join $::test_root layout lvs_klayout.sh]

# Runs the LVS script on lna_core; returns {status last-line}.
proc run_lvs {args} {
    set here [pwd]
    cd $::test_root
    set status [catch {exec bash $::script lna_core {*}$args 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] "\n"] end]]
}

# A copy of the KLayout netlist of lna_core with one edit of its lines.
proc edited_netlist {name pattern replacement} {
    set handle [open [file join $::test_root sch lna_core_klayout.spice]]
    set text [read $handle]
    close $handle
    set count [regsub -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "edit '$pattern' matched $count lines"
    }
    set path [file join [scratch stages_lvs_$name] lna_core_klayout.spice]
    ::fan::write $path $text
    return $path
}

test lvs-core-match {the core matches its KLayout netlist} -body {
    run_lvs
} -result {0 {lvs_klayout: lna_core: netlists match}}

test lvs-core-half-width {a tile of A at half its width does not match} -body {
    set handle [open sch/lna_core_klayout.spice]
    set text [read $handle]
    close $handle
    if {![regexp -line {^MMNA_1 .* w=([0-9.]+)u} $text -> width]} {
        error "no tile MNA_1 in sch/lna_core_klayout.spice"
    }
    run_lvs build/gds/lna_core.gds [edited_netlist half "^(MMNA_1 .*) w=[string map {. \\.} $width]u" \
        "\\1 w=[format %g [expr {$width / 2.0}]]u"]
} -match glob -result {1 {lvs_klayout: lna_core: netlists do not match*}}

test lvs-core-no-isolbox {the netlist without the isolbox of a tile of A does not match} -body {
    run_lvs build/gds/lna_core.gds [edited_netlist isolbox {^DISO_MNA_1 .*$} {}]
} -match glob -result {1 {lvs_klayout: lna_core: netlists do not match*}}

test lvs-core-no-gds {a missing layout fails} -body {
    run_lvs [file join $::cases no_such.gds]
} -match glob -result {1 {lvs_klayout: cannot read *no_such.gds}}

# ----------------------------------------------------------------------------
#  Labels
# ----------------------------------------------------------------------------

# Records of a placement whose first field is kind, as lists of fields.
proc records_of {place kind} {
    set found {}
    foreach line [split $place "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $kind} {
            lappend found $fields
        }
    }
    return $found
}

# Every body, PMOS gate and signal node of a cell carries a label on metal
# in its placement, so that an extractor keeps its name.
test labels-cells {every BN, BP, PG net and X, Y, Z and S of the core and each periphery cell is labelled on metal} -body {
    set unlabelled {}
    set counted 0
    foreach cell [concat core $::fan::assemble::periphery] {
        set path [file join $::test_root sch lna_$cell.spice]
        lassign [::fan::stages::read_cell $path] name ports devices
        set nets [lsort -unique [concat {*}[lmap device $devices {dict get $device nodes}]]]
        set wanted [lmap net $nets {
            expr {[regexp {^(BN|BP|PG)[A-Z0-9]+$|^[XYZS]$} $net] ? $net : [continue]}
        }]
        set result [switch -- $cell {
            core    {::fan::core::cell $path ABBA}
            decap   {::fan::assemble::decap $path}
            default {::fan::stages::cell $path}
        }]
        set texts [lmap record [records_of [dict get $result place] label] {
            expr {[regexp {^(Metal[1-5]|TopMetal[12])\.text$} [lindex $record 1]] ? [lindex $record 4] : [continue]}
        }]
        foreach net $wanted {
            incr counted
            if {$net ni $texts} {
                lappend unlabelled lna_$cell:$net
            }
        }
    }
    list $unlabelled $counted
} -result {{} 34}

cleanupTests
