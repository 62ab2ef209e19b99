#!/usr/bin/env bash
# ============================================================================
#  run.sh      study attempts at every corner on the schematic
# ============================================================================
#
# Run from the project root: specs/study/run.sh [FOLDER or FILE ...], by
# default the first and second studies and the chosen sizing,
# specs/lna_sizes.spec, whose figures go to build/study/chosen.  Each
# attempt's plain and budgeted netlists are written to its folder under
# build/study and its benches run on them through 'fanlnasizer corners
# -schematic'.  A copy of each attempt with stage A halved (the half_width
# fault, to a whole quarter unit) runs the sp bench as well.  A sizing
# whose C path has no Z (the follower and the first study) has no budget to
# add, so only its plain netlist runs.

set -euo pipefail
tool=fanlnasizer/fanlnasizer
folders=("$@")
if [ ${#folders[@]} -eq 0 ]; then
    folders=(specs/study/first specs/study/second specs/lna_sizes.spec)
fi

for folder in "${folders[@]}"; do
    if [ -f "$folder" ]; then
        files=("$folder")
        folder=$(dirname "$folder")
    else
        files=("$folder"/*.spec)
    fi
    study=$(basename "$folder")
    if [ "$folder" = specs ]; then
        study=chosen
    fi
    for sizes in "${files[@]}"; do
        name=$(basename "$sizes" .spec)
        out="build/study/$study/$name"
        mkdir -p "$out"

        # plain schematic
        $tool netlist -sizes "$sizes" -netlist "$out/lna.spice" -cells 0 >/dev/null
        $tool corners -schematic "$out/lna.spice" -benches "sp noise dc ip3" -out "$out"

        # budgeted schematic, where the sizing's C path has the budget's nets
        if $tool netlist -sizes "$sizes" -budget 1 -netlist "$out/lna_budgeted.spice" >/dev/null 2>&1; then
            $tool corners -schematic "$out/lna_budgeted.spice" -benches "sp noise dc ip3" -out "$out/budgeted"
        fi

        # stage A halved to the whole quarter unit at or above half, sp only
        awk '/^stages / { for (i = 1; i <= NF; i++) if ($i == "{a") { $(i + 1) = int($(i + 1) * 2 + 0.999) / 4 } } { print }' \
            "$sizes" > "$out/half_width.spec"
        $tool netlist -sizes "$out/half_width.spec" -netlist "$out/half_width.spice" -cells 0 >/dev/null
        $tool corners -schematic "$out/half_width.spice" -benches sp -out "$out/half_width"
    done
done
