#!/usr/bin/env bash
# Build, project tests, whole sign-off run and the pending list, with the wall time of each stage.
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
stage rtl-test make rtl-test
stage signoff signoff run signoff/lavra.toml

echo "=== signoff/pending (rows not met and parts not built)"
cat signoff/pending
echo "=== wall time of each stage"
printf '%s\n' "${times[@]}"

if [ "${#failed[@]}" -ne 0 ]; then
    echo "failed stages: ${failed[*]}"
    exit 1
fi
