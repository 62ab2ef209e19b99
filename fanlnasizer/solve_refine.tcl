# ============================================================================
#  solve_refine.tcl ngspice runs and refinement of a sizing
# ============================================================================

# ----------------------------------------------------------------------------
#  Simulation runs
# ----------------------------------------------------------------------------

# One deck at one corner: the operating point, the sp band sweep and the
# noise sweep of the benches, with each point of the band written out.
proc ::fan::solve::run_deck {corner cell targets} {
    variable boltzmann
    variable t0
    variable wide
    lassign $wide wide_low wide_high
    set rs [::fan::benches::number [dict get $targets source ohm]]
    set low [::fan::benches::number [dict get $targets band low_ghz]]
    set high [::fan::benches::number [dict get $targets band high_ghz]]
    set points $::fan::benches::band_points
    set lines [list \
        "* solve run: op, band and noise of lna at [dict get $corner name]" \
        [::fan::kit::header $corner] \
        ".include $cell" \
        "" \
        "xdut   RFIN RFOUT EN PD GAIN VDD VSS lna" \
        "vvdd   VDD    0      {vdd}" \
        "vvss   VSS    0      0" \
        "ven    EN     0      {vdd}" \
        "vpd    PD     0      0" \
        "vgain  GAIN   0      0" \
        "cload  RFOUT  0      [::fan::benches::number [dict get $targets load cload_ff]]f" \
        "vsrc   src    0      dc 0 ac 1" \
        "rsrc   src    RFIN   $rs noisy=0" \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "op" \
        "let idd_ma = -i(vvdd)*1e3" \
        "print idd_ma" \
        "ac lin $points ${low}g ${high}g" \
        "let zin = v(RFIN)/((v(src) - v(RFIN))/$rs)" \
        "let s11 = db((zin - $rs)/(zin + $rs))" \
        "let gain = db(v(RFOUT)/v(RFIN))" \
        "wrdata band.dat s11 gain" \
        "let band_max = vecmax(gain)" \
        "set band_plot = \$curplot" \
        "ac dec $::fan::benches::decade [::fan::benches::number [expr {$wide_low / 1e9}]]g [::fan::benches::number [expr {$wide_high / 1e9}]]g" \
        "let band_max = {\$band_plot}.band_max" \
        "let wide_max = vecmax(db(v(RFOUT)/v(RFIN)))" \
        "if wide_max < band_max" \
        "  let wide_max = band_max" \
        "end" \
        "let peaking_db = wide_max - band_max" \
        "print peaking_db" \
        "noise v(RFOUT) vsrc lin $points ${low}g ${high}g" \
        "setplot previous" \
        "let nf = 10*log10(1 + inoise_spectrum^2/(4*$boltzmann*[::fan::benches::number $t0]*$rs))" \
        "wrdata noise.dat nf" \
        "alter vgain dc = @vvdd\[dc\]" \
        "ac lin $points ${low}g ${high}g" \
        "let zin = v(RFIN)/((v(src) - v(RFIN))/$rs)" \
        "let s11 = db((zin - $rs)/(zin + $rs))" \
        "let gain = db(v(RFOUT)/v(RFIN))" \
        "wrdata band_low.dat s11 gain" \
        ".endc" \
        "" \
        ".end"]
    return [join $lines "\n"]
}

# Figures of one finished run: supply current and the worst points of the
# band, with the band itself.
proc ::fan::solve::run_figures {folder} {
    set log [file join $folder deck.log]
    set printed [::fan::tables::read_printed $log]
    set result [dict create idd_ma [::fan::tables::printed $printed idd_ma $log] \
        peaking_db [::fan::tables::printed $printed peaking_db $log]]
    set band [::fan::tables::read_sweep [file join $folder band.dat] 2]
    set noise [::fan::tables::read_sweep [file join $folder noise.dat] 1]
    if {[llength $band] != [llength $noise]} {
        error "$folder: the band and noise sweeps differ in length"
    }
    set s11 {}
    set gain {}
    set nf {}
    foreach row $band other $noise {
        lassign $row frequency s gain_db
        lappend s11 [list $frequency $s]
        lappend gain [list $frequency $gain_db]
        lappend nf [list $frequency [lindex $other 1]]
    }
    dict set result s11_db [lindex [::fan::worst $s11 max] 1]
    dict set result gain_db [lindex [::fan::worst $gain min] 1]
    dict set result nf_db [lindex [::fan::worst $nf max] 1]
    dict set result band [dict create s11 $s11 gain $gain nf $nf]

    set low [::fan::tables::read_sweep [file join $folder band_low.dat] 2]
    if {[llength $low] != [llength $band]} {
        error "$folder: the sweeps of the two gain steps differ in length"
    }
    set s11 {}
    set gain {}
    foreach row $low {
        lassign $row frequency s gain_db
        lappend s11 [list $frequency $s]
        lappend gain [list $frequency $gain_db]
    }
    dict set result s11_low_db [lindex [::fan::worst $s11 max] 1]
    dict set result gain_low_min [lindex [::fan::worst $gain min] 1]
    dict set result gain_low_max [lindex [::fan::worst $gain max] 1]
    return $result
}

# Simulates a sizing at the given corners, each corner one ngspice run in
# a folder of its own under out, numbered on from the runs made so far.
# The netlist is written beside, named after the sizing file, as the
# budgeted schematic where the targets hold a budget.  Returns the figures
# by corner.
proc ::fan::solve::simulate {sizes targets corners out first jobs} {
    set cell [file normalize [file join $out [file rootname [file tail [dict get $sizes spec]]].spice]]
    set design [::fan::lna::design [dict get $sizes spec]]
    ::fan::write $cell [::fan::lna::netlist $design [dict exists $targets budget]]
    set plan {}
    set folders [dict create]
    set count $first
    foreach corner $corners {
        incr count
        set name [dict get $corner name]
        set folder [file join $out [format "run_%d_%s" $count $name]]
        file delete -force $folder
        ::fan::kit::spiceinit $folder
        ::fan::write [file join $folder deck.sp] [run_deck $corner $cell $targets]
        lappend plan [list "run $count $name" $folder deck.sp]
        dict set folders $name $folder
    }
    ::fan::jobs::run $plan $jobs
    set result [dict create]
    dict for {name folder} $folders {
        dict set result $name [run_figures $folder]
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Refinement
# ----------------------------------------------------------------------------

# Corners in the order in which a simulation of them matters most: the
# corner of least margin on each bound, the bound of least margin first,
# with the corner of worst NF second, then the others by their least
# margin.  Corners in done are left out.
proc ::fan::solve::binding {rows bounds done} {
    set least [dict create]
    set margins [dict create]
    dict for {name row} $rows {
        set smallest 1e9
        dict for {key bound} $bounds {
            lassign $bound sense limit
            if {![dict exists $row $key]} {
                continue
            }
            set value [dict get $row $key]
            set margin [expr {$sense eq "max" ? $limit - $value : $value - $limit}]
            set smallest [expr {min($smallest, $margin)}]
            if {![dict exists $least $key] || $margin < [lindex [dict get $least $key] 1]} {
                dict set least $key [list $name $margin]
            }
        }
        dict set margins $name $smallest
    }
    set order [lsort -real -index 1 [dict values $least]]
    set picks [lmap pair $order {lindex $pair 0}]
    set nf [lindex [::fan::worst [lmap {name row} $rows {list $name [dict get $row nf_db]}] max] 0]
    set picks [linsert $picks 1 $nf]
    foreach pair [lsort -real -index 1 [lmap {name margin} $margins {list $name $margin}]] {
        lappend picks [lindex $pair 0]
    }
    set result {}
    foreach name $picks {
        if {$name ni $result && $name ni $done} {
            lappend result $name
        }
    }
    return $result
}

# Refines a sizing with at most runs ngspice runs, a run being one corner
# of one sizing.  Each round simulates the corners that bind the current
# sizing, takes the error of the prediction there as an offset of that
# corner (the other corners take the mean offset), and moves the stages
# of A, B and D, the resistors, the sink and the step capacitors to the
# best sizing under the corrected prediction, with C1 and L held.  Stops
# when the runs are spent or every corner of the current sizing has been
# simulated.
proc ::fan::solve::refine {folder corners sizes template targets bounds runs jobs out sources} {
    variable runs_max
    variable round_runs
    if {![string is integer -strict $runs] || $runs < 0 || $runs > $runs_max} {
        error "the refinement takes 0 to $runs_max ngspice runs, not '$runs'"
    }
    set used 0
    set round 0
    set offsets [dict create]
    set records {}
    set done {}
    set by_name [dict create]
    foreach corner $corners {
        dict set by_name [dict get $corner name] $corner
    }
    while {$used < $runs} {
        incr round
        set path [file join $out round_$round.spec]
        set rows [wide_rows [evaluate $folder $corners $sizes $targets $offsets] $offsets]
        set picks [lrange [binding $rows $bounds $done] 0 [expr {min($round_runs, $runs - $used) - 1}]]
        if {[llength $picks] == 0} {
            break
        }
        set sizes [write_sizes $path $sizes $template $sources $rows [note $offsets]]
        set simulated [simulate $sizes $targets [lmap name $picks {dict get $by_name $name}] $out $used $jobs]
        foreach name $picks {
            incr used
            set row [dict get $rows $name]
            set figures [dict get $simulated $name]
            set record [dict create round $round run $used corner $name sizing $path]
            foreach key $::fan::solve::run_keys {
                dict set offsets $name $key [expr {[dict get $figures $key] - [dict get $row raw_$key]}]
                dict set record predicted_$key [dict get $row raw_$key]
                dict set record simulated_$key [dict get $figures $key]
            }
            lappend records $record
            lappend done $name
        }

        # The corrected prediction moves the sizing.  Once the runs are
        # spent, a simulated sizing that holds every bound stays.
        if {$used >= $runs} {
            set held [wide_rows [evaluate $folder $corners $sizes $targets $offsets] $offsets]
            if {[lindex [score $held $bounds] 0] == 0} {
                break
            }
        }
        set moved [search $folder $corners $sizes $targets $bounds $offsets {a b d rf rd sink rg step_cap}]
        if {[values [dict get $moved sizes]] ne [values $sizes]} {
            set sizes [dict get $moved sizes]
            set done {}
        }
    }
    set rows [wide_rows [evaluate $folder $corners $sizes $targets $offsets] $offsets]
    return [dict create sizes $sizes rows $rows records $records offsets $offsets runs $used \
        simulated $done]
}

# The line above the figures of a sizing file.
proc ::fan::solve::note {offsets} {
    if {[dict size $offsets] == 0} {
        return "predicted worst figures over the band"
    }
    return "predicted worst figures over the band, corrected by the simulated runs"
}
