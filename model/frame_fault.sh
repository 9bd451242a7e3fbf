#!/usr/bin/env bash
# Frame figures of a copy of the tree with a circuit fault patched in, beside the unpatched ones
set -euo pipefail
fault=$1
folder=$2
here=$PWD

rm -rf "$folder"
mkdir -p "$folder/tree"
git ls-files -z --cached --others --exclude-standard | xargs -0 cp -p --parents -t "$folder/tree"
ln -s "$here/.venv" "$folder/tree/.venv"
patch -d "$folder/tree" -p1 --quiet < "$fault"

make -C "$folder/tree" netlists layout model > "$folder/build.log" 2>&1 || { tail -20 "$folder/build.log"; exit 1; }
(cd "$folder/tree" && signoff sim design/frame.toml frame --corner tt --samples 0 --out build/frame/run | grep ' tt: ')

.venv/bin/python - "$here/build/frame/frame.json" "$folder/tree/build/frame/frame.json" "$fault" <<'PYTHON'
import json
import sys

clean, faulty = (json.load(open(path)) for path in sys.argv[1:3])
print(f"frame power at tt, model fitted on the {clean['fitted_on']} core, without and with {sys.argv[3]}:")
print(f"  asleep: {clean['p_pd_uw']:.3f} uW and {faulty['p_pd_uw']:.3f} uW")
for plain, patched in zip(clean["runs"], faulty["runs"]):
    print(f"  duty {plain['duty_pct']:g} %: {plain['p_avg_uw']:.2f} uW and {patched['p_avg_uw']:.2f} uW")
PYTHON
