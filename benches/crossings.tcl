#!/usr/bin/env tclsh
# ============================================================================
#  crossings.tcl      unit-cell dc bench at corner crossings
# ============================================================================
#
# tclsh benches/crossings.tcl ?NETLIST?
#
# Runs benches/sfbb_inv_dc.tcl on the extracted netlist at the crossings
# that the specification's ranges allow but its seven corners leave out.
# Run outside CI, from the project root, after 'signoff extract'.

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build extracted sfbb_inv.spice]}]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]

# name               mos  res  cap  temp  vdd
set crossings {
    ss_cold_1v0      ss   wcs  wcs  -40   1.0
    ff_hot_1v0       ff   bcs  bcs  125   1.0
    ss_cold_bcs      ss   bcs  bcs  -40   1.2
    ss_hot_bcs       ss   bcs  bcs  125   1.2
    ff_cold_wcs      ff   wcs  wcs  -40   1.2
    ff_hot_wcs       ff   wcs  wcs  125   1.2
    ff_hot_wcs_1v0   ff   wcs  wcs  125   1.0
    sf_hot           sf   typ  typ  125   1.2
    fs_hot           fs   typ  typ  125   1.2
}

# Diodes follow the MOS corner; the mixed MOS corners take typical diodes.
proc header {path name mos res cap temp vdd} {
    global models
    set diode [expr {$mos in {ss ff} ? $mos : "tt"}]
    set handle [open $path w]
    puts $handle "* $name"
    puts $handle ".lib [file join $models cornerMOSlv.lib] mos_$mos"
    puts $handle ".lib [file join $models cornerMOShv.lib] mos_$mos"
    puts $handle ".lib [file join $models cornerRES.lib] res_$res"
    puts $handle ".lib [file join $models cornerCAP.lib] cap_$cap"
    puts $handle ".lib [file join $models cornerHBT.lib] hbt_typ"
    puts $handle ".lib [file join $models cornerDIO.lib] dio_$diode"
    puts $handle ".option seed=1"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    close $handle
}

if {![file readable $netlist]} {
    puts stderr "crossings: cannot read $netlist (run 'signoff extract signoff/lna.toml sfbb_inv')"
    exit 1
}

set figures {ibody_ua vj_pd_mv vbn_v vbp_v vbn_pd_v vbp_pd_v}
puts [format "%-16s %-4s %-4s %-4s %5s %4s  %10s %9s %8s %8s %8s %8s" \
    crossing mos res cap temp vdd {*}$figures]
set failed 0
foreach {name mos res cap temp vdd} $crossings {
    set folder [file join $root build crossings $name]
    file delete -force $folder
    file mkdir $folder
    header [file join $folder header.spice] $name $mos $res $cap $temp $vdd
    set environment [list SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd \
        SIGNOFF_TEMP=$temp SIGNOFF_CORNER=$name]
    if {[catch {exec env {*}$environment tclsh [file join $root benches sfbb_inv_dc.tcl] 2>@1} output]} {
        puts [format "%-16s failed: %s" $name [lindex [split $output "\n"] end]]
        incr failed
        continue
    }
    set values {}
    foreach figure $figures {
        if {![regexp -line "^$figure\\s*=\\s*(\\S+)\$" $output -> value]} {
            puts [format "%-16s failed: no figure %s" $name $figure]
            incr failed
            set values {}
            break
        }
        lappend values $value
    }
    if {[llength $values] == [llength $figures]} {
        puts [format "%-16s %-4s %-4s %-4s %5s %4s  %10.4g %9.4g %8.4f %8.4f %8.4f %8.4f" \
            $name $mos $res $cap $temp $vdd {*}$values]
    }
}
exit [expr {$failed > 0}]
