#!/usr/bin/env bash
# Logic bench: the Icarus reset test, then the trim search around the model
set -euo pipefail
make -s build/logic/trim_sar_reset_tb.vvp build/logic/logic_model_tb.vvp
dir="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$dir"

# Reset test
reset_log="$dir/reset_test.log"
vvp -n build/logic/trim_sar_reset_tb.vvp > "$reset_log" 2>&1 || { cat "$reset_log" >&2; exit 1; }
grep -Eq '^[1-9][0-9]* passed, 0 failed$' "$reset_log" || { cat "$reset_log" >&2; exit 1; }
grep -E '^reset_unknowns = [0-9]+$' "$reset_log"

# Search around the model
model_log="$dir/model_bench.log"
vvp -n build/logic/logic_model_tb.vvp > "$model_log" 2>&1 || { cat "$model_log" >&2; exit 1; }
grep -E '^FAIL ' "$model_log" >&2 || true
grep -E '^failures = [0-9]+$' "$model_log"
