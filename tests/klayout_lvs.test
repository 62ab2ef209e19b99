# ============================================================================
#  klayout_lvs.test      kit's KLayout LVS of sfbb_inv
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::script [file join $::test_root layout lvs_klayout.sh]
set ::gds [file join $::test_root build gds sfbb_inv.gds]

# Runs the LVS script from the project root; returns {status last-line}.
proc run_lvs {args} {
    set here [pwd]
    cd $::test_root
    set status [catch {exec bash $::script sfbb_inv {*}$args 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] "\n"] end]]
}

test lvs-match {the layout matches its KLayout schematic} -body {
    run_lvs
} -result {0 {lvs_klayout: sfbb_inv: netlists match}}

test lvs-half-width {a main NMOS of half the width in the schematic does not match} -body {
    run_lvs $::gds [file join $::cases sfbb_inv_klayout_half_width.spice]
} -match glob -result {1 {lvs_klayout: sfbb_inv: netlists do not match*}}

test lvs-no-isolbox {a schematic without the isolbox does not match} -body {
    run_lvs $::gds [file join $::cases sfbb_inv_klayout_no_isolbox.spice]
} -match glob -result {1 {lvs_klayout: sfbb_inv: netlists do not match*}}

test lvs-no-gds {a missing layout fails} -body {
    run_lvs [file join $::cases no_such.gds]
} -match glob -result {1 {lvs_klayout: cannot read *no_such.gds}}

cleanupTests
