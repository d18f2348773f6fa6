#!/usr/bin/env bash
# ===========================================================================
# ring_check_test.sh  Cases of the guard-ring and deep n-well check
# ===========================================================================

set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/ring_check
magic_run=(magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
passed=0
failed=0

# ---------------------------------------------------------------------------
# One case: files, expected exit status, expected text
# ---------------------------------------------------------------------------

expect() {
    local name=$1 files=$2 status=$3 text=$4 output actual
    output=$(cd build && RING_CHECK_FILES="$files" "${magic_run[@]}" ../tcl/checks/ring_check.tcl </dev/null 2>&1)
    actual=$?
    if [ "$actual" = "$status" ] && grep -q -F -- "$text" <<<"$output"; then
        passed=$((passed + 1))
        echo "pass $name"
    else
        failed=$((failed + 1))
        echo "FAIL $name: exit $actual, wanted $status and '$text'"
        grep "^ring check" <<<"$output" | sed 's/^/    /'
    fi
}

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

# The cases are flattened copies of tok_ring_nfet_hv, whose unit has its
# mvnmos gate at (1.730, 2.195) um. missing_subcell is the unflattened cell.
mkdir -p build
ring="mvnmos device at (1.730, 2.195) um"
expect clean             "../$cases/clean_ring_nfet_hv.mag"           0 "1 of 1 thick-oxide devices guarded"
expect open_edge         "../$cases/open_edge_ring_nfet_hv.mag"       1 "$ring has no closed tap ring around it"
expect one_step_gap      "../$cases/one_step_gap_ring_nfet_hv.mag"    1 "$ring has no closed tap ring around it"
expect no_deep_well      "../$cases/no_deep_well_ring_nfet_hv.mag"    1 "$ring is not wholly over deep n-well"
expect part_deep_well    "../$cases/part_deep_well_ring_nfet_hv.mag"  1 "$ring is not wholly over deep n-well"
expect no_device         "../$cases/no_device_ring_ntap_hv.mag"       1 "no_device_ring_ntap_hv holds no thick-oxide device"
expect missing_subcell   "../$cases/missing_subcell_ring_nfet_hv.mag" 1 "subcells tok_nfet_hv_unit tok_ntap_hv_corner tok_ntap_hv_edge cannot be read"
expect truncated         "../$cases/truncated_ring_nfet_hv.mag"       1 "not a complete Magic file"
expect garbled           "../$cases/garbled_ring_nfet_hv.mag"         1 "not a complete Magic file"
expect missing           "../$cases/absent_ring_nfet_hv.mag"          1 "cannot read"
expect no_files          ""                                           1 "no layout files given"

# Two devices in one layout, the unguarded one second and then first
expect unguarded_second  "../$cases/unguarded_second_nfet_hv.mag"     1 "mvnmos device at (7.435, 2.195) um has no closed tap ring around it"
expect unguarded_second_count "../$cases/unguarded_second_nfet_hv.mag" 1 "1 of 2 thick-oxide devices guarded"
expect unguarded_first   "../$cases/unguarded_first_nfet_hv.mag"      1 "mvnmos device at (0.435, 2.195) um has no closed tap ring around it"
expect unguarded_first_count "../$cases/unguarded_first_nfet_hv.mag"  1 "1 of 2 thick-oxide devices guarded"

# Failure first, then pass: one bad layout fails the whole run in either order
expect open_then_clean   "../$cases/open_edge_ring_nfet_hv.mag ../$cases/clean_ring_nfet_hv.mag" 1 "1 of 2 layouts pass"
expect clean_then_open   "../$cases/clean_ring_nfet_hv.mag ../$cases/open_edge_ring_nfet_hv.mag" 1 "1 of 2 layouts pass"

# The Makefile picks the layouts to check by the same device types
make_types=$(make -s -p -n layout 2>/dev/null | sed -n 's/^THICK := //p' | tr ' ' '\n' | sort)
check_types=$(sed -n '/^set device_types/,/}/p' tcl/checks/ring_check.tcl \
              | sed 's/set device_types//' | tr -d '{}' | tr -s ' \n' '\n' | sed '/^$/d' | sort)
if [ -n "$make_types" ] && [ "$make_types" = "$check_types" ]; then
    passed=$((passed + 1))
    echo "pass same_device_types"
else
    failed=$((failed + 1))
    echo "FAIL same_device_types: the Makefile's THICK and the check's device_types differ"
fi

echo "ring-check-tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
