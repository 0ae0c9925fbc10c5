#!/usr/bin/env bash
# ------------------------------------------------------------------
# release.sh  Twelve release corners, own checks, sign-off, release.rst
# ------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
start=$(date +%s)
jobs=$(nproc)
limits=signoff/operandarcs.limits.toml
logs=build/release
failed=()

step() {
  local name=$1
  shift
  echo
  echo "=== $name"
  local begin=$(date +%s)
  "$@" 2>&1 | tee "$logs/$name.log"
  local status=${PIPESTATUS[0]}
  [ "$status" -eq 0 ] || failed+=("$name")
  echo "--- $name: $(( $(date +%s) - begin )) s"
}

# Build
cmake -S . -B build -G "Unix Makefiles" -DCMAKE_BUILD_TYPE=Release >/dev/null || exit 1
cmake --build build -j "$jobs" || exit 1
rm -rf "$logs"
mkdir -p "$logs"

# Release corners
step characterise build/operandarcs --limits "$limits" characterise
[ ${#failed[@]} -eq 0 ] || { echo "characterise failed, nothing to sign off"; exit 1; }

# Own checks
step tables build/operandarcs --limits "$limits" check tables
step unseen build/operandarcs --limits "$limits" check unseen
step disable build/operandarcs --limits "$limits" check disable
step paths build/operandarcs --limits "$limits" check paths
step capacitance build/operandarcs --limits "$limits" check capacitance

# Sign-off
step signoff signoff run signoff/operandarcs.toml

# Release document, written even when a check failed, so the failure is on record
commit=$(git rev-parse --short HEAD)
dirty=$(git status --porcelain --untracked-files=no | grep -q . && echo ", with local changes" || true)
build/operandarcs --limits "$limits" release-doc \
  --report build/signoff/operandarcs/report.json \
  --unseen "$logs/unseen.log" --paths "$logs/paths.log" \
  --run "tests/release.sh at $commit$dirty, $(date -u +%Y-%m-%d)" \
  --out doc/release.rst || failed+=("release-doc")

echo
echo "wall time: $(( $(date +%s) - start )) s"
[ ${#failed[@]} -eq 0 ] || { echo "failed steps: ${failed[*]}"; exit 1; }
