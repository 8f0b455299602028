#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "pad_capacitance.sh: $*" >&2
    exit 1
}

if [ $# -ne 3 ]; then
    echo "usage: pad_capacitance.sh <PAD capacitance deck> <netlist> <run folder>" >&2
    exit 2
fi
deck=$1
netlist=$2
folder=$3
for file in "$deck" "$netlist"; do
    [ -f "$file" ] && [ -r "$file" ] || fail "cannot read $file"
done

# PROBE DECK
here=$(dirname "$(readlink -f "$0")")
mkdir -p "$folder"
awk -v NETLIST="$(readlink -f "$netlist")" -f "$here/pad_capacitance.awk" "$deck" > "$folder/probe.sp" \
    || fail "no probe deck from $deck"

# RUN
# ngspice 45 exits with 0 after a failed measure, so the log is checked below.
(cd "$folder" && OMP_NUM_THREADS=1 ngspice -b probe.sp > ngspice.log 2>&1) \
    || fail "ngspice stopped, see $folder/ngspice.log"

# CAPACITANCES IN PF
for name in pad_whole_rise pad_whole_fall pad_band_rise pad_band_fall pad_small_1meg pad_small_10meg; do
    awk -v name="$name" '
        $1 == name && $2 == "=" { value = $3 }
        END {
            if (value == "" || !(value + 0 > 0)) exit 1
            printf "%s %.5f\n", name, value * 1e12
        }' "$folder/ngspice.log" || fail "no positive $name in $folder/ngspice.log"
done | tee "$folder/capacitance.txt"
