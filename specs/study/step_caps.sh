#!/usr/bin/env bash
# ============================================================================
#  step_caps.sh      gain-step capacitors swept on both schematics
# ============================================================================
#
# Run from the project root: specs/study/step_caps.sh [PF ...].  Each value
# replaces cap_pf of the gain step in specs/lna_sizes.spec, and the sp bench
# runs at every corner on the budgeted and the plain schematic of that
# copy.  Figures go to build/study/step_caps/PF, and the worst figure of
# each row that the step moves, with its corner, to
# build/study/step_caps/summary.txt.

set -euo pipefail
tool=fanlnasizer/fanlnasizer
root=build/study/step_caps
values=("$@")
if [ ${#values[@]} -eq 0 ]; then
    values=(2.0 1.9 1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4 0.3)
fi

for pf in "${values[@]}"; do
    out="$root/$pf"
    mkdir -p "$out"
    sed -E "s/(cap_pf )[0-9.]+/\\1$pf/" specs/lna_sizes.spec > "$out/lna_sizes.spec"
    $tool netlist -sizes "$out/lna_sizes.spec" -budget 1 -netlist "$out/lna_budgeted.spice" >/dev/null
    $tool netlist -sizes "$out/lna_sizes.spec" -cells 0 -netlist "$out/lna.spice" >/dev/null
    $tool corners -schematic "$out/lna_budgeted.spice" -benches sp -out "$out/budgeted" >/dev/null
    $tool corners -schematic "$out/lna.spice" -benches sp -out "$out/plain" >/dev/null
done

# worst figure and corner of a row in a log of signoff sim: least, most or
# both ends of a window
worst() {
    awk -v row="$2" -v end="$3" '
        $1 == "sp" && $2 ~ /:$/ {
            corner = substr($2, 1, length($2) - 1)
            for (i = 3; i <= NF; i++) {
                split($i, pair, "=")
                if (pair[1] != row) continue
                value = pair[2] + 0
                if (low == "" || value < low) { low = value; low_at = corner }
                if (high == "" || value > high) { high = value; high_at = corner }
            }
        }
        END {
            if (end != "most") printf "%.2f %s", low, low_at
            if (end == "both") printf ", "
            if (end != "least") printf "%.2f %s", high, high_at
        }' "$1"
}

{
    printf "%-6s  %-34s  %-18s  %-18s  %-18s  %-18s  %-18s\n" cap_pf "gain_low, budgeted" "s11_low, budgeted" \
        "gain, budgeted" "s11, budgeted" "peaking, plain" "gain_low, plain"
    for pf in $(ls "$root" | grep -E '^[0-9.]+$' | sort -g); do
        budgeted="$root/$pf/budgeted/sp.log"
        plain="$root/$pf/plain/sp.log"
        printf "%-6s  %-34s  %-18s  %-18s  %-18s  %-18s  %-18s\n" "$pf" \
            "$(worst "$budgeted" gain_low_db both)" "$(worst "$budgeted" s11_low_db most)" \
            "$(worst "$budgeted" gain_db least)" "$(worst "$budgeted" s11_db most)" \
            "$(worst "$plain" peaking_db most)" "$(worst "$plain" gain_low_db most)"
    done
} > "$root/summary.txt"
cat "$root/summary.txt"
