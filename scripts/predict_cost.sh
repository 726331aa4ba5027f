#!/usr/bin/env bash
# Time to write a model from the trained surrogate against a direct build of
# the same point at tt, side by side.
# Usage: scripts/predict_cost.sh REQUEST BUILD_DIR VDDIO TEMPERATURE
# (after pad-tables build REQUEST --build BUILD_DIR trained the surrogate)
set -euo pipefail
request=${1:?request}
build=${2:?build folder}
vddio=${3:?VDDIO}
temperature=${4:?temperature}
tool=target/release/pad-tables
work=$(mktemp -d)

# The same request at the one point, typ, min and max alike; only the lines
# ahead of the first table, as [surrogate] has keys of the same names
sed -e "1,/^\[/ s/^vddio = .*/vddio = { typ = $vddio, min = $vddio, max = $vddio }/" \
    -e "1,/^\[/ s/^temperature = .*/temperature = { typ = $temperature, min = $temperature, max = $temperature }/" \
    "$request" > "$work/point.toml"

start=$(date +%s.%N)
"$tool" predict "$request" --build "$build" --vddio "$vddio" --temperature "$temperature" --out "$work/predicted.ibs" >/dev/null
middle=$(date +%s.%N)
"$tool" build "$work/point.toml" --build "$work/direct" --corners tt --workers 1 >/dev/null
end=$(date +%s.%N)
awk -v start="$start" -v middle="$middle" -v end="$end" 'BEGIN {
    printf "predict: %.2f s\n", middle - start
    printf "direct build at tt (ramps, transients and C_comp in one deck, one worker): %.1f s\n", end - middle
}'
echo "work folder: $work"
