# ============================================================================
#  budget.test      layout budget, bottom plates and the budgeted schematic
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $::test_root

proc text_of {path} {
    return [::fan::read_file $path]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance ? "agree" : [format "off by %.4g" [expr {$value - $expected}]]}]
}

proc targets_case {name} {
    return [::fan::check::targets [file join $::cases lna_budget_$name.spec]]
}

# A copy of the kit's extraction rules with one edit, for the reader.
proc tech_case {name edit} {
    set path [file join [scratch budget_tech_$name] extract.tech]
    set text [text_of [file join [::fan::kit::root] ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]
    ::fan::write $path [apply [list text $edit] $text]
    return $path
}

# ----------------------------------------------------------------------------
#  Kit values and bottom plates
# ----------------------------------------------------------------------------

test layer-metal5 {Metal5 to the substrate, typical style of the kit's Magic rules} -body {
    ::fan::kit::layer_cap metal5
} -result {7.136 27.527}

test layer-metal2 {Metal2 to the substrate, typical style} -body {
    ::fan::kit::layer_cap metal2
} -result {18.180 34.798}

test layer-unknown {a layer that is no metal stops} -body {
    ::fan::kit::layer_cap poly
} -returnCodes error -result {no wiring layer 'poly', expected metal1 to metal7}

test layer-missing {missing extraction rules stop} -body {
    ::fan::kit::layer_cap metal5 [file join $::cases no_such.tech]
} -returnCodes error -match glob -result {cannot read the kit's extraction rules at *no_such.tech}

test layer-garbled {a garbled typical value stops with file and line} -body {
    set path [tech_case garbled {regsub {(defaultareacap\s+allm5 metal5\s+)7\.136} $text {\1seven} }]
    ::fan::kit::layer_cap metal5 $path
} -returnCodes error -match glob -result {*extract.tech:*: garbled defaultareacap of metal5, 'seven'}

test layer-absent {rules without a typical Metal5 edge value stop} -body {
    set path [tech_case absent {regsub {defaultperimeter\s+allm5 metal5\s+27\.527} $text {} }]
    ::fan::kit::layer_cap metal5 $path
} -returnCodes error -match glob -result {*extract.tech: no typical defaultperimeter of metal5 to the substrate}

test layer-twice {a value given twice in the typical style stops} -body {
    set path [tech_case twice {regsub {(defaultareacap\s+allm5 metal5\s+7\.136)} $text "\\1\n defaultareacap allm5 metal5 7.2"}]
    ::fan::kit::layer_cap metal5 $path
} -returnCodes error -match glob -result {*: defaultareacap of metal5 given twice in the typical style}

test surround-missing {a missing PCell technology file stops} -body {
    ::fan::kit::mim_surround [file join $::cases no_such.json]
} -returnCodes error -match glob -result {cannot read the kit's PCell technology at *no_such.json}

test surround-garbled {a PCell technology file without Mim_c stops} -body {
    set path [file join [scratch budget_surround] tech.json]
    ::fan::write $path {{"techParams": {"Mim_a": 1.14, "Mim_c": "wide"}}}
    ::fan::kit::mim_surround $path
} -returnCodes error -match glob -result {*tech.json: no Metal5 surround of the MIM (Mim_c)}

# 10 pF in four squares of 2.5 pF: 40.83 um of MIM, 42.03 um of Metal5 with
# the 0.6 um surround, 7.136 aF/um2 and 27.527 aF/um by hand.
test plate-hand {the plate of 10 pF in four pieces against the hand figure of 68.9 fF} -body {
    set hand [expr {4 * (7.136 * 42.03 * 42.03 + 27.527 * 4 * 42.03) * 1e-3}]
    list [format %.2f $hand] [near [::fan::kit::cmim_plate 10.0 4] $hand 0.05]
} -result {68.93 agree}

test plate-pieces {more pieces of the same capacitance have more edge} -body {
    expr {[::fan::kit::cmim_plate 10.0 4] > [::fan::kit::cmim_plate 10.0 1]}
} -result 1

test plate-no-piece {a cap_cmim of no piece stops} -body {
    ::fan::kit::cmim_plate 10.0 0
} -returnCodes error -result {a cap_cmim needs at least one piece, not '0'}

# Every cap_cmim of the netlist whose bottom plate lies on a net of the
# budget's network has its plate counted once on that net.
test plates-cover {the plates cover every cap_cmim with its bottom plate on a signal net} -body {
    set design [::fan::lna::design specs/lna_sizes.spec]
    set nets [concat [::fan::lna::signal_nets $design] NGA NGB NGC]
    set found [dict create]
    foreach line [split [text_of sch/lna.spice] "\n"] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim w=([0-9.]+)u l=([0-9.]+)u} $line -> top bottom w l]
                && $bottom in $nets} {
            lassign [::fan::kit::layer_cap metal5] area edge
            set side [expr {$w + 2 * [::fan::kit::mim_surround]}]
            set ff [expr {($area * $side * $side + $edge * 4 * $side) * 1e-3}]
            dict set found $bottom [expr {[dict exists $found $bottom] ? [dict get $found $bottom] + $ff : $ff}]
        }
    }
    set plates [::fan::lna::plates $design]
    set result {}
    foreach net [lsort [concat [dict keys $found] [dict keys $plates]]] {
        if {[dict exists $result $net]} {
            continue
        }
        if {![dict exists $found $net] || ![dict exists $plates $net]} {
            dict set result $net "only on one side"
        } else {
            dict set result $net [near [dict get $plates $net] [dict get $found $net] 0.01]
        }
    }
    set result
} -result {NGA agree NGC agree PGA agree PGB agree PGC1 agree PGC2 agree PGD agree PGL agree RFIN agree}

# ----------------------------------------------------------------------------
#  Budget entries of the targets
# ----------------------------------------------------------------------------

test entry-unknown {a budget on a net that is no signal net stops with file and line} -body {
    targets_case unknown
} -returnCodes error -match glob -result {*lna_budget_unknown.spec:*: 'budget Q' names no signal net, expected RFIN, X, *}

test entry-negative {a budget below zero stops} -body {
    targets_case negative
} -returnCodes error -match glob -result {*lna_budget_negative.spec:*: 'budget X' must be a capacitance of zero or more, not '-1.0'}

test entry-self {a coupling of a net with itself stops} -body {
    targets_case self
} -returnCodes error -match glob -result {*: 'coupling X:X' must name two different nets as A:B}

test entry-repeat {the same pair given both ways stops} -body {
    targets_case repeat
} -returnCodes error -match glob -result {*: 'coupling Y:X' repeats 'X:Y'}

test entry-garbled {a budget of a net without a value stops} -body {
    targets_case garbled
} -returnCodes error -match glob -result {*lna_budget_garbled.spec:*: 'budget*}

test entry-missing {targets with a budget but no coupling stop the budget} -body {
    ::fan::check::budget [targets_case missing]
} -returnCodes error -match glob -result {*lna_budget_missing.spec:0: missing parameter 'coupling'}

test entry-absent-net {a C path of one inversion draws no Z, PGL or PGC2, so their budgets are left out} -body {
    set budget [::fan::lna::budget [::fan::lna::design [file join $::cases lna_sizes_one.spec]]]
    set wire [dict get $budget wire]
    list [dict exists $wire Z] [dict exists $wire PGL] [dict exists $wire PGC2] [dict exists $wire PGC1] \
        [dict exists $wire X]
} -result {0 0 0 1 1}

# A copy of the targets with one text replaced, and a copy of the sizing
# that points to it.
proc targets_edit {name old new} {
    set text [text_of specs/lna.spec]
    if {[string first $old $text] < 0} {
        error "no '$old' in specs/lna.spec"
    }
    set path [file join [scratch budget_targets_$name] lna.spec]
    ::fan::write $path [string map [list $old $new] $text]
    return $path
}

proc sizes_for {targets} {
    set path [file join [file dirname $targets] lna_sizes.spec]
    regsub -line {^targets\s.*$} [text_of specs/lna_sizes.spec] "targets    $targets" text
    ::fan::write $path $text
    return $path
}

test entry-gate-nets {the coupled step keeps the wire budgets of NGA and NGC beside their plates} -body {
    set design [::fan::lna::design specs/lna_sizes.spec]
    set budget [::fan::lna::budget $design]
    list [lrange [::fan::lna::signal_nets $design] end-1 end] [dict get $budget wire NGA] \
        [dict get $budget wire NGC] [dict exists $budget plate NGA] [dict exists $budget plate NGC]
} -result {{NGA NGC} 5.0 5.0 1 1}

test entry-gate-tgate {a transmission-gate step draws no NGA or NGC, so their budgets are left out} -body {
    set design [::fan::lna::design specs/study/first/attempt_5.spec]
    set named [dict get [::fan::check::targets [dict get $design targets]] params budget]
    set budget [::fan::lna::budget $design]
    list [dict get $design gain_step switch] [dict exists $named NGA] [dict exists $named NGC] \
        [dict exists $budget wire NGA] [dict exists $budget wire NGC] [dict exists $budget plate NGA] \
        [lsearch -all -inline -regexp [::fan::lna::budget_lines $design] {NG[ABC]}]
} -result {tgate 1 1 0 0 0 {}}

test entry-band-reversed {the pairs of the band written the other way round are kept and drawn} -body {
    set targets [targets_edit reversed {S:Y 1.0   S:Z 1.0   Y:Z 1.0   S:RFOUT 1.0} \
        {Y:S 1.0   Z:S 1.0   Z:Y 1.0   RFOUT:S 1.0}]
    set design [::fan::lna::design [sizes_for $targets]]
    set drawn {}
    foreach line [::fan::lna::budget_lines $design] {
        if {[regexp {^CK\S+\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> first second value]} {
            lappend drawn $first:$second $value
        }
    }
    list [dict get [::fan::lna::budget $design] coupling] $drawn
} -result {{X:Y 1.0 X:S 1.0 Y:S 1.0 Z:S 1.0 Z:Y 1.0 RFOUT:S 1.0} {X:Y 1f X:S 1f Y:S 1f Z:S 1f Z:Y 1f RFOUT:S 1f}}

test entry-band-repeat {each pair of the band given both ways stops, in either order} -body {
    set messages {}
    foreach pair {S:Y S:Z Y:Z S:RFOUT} {
        lassign [split $pair :] first second
        set path [targets_edit repeat_$first$second "$pair 1.0" "$pair 1.0   $second:$first 1.0"]
        catch {::fan::check::targets $path} message
        regsub {^.*lna\.spec:\d+: } $message {} message
        lappend messages $message
    }
    set path [targets_edit repeat_first {S:Y 1.0} {Y:S 1.0   S:Y 1.0}]
    catch {::fan::check::targets $path} message
    regsub {^.*lna\.spec:\d+: } $message {} message
    lappend messages $message
} -result {{'coupling Y:S' repeats 'S:Y'} {'coupling Z:S' repeats 'S:Z'} {'coupling Z:Y' repeats 'Y:Z'} {'coupling RFOUT:S' repeats 'S:RFOUT'} {'coupling S:Y' repeats 'Y:S'}}

# ----------------------------------------------------------------------------
#  Budgeted schematic
# ----------------------------------------------------------------------------

proc budgeted {} {
    if {![info exists ::budgeted]} {
        set out [scratch budget_netlist]
        lassign [run_tool netlist -budget 1 -netlist $out/lna_budgeted.spice] status output
        if {$status} {
            error $output
        }
        set ::budgeted $out/lna_budgeted.spice
    }
    return $::budgeted
}

test budgeted-committed {sch/lna_budgeted.spice equals what the tool writes now} -body {
    expr {[text_of sch/lna_budgeted.spice] eq [text_of [budgeted]]}
} -result 1

test budgeted-devices {the budgeted schematic holds the devices of the plain one and adds capacitors only} -body {
    set plain [lsearch -all -inline -regexp [split [text_of sch/lna.spice] "\n"] {^X}]
    set lines [split [text_of [budgeted]] "\n"]
    set devices [lsearch -all -inline -regexp $lines {^X}]
    set added [lsearch -all -inline -regexp $lines {^[^X*. ]}]
    list [expr {$plain eq $devices}] [lsort -unique [lmap line $added {string index $line 0}]]
} -result {1 C}

test budgeted-values {every budget, coupling and plate stands in the budgeted schematic at its value} -body {
    set design [::fan::lna::design specs/lna_sizes.spec]
    set budget [::fan::lna::budget $design]
    set found [dict create]
    foreach line [split [text_of [budgeted]] "\n"] {
        if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f$} $line -> a b ff]} {
            dict set found [list $a $b] [expr {[dict exists $found [list $a $b]] ? [dict get $found [list $a $b]] + $ff : $ff}]
        }
    }
    set bad {}
    dict for {net ff} [dict get $budget wire] {
        if {$ff > 0} {
            dict set expected [list $net VSS] $ff
        }
    }
    dict for {net ff} [dict get $budget plate] {
        dict set expected [list $net VSS] [expr {[dict exists $expected [list $net VSS]] ? [dict get $expected [list $net VSS]] + $ff : $ff}]
    }
    dict for {pair ff} [dict get $budget coupling] {
        if {$ff > 0} {
            dict set expected [split $pair :] $ff
        }
    }
    dict for {key ff} $expected {
        if {![dict exists $found $key] || abs([dict get $found $key] - $ff) > 0.01} {
            lappend bad $key
        }
    }
    list [llength $bad] [expr {[dict size $found] == [dict size $expected]}]
} -result {0 1}

test budgeted-band {the budgeted schematic carries the wiring of NGA and NGC and the couplings of the band} -body {
    set found {}
    foreach line [split [text_of [budgeted]] "\n"] {
        if {[regexp {^(CWNG[AC]|CKSY|CKSZ|CKYZ|CKSRFOUT)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> name first second value]} {
            lappend found [list $name $first $second $value]
        }
    }
    set found
} -result {{CWNGA NGA VSS 5f} {CWNGC NGC VSS 5f} {CKSY S Y 1f} {CKSZ S Z 1f} {CKYZ Y Z 1f} {CKSRFOUT S RFOUT 1f}}

# An extraction that holds only NGA, NGC and S, read against the budget of
# the committed sizing: each gate net is held to its wiring and its plate.
test parasitics-gate-nets {the parasitic report holds NGA and NGC to their wiring and plates} -body {
    set path [file join [scratch budget_parasitics] lna.spice]
    ::fan::write $path [join {
        ".subckt lna NGA NGC S VSS"
        "C1 NGA VSS 20f"
        "C2 NGA S 1f"
        "C3 NGC VSS 10f"
        ".ends lna"
    } "\n"]
    set budget [::fan::lna::budget [::fan::lna::design specs/lna_sizes.spec]]
    set result {}
    foreach row [::fan::parasitics::held [::fan::parasitics::read_netlists $path] $budget] {
        lassign $row name figure limit state
        if {$name in {NGA NGC}} {
            set expected [expr {[dict get $budget wire $name] + [dict get $budget plate $name]}]
            lappend result $name [format %.2f $figure] [near $limit $expected 1e-9] $state
        }
    }
    set result
} -result {NGA 21.00 agree over NGC 10.00 agree within}

test budgeted-option {a budget option other than 0 or 1 stops} -body {
    run_tool netlist -budget 2 -netlist [scratch budget_option]/lna.spice
} -result {1 {fanlnasizer netlist: -budget takes 0 or 1, not '2'}}

# ----------------------------------------------------------------------------
#  Cross-checks by simulation
# ----------------------------------------------------------------------------

proc corner_named {name} {
    return [lindex [::fan::limits::select [::fan::limits::corners [::fan::limits::read signoff/lna.limits.toml]] $name] 0]
}

# The budgeted schematic against the plain schematic with the same
# capacitors typed in by hand (tests/cases/budget_hand_caps.spice), sp
# bench at tt.
test budgeted-hand {the budgeted schematic's S11 at tt lies within 0.05 dB of the plain one with the capacitors by hand} -body {
    set folder [scratch budget_hand]
    set plain [text_of sch/lna.spice]
    set hand [text_of [file join $::cases budget_hand_caps.spice]]
    if {![regsub {\n\.ends lna\s*$} [string trimright $plain] "\n$hand\n.ends lna" joined]} {
        error "no .ends lna in sch/lna.spice"
    }
    ::fan::write $folder/hand.spice $joined
    set failures {error {no such vector}}
    set corner [corner_named tt]
    set by_hand [bench_figures sp $folder/hand.spice $corner [file join $folder hand] $failures]
    set budgeted [bench_figures sp sch/lna_budgeted.spice $corner [file join $folder budgeted] $failures]
    set plain_figures [bench_figures sp sch/lna.spice $corner [file join $folder plain] $failures]
    list [near [dict get $budgeted s11_db] [dict get $by_hand s11_db] 0.05] \
        [near [dict get $budgeted s11_low_db] [dict get $by_hand s11_low_db] 0.05] \
        [expr {abs([dict get $plain_figures s11_db] - [dict get $budgeted s11_db]) > 1.0}]
} -result {agree agree 1}

# The solver with the bottom plates alone (every wire budget at zero)
# against a simulation of the netlist with the same plate capacitors.
test plate-solver {the solver's S11 with the plates alone lies within 0.3 dB of simulation at ss_hot} -body {
    set tables [scratch budget_tables]
    lassign [run_tool tables -jobs 2 -out $tables] status output
    if {$status} {
        error $output
    }
    set sizes [::fan::lna::design [file join $::cases lna_sizes_plate.spec]]
    set checked [::fan::check::targets [dict get $sizes targets]]
    set corner [corner_named ss_hot]
    set predicted [::fan::solve::corner_figures $tables $corner $sizes [dict get $checked params] "" 0]
    set folder [scratch budget_plate]
    ::fan::write $folder/plate.spice [::fan::lna::netlist $sizes 1]
    set simulated [bench_figures sp $folder/plate.spice $corner [file join $folder sp] {error {no such vector}}]
    list [near [dict get $predicted s11_db] [dict get $simulated s11_db] 0.3] \
        [regexp -all -line {^CW} [text_of $folder/plate.spice]] [regexp -all -line {^CP} [text_of $folder/plate.spice]]
} -result {agree 0 9}

cleanupTests
