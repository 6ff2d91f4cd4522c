#!/usr/bin/env bash
# Sequencer RTL testbench
set -euo pipefail

cd "$(dirname "$0")/../.."

build=build/tests/sequencer
mkdir -p "$build"

# Compile the RTL with its testbench
echo "run.sh: compiling with iverilog"
iverilog -g2012 -Wall -Wno-timescale -o "$build/tb_sequencer.vvp" \
    rtl/mmdac6_sequencer.sv tests/sequencer/tb_sequencer.sv

# Run and keep the log
echo "run.sh: running vvp"
vvp -n "$build/tb_sequencer.vvp" | tee "$build/tb_sequencer.log"

# Judge the summary line
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/tb_sequencer.log" | tail -n 1 || true)
if [[ -z $summary ]]; then
    echo "run.sh: no summary line, the testbench did not finish"
    exit 1
fi
failed=${summary#*, }
failed=${failed%% *}
if (( failed > 0 )); then
    echo "run.sh: $failed checks failed"
    exit 1
fi
echo "run.sh: all checks passed"
