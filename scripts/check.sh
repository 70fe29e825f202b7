#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

failed=()
times=()

stage() {
    local name=$1 start rc
    shift
    echo "=== stage $name: $*"
    start=$(date +%s)
    "$@"
    rc=$?
    times+=("$name $(( $(date +%s) - start )) s (exit $rc)")
    echo "=== stage $name took $(( $(date +%s) - start )) s, exit $rc"
    [ "$rc" -eq 0 ] || failed+=("$name")
    return "$rc"
}

stage build make all || { echo "build failed"; exit 1; }
stage unit make unit
stage logic make logic
stage model-verilator make model-verilator

# SIGN-OFF OF EVERY CONFIGURATION
# The arrays' configuration is short and goes first, so its DRC and LVS report
# early; the whole-circuit configuration takes most of the run.
configs=(signoff/lavra_cdac.toml signoff/lavra.toml)
for config in signoff/*.toml; do
    case "$config" in
        *.limits.toml|signoff/lavra_cdac.toml|signoff/lavra.toml) ;;
        *) configs+=("$config") ;;
    esac
done
for config in "${configs[@]}"; do
    if [ ! -f "$config" ]; then
        echo "missing configuration: $config"
        failed+=("$config")
        continue
    fi
    stage "signoff:$(basename "$config" .toml)" signoff run "$config"
done

stage datasheet-plots python3 scripts/datasheet.py build/signoff/lavra build/datasheet

echo "=== signoff/pending (rows and plan budgets not met)"
cat signoff/pending
echo "=== wall time of each stage"
printf '%s\n' "${times[@]}"

if [ "${#failed[@]}" -ne 0 ]; then
    echo "failed stages: ${failed[*]}"
    exit 1
fi
