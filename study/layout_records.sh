#!/usr/bin/env bash
# Draws the tile of each sizing record in a scratch copy of the project and has signoff judge
# its DRC, LVS and pitch; prints one line a record beside what `rainlight pitch` says
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$root/build/study/layout_records
rm -rf "$out"
mkdir -p "$out"

records=("$@")
if [ ${#records[@]} -eq 0 ]; then
    records=(design/pixel.sizing tests/cases/layout/*.sizing)
fi

printf '%-20s %-26s %-26s %s\n' record "rainlight pitch (um)" "signoff pitch_x, pitch_y" "drc, lvs"
for record in "${records[@]}"; do
    name=$(basename "$record" .sizing)
    scratch=$out/$name
    mkdir -p "$scratch"
    git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$scratch"
    cp "$record" "$scratch/design/pixel.sizing"

    # The scratch configuration keeps the cells and the pitch rows; its benches, faults and
    # views are dropped, so that only the layout is judged
    python3 - "$scratch/signoff/logpixel.toml" <<'EOF'
import re, sys
path = sys.argv[1]
text = open(path).read()
for table in ("bench", "fault", "rebuilt"):
    text = re.sub(r'\n\[\[%s\]\]\n(?:\w+ = "[^"]*"\n)+' % table, "\n", text)
open(path, "w").write(text)
EOF

    pitch=$(cd "$scratch" && bin/rainlight pitch design/pixel.sizing | awk '$1 == "width_um" {w = $2} $1 == "height_um" {h = $2} END {print w ", " h}')
    (cd "$scratch" && make schematic netlists layout > "$scratch/make.txt" 2>&1) \
        || { echo "$name: the build failed, see $scratch/make.txt"; exit 1; }
    (cd "$scratch" && signoff run signoff/logpixel.toml --only drc,lvs,spec -v > "$scratch/signoff.txt" 2>&1) || true
    figures=$(grep '^figures:' "$scratch/signoff.txt" | grep -o 'spec\.pitch_[xy]=[0-9.]*' | cut -d= -f2 | paste -sd' ')
    verdicts=$(grep -E '^(PASS|FAIL) +(drc|lvs) ' "$scratch/signoff.txt" | awk '{print $2 " " $1}' | sort | paste -sd' ')
    printf '%-20s %-26s %-26s %s\n' "$name" "$pitch" "${figures:-none}" "${verdicts:-none}"
done
