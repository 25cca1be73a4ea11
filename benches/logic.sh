#!/usr/bin/env bash
# Logic bench: the Icarus reset test of the trim search
set -euo pipefail
make -s build/logic/trim_sar_reset_tb.vvp
log="${SIGNOFF_DIR:-build/logic}/reset_test.log"
mkdir -p "$(dirname "$log")"
vvp -n build/logic/trim_sar_reset_tb.vvp > "$log" 2>&1 || { cat "$log" >&2; exit 1; }
grep -Eq '^[1-9][0-9]* passed, 0 failed$' "$log" || { cat "$log" >&2; exit 1; }
grep -E '^reset_unknowns = [0-9]+$' "$log"
