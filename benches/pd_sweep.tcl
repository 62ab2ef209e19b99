#!/usr/bin/env tclsh
# ============================================================================
#  pd_sweep.tcl      powered-down supply current against the supply
# ============================================================================
#
# tclsh benches/pd_sweep.tcl ?NETLIST?
#
# Sweeps VDD from 0.90 to 1.32 V with PD tied to VDD, EN at 0 and at VDD,
# at ss_cold and ff_hot, and prints the supply current at each step.  A
# step whose current moves by more than jump of the last step's, or whose
# sense differs from the sweep's, is named.  Run outside CI, from the
# project root.

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build extracted lna.spice]}]]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]

# name      mos  res  cap  temp
set corners {
    ss_cold  ss   wcs  wcs  -40
    ff_hot   ff   bcs  bcs  125
}
set sweep {0.90 1.32 0.01}
set jump  2.0

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

namespace eval ::pd_sweep {}

# The sweep that wrdata wrote, as {volts uA} pairs.  A line that is not two
# numbers, or fewer than three points, fails.
proc ::pd_sweep::read_sweep {path} {
    if {![file readable $path]} {
        error "$path: no sweep"
    }
    set points {}
    set number 0
    foreach line [split [text_of $path] "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            error "$path:$number: not a supply voltage and a current: '$line'"
        }
        lappend points [list [lindex $words 0] [expr {1e6 * [lindex $words 1]}]]
    }
    if {[llength $points] < 3} {
        error "$path: [llength $points] points, too few to judge"
    }
    return $points
}

# The supply voltages at which a sweep of {volts uA} is not smooth: a step
# against the sense of the whole sweep, or a step more than jump times the
# one before it (steps under 0.001 uA are not judged by size).
proc ::pd_sweep::rough {points jump} {
    set steps {}
    for {set k 1} {$k < [llength $points]} {incr k} {
        lappend steps [expr {[lindex $points $k 1] - [lindex $points $k-1 1]}]
    }
    set sense [expr {[lindex $points end 1] >= [lindex $points 0 1] ? 1 : -1}]
    set rough {}
    for {set k 1} {$k < [llength $steps]} {incr k} {
        set step [lindex $steps $k]
        set last [lindex $steps $k-1]
        if {$step * $sense < 0 || (abs($last) > 0 && abs($step) > $jump * abs($last) && abs($step) > 1e-3)} {
            lappend rough [format "%.2f V" [lindex $points $k+1 0]]
        }
    }
    return $rough
}

proc ::pd_sweep::main {} {
    global netlist corners sweep jump models pdk_root root
    if {![file readable $netlist]} {
        puts stderr "pd_sweep: cannot read $netlist"
        return 1
    }

    set failed 0
    foreach {name mos res cap temp} $corners {
        foreach en {0 vdd} {
            set folder [file join $root build pd_sweep ${name}_en_$en]
            file delete -force $folder
            file mkdir $folder
            set ven [expr {$en eq "vdd" ? "Ven    en     vdd    0" : "Ven    en     0      0"}]
            set lines [list "* powered-down supply current, $name, EN $en" \
                ".lib [file join $models cornerMOSlv.lib] mos_$mos" \
                ".lib [file join $models cornerRES.lib] res_$res" \
                ".lib [file join $models cornerCAP.lib] cap_$cap" \
                ".temp $temp" ".include $netlist" \
                "Vdd    vdd    0      1.2" "Vss    vss    0      0" $ven \
                "Vpd    pd     vdd    0" "Vgain  gain   0      0" "Rin    rfin   vss    50" \
                "xdut   rfin rfout en pd gain vdd vss lna" \
                ".control" "dc Vdd [join $sweep { }]" "wrdata [file join $folder sweep.txt] -i(vdd)" ".endc" ".end"]
            set handle [open [file join $folder sweep.sp] w]
            puts $handle [join $lines "\n"]
            close $handle
            set init [text_of [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]]
            set handle [open [file join $folder .spiceinit] w]
            puts $handle "$init\nset num_threads=1"
            close $handle
            if {[catch {exec env PDK_ROOT=$pdk_root PDK=ihp-sg13g2 HOME=$folder \
                    sh -c {cd "$1" && exec ngspice -b sweep.sp} sh $folder 2>@1} output]
                    || ![file readable [file join $folder sweep.txt]]} {
                puts "$name EN $en: ngspice failed, see $folder"
                incr failed
                continue
            }

            # current of each step, uA
            if {[catch {read_sweep [file join $folder sweep.txt]} points]} {
                puts "$name EN $en: $points"
                incr failed
                continue
            }
            set rough [rough $points $jump]
            set text [lmap point $points {
                lassign $point v i
                expr {abs(round($v * 100) % 6) < 1e-6 || abs($v - 1.2) < 1e-6 ? [format "%.2f V %.4g uA" $v $i] : [continue]}
            }]
            puts "$name EN $en: [join $text {, }]"
            if {[llength $rough]} {
                puts "$name EN $en: not smooth at [join $rough {, }]"
                incr failed
            } else {
                puts "$name EN $en: smooth and of one sense from 0.90 to 1.32 V"
            }
        }
    }
    return [expr {$failed ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pd_sweep::main]
}
