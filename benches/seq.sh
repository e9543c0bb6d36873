#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# seq.sh   Sequencer bench and reset test around the model
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$run"

iverilog -g2012 -I "$root/model" -o "$run/seq.vvp" \
    "$root/rtl/leota_seq.sv" "$root/model/leota_model.sv" "$root/tests/rtl/leota_seq_tb.sv" \
    2> "$run/compile.log" || { cat "$run/compile.log" >&2; exit 1; }
vvp -n "$run/seq.vvp" > "$run/seq.log" 2>&1 || { tail -n 20 "$run/seq.log" >&2; exit 1; }

# Failing checks go to stderr, figures to stdout
grep -E '^(FAIL|UNKNOWN) ' "$run/seq.log" | head -n 20 >&2 || true
figures=$(grep -E '^(failures|unknown_outputs) = [0-9]+$' "$run/seq.log" || true)
if [ "$(printf '%s\n' "$figures" | grep -c ' = ')" -ne 2 ]; then
    echo "seq: the bench did not finish with both figures" >&2
    tail -n 20 "$run/seq.log" >&2
    exit 1
fi
printf '%s\n' "$figures"
