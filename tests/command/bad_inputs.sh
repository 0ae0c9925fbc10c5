#!/usr/bin/env bash
# ------------------------------------------------------------------
# bad_inputs.sh  Command tests of bad inputs, each a clear error
# ------------------------------------------------------------------
# Usage: bad_inputs.sh OPERANDARCS CASE, run from the source tree by CTest.
# Every case must fail before any sweep or solve, with exit status 1, a
# message holding the given words and no file written to the build or
# output folder.
set -uo pipefail
tool=$1
name=$2
source_dir=$(pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/oa-bad.XXXXXX")
trap 'rm -rf "$work"' EXIT
build="$work/build"
out="$work/out"
limits="$source_dir/signoff/ci.limits.toml"
pending="$source_dir/signoff/pending"

# Rows of the pending list at release corners are left to the release limits
# file, which must lie beside any edited limits file
cp "$source_dir/signoff/operandarcs.limits.toml" "$work/"

fail() {
  echo "FAIL $name: $*"
  exit 1
}

# expect_error WORD... -- COMMAND...
expect_error() {
  local words=()
  while [ "$1" != "--" ]; do
    words+=("$1")
    shift
  done
  shift
  "$@" > "$work/stdout" 2> "$work/stderr"
  local status=$?
  echo "exit $status"
  cat "$work/stderr"
  [ "$status" -eq 1 ] || fail "exit status $status, expected 1"
  for word in "${words[@]}"; do
    grep -qF -- "$word" "$work/stderr" || fail "message lacks '$word'"
  done
  for folder in "$build/device" "$build/runs" "$build/lib"; do
    [ -z "$(find "$folder" -type f 2> /dev/null)" ] || fail "$folder was written"
  done
  if compgen -G "$out/*.lib*" > /dev/null; then fail "a Liberty was written to $out"; fi
}

# Limits file with text replaced, given as FROM TO pairs
limits_with() {
  local edits=()
  while [ "$#" -ge 2 ]; do
    grep -qF -- "$1" "$limits" || fail "limits edit '$1' did not apply"
    edits+=(-e "s|$1|$2|")
    shift 2
  done
  sed "${edits[@]}" "$limits" > "$work/bad.limits.toml"
  echo "$work/bad.limits.toml"
}

# Source tree whose config/variation.toml holds the given text, or none
# without one
source_with_variation() {
  mkdir -p "$work/source/config"
  for entry in "$source_dir"/*; do
    [ "$(basename "$entry")" = config ] || ln -s "$entry" "$work/source/"
  done
  [ "$#" -eq 0 ] || printf '%b' "$1" > "$work/source/config/variation.toml"
  echo "$work/source"
}

# PATH holding only the named programs
path_with() {
  mkdir -p "$work/bin"
  for program in "$@"; do
    ln -sf "$(command -v "$program")" "$work/bin/$program"
  done
  echo "$work/bin"
}

run() {
  "$tool" --build "$build" "$@"
}

# ------------------------------------------------------------------
# Limits file and pending list
# ------------------------------------------------------------------
case_kit_nokit() {
  expect_error 'kit = "nokit"' 'ihp-sg13g2' -- \
    run --limits "$(limits_with 'kit  = "ihp-sg13g2"' 'kit  = "nokit"')" characterise --out "$out"
}
case_kit_missing() {
  expect_error 'no kit key' -- \
    run --limits "$(limits_with 'kit  = "ihp-sg13g2"' '')" characterise --out "$out"
}
case_process_nokit() {
  sed -e '/tt_0p40V_m40C/,/temp/ s/process = "tt"/process = "nokit"/' \
      -e 's/"tt_0p40V_m40C"/"nokit_0p40V_m40C"/' "$limits" > "$work/bad.limits.toml"
  grep -q '"nokit"' "$work/bad.limits.toml" || fail "limits edit did not apply"
  expect_error 'nokit_0p40V_m40C' 'mos_nokit' 'mos_ff' -- \
    run --limits "$work/bad.limits.toml" characterise --out "$out"
}
case_limits_missing() {
  expect_error "$work/none.limits.toml" -- run --limits "$work/none.limits.toml" characterise --out "$out"
}
case_limits_garbled() {
  printf 'kit = "ihp-sg13g2"\n[[corner]]\nname = \n' > "$work/garbled.limits.toml"
  expect_error 'garbled.limits.toml:3' -- run --limits "$work/garbled.limits.toml" characterise --out "$out"
}
case_limits_name() {
  cp "$limits" "$work/ci.toml"
  expect_error 'NAME.limits.toml' -- run --limits "$work/ci.toml" characterise --out "$out"
}
case_corner_without_vdd() {
  expect_error 'lacks name, process, vdd or temp' -- \
    run --limits "$(limits_with 'vdd     = 0.4' '')" characterise --out "$out"
}
case_corner_zero_vdd() {
  expect_error 'tt_0p00V_m40C' 'not a supply' -- \
    run --limits "$(limits_with 'vdd     = 0.4' 'vdd     = 0.0' 'tt_0p40V_m40C' 'tt_0p00V_m40C')" \
    characterise --out "$out"
}
case_corner_vdd_above_tables() {
  expect_error 'tt_2p50V_m40C' 'above the device tables' -- \
    run --limits "$(limits_with 'vdd     = 0.4' 'vdd     = 2.5' 'tt_0p40V_m40C' 'tt_2p50V_m40C')" \
    characterise --out "$out"
}
case_corner_name_vdd() {
  expect_error 'bad.limits.toml: corner tt_0p40V_m40C' 'vdd = 0.3;' 'tt_0p30V_m40C' -- \
    run --limits "$(limits_with 'vdd     = 0.4' 'vdd     = 0.3')" characterise --out "$out"
}
case_corner_name_vdd_last_digit() {
  expect_error 'corner tt_0p40V_m40C' 'vdd = 0.41;' 'tt_0p41V_m40C' -- \
    run --limits "$(limits_with 'vdd     = 0.4' 'vdd     = 0.41')" characterise --out "$out"
}
case_corner_name_temp_sign() {
  expect_error 'corner tt_0p40V_m40C' 'temp = 40;' 'tt_0p40V_40C' -- \
    run --limits "$(limits_with 'temp    = -40' 'temp    = 40')" characterise --out "$out"
}
case_corner_name_sign_dropped() {
  expect_error 'corner tt_0p40V_40C' 'temp = -40;' 'tt_0p40V_m40C' -- \
    run --limits "$(limits_with 'tt_0p40V_m40C' 'tt_0p40V_40C')" characterise --out "$out"
}
case_corner_name_garbled() {
  expect_error 'corner tt_low' 'vdd = 0.4 and temp = -40' 'tt_0p40V_m40C' -- \
    run --limits "$(limits_with 'tt_0p40V_m40C' 'tt_low')" characterise --out "$out"
}
case_corner_name_missing() {
  expect_error 'lacks name, process, vdd or temp' -- \
    run --limits "$(limits_with 'name    = "tt_0p40V_m40C"' '')" characterise --out "$out"
}
case_cell_unknown() {
  expect_error 'no cell sg13g2_nokit_1' -- \
    run --limits "$(limits_with '"sg13g2_inv_1",' '"sg13g2_nokit_1",')" characterise --out "$out"
}
case_benchmark_cell_unknown() {
  expect_error 'no cell sg13g2_nokit_1' -- run benchmark --cell sg13g2_nokit_1
}
case_benchmark_three_state() {
  expect_error 'sg13g2_ebufn_2' 'three_state' 'no batched ngspice bench' -- run benchmark --cell sg13g2_ebufn_2
}
case_variation_unknown_key() {
  expect_error 'config/variation.toml: samples = 0 is not a key' 'seed only' -- \
    env OPERANDARCS_SOURCE_DIR="$(source_with_variation 'seed = 20261221\nsamples = 0\n')" \
    "$tool" --build "$build" check decks
}
case_variation_unknown_key_replay() {
  expect_error 'config/variation.toml: samples = 0 is not a key' 'seed only' -- \
    env OPERANDARCS_SOURCE_DIR="$(source_with_variation 'seed = 20261221\nsamples = 0\n')" \
    "$tool" --build "$build" check replay
}
case_variation_seed_alone() {
  # The seed alone passes, so the check stops at the Liberty folder next
  mkdir -p "$work/empty"
  expect_error 'no Liberty for tt_1p20V_25C' -- \
    env OPERANDARCS_SOURCE_DIR="$(source_with_variation 'seed = 20261221\n')" \
    "$tool" --build "$build" check decks --lib "$work/empty"
}
case_variation_garbled() {
  expect_error 'config/variation.toml' -- \
    env OPERANDARCS_SOURCE_DIR="$(source_with_variation 'seed = \n')" "$tool" --build "$build" check decks
}
case_variation_missing() {
  expect_error 'config/variation.toml' 'could not be opened' -- \
    env OPERANDARCS_SOURCE_DIR="$(source_with_variation)" "$tool" --build "$build" check decks
}
case_pending_missing() {
  expect_error "$work/none.pending" -- run --pending "$work/none.pending" characterise --out "$out"
}
case_pending_unknown_corner() {
  echo "ci:liberty:nokit_corner/present  left out" > "$work/pending"
  expect_error 'nokit_corner' -- run --pending "$work/pending" characterise --out "$out"
}
case_pending_unknown_cell() {
  echo "ci:liberty:sg13g2_nokit_1/tt_1p20V_25C/present  left out" > "$work/pending"
  expect_error 'sg13g2_nokit_1' -- run --pending "$work/pending" characterise --out "$out"
}

# ------------------------------------------------------------------
# Environment and tools
# ------------------------------------------------------------------
case_workers_env_abc() {
  expect_error 'OPERANDARCS_WORKERS=abc' -- \
    env OPERANDARCS_WORKERS=abc "$tool" --build "$build" characterise --out "$out"
}
case_workers_env_abc_help() {
  expect_error 'OPERANDARCS_WORKERS=abc' -- env OPERANDARCS_WORKERS=abc "$tool" --help
}
case_workers_option_zero() {
  expect_error '--workers=0' -- run --workers 0 characterise --out "$out"
}
case_pdk_root_unset() {
  expect_error 'PDK_ROOT is not set' -- env -u PDK_ROOT "$tool" --build "$build" characterise --out "$out"
}
case_pdk_root_wrong() {
  expect_error "$work/ihp-sg13g2" -- env PDK_ROOT="$work" "$tool" --build "$build" characterise --out "$out"
}
case_ngspice_missing() {
  expect_error 'ngspice was not found on PATH' -- \
    env PATH="$(path_with sta yosys)" "$tool" --build "$build" check tables
}
case_sta_missing() {
  expect_error 'sta was not found on PATH' -- \
    env PATH="$(path_with ngspice yosys)" "$tool" --build "$build" characterise --out "$out"
}
case_yosys_missing() {
  expect_error 'yosys was not found on PATH' -- \
    env PATH="$(path_with ngspice sta)" "$tool" --build "$build" characterise --out "$out"
}

# ------------------------------------------------------------------
# Folders
# ------------------------------------------------------------------
case_out_not_writable() {
  touch "$work/file"
  expect_error "$work/file/lib" 'cannot be made' -- run characterise --out "$work/file/lib"
}
case_build_not_writable() {
  touch "$work/file"
  build="$work/file/build"
  expect_error "$work/file/build" 'cannot be made' -- run characterise --out "$out"
}
case_build_is_source() {
  expect_error 'is the source tree' -- "$tool" --build "$source_dir" characterise --out "$out"
}
case_lib_without_liberty() {
  mkdir -p "$work/empty"
  build="$work/checkbuild"
  expect_error 'no Liberty for tt_1p20V_25C' -- \
    "$tool" --build "$build" check unseen --lib "$work/empty"
}
case_lib_without_driver_waveform() {
  # The committed samples with their waveform groups and pin names taken out
  mkdir -p "$work/old"
  for library in "$source_dir"/lib/*.lib; do
    awk '/^  (lu_table_template \(driver_waveform_template\)|normalized_driver_waveform)/ { skip = 1 }
         skip { if ($0 == "  }") skip = 0; next }
         /driver_waveform_(rise|fall)/ { next }
         { print }' "$library" > "$work/old/$(basename "$library")"
  done
  build="$work/checkbuild"
  expect_error 'no normalized driver waveform' 'input edge of its tables is unknown' -- \
    "$tool" --build "$build" check unseen --lib "$work/old"
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
case_no_subcommand() {
  "$tool" > "$work/stdout" 2>&1
  local status=$?
  cat "$work/stdout"
  [ "$status" -ne 0 ] || fail "exit status 0 without a subcommand"
  grep -qF 'A subcommand is required' "$work/stdout" || fail "no message"
}
case_help_defaults() {
  "$tool" --help > "$work/stdout" 2>&1 || fail "--help failed"
  cat "$work/stdout"
  for word in "$source_dir/signoff/ci.limits.toml" "$source_dir/signoff/pending" \
              '--build' '--workers' 'PDK_ROOT' 'OPERANDARCS_WORKERS'; do
    grep -qF -- "$word" "$work/stdout" || fail "--help lacks '$word'"
  done
  "$tool" characterise --help > "$work/stdout" 2>&1 || fail "characterise --help failed"
  grep -qF 'BUILD/lib' "$work/stdout" || fail "characterise --help lacks the output default"
}

declare -F "case_$name" > /dev/null || fail "no such case"
"case_$name"
echo "PASS $name"
