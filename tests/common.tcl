# ============================================================================
#  common.tcl      shared set-up of the test files
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set ::test_root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::test_root tests cases]
source [file join $::test_root fanlnasizer fanlnasizer.tcl]

# Runs a fanlnasizer step in a child tclsh; returns {status output}.
proc run_tool {args} {
    set status [catch {exec tclsh [file join $::test_root fanlnasizer fanlnasizer.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# A scratch folder under build/tests.
proc scratch {name} {
    set path [file join $::test_root build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}
