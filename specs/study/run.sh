#!/usr/bin/env bash
# ============================================================================
#  run.sh      study attempts at every corner on the schematic
# ============================================================================
#
# Run from the project root: specs/study/run.sh.  Each attempt's netlist
# takes the place of sch/lna.spice while its benches run, and the netlist of
# specs/lna_sizes.spec is written back at the end.

set -euo pipefail
tool=fanlnasizer/fanlnasizer

restore() {
    $tool netlist -sizes specs/lna_sizes.spec >/dev/null
}
trap restore EXIT

for sizes in specs/study/attempt_*.spec; do
    name=$(basename "$sizes" .spec)
    $tool netlist -sizes "$sizes" >/dev/null
    $tool corners -benches "sp noise dc" -out "build/study/$name"
done
