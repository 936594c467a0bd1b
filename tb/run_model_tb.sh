#!/bin/sh
# Sequencer bench around the filter model: build, run and print its two closing counts
set -eu

out=${1:?usage: tb/run_model_tb.sh OUTPUT_FOLDER}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$(dirname "$0")/.."

iverilog -g2012 -I tb -o "$out/sequencer_model_tb.vvp" rtl/arrevo_sequencer.sv \
  model/arrevo_filter_model.sv tb/arrevo_sequencer_model_tb.sv

# vvp exits 0 when checks fail, and non-zero only on $fatal or a crash
log="$out/sequencer_model_tb.log"
if ! vvp -n "$out/sequencer_model_tb.vvp" > "$log" 2>&1; then
  cat "$log" >&2
  echo "run_model_tb.sh: vvp failed" >&2
  exit 1
fi

grep FAIL "$log" >&2 || true
for name in failures unknown_outputs; do
  if [ "$(grep -cE "^$name = [0-9]+\$" "$log")" -ne 1 ]; then
    echo "run_model_tb.sh: no single line '$name = N' in $log" >&2
    exit 1
  fi
done
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$log"
