#!/usr/bin/env bash
# make check: unit tests, the CI sample, the checks on every library, the timed path and sign-off.
set -u
cd "$(dirname "$0")/.."
corner=tt_025C_1v80
jobs=$(nproc)
kit_lib="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib"
passed=0
failed=0
started=$(date +%s)
mkdir -p build
: > build/steps.txt

step() {
    local name=$1
    shift
    local begin=$(date +%s)
    echo "=== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "=== $name: passed in $(( $(date +%s) - begin )) s" | tee -a build/steps.txt
    else
        failed=$((failed + 1))
        echo "=== $name: FAILED in $(( $(date +%s) - begin )) s" | tee -a build/steps.txt
    fi
}

tools() {
    local tool
    [ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; return 1; }
    for tool in tclsh ngspice signoff magic sta yosys iverilog sha256sum; do
        command -v "$tool" >/dev/null || { echo "missing tool: $tool"; return 1; }
    done
    [ -r "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "missing sky130A device models"; return 1; }
    [ -r "$kit_lib" ] || { echo "missing $kit_lib"; return 1; }
    # tclsh exits 0 after an error in a script read from a pipe, so the script is read as a file
    echo 'package require csv; package require json; package require math::interpolate; package require tcltest' | tclsh /dev/stdin
}

# Accuracy rows must never stand on the pending list.
pending_clean() {
    if grep -E '^[^#]*:(reference|spec:contour_error|spec:contour_points|check:timed_paths?)' signoff/pending; then
        echo "an accuracy row stands on signoff/pending"
        return 1
    fi
}

# Both cells at once, because each cell's neighbour seeds keep some workers idle
sample() {
    local cell status=0
    for cell in dw_dfxtp_1 sky130_fd_sc_hd__dfxtp_1; do
        tclsh bin/dogwatch characterise $cell -corner $corner -j "$jobs" > build/characterise_$cell.txt 2>&1 &
    done
    wait -n || status=1
    wait -n || status=1
    for cell in dw_dfxtp_1 sky130_fd_sc_hd__dfxtp_1; do
        cat build/characterise_$cell.txt
        [ "$status" -eq 0 ] || continue
        tclsh bin/dogwatch write $cell -corner $corner || status=1
    done
    return $status
}

own_rebuilt() {
    local cell
    for cell in dw_dfxtp_1 sky130_fd_sc_hd__dfxtp_1; do
        rm -f build/reports/$corner/written/$cell.md
        tclsh bin/dogwatch check build/liberty/$corner/$cell.lib -contours build/liberty/$corner/$cell.contour.csv \
            -record build/records/$corner/$cell.tcl -report build/reports/$corner/written/$cell.md -own -j "$jobs" || return 1
    done
}

own_committed() {
    local library
    for library in liberty/*/*.lib; do
        tclsh bin/dogwatch check "$library" -contours "${library%.lib}.contour.csv" -own -j "$jobs" || return 1
    done
}

kit_report() {
    rm -f build/reports/$corner/sky130_fd_sc_hd__dfxtp_1.md
    tclsh bin/dogwatch check "$kit_lib" -contours build/liberty/$corner/sky130_fd_sc_hd__dfxtp_1.contour.csv \
        -record build/records/$corner/sky130_fd_sc_hd__dfxtp_1.tcl \
        -report build/reports/$corner/sky130_fd_sc_hd__dfxtp_1.md -j "$jobs"
}

# The committed reports must be the ones this run rebuilt, byte for byte.
reports_same() {
    local name committed rebuilt status=0
    for name in sky130_fd_sc_hd__dfxtp_1 written/dw_dfxtp_1 written/sky130_fd_sc_hd__dfxtp_1; do
        committed=reports/$corner/$name.md
        rebuilt=build/reports/$corner/$name.md
        [ -r "$rebuilt" ] || { echo "no rebuilt report at $rebuilt"; status=1; continue; }
        [ -r "$committed" ] || { echo "no committed report at $committed"; status=1; continue; }
        diff -u "$committed" "$rebuilt" || status=1
    done
    return $status
}

# The committed between-point results must be the ones this run searched, byte for byte.
between_same() {
    local cell committed rebuilt status=0
    for cell in dw_dfxtp_1 sky130_fd_sc_hd__dfxtp_1; do
        committed=liberty/$corner/$cell.between.csv
        rebuilt=build/liberty/$corner/$cell.between.csv
        [ -r "$rebuilt" ] || { echo "no rebuilt between-point results at $rebuilt"; status=1; continue; }
        [ -r "$committed" ] || { echo "no committed between-point results at $committed"; status=1; continue; }
        diff -u "$committed" "$rebuilt" || status=1
    done
    return $status
}

# The written DE pairs of both enable flops must hold from the side state at every age
# of the grid, the DC state included, at the slews of tests/cases/side_ages.csv, and
# the committed results must be these.
side_ages() {
    local cell status=0
    for cell in dw_edfxtp_1 sky130_fd_sc_hd__edfxtp_1; do
        tclsh bin/dogwatch ages liberty/$corner/$cell.lib -contours liberty/$corner/$cell.contour.csv \
            -cases tests/cases/side_ages.csv -report build/ages/$cell.md -j "$jobs" > build/ages_$cell.txt 2>&1 || status=1
        tail -n 1 build/ages_$cell.txt
        grep -E 'optimistic$' build/ages_$cell.txt || true
        diff -u reports/$corner/written/$cell.ages.md build/ages/$cell.md || status=1
    done
    return $status
}

# The committed Verilog models must be the ones generated from the committed libraries.
verilog_same() {
    local cell status=0
    for cell in dw_dfxtp_1 dw_edfxtp_1; do
        tclsh bin/dogwatch verilog $cell -corner $corner -out build/verilog || return 1
        diff -u cells/$cell.v build/verilog/$cell.v || status=1
    done
    return $status
}

# Each written library maps the counter and times its fixed path against ngspice,
# both at once with one ngspice each.
timed_path() {
    local library status=0
    for library in dw_dfxtp_1 sky130_fd_sc_hd__dfxtp_1; do
        tclsh bin/dogwatch path -liberty liberty/$corner/$library.lib -corner $corner > build/path_$library.txt 2>&1 &
    done
    wait -n || status=1
    wait -n || status=1
    for library in dw_dfxtp_1 sky130_fd_sc_hd__dfxtp_1; do
        cat build/path_$library.txt
    done
    return $status
}

signoff_verdict() {
    local config=$1 last
    cat "build/signoff_$config.txt"
    last=$(grep -E '^SIGNOFF ' "build/signoff_$config.txt" | tail -n 1)
    case "$last" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
        *) echo "signoff run $config ended: ${last:-no verdict}"; return 1 ;;
    esac
}

# Both configurations at once, because each leaves cores idle at the end of its contour
# bench and its faults
signoff_both() {
    local config status=0
    for config in team kit; do
        signoff run "signoff/$config.toml" -j "$jobs" > "build/signoff_$config.txt" 2>&1 &
    done
    wait
    for config in team kit; do
        signoff_verdict "$config" || status=1
    done
    return $status
}

# The release record must name the current inputs of every committed library, the kit
# cells extracted afresh. The extraction keeps out of build/signoff/kit-tt, which
# holds the report.json of the last release run.
release_record() {
    signoff extract signoff/kit-tt.toml --out build/signoff/kit-tt.extract || return 1
    tclsh bin/dogwatch release verify
}

step "tools present" tools
step "pending list holds no accuracy row" pending_clean
step "signoff extract" signoff extract signoff/kit.toml sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__edfxtp_1
step "release record matches its inputs" release_record
# The log shows only its last lines, so the failing tests are printed again at the end
unit_tests() {
    tclsh tests/all.tcl 2>&1 | tee build/unit_tests.txt
    return "${PIPESTATUS[0]}"
}

step "unit tests" unit_tests
step "characterise the CI sample" sample
step "check the rebuilt sample" own_rebuilt
step "check every committed library" own_committed
step "check the kit Liberty" kit_report
step "committed reports are the rebuilt ones" reports_same
step "committed between-point results are the rebuilt ones" between_same
step "enable flops hold their DE pairs at every side-state age" side_ages
step "Verilog models are the generated ones" verilog_same
step "mapping, timing, SDF and the timed path" timed_path
step "signoff run team and kit" signoff_both

echo "=== signoff/pending"
cat signoff/pending
echo "=== timed path"
grep -h -E '^(path |step times)' build/path_*.txt 2>/dev/null || echo "no timed path result"
echo "=== step times"
cat build/steps.txt
echo "=== failed unit tests"
grep -E -A1 '^==== .* FAILED$|^---- (Result was|Result should have been|errorInfo)|did not finish' build/unit_tests.txt \
    | grep -v -E '^(==== Contents of test case:|--)$' | head -n 16 || true
echo "whole run: $(( $(date +%s) - started )) s on $jobs cores"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
