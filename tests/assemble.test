# ============================================================================
#  assemble.test      placement of the whole LNA
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# The core and the periphery cells of the committed netlists, as
# 'fanlnasizer place' draws them.
proc periphery_results {} {
    set results [dict create]
    foreach cell $::fan::assemble::periphery {
        set path [file join $::test_root sch lna_$cell.spice]
        if {$cell eq "decap"} {
            dict set results $cell [::fan::assemble::decap $path]
        } else {
            dict set results $cell [::fan::stages::cell $path]
        }
    }
    return $results
}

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

set ::stage_results [periphery_results]
set ::core [::fan::core::cell [file join $::test_root sch lna_core.spice] ABBA]

# ----------------------------------------------------------------------------
#  Channel
# ----------------------------------------------------------------------------

test track-order {nets of the row alone first, then shared ones, then the bias cell's alone, signals ahead of supplies} -body {
    ::fan::assemble::track_order {Y VDD PD S} {PD VDD EN VSS}
} -result {S Y PD VDD EN VSS}

test track-order-inputs {the order does not follow the order of the inputs} -body {
    ::fan::assemble::track_order {S VDD PD Y} {VSS EN VDD PD}
} -result {S Y PD VDD EN VSS}

test clash-at-space {risers exactly the riser space apart do not clash, in either order} -body {
    set one {0.0 0.4 -10.0 0.0}
    set two {1.0 0.4 -5.0 0.0}
    list [::fan::assemble::clash $one $two] [::fan::assemble::clash $two $one]
} -result {0 0}

test clash-inside-space {risers 5 nm closer than the riser space clash, in either order} -body {
    set one {0.0 0.4 -10.0 0.0}
    set two {0.995 0.4 -5.0 0.0}
    list [::fan::assemble::clash $one $two] [::fan::assemble::clash $two $one]
} -result {1 1}

test clash-heights {risers on the same x clash only when their heights come within the riser space} -body {
    list [::fan::assemble::clash {0 0.4 -10.0 -5.0} {0 0.4 -4.35 0.0}] \
        [::fan::assemble::clash {0 0.4 -4.35 0.0} {0 0.4 -10.0 -5.0}] \
        [::fan::assemble::clash {0 0.4 -10.0 -5.0} {0 0.4 -4.45 0.0}]
} -result {0 0 1}

# ----------------------------------------------------------------------------
#  Top cell
# ----------------------------------------------------------------------------

test lna-pins {RFIN at the left edge on Metal5, RFOUT where the core leaves it, the controls at the left edge, VSS on the core's rail, VDD on TopMetal2, every pin once} -body {
    set result [::fan::assemble::lna $::core $::stage_results build/gds]
    lassign [dict get $result outline] left bottom right top
    set pins {}
    foreach record [records_of [dict get $result place] label] {
        lassign $record - layer x y text
        if {[string match *.text $layer] && $text in $::fan::assemble::pins} {
            set edge [expr {abs($x - $left) < 1.0 ? "left" : (abs($x - $right) < 1.0 ? "right" : "inside")}]
            lappend pins [list $text [string map {.text ""} $layer] $edge]
        }
    }
    lsort -index 0 $pins
} -result {{EN Metal4 left} {GAIN Metal4 left} {PD Metal4 left} {RFIN Metal5 left} {RFOUT Metal3 inside} {VDD TopMetal2 inside} {VSS Metal3 inside}}

test lna-cells {the core once at the origin, each periphery cell once under it, none mirrored} -body {
    set result [::fan::assemble::lna $::core $::stage_results build/gds]
    lmap record [records_of [dict get $result place] inst] {
        list [lindex $record 1] [lindex $record 6] [expr {[lindex $record 4] >= 0 ? "core" : "below"}]
    }
} -result {{lna_core 0 core} {lna_body_ab 0 below} {lna_body_cl 0 below} {lna_body_cd 0 below} {lna_decap 0 below} {lna_bias 0 below}}

test lna-tracks {every net shared by the cells has a track of its own, the supplies 3 um wide} -body {
    set result [::fan::assemble::lna $::core $::stage_results build/gds]
    set tracks [dict get $result tracks]
    set heights [lsort -unique [lmap {net track} $tracks {lindex $track 0}]]
    list [expr {[llength $heights] == [dict size $tracks]}] \
        [lmap net {VDD VSS VSSS BNA PB} {lindex [dict get $tracks $net] 1}]
} -result {1 {3.0 3.0 3.0 0.5 0.5}}

test lna-area-parts {the parts and the space between them add up to the bounding box, the space not negative} -body {
    set result [::fan::assemble::lna $::core $::stage_results build/gds]
    set sum [::tcl::mathop::+ {*}[lmap part [dict get $result parts] {lindex $part 1}]]
    set space [lindex [lsearch -inline -index 0 [dict get $result parts] space] 1]
    list [expr {abs($sum - [dict get $result area]) < 1e-6 * [dict get $result area]}] [expr {$space >= 0}] \
        [lmap part [dict get $result parts] {lindex $part 0}]
} -result {1 1 {lna_core lna_body_ab lna_body_cl lna_body_cd lna_decap lna_bias channel space}}

test lna-missing-cell {a missing periphery cell fails} -body {
    ::fan::assemble::lna $::core [dict remove $::stage_results decap] build/gds
} -returnCodes error -result {the lna cell needs the periphery cell lna_decap}

test lna-missing-pin {a pin of lna that no cell reaches fails} -body {
    set results $::stage_results
    set pins [dict get $results bias pins]
    dict set results bias pins [lsearch -all -inline -index 0 -not $pins EN]
    ::fan::assemble::lna $::core $results build/gds
} -returnCodes error -result {no cell reaches the pins EN of lna}

test lna-inner-pin {a Metal3 port inside a periphery cell, off its top edge, fails} -body {
    set results $::stage_results
    set pins [dict get $results body_cl pins]
    lset pins 0 3 [expr {[lindex $pins 0 3] - 5.0}]
    dict set results body_cl pins $pins
    ::fan::assemble::lna $::core $results build/gds
} -returnCodes error -match glob -result {lna_body_cl leaves * inside the cell, not on Metal3 at its top edge}

test lna-core-inner-pin {a pin of the core off its lower and right edges fails} -body {
    set changed $::core
    set pins [dict get $changed pins]
    set k [lsearch -index 0 $pins ENI]
    lset pins $k 3 [expr {[lindex $pins $k 3] + 5.0}]
    dict set changed pins $pins
    ::fan::assemble::lna $changed $::stage_results build/gds
} -returnCodes error -result {lna_core leaves ENI on Metal4 inside the core, not at its lower or right edge}

test lna-core-exits-close {two exits of the core closer than the riser space fail, naming both} -body {
    set changed $::core
    set pins [dict get $changed pins]
    set eni [lsearch -index 0 $pins ENI]
    set vsss [lsearch -index 0 $pins VSSS]
    lset pins $eni 2 [expr {[lindex $pins $vsss 2] + 0.5}]
    dict set changed pins $pins
    ::fan::assemble::lna $changed $::stage_results build/gds
} -returnCodes error -match glob -result {the core's risers of * and * come too close at x = *}

test lna-no-offset {no offset of a periphery cell within the search fails} -body {
    set steps $::fan::assemble::cell_steps
    set ::fan::assemble::cell_steps 0
    set status [catch {::fan::assemble::lna $::core $::stage_results build/gds} message]
    set ::fan::assemble::cell_steps $steps
    list $status $message
} -result {1 {no offset of lna_body_ab within 0.0 um keeps its risers clear of the others}}

test lna-risers-clear {no vertical Metal3 riser of the top cell comes near another} -body {
    set result [::fan::assemble::lna $::core $::stage_results build/gds]
    set risers {}
    foreach record [records_of [dict get $result place] box] {
        lassign $record - layer x1 y1 x2 y2
        if {$layer eq "Metal3.drawing" && $y2 - $y1 > $x2 - $x1} {
            lappend risers [list [expr {($x1 + $x2) / 2.0}] [expr {$x2 - $x1}] $y1 $y2]
        }
    }
    set clashes 0
    foreach one $risers {
        foreach two $risers {
            if {$one ne $two && [::fan::assemble::clash $one $two]} {
                incr clashes
            }
        }
    }
    list [expr {[llength $risers] > 40}] $clashes
} -result {1 0}

test lna-vdd-both-ends {the TopMetal2 strap meets the core's VDD rail at both of its ends} -body {
    set result [::fan::assemble::lna $::core $::stage_results build/gds]
    lassign [dict get $::core vdd] x1 y1 x2 y2
    set xs [lmap record [records_of [dict get $result place] via] {
        lassign $record - from to x y
        expr {$from eq "TopMetal1" && $to eq "TopMetal2" ? $x : [continue]}
    }]
    list [expr {abs([tcl::mathfunc::min {*}$xs] - $x1) < 1.5}] [expr {abs([tcl::mathfunc::max {*}$xs] - $x2) < 1.5}]
} -result {1 1}

# ----------------------------------------------------------------------------
#  DC nets between the core and the periphery
# ----------------------------------------------------------------------------

test dc-only-body {a body, a supply and the bias reach the core from the periphery} -body {
    ::fan::assemble::dc_only {RFIN BNA VSSS PB} body_ab {BNA VSSS PB PD}
} -result {}

test dc-only-signal {a periphery net on a signal net of the core fails, naming the cell and the net} -body {
    ::fan::assemble::dc_only {RFIN BNA S VSSS} bias {VDD S}
} -returnCodes error -result {lna_bias reaches the signal net S of lna_core}

test dc-only-signal-order {the first signal net of the periphery cell is named, whatever the core's order} -body {
    list [catch {::fan::assemble::dc_only {Y X} bias {X Y}} one] $one \
        [catch {::fan::assemble::dc_only {X Y} bias {Y X}} two] $two
} -result {1 {lna_bias reaches the signal net X of lna_core} 1 {lna_bias reaches the signal net Y of lna_core}}

test lna-signal-net {the placer fails when a periphery cell reaches a signal net of the core, naming both} -body {
    set results $::stage_results
    set pins [dict get $results decap pins]
    lappend pins [list RFIN Metal3 [lindex $pins 0 2] [lindex $pins 0 3] 0.4]
    dict set results decap pins $pins
    ::fan::assemble::lna $::core $results build/gds
} -returnCodes error -result {lna_decap reaches the signal net RFIN of lna_core}

# ----------------------------------------------------------------------------
#  Decoupling cell
# ----------------------------------------------------------------------------

test decap-cell {the four capacitors of VSSS in two columns, VSSS and VSS at the top edge on Metal3} -body {
    set result [::fan::assemble::decap [file join $::test_root sch lna_decap.spice]]
    lassign [dict get $result outline] - - - top
    list [llength [records_of [dict get $result place] pcell]] \
        [lmap pin [dict get $result pins] {list [lindex $pin 0] [lindex $pin 1] [expr {abs([lindex $pin 3] - $top) < 1e-6}]}]
} -result {4 {{VSSS Metal3 1} {VSS Metal3 1}}}

test decap-not-cap {a decoupling cell with a device other than a capacitor fails} -body {
    ::fan::assemble::decap [file join $::cases core_orphan.spice]
} -returnCodes error -match glob -result {*core_orphan.spice: * is no cap_cmim}

# ----------------------------------------------------------------------------
#  Instances in place.py
# ----------------------------------------------------------------------------

# Runs place.py on a placement of tests/cases into build/tests/place_inst;
# returns {status output}.
proc place_case {name} {
    set folder [file join $::test_root build tests place_inst]
    file mkdir $folder
    set here [pwd]
    cd $::test_root
    set status [catch {exec env TMPDIR=$folder klayout -zz -r layout/place.py \
        -rd place=[file join tests cases $name.place] -rd gds=[file join $folder $name.gds] 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

file delete -force [file join $::test_root build tests place_inst]

test inst-flat {an inst is copied flat and mirrored, its pins become plain labels, the top cell's pin stays} -body {
    place_case place_sub
    lassign [place_case place_top] status output
    set shapes [exec $::python [file join $::cases gds_shapes.py] \
        [file join $::test_root build tests place_inst place_top.gds]]
    list $status [lsort [split $shapes "\n"]]
} -result {0 {{cell place_top} {pin Metal4.pin 9.100 -0.900 9.300 -0.700} {text Metal3.text 10.200 0.400 A} {text Metal3.text 10.200 3.500 INNER} {text Metal4.text 9.200 -0.800 B}}}

test inst-missing-gds {an inst of a GDS that is not there fails} -body {
    lassign [place_case place_top_missing] status output
    list $status [string match "*layout not found: build/tests/place_inst/no_such.gds*" $output]
} -result {1 1}

test inst-missing-cell {an inst of a cell that its GDS does not hold fails} -body {
    place_case place_sub
    lassign [place_case place_top_nocell] status output
    list $status [string match "*holds no cell nokit_cell*" $output]
} -result {1 1}

test inst-garbled-gds {an inst of a file that is no GDS fails} -body {
    lassign [place_case place_top_garbled] status output
    list $status [string match "*cannot read tests/cases/place_sub.place*" $output]
} -result {1 1}

test inst-short {a short inst record fails} -body {
    lassign [place_case place_top_short] status output
    list $status [string match "*inst needs a cell, a GDS, x, y, a rotation and a mirror flag*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
#  KLayout netlist of lna
# ----------------------------------------------------------------------------

test klayout-netlist {the KLayout netlist of lna holds the LNA's ports, every device of its netlist and one isolbox for each NMOS on its own body} -body {
    set text [::fan::assemble::klayout_netlist [file join $::test_root sch lna.spice] \
        [concat [list [dict get $::core klayout]] [lmap cell $::fan::assemble::periphery {dict get $::stage_results $cell klayout}]]]
    set devices 0
    set isolboxes 0
    foreach line [split $text "\n"] {
        if {[regexp {^DISO_} $line]} {
            incr isolboxes
        } elseif {[regexp {^[MRC]\S+\s} $line]} {
            incr devices
        }
    }
    set schematic [llength [regexp -all -inline -line {^X\S+} [::fan::read_file [file join $::test_root sch lna.spice]]]]
    list [regexp -line -inline {^\.subckt .*$} $text] [expr {$devices == $schematic}] $isolboxes
} -result {{{.subckt lna RFIN RFOUT EN PD GAIN VDD VSS}} 1 14}

test klayout-netlist-missing {a missing LNA netlist fails} -body {
    ::fan::assemble::klayout_netlist [file join $::cases no_such.spice] {}
} -returnCodes error -match glob -result {*no_such.spice: cannot read the LNA netlist}

test klayout-netlist-no-subckt {an LNA netlist without .subckt lna fails} -body {
    ::fan::assemble::klayout_netlist [file join $::cases core_orphan.spice] {}
} -returnCodes error -match glob -result {*core_orphan.spice: no .subckt lna}

cleanupTests
