# ============================================================================
#  solve.test      sizing of the split-gate LNA from the tables
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $::test_root

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance ? "agree" : [format "off by %.3g" [expr {$value - $expected}]]}]
}

set ::sizes_case [file join $::cases solve_sizes.spec]

# Tables of every corner, made once for the file.
proc all_tables {} {
    if {![info exists ::all_tables]} {
        set out [scratch solve_tables]
        lassign [run_tool tables -jobs 3 -out $out] status output
        if {$status} {
            error $output
        }
        set ::all_tables $out
    }
    return $::all_tables
}

# The sizing case, its checked targets and the corners.
proc case_sizes {} {
    set sizes [::fan::lna::design $::sizes_case]
    set checked [::fan::check::targets [dict get $sizes targets]]
    return [list $sizes [dict get $checked params] [dict get $checked corners] [dict get $checked limits]]
}

proc corner_named {corners name} {
    return [lindex [::fan::limits::select $corners $name] 0]
}

# A copy of the tt tables in a scratch folder, for tables made to fail.
proc tt_copy {name} {
    set out [scratch $name]
    file copy [file join [all_tables] tt] [file join $out tt]
    return $out
}

# ----------------------------------------------------------------------------
#  Linear solver
# ----------------------------------------------------------------------------

test linear-complex {a complex 2 by 2 system against its hand solution} -body {
    # the right-hand side is made from a = 1 and b = 0.5 + 0.5j
    set matrix {{{1.0 1.0} {2.0 0.0}} {{0.0 1.0} {1.0 -1.0}}}
    set a {1.0 0.0}
    set b {0.5 0.5}
    set rhs [list [::fan::solve::add [::fan::solve::mul {1.0 1.0} $a] [::fan::solve::mul {2.0 0.0} $b]] \
                  [::fan::solve::add [::fan::solve::mul {0.0 1.0} $a] [::fan::solve::mul {1.0 -1.0} $b]]]
    lassign [::fan::solve::linear $matrix $rhs] x y
    list [near [lindex $x 0] 1.0 1e-12] [near [lindex $x 1] 0.0 1e-12] \
         [near [lindex $y 0] 0.5 1e-12] [near [lindex $y 1] 0.5 1e-12]
} -result {agree agree agree agree}

test linear-singular {a singular matrix stops} -body {
    ::fan::solve::linear {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0} {4.0 0.0}}} {{1.0 0.0} {1.0 0.0}}
} -returnCodes error -match glob -result {the small-signal matrix is singular*}

# The transimpedance from a current into node j to the voltage at node k is
# entry j of the adjoint solution for k, and entry k of the forward
# solution for j; the matrix is not symmetric, so a transpose slip shows.
test adjoint-forward {the adjoint solution matches forward solutions of a 3 by 3 system} -body {
    set re {2.0 -0.5 0.1  0.3 1.5 -0.2  0.0 0.7 1.2}
    set im {0.4 0.0 0.2  -0.1 0.8 0.0  0.3 -0.2 0.5}
    set factors [::fan::solve::factor $re $im 3]
    lassign [::fan::solve::adjoint $factors 3 2] wr wi
    set result {}
    foreach j {0 1 2} {
        set b [lrepeat 3 0.0]
        lset b $j 1.0
        lassign [::fan::solve::forward $factors 3 $b {0.0 0.0 0.0}] vr vi
        lappend result [near [lindex $wr $j] [lindex $vr 2] 1e-12] [near [lindex $wi $j] [lindex $vi 2] 1e-12]
    }
    set result
} -result {agree agree agree agree agree agree}

# ----------------------------------------------------------------------------
#  Condition (1)
# ----------------------------------------------------------------------------

test cancel-hand {the C-path gain for gmB 26 mS, RF 300 ohm against the hand value 3.714 mS} -body {
    near [expr {[::fan::solve::cancel_gain 26e-3 300.0 50.0] * 1e3}] [expr {26.0 * 50.0 / 350.0}] 1e-9
} -result agree

test inversions-positive {a gain of the sign of its input takes two inversions} -body {
    ::fan::solve::inversions 3.714e-3
} -result 2

test inversions-negative {a gain of the opposite sign takes one inversion} -body {
    ::fan::solve::inversions -3.714e-3
} -result 1

test inversions-zero {no gain stops} -body {
    ::fan::solve::inversions 0.0
} -returnCodes error -result {the C path has no gain to size, '0.0'}

test cpath-hand {C2 for a gain of 3.714 mS behind gmC1/gmL of 3, 1 mS a unit, against 1.238 units} -body {
    near [::fan::solve::cpath_units 3.714e-3 2 1e-3 3e-3 1e-3] [expr {3.714 / 3.0}] 1e-9
} -result agree

test cpath-negative {a gain of the wrong sign for two inversions asks for a negative width and stops} -body {
    ::fan::solve::cpath_units -3.714e-3 2 1e-3 3e-3 1e-3
} -returnCodes error -match glob -result {condition (1) asks for a negative width of C2 (-1.24 units)*}

# The planted fault sign_flip flips the sign of condition (1) in the
# solver.  The same flip here must draw C1 straight into S, not stop.
test sign-flip-file {a flipped sign of condition (1) writes a sizing of one inversion} -setup {
    rename ::fan::solve::cancel_gain ::fan::solve::kept_cancel_gain
    proc ::fan::solve::cancel_gain {gm_b rf rs} {
        return [expr {-[::fan::solve::kept_cancel_gain $gm_b $rf $rs]}]
    }
} -body {
    lassign [case_sizes] sizes targets corners
    set flipped [::fan::solve::with_cpath [all_tables] [corner_named $corners tt] $sizes $targets]
    set path [file join [scratch solve_flip] lna_sizes.spec]
    set design [::fan::solve::write_sizes $path $flipped $::sizes_case "a test" {}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [regexp -line {^cpath +\{inversions 1\}$} $text] [dict keys [dict get $design stages]]
} -cleanup {
    rename ::fan::solve::cancel_gain {}
    rename ::fan::solve::kept_cancel_gain ::fan::solve::cancel_gain
} -result {1 {a b c1 d}}

test sign-kept-file {the sign as drawn writes a sizing of two inversions} -body {
    lassign [case_sizes] sizes targets corners
    set kept [::fan::solve::with_cpath [all_tables] [corner_named $corners tt] $sizes $targets]
    list [dict get $kept cpath inversions] [dict keys [dict get $kept stages]]
} -result {2 {a b c1 l c2 d}}

# ----------------------------------------------------------------------------
#  Worst corner (::fan::worst, which the solver uses)
# ----------------------------------------------------------------------------

test worst-max-first {the greatest value wins when it comes first} -body {
    ::fan::worst {{ss_hot -11.7} {tt -13.1} {ff_hot -12.8}} max
} -result {ss_hot -11.7}

test worst-max-last {the greatest value wins when it comes last} -body {
    ::fan::worst {{ff_hot -12.8} {tt -13.1} {ss_hot -11.7}} max
} -result {ss_hot -11.7}

test worst-min-first {the least value wins when it comes first} -body {
    ::fan::worst {{ss_hot 15.7} {tt 18.3} {ff_cold 19.8}} min
} -result {ss_hot 15.7}

test worst-min-last {the least value wins when it comes last} -body {
    ::fan::worst {{ff_cold 19.8} {tt 18.3} {ss_hot 15.7}} min
} -result {ss_hot 15.7}

test worst-garbled {a value that is no number stops} -body {
    ::fan::worst {{tt 18.3} {ss_hot 15.7x}} min
} -returnCodes error -result {corner 'ss_hot' has no number, '15.7x'}

test worst-empty {no corners stop} -body {
    ::fan::worst {} max
} -returnCodes error -result {no corners to compare}

test worst-sense {a sense other than max or min stops} -body {
    ::fan::worst {{tt 18.3}} least
} -returnCodes error -result {worst takes max or min, not 'least'}

# ----------------------------------------------------------------------------
#  Bounds and scores
# ----------------------------------------------------------------------------

set ::bounds {s11_db {max -11.5} gain_db {min 14} idd_ma {max 8} peaking_db {max 1}}

test bounds-limits {the bounds come from the limits less the margins of the targets} -body {
    lassign [case_sizes] sizes targets corners limits
    set found [::fan::solve::bounds $limits $targets]
    set margins [dict get $targets margins]
    set result {}
    foreach {key row side margin sign} {
        s11_db       s11      max s11_db      -1
        gain_db      gain     min gain_db     1
        idd_ma       idd      max idd_ma      -1
        s11_low_db   s11_low  max s11_low_db  -1
        gain_low_min gain_low min gain_low_db 1
        gain_low_max gain_low max gain_low_db -1
    } {
        set expected [expr {[::fan::limits::bound $limits $row $side] + $sign * [dict get $margins $margin]}]
        lappend result $key [lindex [dict get $found $key] 0] [near [lindex [dict get $found $key] 1] $expected 1e-12]
    }
    lappend result peaking_db [near [lindex [dict get $found peaking_db] 1] \
        [expr {[dict get $targets response budget_peaking_db] - [dict get $margins peaking_db]}] 1e-12]
    lappend result plain_peaking_db [near [lindex [dict get $found plain_peaking_db] 1] \
        [expr {[dict get $targets response peaking_db] - [dict get $margins peaking_db]}] 1e-12]
    lappend result plain_gain_low_max [expr {[dict get $found plain_gain_low_max] eq [dict get $found gain_low_max]}]
    set result
} -result {s11_db max agree gain_db min agree idd_ma max agree s11_low_db max agree gain_low_min min agree gain_low_max max agree peaking_db agree plain_peaking_db agree plain_gain_low_max 1}

test bounds-plain {without a budget the peaking of the design targets holds and no plain bound is set} -body {
    lassign [case_sizes] sizes targets corners limits
    set found [::fan::solve::bounds $limits [dict remove $targets budget coupling]]
    list [near [lindex [dict get $found peaking_db] 1] \
        [expr {[dict get $targets response peaking_db] - [dict get $targets margins peaking_db]}] 1e-12] \
        [dict exists $found plain_peaking_db] [dict exists $found plain_gain_low_max]
} -result {agree 0 0}

test bounds-no-budget-peaking {a budget without its peaking target stops the bounds} -body {
    lassign [case_sizes] sizes targets corners limits
    dict unset targets response budget_peaking_db
    ::fan::solve::bounds $limits $targets
} -returnCodes error -result {the design targets hold no 'response budget_peaking_db'}

test bounds-low-margin {targets without the low step's margin stop the bounds} -body {
    lassign [case_sizes] sizes targets corners limits
    dict unset targets margins gain_low_db
    ::fan::solve::bounds $limits $targets
} -returnCodes error -result {the design targets hold no 'margins gain_low_db'}

test bounds-no-margins {targets without margins stop the bounds} -body {
    lassign [case_sizes] sizes targets corners limits
    dict unset targets margins
    ::fan::solve::bounds $limits $targets
} -returnCodes error -result {the design targets hold no 'margins s11_db'}

test excess-met {figures on every bound have no excess} -body {
    ::fan::solve::excess {s11_db -11.5 gain_db 14 idd_ma 8 peaking_db 1} $::bounds
} -result 0.0

test excess-past-each {figures just past each bound add up their excess} -body {
    set result {}
    foreach {key value} {s11_db -11.49 gain_db 13.99 idd_ma 8.01 peaking_db 1.01} {
        set figures [dict create s11_db -11.5 gain_db 14 idd_ma 8 peaking_db 1]
        dict set figures $key $value
        lappend result $key [format %.2f [::fan::solve::excess $figures $::bounds]]
    }
    set result
} -result {s11_db 0.01 gain_db 0.01 idd_ma 0.01 peaking_db 0.01}

# Every bound of a budgeted sizing, each figure placed 0.01 past it in
# turn with the others on their bounds.
test excess-past-every {each bound of the budgeted and the plain schematic counts 0.01 past it} -body {
    lassign [case_sizes] sizes targets corners limits
    set bounds [::fan::solve::bounds $limits $targets]
    set on [dict map {key bound} $bounds {lindex $bound 1}]
    set result {}
    dict for {key bound} $bounds {
        lassign $bound sense limit
        set figures [dict replace $on $key [expr {$sense eq "max" ? $limit + 0.01 : $limit - 0.01}]]
        lappend result $key [format %.2f [::fan::solve::excess $figures $bounds]]
    }
    list [format %.2f [::fan::solve::excess $on $bounds]] [lsort -unique [lmap {key value} $result {set value}]] \
        [llength $result]
} -result {0.00 0.01 18}

proc two_rows {key first second} {
    return [dict create a [dict create $key $first] b [dict create $key $second]]
}

test worst-plain-peaking {the greatest plain peaking is the worst in both orders} -body {
    list [dict get [::fan::solve::worst_rows [two_rows plain_peaking_db 0.9 1.1]] plain_peaking_db] \
        [dict get [::fan::solve::worst_rows [two_rows plain_peaking_db 1.1 0.9]] plain_peaking_db]
} -result {{b 1.1} {a 1.1}}

test worst-low-min {the least low-step gain is the worst of its lower end in both orders} -body {
    list [dict get [::fan::solve::worst_rows [two_rows gain_low_min 4.6 4.2]] gain_low_min] \
        [dict get [::fan::solve::worst_rows [two_rows gain_low_min 4.2 4.6]] gain_low_min]
} -result {{b 4.2} {a 4.2}}

test excess-missing {a figure that is not there stops} -body {
    ::fan::solve::excess {s11_db -11.5 gain_db 14 idd_ma 8} $::bounds
} -returnCodes error -result {no figure 'peaking_db' to judge}

test least-first {the least NF wins when it comes first, at equal excess} -body {
    ::fan::solve::least {{one {0.0 7.9}} {two {0.0 8.4}} {three {0.0 8.0}}}
} -result {one {0.0 7.9}}

test least-last {the least NF wins when it comes last, at equal excess} -body {
    ::fan::solve::least {{three {0.0 8.0}} {two {0.0 8.4}} {one {0.0 7.9}}}
} -result {one {0.0 7.9}}

test least-excess {a smaller excess wins over a lower NF, in both orders} -body {
    list [lindex [::fan::solve::least {{held {0.0 8.4}} {broken {0.2 6.0}}}] 0] \
        [lindex [::fan::solve::least {{broken {0.2 6.0}} {held {0.0 8.4}}}] 0]
} -result {held held}

test least-garbled {a score that is no number stops} -body {
    ::fan::solve::least {{one {0.0 7.9}} {two {0.0 8.4x}}}
} -returnCodes error -result {a score holds no number, '8.4x'}

test binding-order {the corner of least margin comes first, the worst NF second} -body {
    set rows {
        tt     {s11_db -13.1 gain_db 18.3 idd_ma 7.1 peaking_db 0.7 nf_db 6.2}
        ss_hot {s11_db -11.7 gain_db 15.7 idd_ma 6.5 peaking_db 0.9 nf_db 8.0}
        ff_hot {s11_db -12.8 gain_db 17.0 idd_ma 7.95 peaking_db 0.5 nf_db 7.7}
    }
    ::fan::solve::binding $rows $::bounds {}
} -result {ff_hot ss_hot tt}

test binding-done {corners already simulated are left out} -body {
    set rows {
        tt     {s11_db -13.1 gain_db 18.3 idd_ma 7.1 peaking_db 0.7 nf_db 6.2}
        ss_hot {s11_db -11.7 gain_db 15.7 idd_ma 6.5 peaking_db 0.9 nf_db 8.0}
        ff_hot {s11_db -12.8 gain_db 17.0 idd_ma 7.95 peaking_db 0.5 nf_db 7.7}
    }
    ::fan::solve::binding $rows $::bounds {ff_hot}
} -result {ss_hot tt}

# ----------------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------------

test table-missing {a corner without its split table stops} -body {
    set out [tt_copy solve_missing]
    file delete [file join $out tt split.tbl]
    lassign [case_sizes] sizes targets corners
    ::fan::solve::corner_figures $out [corner_named $corners tt] $sizes $targets
} -returnCodes error -match glob -result {*solve_missing/tt/split.tbl:0: missing table}

test table-garbled {a word in a data line of the reference table stops with file and line} -body {
    set out [tt_copy solve_garbled]
    set path [file join $out tt reference.tbl]
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set index [lsearch -regexp $lines {^[0-9]}]
    lset lines $index [regsub {^\S+} [lindex $lines $index] 0.2x]
    ::fan::write $path [join $lines "\n"]
    lassign [case_sizes] sizes targets corners
    ::fan::solve::corner_figures $out [corner_named $corners tt] $sizes $targets
} -returnCodes error -match glob -result {*solve_garbled/tt/reference.tbl:*: '0.2x' is not a number}

test table-reference {tables of another reference stop} -body {
    set out [tt_copy solve_reference]
    set path [file join $out tt reference.tbl]
    set handle [open $path]
    set text [read $handle]
    close $handle
    ::fan::write $path [regsub -line {^# gm_ohm .*$} $text "# gm_ohm 9999.0"]
    lassign [case_sizes] sizes targets corners
    ::fan::solve::corner_figures $out [corner_named $corners tt] $sizes $targets
} -returnCodes error -match glob -result {*reference.tbl:0: the table holds a reference of gm_ohm 9999.0, the sizing 10400.0*}

test sink-columns {a sink of a tabled finger count is that column; one between lies between} -body {
    set table [::fan::tables::load [file join [all_tables] tt reference.tbl] $::fan::tables::reference_columns]
    set at [::fan::report::along $table vpb 0.6 sink_16]
    set next [::fan::report::along $table vpb 0.6 sink_20]
    set between [::fan::solve::sink $table 18 0.6]
    list [near [::fan::solve::sink $table 16 0.6] $at 1e-15] [expr {$between > $at && $between < $next}]
} -result {agree 1}

test sink-outside {a sink of more fingers than the table holds stops} -body {
    set table [::fan::tables::load [file join [all_tables] tt reference.tbl] $::fan::tables::reference_columns]
    ::fan::solve::sink $table 81 0.6
} -returnCodes error -match glob -result {*a sink of 81 fingers lies outside the 2 to 80 of the table}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

test solve-nokit {a template of the made-up kit nokit stops} -body {
    run_tool solve -template [file join $::cases lna_sizes_nokit.spec] -tables [all_tables] -runs 0
} -match glob -result {1 {fanlnasizer solve: *unknown kit 'nokit'*}}

test solve-scheme {a template of the regulated scheme stops} -body {
    run_tool solve -template [file join $::cases lna_sizes_regulated.spec] -tables [all_tables] -runs 0
} -match glob -result {1 {fanlnasizer solve: *the solver sizes the split scheme, not 'regulated'}}

test solve-runs-over {nine runs stop before anything runs} -body {
    run_tool solve -tables [all_tables] -runs 9 -out [scratch solve_nine]
} -result {1 {fanlnasizer solve: -runs takes at most 8 ngspice runs, not 9}}

test solve-runs-garbled {a count of runs that is no number stops} -body {
    run_tool solve -tables [all_tables] -runs 2x -out [scratch solve_garbled_runs]
} -result {1 {fanlnasizer solve: -runs must be a whole number of at least 0, not '2x'}}

test solve-predict {the prediction of a sizing at tt prints its figures and the parts of F - 1 at both band edges} -body {
    set out [scratch solve_predict]
    lassign [run_tool solve -predict $::sizes_case -tables [all_tables] -corners tt -out $out] status output
    set handle [open [file join $out predicted.txt]]
    set text [read $handle]
    close $handle
    list $status [regexp -line {^tt( +-?[0-9.]+){10}$} $text] \
        [llength [regexp -all -inline -line {^F - 1 at tt, [35] GHz: } $text]]
} -result {0 1 2}

test write-read {a written sizing reads back with the generated line and its values} -body {
    lassign [case_sizes] sizes targets corners
    set path [file join [scratch solve_write] lna_sizes.spec]
    set design [::fan::solve::write_sizes $path $sizes $::sizes_case "a test" {}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [regexp -line {^# Generated by fanlnasizer solve from a test; do not edit\.$} $text] \
        [expr {[dict get $design stages] eq [dict get $sizes stages]}] \
        [expr {[dict get $design bias] eq [dict get $sizes bias]}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
#  Low step and input
# ----------------------------------------------------------------------------

# The footer of the split table is a stack of two switches of 100 um, so
# one 5 um switch has ten times its resistance per um of one device.
test switch-on-resistance {the on-resistance of the gain switch is half the footer stack per um} -body {
    set context [::fan::solve::context [all_tables] [corner_named [lindex [case_sizes] 2] tt]]
    lassign [::fan::solve::switch_on $context 5.0] ohm cap
    list [near $ohm [expr {[dict get $context footer_ohm_um] / 10.0}] 1e-9] [expr {$cap > 0 && $cap < 50e-15}]
} -result {agree 1}

test switch-on-wider {a switch twice as wide has half the resistance} -body {
    set context [::fan::solve::context [all_tables] [corner_named [lindex [case_sizes] 2] ss_hot]]
    lassign [::fan::solve::switch_on $context 5.0] narrow
    lassign [::fan::solve::switch_on $context 10.0] wide
    near [expr {$narrow / $wide}] 2.0 1e-9
} -result agree

test step-unknown {a gain step other than high or low stops the network} -body {
    lassign [case_sizes] sizes targets corners
    set context [::fan::solve::context [all_tables] [corner_named $corners tt]]
    set point [::fan::solve::bias $context $sizes]
    ::fan::solve::network $context $sizes $targets $point [::fan::solve::devices $context $sizes $point] middle
} -returnCodes error -result {the gain step is high or low, not 'middle'}

# With the switch on, RG lies across RD, so the low step's gain lies below
# the high step's at every point of the band.
test low-below-high {the low step's greatest gain lies below the high step's least at tt} -body {
    lassign [case_sizes] sizes targets corners
    set figures [::fan::solve::corner_figures [all_tables] [corner_named $corners tt] $sizes $targets "" 0]
    expr {[dict get $figures gain_low_max] < [dict get $figures gain_db]
        && [dict get $figures gain_low_min] <= [dict get $figures gain_low_max]}
} -result 1

# 1/(2 pi 3 GHz 10 ohm) is 5.31 pF, so 5 pF is just past the bound at
# every corner and 6 pF inside it at the bcs corners too.
test reactance-past {a CIN of 5 pF has more than 10 ohm at 3 GHz and stops} -body {
    lassign [case_sizes] sizes targets corners
    dict set sizes input cin_pf 5.0
    ::fan::solve::input_reactance [all_tables] [corner_named $corners tt] $sizes $targets
} -returnCodes error -match glob -result {CIN of 5 pF has 10.* ohm at 3 GHz at tt, above 10 ohm}

test reactance-inside {a CIN of 6 pF keeps below 10 ohm at ff_hot, where cap_cmim is least} -body {
    lassign [case_sizes] sizes targets corners
    dict set sizes input cin_pf 6.0
    expr {[::fan::solve::input_reactance [all_tables] [corner_named $corners ff_hot] $sizes $targets] < 10.0}
} -result 1

# ----------------------------------------------------------------------------
#  Refinement
# ----------------------------------------------------------------------------

test refine-count {a refinement of two runs makes exactly two ngspice runs} -body {
    lassign [case_sizes] sizes targets corners limits
    set out [scratch solve_refine]
    set result [::fan::solve::refine [all_tables] $corners $sizes $::sizes_case $targets \
        [::fan::solve::bounds $limits $targets] 2 2 $out "a test"]
    list [dict get $result runs] [llength [glob -nocomplain -type d -directory $out run_*]] \
        [llength [dict get $result records]]
} -result {2 2 2}

test refine-over {a refinement of nine runs stops before any run} -body {
    lassign [case_sizes] sizes targets corners limits
    set out [scratch solve_refine_over]
    catch {::fan::solve::refine [all_tables] $corners $sizes $::sizes_case $targets \
        [::fan::solve::bounds $limits $targets] 9 2 $out "a test"} message
    list $message [llength [glob -nocomplain -type d -directory $out run_*]]
} -result {{the refinement takes 0 to 8 ngspice runs, not '9'} 0}

# A finished run of the solver copied, with its low-step sweep left out or
# cut short, for the reader.
proc run_copy {name edit} {
    set folder [scratch solve_run_$name]
    foreach file {deck.log band.dat noise.dat band_low.dat} {
        ::fan::write [file join $folder $file] [string trimright [::fan::read_file [file join [run_case] $file]]]
    }
    apply [list folder $edit] $folder
    return $folder
}

proc run_case {} {
    if {![info exists ::run_case]} {
        lassign [case_sizes] sizes targets corners
        set out [scratch solve_run_case]
        ::fan::solve::simulate $sizes $targets [list [corner_named $corners tt]] $out 0 1
        set ::run_case [lindex [glob -type d -directory $out run_*] 0]
    }
    return $::run_case
}

test run-low-step {a finished run gives S11 and both ends of the low step} -body {
    set figures [::fan::solve::run_figures [run_copy whole {}]]
    expr {[dict get $figures s11_low_db] < 0 && [dict get $figures gain_low_min] <= [dict get $figures gain_low_max]}
} -result 1

test run-no-low-step {a run without its low-step sweep stops} -body {
    ::fan::solve::run_figures [run_copy missing {file delete [file join $folder band_low.dat]}]
} -returnCodes error -match glob -result {*band_low.dat*}

test run-short-low-step {a low-step sweep of another length than the band stops} -body {
    ::fan::solve::run_figures [run_copy short {
        set path [file join $folder band_low.dat]
        ::fan::write $path [join [lrange [split [::fan::read_file $path] "\n"] 0 end-3] "\n"]
    }]
} -returnCodes error -match glob -result {*: the sweeps of the two gain steps differ in length}

# ----------------------------------------------------------------------------
#  Prediction against simulation
# ----------------------------------------------------------------------------

# The sizing case simulated by the solver's own runs (op, band and noise of
# the benches, one ngspice run a corner) against its prediction from the
# tables: S11, gain and NF within 0.5 dB at tt and 1 dB elsewhere, the
# supply current within 2 percent.  A gm or a capacitance of the model
# doubled moves S11, gain or NF by more than these bounds.
proc prediction_errors {} {
    if {![info exists ::prediction_errors]} {
        lassign [case_sizes] sizes targets corners
        set simulated [::fan::solve::simulate $sizes $targets $corners [scratch solve_simulation] 0 3]
        set ::prediction_errors [dict create]
        foreach corner $corners {
            set name [dict get $corner name]
            set predicted [::fan::solve::corner_figures [all_tables] $corner $sizes $targets]
            foreach key {s11_db gain_db nf_db idd_ma} {
                dict set ::prediction_errors $name $key \
                    [expr {[dict get $predicted $key] - [dict get $simulated $name $key]}]
            }
            dict set ::prediction_errors $name idd_ratio \
                [expr {[dict get $predicted idd_ma] / [dict get $simulated $name idd_ma] - 1.0}]
        }
    }
    return $::prediction_errors
}

test predict-tt {predicted S11, gain and NF at tt lie within 0.5 dB of simulation} -body {
    set errors [dict get [prediction_errors] tt]
    lmap key {s11_db gain_db nf_db} {list $key [near [dict get $errors $key] 0.0 0.5]}
} -result {{s11_db agree} {gain_db agree} {nf_db agree}}

test predict-corners {predicted S11, gain and NF lie within 1 dB of simulation at every other corner} -body {
    set result {}
    dict for {name errors} [prediction_errors] {
        if {$name eq "tt"} {
            continue
        }
        foreach key {s11_db gain_db nf_db} {
            set error [dict get $errors $key]
            if {abs($error) > 1.0} {
                lappend result [format "%s %s off by %.2f dB" $name $key $error]
            }
        }
    }
    set result
} -result {}

test predict-current {the predicted supply current lies within 2 percent of simulation at every corner} -body {
    set result {}
    dict for {name errors} [prediction_errors] {
        if {abs([dict get $errors idd_ratio]) > 0.02} {
            lappend result [format "%s off by %.1f %%" $name [expr {100.0 * [dict get $errors idd_ratio]}]]
        }
    }
    set result
} -result {}

test solve-follower {a follower C path stops the solver with a message} -body {
    lassign [run_tool solve -predict [file join $::cases lna_sizes_follower.spec] -out [scratch solve_follower]] status output
    list $status [string match "*the solver sizes a C path of one or two inversions, not the follower of inversions 0" $output]
} -result {1 1}

cleanupTests
