#!/usr/bin/env bash
# ------------------------------------------------------------------
# logic_checks.sh  Command tests of the function and arcs checks
# ------------------------------------------------------------------
# Usage: logic_checks.sh OPERANDARCS CASE, run from the source tree by CTest.
set -uo pipefail
tool=$1
name=$2
source_dir=$(pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/oa-logic.XXXXXX")
trap 'rm -rf "$work"' EXIT
document="$source_dir/doc/arcs_vs_kit.rst"

fail() {
  echo "FAIL $name: $*"
  exit 1
}

# expect STATUS WORD... -- COMMAND...: the words are looked for in stdout and stderr
expect() {
  local wanted=$1
  shift
  local words=()
  while [ "$1" != "--" ]; do
    words+=("$1")
    shift
  done
  shift
  "$@" > "$work/output" 2>&1
  local status=$?
  cat "$work/output"
  [ "$status" -eq "$wanted" ] || fail "exit status $status, expected $wanted"
  for word in "${words[@]}"; do
    grep -qF -- "$word" "$work/output" || fail "output lacks '$word'"
  done
}

run() {
  "$tool" --build "$work/build" "$@"
}

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
case_function_passes() {
  expect 0 'function: 8 cells, 0 differences from the kit' -- run check function
}
case_arcs_document_equal() {
  expect 0 'equals the tool' 'arcs: 8 cells, 0 failures' -- run check arcs --doc "$document"
}
case_arcs_document_stale() {
  sed '40s/$/ changed/' "$document" > "$work/stale.rst"
  cmp -s "$document" "$work/stale.rst" && fail "document edit did not apply"
  expect 1 'differs from the tool' 'from line 40;' -- run check arcs --doc "$work/stale.rst"
}
case_arcs_document_short() {
  head -n -1 "$document" > "$work/short.rst"
  expect 1 'differs from the tool' -- run check arcs --doc "$work/short.rst"
}
case_arcs_document_missing() {
  expect 1 'cannot read arcs document' -- run check arcs --doc "$work/none.rst"
}
case_arcs_document_written() {
  expect 0 'wrote' -- run check arcs --write-doc "$work/written.rst"
  cmp "$document" "$work/written.rst" || fail "the written document differs from the committed one"
}
case_kit_missing() {
  mkdir -p "$work/kits"
  PDK_ROOT="$work/kits" expect 1 'ihp-sg13g2' -- run check function
  PDK_ROOT="$work/kits" expect 1 'ihp-sg13g2' -- run check arcs
}

declare -F "case_$name" > /dev/null || fail "no such case"
"case_$name"
echo "PASS $name"
