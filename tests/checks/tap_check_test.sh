#!/usr/bin/env bash
# ===========================================================================
# tap_check_test.sh  Cases of the guard-ring segment check
# ===========================================================================

set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/tap_check
magic_run=(magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
passed=0
failed=0

# ---------------------------------------------------------------------------
# One case: files, expected exit status, expected text
# ---------------------------------------------------------------------------

expect() {
    local name=$1 files=$2 status=$3 text=$4 output actual
    output=$(cd build && TAP_CHECK_FILES="$files" "${magic_run[@]}" ../tcl/checks/tap_check.tcl </dev/null 2>&1)
    actual=$?
    if [ "$actual" = "$status" ] && grep -q -- "$text" <<<"$output"; then
        passed=$((passed + 1))
        echo "pass $name"
    else
        failed=$((failed + 1))
        echo "FAIL $name: exit $actual, wanted $status and '$text'"
        grep "^tap check" <<<"$output" | sed 's/^/    /'
    fi
}

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

mkdir -p build
expect clean_edge        "../$cases/clean_ptap_edge.mag"       0 "1 of 1 segments pass"
expect clean_hv_corner   "../$cases/clean_ntap_hv_corner.mag"  0 "1 of 1 segments pass"
expect no_contact        "../$cases/no_contact_ptap_edge.mag"  1 "does not reach a contacted tap"
expect open_port         "../$cases/open_port_ptap_edge.mag"   1 "does not reach a contacted tap"
expect two_ports         "../$cases/two_ports_ptap_edge.mag"   1 "has 2 ports"
expect device            "../$cases/device_ptap_edge.mag"      1 "holds a device layer (nmos)"
expect truncated         "../$cases/truncated_ptap_edge.mag"   1 "not a complete Magic file"
expect missing           "../$cases/absent_ptap_edge.mag"      1 "cannot read"
expect no_files          ""                                    1 "no segment files given"

# Failure first, then pass: one bad segment fails the whole run in either order
expect bad_then_clean    "../$cases/no_contact_ptap_edge.mag ../$cases/clean_ptap_edge.mag" 1 "1 of 2 segments pass"
expect clean_then_bad    "../$cases/clean_ptap_edge.mag ../$cases/no_contact_ptap_edge.mag" 1 "1 of 2 segments pass"

echo "tap-check-tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
