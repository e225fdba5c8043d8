#!/bin/sh

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
python=${PYTHON_EXE:-python3}
check="$root/layout/rule_check.py"
cases="$root/tests/cases"
layouts="$root/build/tests/rule_layouts"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failed=0
tested=" "

pass() {
    echo "PASS $1"
}

fail() {
    echo "FAIL $1: $2"
    failed=1
}

# test layouts, drawn anew each run
# the kit's PCell library writes and deletes its preprocessed modules in the temporary
# folder, so this run gets a folder of its own and cannot clash with another KLayout start
rm -rf "$layouts"
mkdir -p "$scratch/tmp"
if TMPDIR="$scratch/tmp" KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" \
        klayout -zz -rd out="$layouts" -r "$cases/rule_layouts.py" >"$scratch/gen" 2>&1; then
    pass rule_layouts
else
    fail rule_layouts "generator failed: $(grep -m 1 . "$scratch/gen")"
fi

# exit code, the count, and one line per violation
expect() {
    name=$1
    file=$2
    code=$3
    count=$4
    tested="$tested$(basename "$file" .gds) "
    "$python" "$check" "$file" >"$scratch/out" 2>"$scratch/err"
    status=$?
    printed=$(sed -n 's/^violations = \([0-9][0-9]*\)$/\1/p' "$scratch/out")
    lines=$(grep -vc '^violations = ' "$scratch/out")
    last=$(tail -n 1 "$scratch/out")
    if [ "$status" -ne "$code" ]; then
        fail "$name" "exit $status, expected $code: $(grep -m 1 . "$scratch/err")"
    elif [ -z "$printed" ] || [ "$last" != "violations = $printed" ]; then
        fail "$name" "no closing violations line"
    elif [ "$printed" -ne "$count" ]; then
        fail "$name" "violations = $printed, expected $count"
    elif [ "$lines" -ne "$printed" ]; then
        fail "$name" "$lines violation lines for violations = $printed"
    else
        pass "$name"
    fi
}

layout() {
    if [ "$2" -eq 0 ]; then
        expect "$1" "$layouts/$1.gds" 0 0
    else
        expect "$1" "$layouts/$1.gds" 1 "$2"
    fi
}

# refused input: exit 2, a message, no count
refuse() {
    name=$1
    file=$2
    shift 2
    tested="$tested$(basename "$file" .gds) "
    env "$@" "$python" "$check" "$file" >"$scratch/out" 2>"$scratch/err"
    status=$?
    if [ "$status" -ne 2 ]; then
        fail "$name" "exit $status, expected 2"
    elif [ ! -s "$scratch/err" ]; then
        fail "$name" "exit 2 without a message"
    elif grep -q '^violations = ' "$scratch/out"; then
        fail "$name" "a count was printed"
    else
        pass "$name"
    fi
}

# LU.b, kit NMOS and ptap
layout lub_axis_19p9 0
layout lub_axis_20p1 1
layout lub_diagonal_45_19p9 0
layout lub_diagonal_45_20p1 1
layout lub_diagonal_22p5_19p9 0
layout lub_diagonal_22p5_20p1 1
layout lub_ring_19p9 0
layout lub_ring_20p1 1
layout lub_long_nplus_37p6 0
layout lub_long_nplus_38p4 1
layout lub_nested_19p9 0
layout lub_nested_20p1 1
layout lub_no_tie 1
layout lub_nmos_in_nwell 0
layout lub_rhigh_strip 0
layout lub_pplus_alone 0
layout lub_uncontacted_tie_10 1
layout lub_tie_in_nwell_10 1
layout lub_named_top 1

# Metal1
layout m1e_space_0p21 1
layout m1e_space_0p22 0
layout m1e_width_0p30 0
layout m1e_width_0p31 1
layout m1e_run_0p9 0
layout m1e_run_1p1 1
layout m1e_both_wide 1
layout m1e_array 1
layout m1e_space_0p21_fine_grid 1
layout m1_narrow_0p18 0
layout m1_narrow_beside_wide 0
layout m1e_stepped_neighbour 1
layout m1e_narrow_stub 0
layout m1e_partly_wide_0p9 0
layout m1e_partly_wide_1p1 1
layout m1f_space_0p59 1
layout m1f_space_0p60 0
layout m1f_width_10p0 0
layout m1f_run_10p0 0

# Metal2 to Metal5
for level in 2 3 4 5; do
    layout "m${level}e_space_0p23" 1
    layout "m${level}e_space_0p24" 0
    layout "m${level}f_space_0p59" 1
    layout "m${level}f_space_0p60" 0
    layout "m${level}f_width_10p0" 0
    layout "m${level}f_run_10p0" 0
done
layout m2e_width_0p39 0
layout m2e_width_0p40 1
layout m2e_run_0p9 0
layout m2e_run_1p1 1
layout m1_size_on_metal1 1
layout m1_size_on_metal2 0
layout m2_size_on_metal1 0

# TopMetal2
layout tm2_space_4p9 1
layout tm2_space_5p0 0
layout tm2_width_5p0 0
layout tm2_run_50 0
layout tm2_size_on_topmetal1 0

# files and kits the check must refuse
refuse missing_file "$layouts/absent.gds"
cp "$cases/rule_garbled.txt" "$scratch/rule_garbled.gds"
refuse garbled_file "$scratch/rule_garbled.gds"
refuse no_top_cell "$layouts/no_cell.gds"
refuse empty_top_cell "$layouts/empty_top.gds"
refuse two_top_cells "$layouts/two_tops.gds"
refuse wrong_kit "$layouts/lub_axis_19p9.gds" PDK=nokit
refuse no_kit_files "$layouts/lub_axis_19p9.gds" PDK_ROOT="$scratch/nokit"

# a drawn layout that no case reads is a test left out
for file in "$layouts"/*.gds; do
    [ -e "$file" ] || continue
    name=$(basename "$file" .gds)
    case "$tested" in
        *" $name "*) ;;
        *) fail "$name" "layout drawn but not tested" ;;
    esac
done

exit $failed
