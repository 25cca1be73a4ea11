#!/usr/bin/env bash
# Runs the Icarus testbenches named in $LOGIC_TESTS (compiled by make) in the
# run folder that signoff sim gives it. A testbench passes only if vvp exits
# cleanly and prints its count line with no failure, so one that dies early
# fails too. Prints failed_benches = N.
set -uo pipefail
dir="${SIGNOFF_DIR:?run through signoff sim}"
failed=0
for bench in ${LOGIC_TESTS:?no testbenches named}; do
  log="$dir/$bench.log"
  vvp -n "build/logic/$bench.vvp" > "$log" 2>&1; rc=$?
  cat "$log"
  if [ $rc -ne 0 ] || ! grep -Eq '^[1-9][0-9]* passed, 0 failed$' "$log"; then
    echo "$bench: FAILED (exit $rc)"; failed=$((failed + 1))
  fi
done
echo "failed_benches = $failed"
[ $failed = 0 ]
