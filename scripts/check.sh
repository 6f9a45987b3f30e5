#!/usr/bin/env bash
# The project's whole check, as CI runs it: `signoff run` on each configuration given, the
# project's own tests, then the pending list. Exits non-zero on SIGNOFF FAIL or ERROR, or a failed
# test. Prints a closing 'N passed, N failed' line over the steps it ran.
set -u
cd "$(dirname "$0")/.."
mkdir -p build
passed=0; failed=0
step() {  # name, command...
  local name=$1; shift
  echo "==== $name"
  if "$@"; then passed=$((passed + 1)); echo "==== $name: passed"
  else failed=$((failed + 1)); echo "==== $name: FAILED"; fi
}
signoff_one() {
  local cfg=$1 log
  log=build/signoff-$(basename "$cfg" .toml).log
  local t0=$SECONDS
  signoff run "$cfg" 2>&1 | tee "$log"
  echo "signoff run $cfg took $((SECONDS - t0)) s"
  local last
  last=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "$log" | tail -1)
  [ -n "$last" ] || { echo "no verdict line from signoff run $cfg"; return 1; }
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
    *) return 1 ;;
  esac
}
for cfg in "$@"; do step "signoff run $cfg" signoff_one "$cfg"; done
step "tests of the measurements" make --no-print-directory test-measure
step "tests of the logic" make --no-print-directory test-logic
echo "---- signoff/pending: what is not met or not built yet ----"
cat signoff/pending
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
