# ============================================================================
#  solve.test      small-signal prediction of the LNA
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $::test_root

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance ? "agree" : [format "off by %.3g" [expr {$value - $expected}]]}]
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

# ----------------------------------------------------------------------------
#  Condition (1)
# ----------------------------------------------------------------------------

test cancel-hand {gmC2 for gmB 26 mS, gmC1/gmL 3, RF 300 ohm against the hand value 1.238 mS} -body {
    near [expr {[::fan::solve::cancel_gm 26e-3 3e-3 1e-3 300.0 50.0] * 1e3}] [expr {26.0 * 50.0 / (350.0 * 3.0)}] 1e-9
} -result agree

test cancel-negative {a C path of the wrong polarity asks for a negative width and stops} -body {
    ::fan::solve::cancel_gm 26e-3 3e-3 1e-3 300.0 50.0 -1
} -returnCodes error -match glob -result {condition (1) asks for a negative width of C2 (-1.24 mS)*}

# ----------------------------------------------------------------------------
#  Worst corner
# ----------------------------------------------------------------------------

test worst-max-first {the greatest value wins when it comes first} -body {
    ::fan::solve::worst {{ss_cold -4.26} {tt -5.01} {ff_hot -5.67}} max
} -result {ss_cold -4.26}

test worst-max-last {the greatest value wins when it comes last} -body {
    ::fan::solve::worst {{ff_hot -5.67} {tt -5.01} {ss_cold -4.26}} max
} -result {ss_cold -4.26}

test worst-min-first {the least value wins when it comes first} -body {
    ::fan::solve::worst {{ss_cold 6.45} {tt 17.1} {ff_hot 22.3}} min
} -result {ss_cold 6.45}

test worst-min-last {the least value wins when it comes last} -body {
    ::fan::solve::worst {{ff_hot 22.3} {tt 17.1} {ss_cold 6.45}} min
} -result {ss_cold 6.45}

test worst-garbled {a value that is no number stops} -body {
    ::fan::solve::worst {{tt 17.1} {ss_cold 6.4x}} min
} -returnCodes error -result {corner 'ss_cold' has no number, '6.4x'}

test worst-empty {no corners stop} -body {
    ::fan::solve::worst {} max
} -returnCodes error -result {no corners to compare}

test worst-sense {a sense other than max or min stops} -body {
    ::fan::solve::worst {{tt 17.1}} least
} -returnCodes error -result {worst takes max or min, not 'least'}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

proc typical_tables {} {
    if {![info exists ::typical_tables]} {
        set out [scratch solve_tables]
        lassign [run_tool tables -corners tt -jobs 4 -out $out] status output
        if {$status} {
            error $output
        }
        set ::typical_tables $out
    }
    return $::typical_tables
}

test solve-missing-table {a tables folder without the inverter table stops} -body {
    run_tool solve -tables [file join $::cases one_corner] -corners tt -out [scratch solve_missing]
} -match glob -result {1 {fanlnasizer solve: *one_corner/tt/inverter.tbl:0: missing table}}

test solve-nokit {a sizing file of the made-up kit nokit stops} -body {
    run_tool solve -sizes [file join $::cases lna_sizes_nokit.spec] -tables [typical_tables] -corners tt
} -match glob -result {1 {fanlnasizer solve: *unknown kit 'nokit'*}}

# The prediction against a second simulation: the sp and noise testbenches
# on sch/lna.spice at tt.  The stage rail is modelled from the unit tables,
# whose body bias comes from the unit cell's divider, so the tolerance is
# 1 dB; a factor of 2 in a gm or a capacitance moves each figure by more.
test solve-against-simulation {predicted S11, gain and NF at tt lie within 1 dB of the testbenches} -body {
    set sizes [::fan::lna::design [file join $::test_root specs lna_sizes.spec]]
    set checked [::fan::check::targets [dict get $sizes targets]]
    set corner [lindex [::fan::limits::select [dict get $checked corners] tt] 0]
    set predicted [::fan::solve::corner_figures [typical_tables] $corner $sizes [dict get $checked params]]
    set failures {{\merror\M} {\mfatal\M} {aborted} {too small} {no convergence}}
    set figures [dict merge \
        [bench_figures sp [file join $::test_root sch lna.spice] $corner [scratch solve_sp] $failures] \
        [bench_figures noise [file join $::test_root sch lna.spice] $corner [scratch solve_noise] $failures]]
    set result {}
    foreach key {s11_db gain_db nf_db} {
        lappend result $key [near [dict get $predicted $key] [dict get $figures $key] 1.0]
    }
    set result
} -result {s11_db agree gain_db agree nf_db agree}

# ----------------------------------------------------------------------------
#  Search
# ----------------------------------------------------------------------------

set ::bounds {s11_db max -10 gain_db min 14 nf_db max 4.5 idd_ma max 8}

test excess-met {figures on every limit have no excess} -body {
    ::fan::solve::excess {s11_db -10 gain_db 14 nf_db 4.5 idd_ma 8} $::bounds
} -result 0.0

test excess-past-each {figures just past each limit add up their excess} -body {
    set result {}
    foreach {key value} {s11_db -9.99 gain_db 13.99 nf_db 4.51 idd_ma 8.01} {
        set figures [dict create s11_db -10 gain_db 14 nf_db 4.5 idd_ma 8]
        dict set figures $key $value
        lappend result $key [format %.2f [::fan::solve::excess $figures $::bounds]]
    }
    set result
} -result {s11_db 0.01 gain_db 0.01 nf_db 0.01 idd_ma 0.01}

test excess-missing {a figure that is not there stops} -body {
    ::fan::solve::excess {s11_db -10 gain_db 14 nf_db 4.5} $::bounds
} -returnCodes error -result {no figure 'idd_ma' to judge}

test least-first {the least excess wins when it comes first} -body {
    ::fan::solve::least {{one 0.5} {two 2.7} {three 1.1}}
} -result {one 0.5}

test least-last {the least excess wins when it comes last} -body {
    ::fan::solve::least {{three 1.1} {two 2.7} {one 0.5}}
} -result {one 0.5}

test search-garbled {a search list with a word in it stops} -body {
    run_tool solve -tables [typical_tables] -corners tt -out [scratch solve_search_garbled] -search {b {4 6x}}
} -result {1 {fanlnasizer solve: -search b holds '6x', which is no number above zero}}

test search-unknown {a search key that is no stage or RF stops} -body {
    run_tool solve -tables [typical_tables] -corners tt -out [scratch solve_search_unknown] -search {c2 {1}}
} -result {1 {fanlnasizer solve: -search takes lists of a, b, c1, l, d and rf, not 'c2'}}

test search-order {the search lists the candidate of least excess first} -body {
    set out [scratch solve_search]
    lassign [run_tool solve -tables [typical_tables] -corners tt -out $out -search {b {2 8}}] status output
    set lines [split [string trim [read [open [file join $out search.txt]]]] "\n"]
    set excesses [lmap line [lrange $lines 1 end] {lindex $line end-4}]
    list $status [llength $excesses] [expr {[lindex $excesses 0] <= [lindex $excesses 1]}]
} -result {0 2 1}

cleanupTests
