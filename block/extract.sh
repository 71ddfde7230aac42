#!/usr/bin/env bash
# Usage: block/extract.sh DESIGN, after the block is routed and streamed (make DESIGN).
set -euo pipefail
cd "$(dirname "$0")/.."

design=${1:?usage: block/extract.sh DESIGN}
: "${PDK_ROOT:?PDK_ROOT is not set}"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
folder=build/block/$design
spice=$folder/$design.spice
log=$folder/extract.log

for file in "$rc" "$folder/$design.gds" "$folder/$design.def" "$folder/$design.v" "build/netlist/$design.v"; do
    if [ ! -s "$file" ]; then
        echo "EXTRACT FAILED: $file is missing or empty" >&2
        exit 1
    fi
done

now() { date +%s.%N; }
seconds() { awk -v start="$1" -v end="$2" 'BEGIN { printf "%.1f", end - start }'; }

# EXTRACTION
start=$(now)
status=0
BLOCK=$design magic -dnull -noconsole -rcfile "$rc" block/extract.tcl > "$log" 2>&1 < /dev/null || status=$?
extracted=$(now)
grep -E '^EXTRACT' "$log" || true
if [ $status -ne 0 ] || ! grep -q "^EXTRACT $design:" "$log" || [ ! -s "$spice" ]; then
    tail -20 "$log" >&2
    echo "EXTRACT FAILED: Magic ended with status $status; see $log" >&2
    exit 1
fi

# MATCH
python3 block/extract_match.py "$design"
matched=$(now)
echo "EXTRACT $design: wall time $(seconds "$start" "$extracted") s for Magic, $(seconds "$extracted" "$matched") s for the match"
