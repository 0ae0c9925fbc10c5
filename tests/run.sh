#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  Build, tests, logic, CI corners, own checks and sign-off
# ------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
start=${OPERANDARCS_START:-$(date +%s)}
jobs=$(nproc)
passed=0
failed=0
failures=()

step() {
  local name=$1
  shift
  echo
  echo "=== $name"
  local begin=$(date +%s)
  if "$@"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    failures+=("$name")
  fi
  echo "--- $name: $(( $(date +%s) - begin )) s"
}

# Build
echo "=== build"
build_start=$(date +%s)
cmake -S . -B build -G "Unix Makefiles" -DCMAKE_BUILD_TYPE=Release >/dev/null || exit 1
cmake --build build -j "$jobs" || exit 1
echo "--- build: $(( $(date +%s) - build_start )) s"

# Unit tests
step unit ctest --test-dir build --output-on-failure -j "$jobs"

# Logic against the kit, from SPICE and CDL
step function build/operandarcs check function --limits signoff/ci.limits.toml
step arcs build/operandarcs check arcs --limits signoff/ci.limits.toml --doc doc/arcs_vs_kit.rst

# CI corners
step characterise build/operandarcs characterise --limits signoff/ci.limits.toml

# Own checks
step tables build/operandarcs check tables --limits signoff/ci.limits.toml
step unseen build/operandarcs check unseen --limits signoff/ci.limits.toml
step disable build/operandarcs check disable --limits signoff/ci.limits.toml
step paths build/operandarcs check paths --limits signoff/ci.limits.toml
step capacitance build/operandarcs check capacitance --limits signoff/ci.limits.toml
step decks build/operandarcs check decks --limits signoff/ci.limits.toml
step replay build/operandarcs check replay --limits signoff/ci.limits.toml

# Sign-off
step signoff signoff run signoff/ci.toml

echo
echo "=== pending"
grep -vE '^\s*(#|$)' signoff/pending

# Accuracy gates never stand on the pending list
gates() {
  ! grep -vE '^\s*(#|$)' signoff/pending | grep -v 'tool:' \
    | grep -iE '^(\S*(unseen|timed-path|paths|kit-median|reference)\S*)\s'
}
step pending-gates gates

echo
echo "build folder: $(du -sh build | cut -f1), device tables $(du -sh build/device | cut -f1)"
echo "wall time: $(( $(date +%s) - start )) s"
[ ${#failures[@]} -eq 0 ] || echo "failed steps: ${failures[*]}"
echo "checks: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
