# ============================================================================
#  assemble.test      placement of the whole LNA
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# The five stage cells of the committed netlists, as 'fanlnasizer place'
# draws them.
proc stage_results {} {
    set results [dict create]
    foreach cell $::fan::stages::cells {
        dict set results $cell [::fan::stages::cell [file join $::test_root sch lna_$cell.spice]]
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

set ::stage_results [stage_results]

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

test lna-pins {RFIN at the left edge on Metal5, RFOUT at the right edge, the controls and supplies at the left edge, every pin once} -body {
    set result [::fan::assemble::lna $::stage_results build/gds]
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
} -result {{EN Metal4 left} {GAIN Metal4 left} {PD Metal4 left} {RFIN Metal5 left} {RFOUT Metal4 right} {VDD Metal4 left} {VSS Metal4 left}}

test lna-cells {each stage cell is placed once, the row mirrored onto the channel and the bias cell below it} -body {
    set result [::fan::assemble::lna $::stage_results build/gds]
    lmap record [records_of [dict get $result place] inst] {
        list [lindex $record 1] [lindex $record 6] [expr {[lindex $record 4] > 0 ? "above" : "below"}]
    }
} -result {{lna_input 1 above} {lna_cpath 1 above} {lna_c2 1 above} {lna_output 1 above} {lna_bias 0 below}}

test lna-tracks {every net shared by the cells has a track of its own, the supplies 3 um wide} -body {
    set result [::fan::assemble::lna $::stage_results build/gds]
    set tracks [dict get $result tracks]
    set heights [lsort -unique [lmap {net track} $tracks {lindex $track 0}]]
    list [expr {[llength $heights] == [dict size $tracks]}] \
        [lmap net {VDD VSS VSSS Y} {lindex [dict get $tracks $net] 1}]
} -result {1 {3.0 3.0 3.0 0.5}}

test lna-missing-cell {a missing stage cell fails} -body {
    ::fan::assemble::lna [dict remove $::stage_results c2] build/gds
} -returnCodes error -result {the lna cell needs the stage cell lna_c2}

test lna-missing-pin {a pin of lna that no stage cell reaches fails} -body {
    set results $::stage_results
    set pins [dict get $results bias pins]
    dict set results bias pins [lsearch -all -inline -index 0 -not $pins EN]
    ::fan::assemble::lna $results build/gds
} -returnCodes error -result {no stage cell reaches the pins EN of lna}

test lna-inner-pin {a Metal3 port inside a cell, off its edge, fails} -body {
    set results $::stage_results
    set pins [dict get $results cpath pins]
    lset pins 0 3 [expr {[lindex $pins 0 3] - 5.0}]
    dict set results cpath pins $pins
    ::fan::assemble::lna $results build/gds
} -returnCodes error -match glob -result {lna_cpath leaves * on Metal3 inside the cell, not at its edge}

test lna-no-offset {no offset of the bias cell within the search fails} -body {
    set steps $::fan::assemble::bias_steps
    set ::fan::assemble::bias_steps 0
    set status [catch {::fan::assemble::lna $::stage_results build/gds} message]
    set ::fan::assemble::bias_steps $steps
    list $status $message
} -result {1 {no offset of lna_bias within 0.0 um keeps its risers clear of the row's}}

test lna-risers-clear {no riser of the bias cell comes near a riser of the row} -body {
    set result [::fan::assemble::lna $::stage_results build/gds]
    set risers {}
    foreach record [records_of [dict get $result place] box] {
        lassign $record - layer x1 y1 x2 y2
        if {$layer eq "Metal3.drawing"} {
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
    list [expr {[llength $risers] > 30}] $clashes
} -result {1 0}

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

test lna-extra-pin {a pin off Metal3 that is no pin of lna fails, naming its cell} -body {
    set changed $::stage_results
    set pins [dict get $changed cpath pins]
    lappend pins {SPARE Metal5 0.0 0.0 1.0}
    dict set changed cpath pins $pins
    ::fan::assemble::lna $changed build/gds
} -returnCodes error -result {lna_cpath leaves SPARE on Metal5, which is no pin of lna}

test lna-bias-inner-pin {a pin of the bias cell off its edge fails before the bias cell is placed} -body {
    set changed $::stage_results
    set pins [dict get $changed bias pins]
    lset pins 0 3 [expr {[lindex $pins 0 3] - 5.0}]
    dict set changed bias pins $pins
    ::fan::assemble::lna $changed build/gds
} -returnCodes error -match glob -result {lna_bias leaves * inside the cell, not on Metal3 at its edge}

test inst-short {a short inst record fails} -body {
    lassign [place_case place_top_short] status output
    list $status [string match "*inst needs a cell, a GDS, x, y, a rotation and a mirror flag*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
#  KLayout netlist of lna
# ----------------------------------------------------------------------------

test klayout-netlist {the KLayout netlist of lna holds the LNA's ports, every device of its netlist and one isolbox for each NMOS tile} -body {
    set text [::fan::assemble::klayout_netlist [file join $::test_root sch lna.spice] \
        [lmap cell $::fan::stages::cells {dict get $::stage_results $cell klayout}]]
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
    ::fan::assemble::klayout_netlist [file join $::cases stages_bus.spice] {}
} -returnCodes error -match glob -result {*stages_bus.spice: no .subckt lna}

cleanupTests
