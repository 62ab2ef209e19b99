# ============================================================================
#  lna.test      schematic netlist of the LNA
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
cd $::test_root

proc netlist_case {name} {
    set out [scratch lna_$name]
    return [run_tool netlist -sizes [file join $::cases lna_sizes_$name.spec] -netlist $out/lna.spice]
}

# Line of the entry that starts with key in a case file.
proc line_of {name key} {
    set number 0
    foreach line [split [text_of [file join $::cases lna_sizes_$name.spec]] "\n"] {
        incr number
        if {[string match "$key *" $line]} {
            return $number
        }
    }
    error "no entry $key in case $name"
}

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every device line of a netlist as {name model nodes parameters}.
proc devices {path} {
    set result {}
    foreach line [split [text_of $path] "\n"] {
        if {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            set fields [regexp -all -inline {\S+} $rest]
            set positional {}
            set params [dict create]
            foreach field $fields {
                if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                    dict set params $key $value
                } else {
                    lappend positional $field
                }
            }
            lappend result [list $name [lindex $positional end] [lrange $positional 0 end-1] $params]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Sizing file
# ----------------------------------------------------------------------------

test sizes-missing {a missing entry stops with file and line} -body {
    netlist_case missing
} -match glob -result {1 {fanlnasizer netlist: *lna_sizes_missing.spec:*: missing parameter 'stages'}}

test sizes-garbled {a resistor with its unit stops with file and line} -body {
    netlist_case garbled
} -match glob -result [list 1 "fanlnasizer netlist: *lna_sizes_garbled.spec:[line_of garbled feedback]: 'feedback rf_ohm' must be a number above zero, not '500ohm'"]

test sizes-nokit {the made-up kit nokit stops} -body {
    netlist_case nokit
} -match glob -result [list 1 "fanlnasizer netlist: *lna_sizes_nokit.spec:[line_of nokit kit]: unknown kit 'nokit'*"]

test sizes-quarter {a stage that is no whole number of quarter units stops} -body {
    netlist_case quarter
} -match glob -result [list 1 "fanlnasizer netlist: *lna_sizes_quarter.spec:[line_of quarter stages]: stage b of 3.1 units is no whole number of quarter units"]

test sizes-ratio {a reference ratio below 2 stops} -body {
    netlist_case ratio
} -match glob -result {1 {fanlnasizer netlist: *reference ratio must be at least 2}}

test sizes-scheme {a bias scheme that does not exist stops with file and line} -body {
    netlist_case scheme
} -match glob -result [list 1 "fanlnasizer netlist: *lna_sizes_scheme.spec:[line_of scheme bias]: 'bias scheme' must be one of sources, regulated, split, not 'nobias'"]

test sizes-tgate {split gates with the transmission gate step stop} -body {
    netlist_case tgate
} -match glob -result [list 1 "fanlnasizer netlist: *lna_sizes_tgate.spec:[line_of tgate gain_step]: the split scheme takes the coupled gain step"]

test sizes-three {a C path of three inversions stops} -body {
    netlist_case three
} -match glob -result [list 1 "fanlnasizer netlist: *lna_sizes_three.spec:[line_of three cpath]: 'cpath inversions' must be one of 0, 1, 2, not '3'"]

test sizes-one-extra {one inversion with L and C2 still sized stops} -body {
    netlist_case one_extra
} -match glob -result [list 1 "fanlnasizer netlist: *lna_sizes_one_extra.spec:[line_of one_extra stages]: unknown parameter 'stages l'"]

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

proc built {} {
    if {![info exists ::built]} {
        set out [scratch lna_built]
        lassign [run_tool netlist -netlist $out/lna.spice] status output
        if {$status} {
            error $output
        }
        set ::built $out/lna.spice
    }
    return $::built
}

test committed {sch/lna.spice equals what the tool writes now} -body {
    expr {[text_of [file join $::test_root sch lna.spice]] eq [text_of [built]]}
} -result 1

test kit-devices {every device is a kit device and none carries m=} -body {
    set bad {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {$model ni {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim} || [dict exists $params m]} {
            lappend bad $name
        }
    }
    set bad
} -result {}

# A MOS gate used as a capacitor leaks about 220 nA a picofarad at ff_hot,
# which the power-down row cannot afford, so every bypass is cap_cmim.  A
# dummy finger has its gate on its drain and source, so it is no capacitor.
test no-mos-decoupling {no transistor has its drain on its source with its gate on another net} -body {
    set bad {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lassign $nodes drain gate source
            if {$drain eq $source && $gate ne $drain} {
                lappend bad $name
            }
        }
    }
    set bad
} -result {}

test no-ideal {the netlist has no source, ideal resistor, capacitor or controlled source} -body {
    regexp -all -line -nocase {^[rcleghfbv]\S*\s} [text_of [built]]
} -result 0

test stage-fingers {each stage tile has the width and fingers of its units} -body {
    set design [::fan::lna::design [file join $::test_root specs lna_sizes.spec]]
    set result {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {[regexp {^M([NP])(A|B|C1|L|C2|D)$} $name -> kind stage]} {
            set units [dict get $design stages [string tolower $stage]]
            set unit_w [dict get $design unit [expr {$kind eq "N" ? "nmos_w" : "pmos_w"}]]
            set w [string trimright [dict get $params w] u]
            if {abs($w - $units * $unit_w) > 1e-6 || [dict get $params ng] != round($w / 2.5)} {
                lappend result $name
            }
        }
    }
    set result
} -result {}

test bodies {every stage device has its body on its own BN or BP net} -body {
    set result {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {[regexp {^M([NP])(A|B|C1|L|C2|D)$} $name -> kind stage]} {
            if {[lindex $nodes 3] ne "B$kind$stage"} {
                lappend result $name
            }
        }
    }
    set result
} -result {}

test split-gates {each stage PMOS is its own source: gate on PGx, source on VDD, NMOS on VSSS} -body {
    set result {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {[regexp {^MP(A|B|C1|L|C2|D)$} $name -> stage]} {
            if {[lindex $nodes 1] ne "PG$stage" || [lindex $nodes 2] ne "VDD"} {
                lappend result $name
            }
        }
        if {[regexp {^MN(A|B|C1|L|C2|D)$} $name -> stage] && [lindex $nodes 2] ne "VSSS"} {
            lappend result $name
        }
    }
    set result
} -result {}

test split-coupling {each stage gate has its bias rppd from PB and its coupling capacitor from the stage input} -body {
    set design [::fan::lna::design [file join $::test_root specs lna_sizes.spec]]
    set inputs {A X B X C1 Y L Z C2 Z D S}
    set result {}
    foreach {stage input} $inputs {
        set from_pb 0
        set coupled 0
        foreach device [devices [built]] {
            lassign $device name model nodes params
            if {[regexp "^RPG${stage}1\$" $name] && [lindex $nodes 0] eq "PB"} {
                set from_pb 1
            }
            if {[regexp "^CC${stage}1\$" $name] && $nodes eq [list $input PG$stage]} {
                set side [string trimright [dict get $params w] u]
                set pf [expr {$side * $side * $::fan::kit::cmim_area}]
                set target [expr {[dict get $design stages [string tolower $stage]] * [dict get $design bias couple_pf]}]
                set coupled [expr {abs($pf / $target - 1) < 0.01}]
            }
        }
        if {!$from_pb || !$coupled} {
            lappend result $stage
        }
    }
    set result
} -result {}

test one-inversion {a C path of one inversion drives S from C1 and draws no L or C2} -body {
    set out [scratch lna_one]
    lassign [run_tool netlist -sizes [file join $::cases lna_sizes_one.spec] -netlist $out/lna.spice] status output
    set result $status
    foreach device [devices $out/lna.spice] {
        lassign $device name model nodes params
        if {[regexp {^M[NP](L|C2)$} $name]} {
            lappend result $name
        }
        if {$name eq "MNC1"} {
            lappend result [lindex $nodes 0]
        }
    }
    set result
} -result {0 S}

test follower {a C path of no inversion is a source follower from Y into S with its bodies on S} -body {
    set out [scratch lna_follower]
    lassign [run_tool netlist -sizes [file join $::cases lna_sizes_follower.spec] -netlist $out/lna.spice] status output
    set result $status
    foreach device [devices $out/lna.spice] {
        lassign $device name model nodes params
        if {[regexp {^M[NP](C1|L|C2)$} $name]} {
            lappend result $name
        }
        if {$name in {MNF MPF}} {
            lappend result $name [lrange $nodes 0 3]
        }
    }
    set result
} -result {0 MNF {VDD PGFN S S} MPF {VSSS PGFP S S}}

test follower-sources {the follower C path on rail sources stops} -body {
    netlist_case follower_sources
} -match glob -result [list 1 "fanlnasizer netlist: *lna_sizes_follower_sources.spec:[line_of follower_sources cpath]: the follower C path needs the split scheme"]

test regulated-rail {the regulated scheme puts every stage PMOS on VDDI with its gate on the stage input} -body {
    set out [scratch lna_regulated]
    lassign [run_tool netlist -sizes [file join $::cases lna_sizes_regulated.spec] -netlist $out/lna.spice] status output
    set result $status
    foreach device [devices $out/lna.spice] {
        lassign $device name model nodes params
        if {[regexp {^MP(A|B|C1|L|C2|D)$} $name] && ([lindex $nodes 2] ne "VDDI" || [string match PG* [lindex $nodes 1]])} {
            lappend result $name
        }
    }
    set result
} -result 0

# The first study's design is written by the same writer, so its rail
# sources still follow the reference.
test mirror-ratio {each rail source of the first design is the reference finger times the stage current} -body {
    set sizes [file join $::test_root specs study first attempt_5.spec]
    set design [::fan::lna::design $sizes]
    set out [scratch lna_first]
    lassign [run_tool netlist -sizes $sizes -netlist $out/lna.spice] status output
    set per_finger [expr {[dict get $design bias current_ua] / 2.0}]
    set result $status
    foreach device [devices $out/lna.spice] {
        lassign $device name model nodes params
        if {[regexp {^MS(A|B|C1|L|C2|D)$} $name -> stage]} {
            set current [expr {[dict get $design stages [string tolower $stage]] * [dict get $design bias unit_ua]}]
            set expected [expr {max(1, round($current / $per_finger))}]
            if {[dict get $params ng] != $expected} {
                lappend result "$name [dict get $params ng] not $expected"
            }
        }
    }
    set result
} -result 0

test feedback-ohm {RF, RD and RG add up to their values within 1 percent} -body {
    set design [::fan::lna::design [file join $::test_root specs lna_sizes.spec]]
    set totals [dict create RF 0.0 RD 0.0 RG 0.0]
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {[regexp {^(RF|RD|RG)\d+$} $name -> resistor]} {
            set w [string trimright [dict get $params w] u]
            set l [string trimright [dict get $params l] u]
            dict set totals $resistor [expr {[dict get $totals $resistor] + [::fan::kit::rppd_ohm $w $l]}]
        }
    }
    set result {}
    foreach {resistor value} [list RF [dict get $design feedback rf_ohm] RD [dict get $design feedback rd_ohm] \
            RG [dict get $design gain_step rg_ohm]] {
        lappend result $resistor [expr {abs([dict get $totals $resistor] / $value - 1) < 0.01 ? "agree" : [dict get $totals $resistor]}]
    }
    set result
} -result {RF agree RD agree RG agree}

test gain-switch {the gain-step switch is an NMOS between two nets that rppd holds at VSS} -body {
    set held {}
    set switch {}
    foreach device [devices [built]] {
        lassign $device name model nodes params
        if {[regexp {^RH[BC]\d+$} $name] && [lindex $nodes 1] eq "VSS"} {
            lappend held $name
        }
        if {$name eq "MSWG"} {
            set switch [list $model [lrange $nodes 0 3]]
        }
    }
    list [llength $held] $switch
} -result {2 {sg13_lv_nmos {NGB GAIN NGC VSS}}}

# ----------------------------------------------------------------------------
#  Cells of the layout
# ----------------------------------------------------------------------------

proc stage_cells {} {
    return {core bias body_ab body_cl body_cd decap}
}

test cells-committed {every committed cell netlist equals what the tool writes now} -body {
    built
    set result {}
    foreach cell [stage_cells] {
        set written [file join [file dirname [built]] lna_$cell.spice]
        if {[text_of [file join $::test_root sch lna_$cell.spice]] ne [text_of $written]} {
            lappend result $cell
        }
    }
    set result
} -result {}

test cells-cover {the core and the periphery cells hold every device of the flat netlist once} -body {
    set flat [lsort [lmap device [devices [built]] {lindex $device 0}]]
    set parts {}
    foreach cell [stage_cells] {
        lappend parts {*}[lmap device [devices [file join [file dirname [built]] lna_$cell.spice]] {lindex $device 0}]
    }
    expr {[lsort $parts] eq $flat}
} -result 1

test cells-ports {a cell's ports are the nets it shares: every signal node stays inside the core} -body {
    set design [::fan::lna::design specs/lna_sizes.spec]
    set parts [::fan::lna::partition $design [text_of [built]]]
    list [lmap net {X Y Z S} {expr {$net in [dict get $parts core ports]}}] \
        [dict get $parts body_cd ports] [dict get $parts decap ports]
} -result {{0 0 0 0} {PD VDD VSS BNC2 BND BPC2 BPD PDB} {VSS VSSS}}

# The cells wired as the flat cell, under the same testbench, give the
# same figures.
test cells-assembled {the core and the periphery cells assembled give the figures of the flat netlist at tt} -body {
    set folder [scratch lna_assembled]
    set design [::fan::lna::design specs/lna_sizes.spec]
    set parts [::fan::lna::partition $design [text_of [built]]]
    set lines {}
    foreach cell [stage_cells] {
        lappend lines [text_of [file join [file dirname [built]] lna_$cell.spice]]
    }
    lappend lines ".subckt lna RFIN RFOUT EN PD GAIN VDD VSS"
    foreach cell [stage_cells] {
        set ports [dict get $parts $cell ports]
        lappend lines "x$cell [join $ports " "] lna_$cell"
    }
    lappend lines ".ends lna"
    ::fan::write $folder/assembled.spice [join $lines "\n"]
    set corner [lindex [::fan::limits::select [::fan::limits::corners [::fan::limits::read signoff/lna.limits.toml]] tt] 0]
    set failures {error {no such vector}}
    set flat [bench_figures sp [built] $corner [scratch lna_flat_sp] $failures]
    set assembled [bench_figures sp $folder/assembled.spice $corner [file join $folder sp] $failures]
    set result {}
    foreach name {s11_db gain_db s11_low_db gain_low_db} {
        lappend result $name [expr {abs([dict get $flat $name] - [dict get $assembled $name]) < 1e-6}]
    }
    set result
} -result {s11_db 1 gain_db 1 s11_low_db 1 gain_low_db 1}

# The C path of the wrong sign: C1 straight into S with the
# transconductance of the two-inversion path, gmC2 gmC1/gmL in units.
proc wrong_sign_sizes {path out} {
    set design [::fan::lna::design $path]
    set stages [dict get $design stages]
    set c1 [expr {round(4.0 * [dict get $stages c2] * [dict get $stages c1] / [dict get $stages l]) / 4.0}]
    set text [text_of $path]
    regsub {inversions 2} $text {inversions 1} text
    regsub -line {^stages .*$} $text [format "stages     {a %s   b %s   c1 %s   d %s}" \
        [dict get $stages a] [dict get $stages b] $c1 [dict get $stages d]] text
    ::fan::write $out $text
    return $out
}

test polarity-nf {the C path of the wrong sign adds the noise of A: NF at tt rises by 3 dB or more} -body {
    set out [scratch lna_polarity]
    set wrong [wrong_sign_sizes [file join $::test_root specs lna_sizes.spec] $out/wrong.spec]
    lassign [run_tool netlist -sizes $wrong -netlist $out/wrong.spice] status output
    if {$status} {
        error $output
    }
    set right_nf [::fan::nfrise::read_log [::fan::nfrise::simulate [file join $::test_root sch lna.spice] \
        benches/lna_noise.sp signoff/lna.limits.toml $out/right] right]
    set wrong_nf [::fan::nfrise::read_log [::fan::nfrise::simulate $out/wrong.spice \
        benches/lna_noise.sp signoff/lna.limits.toml $out/wrong] wrong]
    puts [format "NF at tt: C path of the right sign %.2f dB, of the wrong sign %.2f dB" $right_nf $wrong_nf]
    expr {$wrong_nf - $right_nf >= 3.0}
} -result 1

cleanupTests
