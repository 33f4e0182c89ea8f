#!/usr/bin/env bash
# Reruns signoff's isolation bench at one corner with tighter tolerances and with the tile's VDD
# wiring scaled, to find where the extracted tile's floor of col_shift_mv comes from. Needs a
# whole signoff run in build/signoff/logpixel.
set -euo pipefail
cd "$(dirname "$0")/.."

corner=${1:-tt_27}
source=build/signoff/logpixel/spec/isolation/$corner
out=build/study/isolation_floor/$corner
[ -f "$source/run.sp" ] && [ -f "$source/cells.spice" ] || {
    echo "isolation_floor: no isolation run at $source (run make test or signoff run first)" >&2
    exit 1
}
rm -rf "$out"
mkdir -p "$out"

# variant name, an awk program applied to cells.spice and extra .option words, split by @
variants=(
    "as_signed_off@{print}@"
    "reltol_1e-4@{print}@reltol=1e-4"
    "vdd_wires_x2@/^R/ && (\$2 ~ /^VDD/ || \$3 ~ /^VDD/) { \$4 = \$4 * 2 } {print}@"
    "vdd_wires_x1e-3@/^R/ && (\$2 ~ /^VDD/ || \$3 ~ /^VDD/) { \$4 = \$4 * 1e-3 } {print}@"
    "vss_wires_x1e-3@/^R/ && (\$2 ~ /^VSS/ || \$3 ~ /^VSS/) { \$4 = \$4 * 1e-3 } {print}@"
)

for variant in "${variants[@]}"; do
    IFS=@ read -r name program options <<< "$variant"
    folder=$out/$name
    mkdir -p "$folder"
    awk "$program" "$source/cells.spice" > "$folder/cells.spice"
    if [ -n "$options" ]; then
        sed "s/^\.control/.option $options\n.control/" "$source/run.sp" > "$folder/run.sp"
    else
        cp "$source/run.sp" "$folder/run.sp"
    fi
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1) &
done
wait

# A variant whose operating point failed is printed as such, and the script then exits 1
status=0
printf '%-18s %s\n' variant col_shift_mv
for variant in "${variants[@]}"; do
    name=${variant%%@*}
    value=$(sed -n 's/^col_shift_mv = \(.*\)$/\1/p' "$out/$name/run.log")
    if [ -z "$value" ] || grep -qi '^error' "$out/$name/run.log"; then
        printf '%-18s %s\n' "$name" "failed (see $out/$name/run.log)"
        status=1
        continue
    fi
    printf '%-18s %.4g\n' "$name" "$value"
done
exit $status
