#!/usr/bin/env bash
# Project check: signoff runs, tests, pending list
set -u
cd "$(dirname "$0")/.."
mkdir -p build
passed=0; failed=0

# Judge one configuration's log by its verdict line.
verdict() {
  local cfg=$1 log=$2 last
  last=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "$log" | tail -1)
  [ -n "$last" ] || { echo "no verdict line from signoff run $cfg"; return 1; }
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
    *) return 1 ;;
  esac
}

# Run every configuration side by side, each into its own log.
declare -A pid start
for cfg in "$@"; do
  log=build/signoff-$(basename "$cfg" .toml).log
  echo "==== signoff run $cfg (log $log)"
  start[$cfg]=$SECONDS
  signoff run "$cfg" > "$log" 2>&1 &
  pid[$cfg]=$!
done

# Collect them in order and print each log whole.
for cfg in "$@"; do
  log=build/signoff-$(basename "$cfg" .toml).log
  wait "${pid[$cfg]}"
  echo "==== signoff run $cfg"
  cat "$log"
  echo "signoff run $cfg finished $((SECONDS - start[$cfg])) s after its start"
  if verdict "$cfg" "$log"; then passed=$((passed + 1)); echo "==== signoff run $cfg: passed"
  else failed=$((failed + 1)); echo "==== signoff run $cfg: FAILED"; fi
done

# Run the project's own tests.
for target in test-measure test-logic; do
  echo "==== make $target"
  if make --no-print-directory "$target"; then passed=$((passed + 1)); echo "==== make $target: passed"
  else failed=$((failed + 1)); echo "==== make $target: FAILED"; fi
done

echo "---- signoff/pending: what is not met or not built yet ----"
cat signoff/pending
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
