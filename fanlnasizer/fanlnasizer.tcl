# ============================================================================
#  fanlnasizer.tcl      entry point and subcommands
# ============================================================================

namespace eval ::fan {
    variable home [file dirname [file normalize [info script]]]
    variable steps {
        cell    "cell ?-spec FILE? ?-netlist FILE? ?-place FILE?   netlist and placement of a cell"
        tables  "tables ?-corners LIST? ?-out DIR? ?-jobs N? ?-targets FILE?   device, junction, inverter, reference and split-stage tables"
        divider "divider ?-tables DIR? ?-vbs V? ?-current UA?        body divider solved at every corner"
        check   "check ?SPEC?                                       design targets against the limits"
        report  "report ?-tables DIR? ?-corners LIST? ?-currents MA?   unit current, gm, rail and fT per corner"
        benches "benches ?-spec FILE? ?-limits FILE? ?-out DIR?      sp, noise and ip3 decks of the lna"
        netlist "netlist ?-sizes FILE? ?-netlist FILE? ?-cells 0|1? ?-budget 0|1?   schematic or budgeted netlist of the LNA"
        corners "corners ?-benches LIST? ?-out DIR? ?-schematic FILE?   every bench at every corner, schematic"
        solve   "solve ?-template FILE? ?-tables DIR? ?-write FILE? ?-runs N? ?-predict FILE? ?-budget 0|1?   sizing of the split-gate LNA, refined by ngspice runs"
        probe   "probe ?-netlist FILE? ?-corners LIST? ?-frequencies LIST? ?-limits FILE? ?-bench FILE? ?-out DIR?   admittance at X and noise by device"
        step    "step ?-netlist FILE? ?-sizes FILE? ?-corners LIST? ?-out DIR?   loop gain of D, switch resistance and the gain step"
        mismatch "mismatch ?-samples N? ?-sizes FILE? ?-netlist FILE? ?-bench FILE? ?-out DIR? ?-doc FILE?   spread of 400 samples, sensitivity, doc/mismatch.rst"
        nfrise  "nfrise ?-netlist FILE? ?-reference FILE? ?-record 0|1?  NF at tt against the unfaulted design"
        place   "place ?-cells LIST? ?-sch DIR? ?-out DIR? ?-gds DIR?  placement of lna_core, the periphery cells and lna"
        parasitics "parasitics ?-netlists LIST? ?-sizes FILE? ?-partial 0|1? ?-out FILE?   extracted capacitance of every net against the layout budget"
        floorplan "floorplan ?-sizes FILE? ?-orders LIST? ?-out FILE?   estimated capacitance of the RF core for each array order"
        resistance "resistance ?-netlist FILE? ?-plain FILE? ?-corners LIST? ?-limits FILE? ?-out DIR?   current paths of the extraction with wire resistance"
    }
}

foreach part {spec kit limits jobs cell netlist place stages core core_rows core_blocks assemble tables divider check report lna lna_bias benches corners solve solve_linear solve_bias solve_model solve_search solve_refine probe nfrise step mismatch parasitics floorplan resistance} {
    source [file join $::fan::home $part.tcl]
}

# Writes a generated file, making its folder first.
proc ::fan::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# A finite number: Tcl's own test also takes nan and inf, which a failed
# simulation can print.
proc ::fan::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) <= 1e300}]
}

# The whole text of a file.
proc ::fan::read_file {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

# Options of a step as a dictionary keyed by name without the dash, from
# a dictionary of every option and its default.
proc ::fan::options {arguments defaults usage} {
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' needs a value"
    }
    set result [dict create]
    dict for {option value} $defaults {
        dict set result [string range $option 1 end] $value
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            error "usage: fanlnasizer $usage"
        }
        dict set result [string range $option 1 end] $value
    }
    return $result
}

# The most extreme of {corner value} pairs: the greatest for max, the least
# for min, the first of equals kept.
proc ::fan::worst {pairs sense} {
    if {$sense ni {max min}} {
        error "worst takes max or min, not '$sense'"
    }
    if {[llength $pairs] == 0} {
        error "no corners to compare"
    }
    set best ""
    foreach pair $pairs {
        lassign $pair corner value
        if {![::fan::is_number $value]} {
            error "corner '$corner' has no number, '$value'"
        }
        if {$best eq "" || ($sense eq "max" ? $value > [lindex $best 1] : $value < [lindex $best 1])} {
            set best $pair
        }
    }
    return $best
}

proc ::fan::usage {} {
    variable steps
    set text "usage: fanlnasizer STEP ?options?\n"
    dict for {step line} $steps {
        append text "  fanlnasizer $line\n"
    }
    return [string trimright $text]
}

proc ::fan::main {argv} {
    variable steps
    if {[llength $argv] == 0 || [lindex $argv 0] in {help -h --help}} {
        puts [usage]
        return 0
    }
    set step [lindex $argv 0]
    if {![dict exists $steps $step]} {
        puts stderr "fanlnasizer: unknown step '$step'\n[usage]"
        return 2
    }
    if {[catch {::fan::${step}::run {*}[lrange $argv 1 end]} message]} {
        puts stderr "fanlnasizer $step: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::fan::main $::argv]
}
