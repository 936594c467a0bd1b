#!/bin/sh
# Sequencer benches around the filter model and from time zero: build, run and print their summed counts
set -eu

out=${1:?usage: tb/run_logic.sh OUTPUT_FOLDER}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$(dirname "$0")/.."

iverilog -g2012 -I tb -o "$out/sequencer_model_tb.vvp" rtl/arrevo_sequencer.sv \
  model/arrevo_filter_model.sv tb/arrevo_sequencer_model_tb.sv
iverilog -g2012 -o "$out/sequencer_reset_tb.vvp" rtl/arrevo_sequencer.sv \
  tb/arrevo_sequencer_reset_tb.sv

# vvp exits 0 when checks fail, and non-zero only on $fatal or a crash
failures=0
unknown_outputs=0
for bench in sequencer_model_tb sequencer_reset_tb; do
  log="$out/$bench.log"
  if ! vvp -n "$out/$bench.vvp" > "$log" 2>&1; then
    cat "$log" >&2
    echo "run_logic.sh: vvp failed on $bench" >&2
    exit 1
  fi
  grep -E 'FAIL|unknown' "$log" | grep -v '^unknown_outputs = ' >&2 || true
  for name in failures unknown_outputs; do
    if [ "$(grep -cE "^$name = [0-9]+\$" "$log")" -ne 1 ]; then
      echo "run_logic.sh: no single line '$name = N' in $log" >&2
      exit 1
    fi
  done
  failures=$((failures + $(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")))
  unknown_outputs=$((unknown_outputs + $(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log")))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
