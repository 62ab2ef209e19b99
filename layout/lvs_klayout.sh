#!/usr/bin/env bash
# ============================================================================
#  lvs_klayout.sh      kit's KLayout LVS of one cell
# ============================================================================
#
# layout/lvs_klayout.sh CELL ?GDS? ?NETLIST?
#
# Exits 0 only when the kit's run_lvs.py reports that the netlists match.

set -uo pipefail

cell=${1:?usage: layout/lvs_klayout.sh CELL ?GDS? ?NETLIST?}
gds=${2:-build/gds/$cell.gds}
netlist=${3:-sch/${cell}_klayout.spice}
pdk_root=${PDK_ROOT:-/opt/pdk}
python=${PYTHON_EXE:-/opt/eda/bin/python3}
deck=$pdk_root/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
run_dir=build/lvs_klayout/$cell
log=$run_dir/run_lvs.txt

for input in "$gds" "$netlist" "$deck"; do
    if [ ! -r "$input" ]; then
        echo "lvs_klayout: cannot read $input" >&2
        exit 1
    fi
done
if ! "$python" -c "import klayout.db" 2>/dev/null; then
    echo "lvs_klayout: $python has no klayout module" >&2
    exit 1
fi

# run folder
rm -rf "$run_dir"
mkdir -p "$run_dir"

# the deck's own exit status is kept, but only its match line passes
"$python" "$deck" --layout="$gds" --netlist="$netlist" --topcell="$cell" \
    --run_dir="$run_dir" --run_mode=deep > "$log" 2>&1
status=$?

matched=0
if grep -q "Congratulations! Netlists match." "$log" "$run_dir"/*.log 2>/dev/null; then
    matched=1
fi
if grep -q "Netlists don't match" "$log" "$run_dir"/*.log 2>/dev/null; then
    matched=0
fi

if [ "$status" -ne 0 ]; then
    echo "lvs_klayout: $cell: run_lvs.py exited with $status (see $log)" >&2
    exit 1
fi
if [ "$matched" -ne 1 ]; then
    echo "lvs_klayout: $cell: netlists do not match (see $log and $run_dir)" >&2
    exit 1
fi
echo "lvs_klayout: $cell: netlists match"
