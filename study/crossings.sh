#!/usr/bin/env bash
# Runs the dc and step benches once on the extracted tile at the crossings that the corners leave out
set -euo pipefail
cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}

config=signoff/logpixel.toml
out=build/study/crossings
rm -rf "$out"
mkdir -p "$out"

# Junction capacitance per area of the n+ diffusions (D1 and M1's source) at each process corner,
# from the kit's parameters_fet_*.spice with corner_factor 1
declare -A junction_cap=([ff]=0.00113 [fs]=0.00164 [sf]=0.00104 [ss]=0.00155 [tt]=0.00135)

# One run of signoff sim: bench, corner, then --at settings; prints the figures line
simulate() {
    local bench=$1 corner=$2
    shift 2
    local label="$bench.$corner.$(echo "$*" | tr ' =' '._')"
    local at=()
    for setting in "$@"; do
        at+=(--at "$setting")
    done
    signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" -j 1 --out "$out/$label" \
        > "$out/$label.txt" 2>&1 || true
    grep -m1 "^$bench $corner" "$out/$label.txt" || { echo "$label: no figures"; cat "$out/$label.txt"; return 1; }
}

# The same step run again with the junction capacitance of another process corner. A .param
# added to the deck does not override the kit's, so the run includes a copy of the corner's
# parameter file with that one line changed.
with_junctions() {
    local corner=$1 process=$2
    shift 2
    simulate step "$corner" "$@" > /dev/null
    local label="step.$corner.$(echo "$*" | tr ' =' '._')"
    local folder
    folder=$(ls -d "$out/$label"/spec/step/*/)
    local capacitance=${junction_cap[$process]}
    local kit="$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_${corner%%_*}.spice"
    sed "s/^\.param sw_nsd_pw_cj = .*/.param sw_nsd_pw_cj = $capacitance/" "$kit" > "$folder/parameters_fet.spice"
    grep -q "^\.param sw_nsd_pw_cj = $capacitance\$" "$folder/parameters_fet.spice" \
        || { echo "$label: no junction capacitance in $kit"; return 1; }
    sed -i "s|^\.include $kit\$|.include parameters_fet.spice|" "$folder/run.sp"
    grep -q "^\.include parameters_fet.spice\$" "$folder/run.sp" || { echo "$label: no $kit in the deck"; return 1; }

    local init="$PWD/$out/$label/spice"
    (cd "$folder" && SPICE_USERINIT_DIR="$init" ngspice -b run.sp > crossing.log 2>&1) \
        || { echo "$label with $process junctions: ngspice failed"; return 1; }
    if grep -q "^Error" "$folder/crossing.log"; then
        echo "$label with $process junctions: $(grep -m1 '^Error' "$folder/crossing.log")"
        return 1
    fi
    echo "step $corner $* junctions=$process: $(grep -E '^settle\w* = ' "$folder/crossing.log" | tr '\n' ' ')"
}

# Cold corners at the low supply
for corner in ss_m20 fs_m20 sf_m20; do
    simulate dc "$corner" vdd=1.08
done
for corner in ss_m20 fs_m20; do
    simulate step "$corner" vdd=1.08
done

# Column and photodiode capacitance at their ends against the opposite transistors
simulate step ss_m20 vdd=1.08 column_cap=2p
with_junctions ss_m20 fs vdd=1.08 column_cap=2p
with_junctions fs_85 fs vdd=1.08 column_cap=2p
with_junctions ff_m20 sf column_cap=0.5p
with_junctions ff_85 sf vdd=1.08 column_cap=0.5p
