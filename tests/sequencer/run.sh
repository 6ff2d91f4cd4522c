#!/usr/bin/env bash
# Sequencer testbenches
set -euo pipefail

cd "$(dirname "$0")/../.."

build=build/tests/sequencer
mkdir -p "$build"

# Compile the RTL with its testbench
echo "run.sh: compiling the RTL testbench with iverilog"
iverilog -g2012 -Wall -Wno-timescale -o "$build/tb_sequencer.vvp" \
    rtl/mmdac6_sequencer.sv tests/sequencer/sequence_checker.sv tests/sequencer/tb_sequencer.sv

# Run and keep the log
echo "run.sh: running vvp"
vvp -n "$build/tb_sequencer.vvp" | tee "$build/tb_sequencer.log"

# Judge the summary line
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/tb_sequencer.log" | tail -n 1 || true)
if [[ -z $summary ]]; then
    echo "run.sh: no summary line, the RTL testbench did not finish"
    exit 1
fi
failed=${summary#*, }
failed=${failed%% *}
if (( failed > 0 )); then
    echo "run.sh: $failed checks of the RTL testbench failed"
    exit 1
fi

# Run the bench around the model and judge its figures
echo "run.sh: running the bench around the model"
SIGNOFF_DIR=build/tests/sequencer/model "${PYTHON:-python3}" scripts/sequencer_bench.py | tee "$build/model.log"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$build/model.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$build/model.log")
if [[ -z $failures || -z $unknown ]]; then
    echo "run.sh: the bench around the model printed no figures"
    exit 1
fi
if (( failures > 0 || unknown > 0 )); then
    echo "run.sh: $failures checks of the bench around the model failed, $unknown unknown outputs"
    exit 1
fi
echo "run.sh: all checks passed"
