#!/bin/sh
# scripts/kit_lvs.sh BUILD [CELL ...]: the kit's KLayout LVS deck on each cell of BUILD/gds against BUILD/cdl
# a record for designers who verify with that deck; signoff stays the sign-off, and CI never runs this
set -u
build=${1:?give the build folder}
shift
deck="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
python=${PYTHON:-python3}
[ -f "$deck" ] || { echo "missing deck: $deck" >&2; exit 1; }

cells="$*"
[ -n "$cells" ] || cells=$(ls "$build"/cdl/*.cdl 2>/dev/null | sed 's|.*/||; s|\.cdl$||')
[ -n "$cells" ] || { echo "no CDL views in $build/cdl" >&2; exit 1; }

failed=0
for cell in $cells; do
    run="$build/kit-lvs/$cell"
    rm -rf "$run"
    mkdir -p "$run"
    for view in "$build/gds/$cell.gds" "$build/cdl/$cell.cdl"; do
        [ -f "$view" ] || echo "missing view: $view" >>"$run/run.txt"
    done
    if [ -s "$run/run.txt" ]; then
        code=missing
    else
        "$python" "$deck" --layout="$build/gds/$cell.gds" --netlist="$build/cdl/$cell.cdl" \
            --topcell="$cell" --run_dir="$run" >"$run/run.txt" 2>&1
        code=$?
    fi
    outcome=$(sed -n 's/.*| Outcome *| \(.*[^ ]\) *|$/\1/p' "$run/run.txt" | head -n 1)
    if [ "$code" = 0 ] && grep -q '| Status *| PASS ' "$run/run.txt" && grep -q '| Mode *| COMPARE ' "$run/run.txt"; then
        echo "match $cell: $outcome"
    else
        failed=$((failed + 1))
        echo "differ $cell: ${outcome:-no outcome (exit $code), see $run/run.txt}"
    fi
done
echo "$failed of $(echo $cells | wc -w) cells differ in the kit's KLayout LVS"
[ "$failed" -eq 0 ]
