# ============================================================================
#  layout_checks.test      guard ring, isolbox tie and LU.b checks
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set ::checker [file join $::test_root layout check_layout.py]
set ::folder [scratch layout_checks]
set ::made [catch {exec $::python [file join $::cases layout_make_cases.py] $::folder 2>@1} ::made_output]

# Runs the checker from the project root; returns {status output}.
proc check_layout {args} {
    set here [pwd]
    cd $::test_root
    set status [catch {exec $::python $::checker {*}$args 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Runs the checker on a generated case, whose top cell has the case's name.
proc check_case {name args} {
    return [check_layout --gds [file join $::folder layout_$name.gds] --cell $name {*}$args]
}

# The lines of an output that hold a text, without the prefix.
proc lines_with {output text} {
    set found {}
    foreach line [split $output "\n"] {
        if {[string first $text $line] >= 0} {
            regsub {^check_layout: [^:]+: } $line {} line
            lappend found $line
        }
    }
    return $found
}

test layout-cases-made {the case generator writes every case} -body {
    list $::made [file exists [file join $::folder layout_good.gds]]
} -result {0 1}

# ----------------------------------------------------------------------------
#  Unit cell and project configuration
# ----------------------------------------------------------------------------

test layout-sfbb-inv {sfbb_inv passes every check, one ladder around both wells} -body {
    lassign [check_layout --gds [file join $::test_root build gds sfbb_inv.gds] --cell sfbb_inv] \
        status output
    regexp {LU\.b: ([^\n]*), largest distance (\S+) um} $output -> ties distance
    list $status [lines_with $output "guard rings:"] [lines_with $output "isolbox rings:"] \
        $ties [expr {$distance <= 20.0}] [lindex [split $output "\n"] end]
} -result {0 {{guard rings: 1 closed ring (1 tied to VSS) around 1 isolbox and 1 PMOS n-well}} {{isolbox rings: 1 isolbox, 1 ring tap checked against VDD}} {1 tie outside nBuLay counted (1 in nBuLay and 0 without Cont not counted)} 1 {check_layout: sfbb_inv: passed}}

test layout-project-config {the sign-off configuration checks each cell with a layout, the decoupling cell as passive} -body {
    lassign [check_layout signoff/lna.toml --passive lna_decap] status output
    list $status [lines_with $output "not checked"] [llength [lines_with $output "passed"]]
} -result {0 {} 8}

test layout-core-cells {every isolbox of the core is guarded and tied, and the bias cell has none to tie} -body {
    lassign [check_layout --gds [file join $::test_root build gds lna_core.gds] --cell lna_core] status output
    lassign [check_layout --gds [file join $::test_root build gds lna_bias.gds] --cell lna_bias --checks isolbox] \
        bias_status bias_output
    list $status [lines_with $output "guard rings:"] [lines_with $output "isolbox rings:"] \
        $bias_status [lines_with $bias_output "isolbox rings:"]
} -result {0 {{guard rings: 2 closed rings (2 tied to VSS) around 8 isolboxes and 7 PMOS n-wells}} {{isolbox rings: 8 isolboxes, 8 ring taps checked against VDD}} 0 {{isolbox rings: no isolbox in the cell, none to tie}}}

# A cell of capacitors and wiring alone passes the device checks only when
# it is listed as passive and draws no device layer.
test layout-passive-listed {the decoupling cell listed as passive has nothing to judge and passes} -body {
    lassign [check_layout --gds [file join $::test_root build gds lna_decap.gds] --cell lna_decap \
        --passive lna_decap] status output
    list $status [lines_with $output "nothing to judge"] [lindex [split $output "\n"] end]
} -result {0 {{rings, isolbox, lub: no Activ, GatPoly, NWell or nBuLay in this passive cell, nothing to judge}} {check_layout: lna_decap: passed}}

test layout-passive-unlisted {the decoupling cell not listed as passive cannot be checked and fails} -body {
    lassign [check_layout --gds [file join $::test_root build gds lna_decap.gds] --cell lna_decap] status output
    list $status [lines_with $output "cannot check"]
} -result {1 {{cannot check: no isolbox and no PMOS n-well to guard}}}

test layout-passive-devices {a cell listed as passive that draws devices fails} -body {
    lassign [check_layout --gds [file join $::test_root build gds lna_body_ab.gds] --cell lna_body_ab \
        --passive lna_body_ab] status output
    list $status [lines_with $output "cannot check"]
} -result {1 {{cannot check: listed as passive, but the cell draws Activ, GatPoly, NWell or nBuLay}}}

test layout-good-case {the hand-drawn good case passes every check} -body {
    lassign [check_case good] status output
    list $status [lindex [split $output "\n"] end]
} -result {0 {check_layout: good: passed}}

# ----------------------------------------------------------------------------
#  Guard rings
# ----------------------------------------------------------------------------

test layout-ring-gap {a 5 nm gap in the isolbox ring fails as open and is located} -body {
    lassign [check_case ring_gap] status output
    list $status [lines_with $output "guard ring open"]
} -result {1 {{guard ring open around isolbox (-1.050, -1.050; 7.050, 5.050): P+ ring (-2.650, -2.650; 8.650, 6.650) has a gap at (-2.650, 2.000; -2.050, 2.005)}}}

test layout-well-gap {a 5 nm gap in the n-well ring fails as open} -body {
    lassign [check_case well_gap] status output
    list $status [lines_with $output "guard ring open"]
} -result {1 {{guard ring open around n-well (-1.050, 9.000; 7.050, 12.000): P+ ring (-2.650, 7.400; 8.650, 13.600) has a gap at (-2.650, 10.000; -2.050, 10.005)}}}

test layout-ring-untied {a closed ring tied to nothing fails as untied} -body {
    lassign [check_case ring_untied] status output
    list $status [lines_with $output "guard ring"]
} -result {1 {{guard rings: 2 closed rings (1 tied to VSS) around 1 isolbox and 1 PMOS n-well} {guard ring not tied to VSS: P+ ring (-2.650, -2.650; 8.650, 6.650) around isolbox (-1.050, -1.050; 7.050, 5.050) is on an unlabelled net}}}

# Two isolboxes at x = 0 and x = 12, one ring open, in both orders of drawing.
foreach side {left right} inside {{-1.050, -1.050; 7.050, 5.050} {10.950, -1.050; 19.050, 5.050}} {
    foreach order {first second} {
        test layout-two-rings-$side-open-$order "of two rings, the $side one drawn $order is named open" -body {
            lassign [check_case two_rings_${side}_open_$order] status output
            set open [lines_with $output "guard ring open"]
            list $status [llength $open] [string match "guard ring open around isolbox ($inside):*" \
                [lindex $open 0]]
        } -result {1 1 1}
    }
}

# An isolbox in two rings, both tied to VSS, one of them open: the closed
# one holds the isolbox, and the open one is still named, inside or outside.
foreach {which ring gap} {
    inner {-2.650, -2.650; 8.650, 6.650} {-2.650, 2.000; -2.050, 2.005}
    outer {-4.650, -4.650; 10.650, 8.650} {-4.650, 2.000; -4.050, 2.005}
} {
    test layout-nested-open-$which "an open $which ring beside a closed one fails as open" -body {
        lassign [check_case nested_open_$which] status output
        list $status [lines_with $output "guard ring open"]
    } -result [list 1 [list "guard ring open around isolbox (-1.050, -1.050; 7.050, 5.050): P+ ring ($ring) has a gap at ($gap)"]]
}

# ----------------------------------------------------------------------------
#  Isolbox ring tie
# ----------------------------------------------------------------------------

test layout-tap-untied {an isolbox ring tap not wired to VDD fails the tie check} -body {
    lassign [check_case tap_untied] status output
    list $status [lines_with $output "isolbox ring not tied"]
} -result {1 {{isolbox ring not tied to VDD: isolbox (-1.050, -1.050; 7.050, 5.050) ring tap (-0.810, -0.810; 6.810, 4.810) is on an unlabelled net}}}

test layout-no-labels {without port labels the ties cannot be checked, which fails} -body {
    lassign [check_case no_labels] status output
    list $status [lines_with $output "cannot check"]
} -result {1 {{cannot check the guard ring ties: no VSS port label on metal in the top cell} {cannot check the isolbox ring ties: no VDD port label on metal in the top cell}}}

# ----------------------------------------------------------------------------
#  LU.b
# ----------------------------------------------------------------------------

test layout-lub-inside {N+ reaching 19.995 um from the tie passes} -body {
    check_case lub_inside --checks lub
} -result {0 {check_layout: lub_inside: LU.b: 1 tie outside nBuLay counted (0 in nBuLay and 0 without Cont not counted), largest distance 19.995 um at (20.99, 2.00), limit 20 um
check_layout: lub_inside: passed}}

test layout-lub-past {N+ reaching 20.005 um from the tie fails} -body {
    lassign [check_case lub_past --checks lub] status output
    list $status [lines_with $output "reaches"]
} -result {1 {{LU.b: N+ Activ (5.000, 1.000; 21.005, 3.000) reaches 20.005 um from the nearest substrate tie outside nBuLay, at (21.00, 2.00), limit 20 um}}}

# Hand count: the P+ areas at x 0..1 and 20..21 and the one far above are
# contacted and outside nBuLay, which makes 3 ties. The P+ tap in the nBuLay
# and the P+ without Cont are not counted. The N+ spans x 10..12 over the
# rows of the two near ties, so its farthest point is at x = 10.5, 9.5 um
# from both.
test layout-lub-hand-count {the tie count and distance match the hand count} -body {
    lassign [check_case lub_count --checks lub] status output
    list $status [lines_with $output "LU.b:"]
} -result {0 {{LU.b: 3 ties outside nBuLay counted (1 in nBuLay and 1 without Cont not counted), largest distance 9.500 um at (10.50, 1.00), limit 20 um}}}

test layout-lub-nbulay-tap {the BN tap inside an isolbox is no substrate tie} -body {
    lassign [check_case lub_nbulay_only --checks lub] status output
    list $status [lines_with $output "reaches"]
} -result {1 {{LU.b: N+ Activ (1.000, 1.000; 3.000, 2.000) reaches 29.000 um from the nearest substrate tie outside nBuLay, at (1.00, 1.50), limit 20 um}}}

foreach order {far_first near_first} {
    test layout-lub-$order "the farther of two N+ areas sets the distance, $order" -body {
        lassign [check_case lub_$order --checks lub] status output
        regexp {largest distance (\S+ um at \([^)]*\))} $output -> largest
        list $status $largest
    } -result {0 {12.000 um at (13.00, 2.00)}}
}

# ----------------------------------------------------------------------------
#  Inputs that cannot be checked
# ----------------------------------------------------------------------------

test layout-no-gds {a missing layout fails} -body {
    check_layout --gds [file join $::folder layout_no_such.gds] --cell no_such
} -match glob -result {1 {check_layout: no_such: cannot check: cannot read *layout_no_such.gds: no such file
check_layout: no_such: FAILED}}

test layout-garbled-gds {a truncated layout fails} -body {
    check_case garbled
} -match glob -result {1 {check_layout: garbled: cannot check: cannot read *layout_garbled.gds: *end-of-file*
check_layout: garbled: FAILED}}

test layout-no-top-cell {a layout without the named top cell fails} -body {
    check_layout --gds [file join $::folder layout_good.gds] --cell other
} -match glob -result {1 {check_layout: other: cannot check: *layout_good.gds has no cell other
check_layout: other: FAILED}}

test layout-no-layer-table {a missing layer table fails} -body {
    check_case good --lyp [file join $::folder no_such.lyp]
} -match glob -result {1 {check_layout: cannot check: layer table not found: *no_such.lyp}}

test layout-nothing-to-guard {a cell with no isolbox and no PMOS n-well fails the ring check} -body {
    check_case lub_inside
} -result {1 {check_layout: lub_inside: cannot check: no isolbox and no PMOS n-well to guard
check_layout: lub_inside: FAILED}}

# ----------------------------------------------------------------------------
#  Cell list of a configuration
# ----------------------------------------------------------------------------

# Writes a configuration in the scratch folder whose layouts are the cases.
proc config {name cells} {
    set path [file join $::folder $name.toml]
    ::fan::write $path [join [list "\[library\]" \
        "cells  = \[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]" \
        "layout = \"[file join $::folder layout_{cell}.gds]\"" "" \
        "\[\[cell\]\]" "name   = \"lna\"" "layout = \"\"" ""] "\n"]
    return $path
}

test layout-config-cells {a configuration checks its cells with a layout in order} -body {
    lassign [check_layout [config listed {good lna two_rings_left_open_first}]] status output
    list $status [lines_with $output "passed"] [lines_with $output "not checked"] \
        [llength [lines_with $output "guard ring open"]]
} -result {1 passed {{no layout, not checked}} 1}

test layout-config-first-failure {the first failing cell stops the run} -body {
    lassign [check_layout [config stops {ring_gap good}]] status output
    list $status [llength [lines_with $output "check_layout: good:"]] [lindex [split $output "\n"] end]
} -result {1 0 {check_layout: ring_gap: FAILED}}

test layout-config-missing-gds {a listed cell whose layout is missing fails} -body {
    check_layout [config missing {absent}]
} -match glob -result {1 {check_layout: absent: cannot check: cannot read *layout_absent.gds: no such file
check_layout: absent: FAILED}}

test layout-config-missing {a missing configuration fails} -body {
    check_layout [file join $::folder no_such.toml]
} -match glob -result {1 {check_layout: cannot check: cannot read *no_such.toml: *}}

cleanupTests
