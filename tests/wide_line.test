# ============================================================================
#  wide_line.test      wide-line spacing check of check_layout.py
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set ::checker [file join $::test_root layout check_layout.py]
set ::folder [scratch wide_line]
set ::made [catch {exec $::python [file join $::cases wide_make_cases.py] $::folder 2>@1} ::made_output]

set ::drawn_cells {sfbb_inv lna_core lna_bias lna_body_ab lna_body_cl lna_body_cd lna_decap}

# Runs the checker from the project root; returns {status output}.
proc check_layout {args} {
    set here [pwd]
    cd $::test_root
    set status [catch {exec $::python $::checker {*}$args 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Runs the wide-line check on a generated case, whose top cell has its name.
proc check_case {name args} {
    return [check_layout --gds [file join $::folder wide_$name.gds] --cell $name --checks wide {*}$args]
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

# Status, short space count and the rule of each failure line of a case.
proc verdict {name} {
    lassign [check_case $name] status output
    set count none
    regexp {wide lines: [^\n]*, (\d+) short space} $output -> count
    set rules {}
    foreach line [lines_with $output " space "] {
        if {[regexp {^(\S+): \S+ space \S+ um over a run} $line -> rule]} {
            lappend rules $rule
        }
    }
    return [list $status $count $rules]
}

test wide-cases-made {the case generator writes every case} -body {
    list $::made [file exists [file join $::folder wide_garbled.gds]]
} -result {0 1}

# ----------------------------------------------------------------------------
#  Spaces at the limit and 5 nm below it
# ----------------------------------------------------------------------------

foreach {case rule} {
    m1_e M1.e   m2_e M2.e   m3_e M3.e   m4_e M4.e   m5_e M5.e
    m1_f M1.f   m2_f M2.f   m3_f M3.f   m4_f M4.f   m5_f M5.f
    tm2  TM2.bR
} {
    test wide-$case-space-at "a space at the $rule limit passes" -body {
        verdict ${case}_space_at
    } -result {0 0 {}}

    test wide-$case-space-short "a space 5 nm below the $rule limit fails" -body {
        verdict ${case}_space_short
    } -result [list 1 1 $rule]
}

test wide-failure-line {a short space is reported with both shapes, the space and the run} -body {
    lassign [check_case m1_e_space_short] status output
    list $status [split $output "\n"]
} -result {1 {{check_layout: m1_e_space_short: wide lines: 1 wide shape (Metal1 1), 0 of them over 10 um, 1 short space} {check_layout: m1_e_space_short: M1.e: Metal1 space 0.215 um over a run of 2.000 um between (0.000, 0.000; 4.000, 0.500) and (1.000, 0.715; 3.000, 0.915) at (0.953, 0.500; 3.047, 0.715), limit 0.22 um beside a line wider than 0.3 um over more than 1 um} {check_layout: m1_e_space_short: FAILED}}}

# ----------------------------------------------------------------------------
#  Parallel runs and widths at the rule and 5 nm past it
# ----------------------------------------------------------------------------

foreach {case rule run} {m1_e M1.e 1 m2_e M2.e 1 m1_f M1.f 10 tm2 TM2.bR 50} {
    test wide-$case-run-at "a short space over a run of $run um passes $rule" -body {
        verdict ${case}_run_at
    } -result {0 0 {}}

    test wide-$case-run-past "a short space over a run 5 nm past $run um fails $rule" -body {
        verdict ${case}_run_past
    } -result [list 1 1 $rule]
}

test wide-run-measured {the run of a short space is the parallel run} -body {
    lassign [check_case tm2_run_past] status output
    regexp {space (\S+) um over a run of (\S+) um} $output -> space run
    list $status $space $run
} -result {1 4.995 50.005}

foreach {case rule width} {m1_e M1.e 0.3 m2_e M2.e 0.39 m1_f M1.f 10 tm2 TM2.bR 5} {
    test wide-$case-width-at "a line $width um wide is not wide for $rule" -body {
        verdict ${case}_width_at
    } -result {0 0 {}}

    test wide-$case-width-above "a line 5 nm wider than $width um is wide for $rule" -body {
        verdict ${case}_width_above
    } -result [list 1 1 $rule]
}

# ----------------------------------------------------------------------------
#  Shapes
# ----------------------------------------------------------------------------

test wide-both-wide {two wide lines facing each other give one failure line} -body {
    verdict both_wide
} -result {1 1 M1.e}

test wide-both-narrow {two narrow lines at a short space pass} -body {
    verdict both_narrow
} -result {0 0 {}}

test wide-notch {a notch of a wide shape fails within that shape} -body {
    lassign [check_case notch] status output
    list $status [lines_with $output "M1.e:"]
} -result {1 {{M1.e: Metal1 space 0.215 um over a run of 2.500 um within (0.000, 0.000; 5.000, 3.000) at (0.500, 0.500; 0.715, 3.000), limit 0.22 um beside a line wider than 0.3 um over more than 1 um}}}

test wide-filler {a wide Metal1 filler beside a drawn line is not measured} -body {
    verdict m1_filler
} -result {0 0 {}}

test wide-inside-ind {TM2.bR is not checked inside IND} -body {
    verdict tm2_in_ind
} -result {0 0 {}}

test wide-two-layers {every short space is reported, Metal1 ahead of Metal4} -body {
    verdict two_layers
} -result {1 2 {M1.e M4.e}}

# ----------------------------------------------------------------------------
#  Inputs that cannot be checked
# ----------------------------------------------------------------------------

test wide-no-gds {a missing layout fails} -body {
    check_layout --gds [file join $::folder wide_no_such.gds] --cell no_such --checks wide
} -match glob -result {1 {check_layout: no_such: cannot check: cannot read *wide_no_such.gds: no such file
check_layout: no_such: FAILED}}

test wide-garbled-gds {a truncated layout fails} -body {
    check_case garbled
} -match glob -result {1 {check_layout: garbled: cannot check: cannot read *wide_garbled.gds: *end-of-file*
check_layout: garbled: FAILED}}

test wide-no-top-cell {a layout without the named top cell fails} -body {
    check_layout --gds [file join $::folder wide_m1_e_space_at.gds] --cell other --checks wide
} -match glob -result {1 {check_layout: other: cannot check: *wide_m1_e_space_at.gds has no cell other
check_layout: other: FAILED}}

test wide-no-metal {a cell without drawn metal fails} -body {
    check_case no_metal
} -result {1 {check_layout: no_metal: cannot check: no drawn metal on Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal2 for the wide-line rules
check_layout: no_metal: FAILED}}

test wide-no-layer-table {a missing layer table fails} -body {
    check_case m1_e_space_at --lyp [file join $::folder no_such.lyp]
} -match glob -result {1 {check_layout: cannot check: layer table not found: *no_such.lyp}}

test wide-not-default {the default checks stay rings, isolbox and LU.b} -body {
    lassign [check_layout --gds [file join $::folder wide_m1_e_space_short.gds] --cell m1_e_space_short] \
        status output
    list $status [llength [lines_with $output "wide lines"]] [lines_with $output "cannot check"]
} -result {1 0 {{cannot check: no isolbox and no PMOS n-well to guard}}}

# ----------------------------------------------------------------------------
#  Configuration and the drawn cells
# ----------------------------------------------------------------------------

test wide-config-cells {a configuration checks its cells with a layout and fails on a short space} -body {
    set path [file join $::folder listed.toml]
    ::fan::write $path [join [list "\[library\]" \
        {cells  = ["m1_e_space_at", "lna", "m1_e_space_short"]} \
        "layout = \"[file join $::folder wide_{cell}.gds]\"" "" \
        "\[\[cell\]\]" "name   = \"lna\"" "layout = \"\"" ""] "\n"]
    lassign [check_layout $path --checks wide] status output
    list $status [lines_with $output "passed"] [lines_with $output "not checked"] \
        [lindex [split $output "\n"] end]
} -result {1 passed {{no layout, not checked}} {check_layout: m1_e_space_short: FAILED}}

# The drawn cells under build/gds, as make check-wide checks them: the LU.b
# line, then the wide-line line, then the verdict of each cell. A cell of the
# configuration beyond the drawn cells listed above must pass too.
test wide-drawn-cells {every drawn cell of the sign-off configuration passes the wide-line rules} -body {
    lassign [check_layout signoff/lna.toml --checks wide,lub --passive lna_decap] status output
    set seen [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^check_layout: ([^:]+): (.*)$} $line -> cell text]} {
            dict lappend seen $cell $text
        }
    }
    set drawn {}
    set others {}
    dict for {cell lines} $seen {
        if {$lines eq {{no layout, not checked}}} {
            continue
        }
        set spaces none
        regexp {^wide lines: .*, (\d+ short spaces?)$} [lindex $lines 1] -> spaces
        set found [list [string range [lindex $lines 0] 0 4] $spaces [lindex $lines end]]
        if {$cell in $::drawn_cells} {
            lappend drawn [list $cell {*}$found]
        } elseif {$found ne {LU.b: {0 short spaces} passed}} {
            lappend others [list $cell {*}$found]
        }
    }
    list $status $drawn $others
} -result [list 0 [lmap cell $::drawn_cells {
    list $cell [expr {$cell eq "lna_decap" ? "lub: " : "LU.b:"}] {0 short spaces} passed
}] {}]

cleanupTests
