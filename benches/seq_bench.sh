#!/usr/bin/env bash
# Nilsa trim sequencer bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
folder="${SIGNOFF_DIR:-$root/build/seq_bench}"
mkdir -p "$folder"
log="$folder/seq_tb.log"

# Compile the sequencer, the model and the testbench
echo "seq_bench: compiling into $folder"
iverilog -g2012 -Wall -Wno-timescale -s seq_tb -o "$folder/seq_tb.vvp" \
    "$root/benches/seq_tb.sv" "$root/rtl/nilsa_trimseq.sv" "$root/model/nilsa_model.sv"

# Run it, holding back the figure lines until they are read from the log
echo "seq_bench: running vvp"
vvp -n "$folder/seq_tb.vvp" | tee "$log" | { grep -v -E '^[a-z_]+ = ' || true; }

# Print the figures, and refuse a log without them
status=0
for figure in reset_unknowns failures; do
    line="$(grep -E "^$figure = [0-9]+\$" "$log" | tail -n 1 || true)"
    if [[ -z "$line" ]]; then
        echo "seq_bench: FAILED: no '$figure = N' line in $log" >&2
        status=1
    else
        echo "$line"
    fi
done
exit "$status"
