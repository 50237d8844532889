#!/bin/bash
# the sequencer's self-checking bench and its reset test in Icarus; prints failures and unknown_outputs
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$out"
code=$(sed -n 's/^\.param datasheet_skew *= *\([0-9][0-9]*\).*/\1/p' "$root/circuits/datasheet_skew.param")
test -n "$code" || { echo "run.sh: no datasheet_skew in circuits/datasheet_skew.param" >&2; exit 2; }

sources=("$root/rtl/mk_sequencer.sv" "$root/benches/sequencer/mk_macro_model.sv")
for top in tb_sequencer tb_reset; do
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$top.vvp" -s "$top" -P"$top.SKEW_CODE=$code" \
        "${sources[@]}" "$root/benches/sequencer/$top.sv" 2> "$out/$top.compile.log" \
        || { cat "$out/$top.compile.log" >&2; exit 1; }
    vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1 || { tail -n 20 "$out/$top.log" >&2; exit 1; }
done

# a run that ends without its figure is a failed run
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/tb_sequencer.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/tb_reset.log")
test -n "$failures" || { echo "run.sh: tb_sequencer printed no failures" >&2; tail -n 20 "$out/tb_sequencer.log" >&2; exit 1; }
test -n "$unknown" || { echo "run.sh: tb_reset printed no unknown_outputs" >&2; tail -n 20 "$out/tb_reset.log" >&2; exit 1; }

grep -v '^failures = ' "$out/tb_sequencer.log" | grep -v '\$finish called' || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"

# cpu seconds of the compiles and simulations, the shell's children
times > "$out/times.txt"
awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/);
               printf "cpu_s = %.1f\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }' "$out/times.txt"
