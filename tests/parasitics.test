# ============================================================================
#  parasitics.test      extracted capacitance against the layout budget
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The small sizing names its targets relative to the project root.
cd $::test_root

set ::python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set ::sizes [file join $::cases parasitics_sizes.spec]
set ::budget [::fan::lna::budget [::fan::lna::design $::sizes]]

proc case_paths {names} {
    return [lmap name $names {file join $::cases parasitics_$name.spice}]
}

# The held figures of case netlists, each to 0.01 fF, absent ones as -.
proc figures {names} {
    set rows [::fan::parasitics::held [::fan::parasitics::read_netlists [case_paths $names]] $::budget]
    set result {}
    foreach row $rows {
        lassign $row name figure
        if {$figure eq ""} {
            lappend result $name -
        } else {
            lappend result $name [format %.2f $figure]
        }
    }
    return $result
}

# The verdict of case netlists: the state of every held figure, or the error.
proc judge_case {names {partial 0}} {
    set rows [::fan::parasitics::held [::fan::parasitics::read_netlists [case_paths $names]] $::budget]
    ::fan::parasitics::judge $rows $partial
    return [lmap row $rows {list [lindex $row 0] [lindex $row 3]}]
}

# ----------------------------------------------------------------------------
#  Values and names
# ----------------------------------------------------------------------------

test parasitics-values {SPICE values with and without a scale suffix, F alone being femto} -body {
    lmap text {1.18732e-14 12.3f 12.3fF 1.2e-15 2p 2pF 1F 3.5a 1meg 0.5u .5n} {
        format %.4g [::fan::parasitics::farads $text]
    }
} -result {1.187e-14 1.23e-14 1.23e-14 1.2e-15 2e-12 2e-12 1e-15 3.5e-18 1e+06 5e-07 5e-10}

test parasitics-values-garbled {a value with an unknown suffix or no number is refused} -body {
    lmap text {1.2q f 1..2f 1fx nan 1e400} {::fan::parasitics::farads $text}
} -result {{} {} {} {} {} {}}

test parasitics-keys {names are matched without case, pieces folded and grounds taken as VSS} -body {
    lmap name {x X pgb RFIN__3 rfin__a_1 vss 0 GND gnd Net_3_2_0} {::fan::parasitics::key $name}
} -result {X X PGB RFIN RFIN VSS VSS VSS VSS NET_3_2_0}

# ----------------------------------------------------------------------------
#  Budget
# ----------------------------------------------------------------------------

test parasitics-within {every figure 0.1 fF inside its budget passes} -body {
    list [figures within] [judge_case within]
} -result {{RFIN 3.90 X 9.90 Y 19.90 S 29.90 X:Y 0.90 X:S 1.90} {{RFIN within} {X within} {Y within} {S within} {X:Y within} {X:S within}}}

test parasitics-net-over {a net 0.1 fF past its budget fails, naming it} -body {
    judge_case net_over
} -returnCodes error -result {over the layout budget: X by 0.10 fF}

test parasitics-coupling-over {a coupling 0.1 fF past its budget fails, and stays out of both ground figures} -body {
    list [figures coupling_over] [catch {judge_case coupling_over} message] $message
} -result {{RFIN 3.90 X 9.90 Y 19.90 S 29.90 X:Y 1.10 X:S 1.90} 1 {over the layout budget: X:Y by 0.10 fF}}

test parasitics-worst-first {of two nets over, the larger excess is named first (X before Y)} -body {
    judge_case worst_first
} -returnCodes error -result {over the layout budget: X by 0.30 fF, Y by 0.10 fF}

test parasitics-worst-second {of two nets over, the larger excess is named first (Y before X)} -body {
    judge_case worst_second
} -returnCodes error -result {over the layout budget: Y by 0.30 fF, X by 0.10 fF}

# RFIN is held to its wiring and the bottom plate of CIN; the plate comes
# from the kit, so these netlists are written from the budget.
proc plate_case {folder offset} {
    set limit [expr {[dict get $::budget wire RFIN] + [dict get $::budget plate RFIN]}]
    set path [file join $folder plate_[expr {$offset > 0 ? "over" : "within"}].spice]
    ::fan::write $path [join [list "* RFIN [format %+.1f $offset] fF from its budget" \
        ".subckt plate RFIN X Y S VSS" \
        [format "C1 RFIN VSS %.4ff" [expr {$limit + $offset}]] \
        "C2 X VSS 1f" "C3 Y VSS 1f" "C4 S VSS 1f" ".ends plate"] "\n"]
    set rows [::fan::parasitics::held [::fan::parasitics::read_netlists [list $path]] $::budget]
    ::fan::parasitics::judge $rows 0
    return within
}

test parasitics-plate {RFIN is held to its wiring and CIN's bottom plate, 0.1 fF each side} -body {
    set folder [scratch parasitics_plate]
    list [expr {[dict get $::budget plate RFIN] > 1.0}] [plate_case $folder -0.1] \
        [catch {plate_case $folder 0.1} message] $message
} -result {1 within 1 {over the layout budget: RFIN by 0.10 fF}}

# ----------------------------------------------------------------------------
#  Netlists
# ----------------------------------------------------------------------------

test parasitics-sum {two netlists add up by net name, each inside alone and Y past together} -body {
    list [figures {part_a part_b}] [judge_case part_a 1] [judge_case part_b 1] \
        [catch {judge_case {part_a part_b}} message] $message
} -result {{RFIN 2.00 X 5.00 Y 20.10 S 22.00 X:Y 0.50 X:S 0.00} {{RFIN within} {X within} {Y within} {S absent} {X:Y within} {X:S absent}} {{RFIN absent} {X absent} {Y within} {S within} {X:Y absent} {X:S absent}} 1 {over the layout budget: Y by 0.10 fF}}

test parasitics-pieces {pieces NET__n are folded into their net, and a capacitor within a net is dropped} -body {
    figures pieces
} -result {RFIN 1.00 X 9.90 Y 11.00 S 4.00 X:Y 0.40 X:S 0.00}

test parasitics-case {lower-case nets and the grounds vss, gnd and 0 match the budget's names} -body {
    set table [::fan::parasitics::read_netlists [case_paths case]]
    list [figures case] [format %.2f [::fan::parasitics::value $table X VSS]] \
        [lsort [dict keys [dict get $table names]]]
} -result {{RFIN 1.00 X 9.90 Y 2.00 S 7.00 X:Y 0.60 X:S 0.00} 9.90 {RFIN S VDD VSS X Y}}

test parasitics-missing-file {a netlist that does not exist fails with its name} -body {
    figures nowhere
} -returnCodes error -match glob -result {cannot read the netlist */tests/cases/parasitics_nowhere.spice}

test parasitics-garbled-value {a capacitor value that cannot be read fails with its file and line} -body {
    figures garbled_value
} -returnCodes error -match glob -result {*/parasitics_garbled_value.spice:4: garbled value '1.2q' of capacitor C2}

test parasitics-garbled-line {a capacitor line without its value fails with its file and line} -body {
    figures garbled_line
} -returnCodes error -match glob -result {*/parasitics_garbled_line.spice:5: garbled capacitor 'C2 X VSS', expected 'Cname net net value'}

test parasitics-negative {a negative capacitor fails with its file and line} -body {
    figures negative
} -returnCodes error -match glob -result {*/parasitics_negative.spice:4: capacitor C2 is negative, -0.5f}

test parasitics-no-capacitor {a netlist without any capacitor fails} -body {
    figures no_capacitor
} -returnCodes error -match glob -result {*/parasitics_no_capacitor.spice: no capacitor}

test parasitics-no-subckt {a netlist without a .subckt fails} -body {
    figures no_subckt
} -returnCodes error -match glob -result {*/parasitics_no_subckt.spice: no .subckt}

test parasitics-two-subckts {a second subcircuit fails, since its nets would be summed with the first's} -body {
    figures two_subckts
} -returnCodes error -match glob -result {*/parasitics_two_subckts.spice:6: a second .subckt, where one flat subcircuit is expected}

test parasitics-continuation {a capacitor continued on a + line is read whole} -body {
    set folder [scratch parasitics_continuation]
    set path [file join $folder continued.spice]
    ::fan::write $path "* continued capacitor\n.subckt continued X VSS\nC1 X VSS\n+ 2.5f \$ comment\n.ends continued"
    format %.2f [::fan::parasitics::value [::fan::parasitics::read_netlists [list $path]] X VSS]
} -result 2.50

# ----------------------------------------------------------------------------
#  Absent nets
# ----------------------------------------------------------------------------

test parasitics-absent {a budgeted net that no netlist holds fails without -partial} -body {
    judge_case absent
} -returnCodes error -result {the budget names S, X:S, which no netlist holds (-partial 1 lists them as absent)}

test parasitics-absent-partial {with -partial 1 an absent net is listed and not held} -body {
    judge_case absent 1
} -result {{RFIN within} {X within} {Y within} {S absent} {X:Y within} {X:S absent}}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

test parasitics-step-within {the step writes its report and exits 0 when every figure is inside} -body {
    set out [file join [scratch parasitics_step] within.txt]
    lassign [run_tool parasitics -netlists [case_paths within] -sizes $::sizes -out $out] status output
    set report [::fan::read_file $out]
    list $status [lindex [split $output "\n"] end] [regexp -line {^X\s+9\.90\s+10\.00\s+0\.10\s+within$} $report] \
        [regexp -line {^X\s+12\.70\s+6\.00\s+VDD 2\.00   RFIN 1\.90   S 1\.90$} $report]
} -match glob -result {0 {fanlnasizer parasitics: 6 figures within the layout budget, report in */within.txt} 1 1}

test parasitics-step-over {the step exits non-zero on a figure over budget, after writing its report} -body {
    set out [file join [scratch parasitics_step_over] over.txt]
    lassign [run_tool parasitics -netlists [case_paths net_over] -sizes $::sizes -out $out] status output
    list $status [lindex [split $output "\n"] end] \
        [regexp -line {^X\s+10\.10\s+10\.00\s+-0\.10\s+over$} [::fan::read_file $out]]
} -result {1 {fanlnasizer parasitics: over the layout budget: X by 0.10 fF} 1}

test parasitics-step-partial {the step lists absent nets with -partial 1} -body {
    set out [file join [scratch parasitics_step_partial] partial.txt]
    lassign [run_tool parasitics -netlists [case_paths absent] -sizes $::sizes -partial 1 -out $out] status output
    list $status [lindex [split $output "\n"] end] [regexp -line {^S\s+-\s+30\.00\s+-\s+absent$} [::fan::read_file $out]]
} -match glob -result {0 {fanlnasizer parasitics: 4 figures within the layout budget, 2 absent, report in *} 1}

test parasitics-step-options {-partial takes 0 or 1, and an unknown option fails with the usage} -body {
    list [run_tool parasitics -partial 2] [run_tool parasitics -bogus 1]
} -match glob -result {{1 {fanlnasizer parasitics: -partial takes 0 or 1, not '2'}} {1 {fanlnasizer parasitics: usage: fanlnasizer parasitics *}}}

# ----------------------------------------------------------------------------
#  Metal2 line against the kit's values
# ----------------------------------------------------------------------------

# Magic's batch extraction of the line cell, as signoff runs it: flat,
# without resistance and with every capacitor written.
proc extract_line {folder} {
    if {[auto_execok magic] eq ""} {
        error "magic is not installed, so the Metal2 line cannot be extracted"
    }
    set rcfile [file join [::fan::kit::root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    ::fan::write [file join $folder extract.tcl] [join {
        "crashbackups stop"
        "drc off"
        "gds read parasitics_line.gds"
        "load parasitics_line"
        "select top cell"
        "expand"
        "extract do local"
        "ext2spice lvs"
        "ext2spice hierarchy off"
        "ext2spice subcircuit top on"
        "ext2spice cthresh 0"
        "extract no resistance"
        "extract all"
        "ext2spice -o parasitics_line.spice"
        "quit -noprompt"
    } "\n"]
    if {[catch {exec sh -c {cd "$1" && exec timeout 120 magic -dnull -noconsole -rcfile "$2" extract.tcl} \
            sh $folder $rcfile >& [file join $folder magic.log]} message]} {
        error "magic failed on the Metal2 line, see [file join $folder magic.log]: $message"
    }
    return [file join $folder parasitics_line.spice]
}

# One line 100 um by 1 um over the substrate, away from anything else.  The
# kit's typical Metal2 values give 18.180 aF/um2 * 100 um2 = 1.818 fF of
# area and 34.798 aF/um * 202 um = 7.029 fF of edge, 8.847 fF in all, and
# Magic wrote 8.8472f when this test was written: its fringe halo (8 um)
# adds nothing to a lone line, so the two agree to the last digit.
test parasitics-metal2-line {the report's capacitance of a Metal2 line extracted by Magic agrees with area and edge by hand within 10 percent} -body {
    set length 100.0
    set width 1.0
    set folder [scratch parasitics_line]
    exec $::python [file join $::cases parasitics_make_line.py] $folder $length $width 2>@1
    set path [extract_line $folder]
    set table [::fan::parasitics::read_netlists [list $path]]
    set report [::fan::parasitics::report $table {} [list $path] none]
    if {![regexp -line {^LINE\s+(\S+)\s+(\S+)} $report -> total to_vss]} {
        error "no row of LINE in the report:\n$report"
    }
    lassign [::fan::kit::layer_cap metal2] area edge
    set hand [expr {($area * $width * $length + $edge * 2.0 * ($width + $length)) * 1e-3}]
    set ratio [expr {$total / $hand}]
    if {abs($ratio - 1.0) > 0.10 || $to_vss != $total} {
        return [format "LINE %s fF (%s fF to VSS) extracted against %.3f fF by hand" $total $to_vss $hand]
    }
    return agreed
} -result agreed

cleanupTests
