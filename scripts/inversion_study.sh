#!/usr/bin/env bash
# The inversion study of doc/results.md: the nodes of tests/cases/inversion on the extracted
# netlist, then their views, the temperature report of each supply pair, our sense beside the
# kit's at its ss and ff pairs, and the kit median at the kit's four ss and ff points.
# Run from the repository root after `cargo build --release`: scripts/inversion_study.sh FOLDER
set -euo pipefail

root=${1:?usage: scripts/inversion_study.sh <build folder>}
bin=./target/release/ark-derate
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2
cell=sky130_fd_io__top_gpiov2
[ -x "$bin" ] || { echo "inversion_study.sh: build $bin first" >&2; exit 1; }
mkdir -p "$root"

# EXTRACTION
$bin extract --build "$root"

# NODES
# One supply pair a stream, two workers each, in build folders of their own so that no two
# streams write the same netlist; each stream reuses the Magic run by its key.
pairs="ss:1v60_1v65 ff:1v95_5v50 tt:1v80_1v65 tt:1v80_3v30"
pids=()
for pair in $pairs; do
    process=${pair%%:*}
    supplies=${pair#*:}
    stream=$root/${process}_$supplies
    mkdir -p "$stream/extract"
    cp -r "$root/extract/." "$stream/extract/"
    (
        for sample in tests/cases/inversion/${process}_*_$supplies.toml; do
            $bin characterise --netlist extracted --sample "$sample" --arcs config/arcs.toml --jobs 2 --build "$stream"
        done
    ) > "$stream/characterise.log" 2>&1 &
    pids+=($!)
done
failed=0
for pid in "${pids[@]}"; do
    wait "$pid" || failed=1
done
[ $failed -eq 0 ] || { echo "inversion_study.sh: a stream failed; see $root/*/characterise.log" >&2; exit 1; }

# VIEWS AND TEMPERATURE REPORTS
mkdir -p "$root/views" "$root/reports"
for pair in $pairs; do
    process=${pair%%:*}
    supplies=${pair#*:}
    stream=$root/${process}_$supplies
    for node in "$stream"/grid/"$process"/*.json; do
        corner=$(basename "$node" .json)
        corner=${corner%_0y}
        $bin view --node "$node" --name "${cell}_$corner" --netlist extracted -o "$root/views/${cell}_$corner.lib"
    done
    $bin sense-report --store "$stream/grid/$process" -o "$root/reports/${process}_$supplies.sense.md" \
        --plot "$root/reports/${process}_$supplies.sense.png"
done

# THE KIT'S TEMPERATURE PAIRS
for pair in ss:1v60_1v65 ff:1v95_5v50; do
    process=${pair%%:*}
    supplies=${pair#*:}
    $bin kit-sense --corner "${process}_$supplies" --run inversion-1 \
        --ours-cold "$root/views/${cell}_${process}_n40C_$supplies.lib" --ours-hot "$root/views/${cell}_${process}_100C_$supplies.lib" \
        --kit-cold "${kit}_${process}_${process}_n40C_$supplies.lib" --kit-hot "${kit}_${process}_${process}_100C_$supplies.lib" \
        -o "$root/reports/${process}_$supplies.kit_sense.md" > "$root/reports/${process}_$supplies.pending"
    # compare exits with 1 when a class misses; the report must be there either way
    for temp in n40C 100C; do
        report=$root/reports/${process}_${temp}_$supplies.median
        rm -f "$report.json"
        $bin compare --kit "${kit}_${process}_${process}_${temp}_$supplies.lib" "$root/views/${cell}_${process}_${temp}_$supplies.lib" \
            --json "$report.json" > "$report.txt" || true
        [ -s "$report.json" ] || { echo "inversion_study.sh: compare wrote no report at $report.json" >&2; exit 1; }
    done
done
echo "inversion_study.sh: reports in $root/reports"
