#!/usr/bin/env bash
# The mismatch tables' own sampling noise: in scratch copies of the project the tt mismatch
# tables of the lvt and the native device are drawn again with other seed bases (the base of
# rainlight::tables::seed, 100000 in the project, times the number given), and the shipped
# pixel's predicted offset sigma at tt, 27 C and 1 nA is printed for each, beside the one from
# the project's own tables. Needs `make tables` first; writes only under build/study.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$root/build/study/mismatch_seeds
rm -rf "$out"
mkdir -p "$out"

bases=("$@")
if [ ${#bases[@]} -eq 0 ]; then
    bases=(2 3 4 5)
fi
[ -s build/tables/tables.db ] || { echo "mismatch_seeds: no tables; run make tables first" >&2; exit 1; }

sigma_at_1n() {
    # the sigma line that follows the 1 nA operating point of predict-pixel
    awk '$1 == "at" && $2 == "1n" {take = 1; next} take && $1 == "sigma" {print $2 " mV, " $4 " decade"; exit}'
}

draw() {
    local base=$1 scratch=$out/$1
    mkdir -p "$scratch/build/tables"
    git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$scratch"
    sed -i "s/return \[expr {100000 + \[lsearch \[devices\] \$name\] \* 10000/return [expr {${base}00000 + [lsearch [devices] \$name] * 10000/" \
        "$scratch/lib/rainlight/tables.tcl"
    grep -q "${base}00000 + \[lsearch" "$scratch/lib/rainlight/tables.tcl" \
        || { echo "mismatch_seeds: the seed base of lib/rainlight/tables.tcl was not found" >&2; return 1; }
    for folder in build/tables/*/; do
        device=$(basename "$folder")
        [ "$device" = profile ] && continue
        mkdir -p "$scratch/build/tables/$device"
        for table in "$folder"*.db; do
            ln -s "$root/$table" "$scratch/build/tables/$device/"
        done
    done
    rm "$scratch/build/tables/nfet_03v3_nvt/tt.mismatch.db" "$scratch/build/tables/nfet_01v8_lvt/tt.mismatch.db"
    (
        cd "$scratch"
        bin/rainlight mismatch nfet_03v3_nvt tt > /dev/null &
        bin/rainlight mismatch nfet_01v8_lvt tt > /dev/null
        wait $!
        bin/rainlight store > /dev/null
        bin/rainlight predict-pixel design/pixel.sizing tt 27 > predict.txt
        rm -f build/tables/tables.db
    ) > "$scratch/run.txt" 2>&1 || { echo "mismatch_seeds: base $base failed, see $scratch/run.txt" >&2; return 1; }
}

for base in "${bases[@]}"; do
    draw "$base" &
done
status=0
for job in $(jobs -p); do
    wait "$job" || status=1
done
[ $status -eq 0 ] || exit 1

printf '%-12s %s\n' "seed base" "predicted sigma at tt 27 C, 1 nA"
printf '%-12s %s\n' "1 (project)" "$(bin/rainlight predict-pixel design/pixel.sizing tt 27 | sigma_at_1n)"
for base in "${bases[@]}"; do
    printf '%-12s %s\n' "$base" "$(sigma_at_1n < "$out/$base/predict.txt")"
done
