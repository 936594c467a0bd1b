#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
mkdir -p "${SIGNOFF_DIR:-build/flow}"
work=$(cd "${SIGNOFF_DIR:-build/flow}" && pwd)/orfs
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

fail() {
  echo "flow/run.sh: error: $*" >&2
  exit 1
}

# Stock flow from an empty folder
rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || fail "stock flow failed, see $work/flow.log"

# Settings as the flow saw them
settings=(RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES LEAKAGE_LIB_FILES SEQUENCER_SDC)
unset "${settings[@]}"
while read -r name value; do
  export "${name%:}=$value"
done < <("${orfs[@]}" "${settings[@]/#/print-}")
for name in "${settings[@]}"; do
  [[ -n ${!name:-} ]] || fail "the flow does not set $name"
done

# Readings from the routed database
export FIGURES=$work/readings.txt
rm -f "$FIGURES"
for script in routed leakage; do
  openroad -no_init -no_splash -exit -threads 1 "$root/flow/$script.tcl" > "$work/$script.log" 2>&1 ||
    fail "flow/$script.tcl failed, see $work/$script.log"
done

# Leakage current at the 1.95 V of ff_100C_1v95
python3 "$root/flow/figures.py" --volts 1.95 "$FIGURES"
